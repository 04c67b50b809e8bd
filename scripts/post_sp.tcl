# ------------------------------------------------------------------------------
# post_sp.tcl    S-parameter figures from the sp bench
# ------------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require orivane::measure
namespace import ::orivane::measure::*

# ==============================================================================
# Bands
# ==============================================================================

set band_lo     24.25e9
set band_hi     29.5e9
set spot        28e9
set stable_lo   1e9
set stable_hi   60e9

proc db {re im what freq} {
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0.0} {
        error "|$what| is zero at $freq Hz, no dB value"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# ==============================================================================
# Figures
# ==============================================================================

# wrdata s_1_1 s_2_1 s_1_2 s_2_2: frequency, re, im for each of the four
proc figures {argv} {
    if {[llength $argv] != 0} {
        error "usage: tclsh scripts/post_sp.tcl"
    }
    set path [data_file sp.dat]
    set rows [read_table sp.dat 12 "wrdata of four complex vectors, wr_singlescale unset"]

    set derived {}
    foreach row $rows {
        lassign $row freq s11r s11i f21 s21r s21i f12 s12r s12i f22 s22r s22i
        if {$f21 != $freq || $f12 != $freq || $f22 != $freq} {
            error "$path: scale columns disagree at $freq Hz"
        }
        set entries [list [list $s11r $s11i] [list $s12r $s12i] \
                         [list $s21r $s21i] [list $s22r $s22i]]
        lappend derived [list $freq \
            [db $s21r $s21i S21 $freq] [db $s11r $s11i S11 $freq] \
            [k_factor {*}$entries] [mu_factor {*}$entries]]
    }

    lassign [band_worst $derived 1 $::band_lo $::band_hi min] s21_min s21_freq
    lassign [band_worst $derived 2 $::band_lo $::band_hi max] s11_max s11_freq
    lassign [band_worst $derived 3 $::stable_lo $::stable_hi min] k_min k_freq
    lassign [band_worst $derived 4 $::stable_lo $::stable_hi min] mu_min mu_freq
    set s21_spot [value_at $derived 1 $::spot]

    return [list \
        s21_min_db        $s21_min \
        s21_min_freq_ghz  [expr {$s21_freq / 1e9}] \
        s11_max_db        $s11_max \
        s11_max_freq_ghz  [expr {$s11_freq / 1e9}] \
        s21_28g_db        $s21_spot \
        k_min             $k_min \
        k_min_freq_ghz    [expr {$k_freq / 1e9}] \
        mu_min            $mu_min \
        mu_min_freq_ghz   [expr {$mu_freq / 1e9}]]
}

# ==============================================================================
# Report
# ==============================================================================

report post_sp {figures $argv}

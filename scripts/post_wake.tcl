# ------------------------------------------------------------------------------
# post_wake.tcl    wake time and tone gain from the wake bench
# ------------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require orivane::measure
namespace import ::orivane::measure::*

set tol_db          1.0
set settle_window   10e-9

# ==============================================================================
# Figures
# ==============================================================================

# wrdata v(out): time, value
proc figures {argv} {
    if {[llength $argv] != 3} {
        error "usage: tclsh scripts/post_wake.tcl FREQ T_EN VS_AMPLITUDE"
    }
    lassign $argv freq t_en vs_amplitude
    set vs_amplitude [::orivane::measure::Positive $vs_amplitude "source amplitude"]

    set rows [read_table wake.dat 2]
    set times  {}
    set values {}
    foreach row $rows {
        lappend times  [lindex $row 0]
        lappend values [lindex $row 1]
    }

    set wake [settle_time $times $values $freq $t_en $::tol_db $::settle_window]
    set t_last [lindex $times end]
    set out [tone_amplitude $times $values $freq \
                 [expr {$t_last - $::settle_window}] $t_last]

    # The output sees 50 ohm from a 50 ohm source, so a unity transducer
    # gain puts half the source EMF across the load.
    set gain [expr {20.0 * log10(2.0 * $out / $vs_amplitude)}]

    return [list \
        wake_ns           [expr {$wake * 1e9}] \
        gain_db           $gain \
        out_amplitude_mv  [expr {$out * 1e3}]]
}

# ==============================================================================
# Report
# ==============================================================================

report post_wake {figures $argv}

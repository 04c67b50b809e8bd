# ------------------------------------------------------------------------------
# post_noise.tcl    noise figure at 28 GHz from the noise bench
# ------------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require orivane::measure
namespace import ::orivane::measure::*

set spot    28e9
set t_ref   290.0

# A V/sqrt(Hz) spectrum from a real circuit never comes near this; a V^2/Hz
# spectrum (a deck with sqrnoise set) always sits far below it.
set rms_floor 1e-14

# ==============================================================================
# Figures
# ==============================================================================

# wrdata inoise_spectrum onoise_spectrum: frequency, inoise, frequency,
# onoise, both in V/sqrt(Hz). The noise analysis leaves its totals plot
# current, so decks run setplot noise1 before wrdata.
proc figures {argv} {
    if {[llength $argv] != 1} {
        error "usage: tclsh scripts/post_noise.tcl SOURCE_OHMS"
    }
    set rsource [lindex $argv 0]
    set path [data_file noise.dat]
    set rows [read_table noise.dat 4 "wrdata of two real vectors, wr_singlescale unset"]

    set spectrum {}
    foreach row $rows {
        lassign $row freq inoise scale onoise
        if {$scale != $freq} {
            error "$path: scale columns disagree at $freq Hz"
        }
        if {$inoise <= 0.0} {
            error "$path: input noise $inoise at $freq Hz is not positive"
        }
        if {$inoise < $::rms_floor} {
            error "$path: input noise $inoise at $freq Hz is too small for\
                V/sqrt(Hz); was sqrnoise set?"
        }
        lappend spectrum [list $freq \
            [noise_figure_db [expr {$inoise * $inoise}] $rsource $::t_ref]]
    }

    return [list nf_28g_db [value_at $spectrum 1 $::spot]]
}

# ==============================================================================
# Report
# ==============================================================================

report post_noise {figures $argv}

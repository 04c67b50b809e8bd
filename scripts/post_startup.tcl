# ------------------------------------------------------------------------------
# post_startup.tcl    bias settling after the supply ramp
# ------------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require orivane::measure
namespace import ::orivane::measure::*

set tol_frac      0.05
set final_window  500e-9

# ==============================================================================
# Figures
# ==============================================================================

# wrdata v(vcc) stage_one stage_two: time and value for each
proc figures {argv} {
    if {[llength $argv] != 0} {
        error "usage: tclsh scripts/post_startup.tcl"
    }
    set rows [read_table startup.dat 6]
    foreach row $rows {
        lassign $row time supply time_one one time_two two
        if {$time_one != $time || $time_two != $time} {
            error "[data_file startup.dat]: scale columns disagree at $time s"
        }
        lappend times $time
        lappend supplies $supply
        lappend stage_one $one
        lappend stage_two $two
    }

    # supply at 90 % of its final value
    set full [lindex $supplies end]
    if {$full <= 0.0} {
        error "supply never rose"
    }
    set t90 ""
    foreach time $times supply $supplies {
        if {$supply >= 0.9 * $full} {
            set t90 $time
            break
        }
    }

    lassign [dc_settle $times $stage_one $::tol_frac $::final_window] t_one i_one
    lassign [dc_settle $times $stage_two $::tol_frac $::final_window] t_two i_two
    set settled [expr {max($t_one, $t_two)}]

    return [list \
        settle_us     [expr {max(0.0, $settled - $t90) * 1e6}] \
        stage_one_ma  [expr {$i_one * 1e3}] \
        stage_two_ma  [expr {$i_two * 1e3}]]
}

# ==============================================================================
# Report
# ==============================================================================

report post_startup {figures $argv}

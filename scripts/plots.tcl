# ------------------------------------------------------------------------------
# plots.tcl    datasheet plots from a sign-off run
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require orivane::measure
package require orivane::datasheet
namespace import ::orivane::measure::* ::orivane::datasheet::*

set run     [file normalize [expr {$argc ? [lindex $argv 0] : "build/signoff/orivane"}]]
set work    [file join $root build plots]
set output  [file join $root doc plots]
set limits  [file join $root signoff orivane.limits.toml]
set corners {tt slow_cold fast_hot}

set band_lo         24.25
set band_hi         29.5
set tol_db          1.0
set settle_window   10e-9
set target_ma       3.2
set trim_temp       27
set trim_vdd        2.5

set colours {tt "#1f4e9c" slow_cold "#2a9d4b" fast_hot "#c0392b"}

# ==============================================================================
# Helpers
# ==============================================================================

proc bench_file {bench corner name} {
    set path [file join $::run spec $bench $corner $name]
    if {![file isfile $path]} {
        error "$path is missing"
    }
    return $path
}

proc db {re im what freq} {
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0.0} {
        error "|$what| is zero at $freq Hz, no dB value"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# "name = number" printed by a bench or its post script
proc printed {path name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" [read_text $path] -> value]
            || ![string is double -strict $value]} {
        error "$path prints no number for $name"
    }
    return $value
}

# limit of a specification row, by row name and side
proc limit {row side} {
    foreach spec $::specs {
        if {[dict get $spec name] eq $row && [dict exists $spec $side]} {
            return [dict get $spec $side]
        }
    }
    error "$::limits gives no $side for row $row"
}

# "core extracted, stage2 schematic" from the bench's own cells.spice
proc netlists {bench} {
    set found {}
    foreach corner $::corners {
        set sources [cell_sources [bench_file $bench $corner cells.spice]]
        set text [join [lmap {cell source} $sources {string cat $cell " " $source}] ", "]
        if {$text ni $found} {
            lappend found $text
        }
    }
    if {[llength $found] > 1} {
        error "the $bench bench ran on different netlists at its corners: [join $found {; }]"
    }
    return [lindex $found 0]
}

proc caption {bench} {
    return "[dict get $::stamp name] run [dict get $::stamp commit],\
        started [dict get $::stamp started], [netlists $bench]"
}

# Blocks are separated by two blank lines, so gnuplot reaches each with index.
proc write_data {name blocks} {
    set path [file join $::work $name.dat]
    set channel [open $path w]
    foreach block $blocks {
        foreach row $block {
            puts $channel [join $row " "]
        }
        puts $channel "\n"
    }
    close $channel
    return $path
}

proc draw {name title bench commands} {
    set png [file join $::output $name.png]
    set script [file join $::work $name.gp]
    set channel [open $script w]
    puts $channel [join [list \
        "set terminal pngcairo size 640,400 font \"sans,9\" noenhanced" \
        "set output \"$png\"" \
        "set title \"$title\"" \
        "set label 99 \"[caption $bench]\" at screen 0.01,0.02 font \",7\" textcolor rgb \"#555555\"" \
        "set bmargin 4" \
        "set grid" \
        "set key box opaque" \
        $commands \
        "set output"] \n]
    close $channel

    # A warning stops the script too, since gnuplot warns where it drops
    # points or a whole curve.
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} message] || $message ne ""} {
        file delete $png
        error "gnuplot failed on $script: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot left no $png"
    }
    puts "plots: wrote [file join doc plots $name.png] ([file size $png] bytes)"
}

proc corner_lines {data columns style {axes x1y1} {prefix ""}} {
    set lines {}
    foreach corner $::corners index {0 1 2} {
        lappend lines "\"$data\" index $index using $columns axes $axes with $style\
            lc rgb \"[dict get $::colours $corner]\" lw 1.5 title \"$prefix$corner\""
    }
    return [join $lines ", "]
}

proc band_shade {} {
    return "set object 1 rect from $::band_lo, graph 0 to $::band_hi, graph 1\
        behind fillcolor rgb \"#e8e8e8\" fillstyle solid noborder"
}

# ==============================================================================
# S-parameters and stability
# ==============================================================================

# wrdata s_1_1 s_2_1 s_1_2 s_2_2: frequency, re, im for each of the four
proc sp_plots {} {
    set blocks {}
    foreach corner $::corners {
        set path [bench_file sp $corner sp.dat]
        set rows [read_wrdata $path]
        if {[llength [lindex $rows 0]] != 12} {
            error "$path has [llength [lindex $rows 0]] columns, expected 12"
        }
        set block {}
        foreach row $rows {
            lassign $row freq s11r s11i f21 s21r s21i f12 s12r s12i f22 s22r s22i
            set entries [list [list $s11r $s11i] [list $s12r $s12i] \
                             [list $s21r $s21i] [list $s22r $s22i]]
            lappend block [list [expr {$freq / 1e9}] \
                [db $s21r $s21i S21 $freq] [db $s11r $s11i S11 $freq] \
                [k_factor {*}$entries] [mu_factor {*}$entries]]
        }
        lappend blocks $block
    }
    set data [write_data sp $blocks]

    set s21_min [limit s21_band min]
    draw s21 "S21, antenna port to RFOUT" sp [join [list \
        [band_shade] \
        "set xlabel \"Frequency (GHz)\"" \
        "set ylabel \"S21 (dB)\"" \
        "set xrange \[1:60\]" \
        "set arrow 1 from $::band_lo,$s21_min to $::band_hi,$s21_min nohead lw 2 lc rgb \"black\"" \
        "set label 1 \"limit $s21_min dB in band\" at $::band_hi,$s21_min offset 1,-0.6" \
        "plot [corner_lines $data 1:2 lines]"] \n]

    set s11_max [limit s11_band max]
    draw s11 "S11 at the antenna port" sp [join [list \
        [band_shade] \
        "set xlabel \"Frequency (GHz)\"" \
        "set ylabel \"S11 (dB)\"" \
        "set xrange \[1:60\]" \
        "set key bottom right" \
        "set arrow 1 from $::band_lo,$s11_max to $::band_hi,$s11_max nohead lw 2 lc rgb \"black\"" \
        "set label 1 \"limit $s11_max dB in band\" at $::band_hi,$s11_max offset 1,0.6" \
        "plot [corner_lines $data 1:3 lines]"] \n]

    # K climbs past 1e9 at the low end, where S12 is tiny, so the log axis
    # is cut at 1e4 to keep the margins above 1 readable.
    set k_min [limit stability min]
    draw stability "Stability factors K and mu, 1 to 60 GHz" sp [join [list \
        "set xlabel \"Frequency (GHz)\"" \
        "set ylabel \"K, mu\"" \
        "set logscale y" \
        "set xrange \[1:60\]" \
        "set yrange \[0.5:1e4\]" \
        "set key top right" \
        "set arrow 1 from 1,$k_min to 60,$k_min nohead lw 2 lc rgb \"black\"" \
        "set label 1 \"K limit $k_min\" at 2,$k_min offset 0,0.7" \
        "plot [corner_lines $data 1:4 lines x1y1 "K, "], \\" \
        "    [corner_lines $data 1:5 "lines dt 3" x1y1 "mu, "]"] \n]
}

# ==============================================================================
# Noise figure
# ==============================================================================

# wrdata inoise_spectrum onoise_spectrum in V/sqrt(Hz); the source
# resistance is the one the run's own post script read from its deck
proc noise_plot {} {
    set blocks {}
    set low  Inf
    set high -Inf
    foreach corner $::corners {
        set path [bench_file noise $corner noise.dat]
        set rows [read_wrdata $path]
        if {[llength [lindex $rows 0]] != 4} {
            error "$path has [llength [lindex $rows 0]] columns, expected 4"
        }
        set rsource [printed [bench_file noise $corner post.log] rsource_ohm]
        set block {}
        foreach row $rows {
            lassign $row freq inoise scale
            if {$scale != $freq} {
                error "$path: scale columns disagree at $freq Hz"
            }
            lappend block [list [expr {$freq / 1e9}] \
                [noise_figure_db [expr {$inoise * $inoise}] $rsource]]
        }
        set low  [expr {min($low, [lindex $block 0 0], [lindex $block end 0])}]
        set high [expr {max($high, [lindex $block 0 0], [lindex $block end 0])}]
        lappend blocks $block
    }
    set data [write_data noise $blocks]

    set nf_max [limit nf_28g max]
    set span [format "%g to %g GHz" $low $high]
    draw nf "Noise figure from the antenna port, $span" noise [join [list \
        [band_shade] \
        "set xlabel \"Frequency (GHz)\"" \
        "set ylabel \"NF (dB)\"" \
        "set xrange \[$low:$high\]" \
        "set yrange \[0:[expr {$nf_max + 2}]\]" \
        "set key bottom right" \
        "set arrow 1 from $low,$nf_max to $high,$nf_max nohead lw 2 lc rgb \"black\"" \
        "set label 1 \"limit $nf_max dB at 28 GHz\" at $low,$nf_max offset 1,0.6" \
        "plot [corner_lines $data 1:2 linespoints]"] \n]
}

# ==============================================================================
# Wake
# ==============================================================================

# wrdata v(rfout): time, value. Frequency and EN time are the ones the run
# gave its post script.
proc wake_plot {} {
    set command [read_text [bench_file wake tt post.log.cmd]]
    if {![regexp {post_wake\.tcl\s+(\S+)\s+(\S+)\s+\S+} $command -> freq t_en]} {
        error "[bench_file wake tt post.log.cmd] runs no post_wake.tcl with its arguments"
    }
    set path [bench_file wake tt wake.dat]
    set rows [read_wrdata $path]
    if {[llength [lindex $rows 0]] != 2} {
        error "$path has [llength [lindex $rows 0]] columns, expected 2"
    }
    set times  [lmap row $rows {lindex $row 0}]
    set values [lmap row $rows {lindex $row 1}]
    set wake [settle_time $times $values $freq $t_en $::tol_db $::settle_window]
    set t_last [lindex $times end]
    set settled [tone_amplitude $times $values $freq [expr {$t_last - $::settle_window}] $t_last]

    # one-period amplitudes from EN on, the way settle_time reads them
    lassign [::orivane::measure::Waveform $times $values] times values
    set envelope {}
    set period [expr {1.0 / $freq}]
    for {set t1 $t_en} {$t1 + $period <= $t_last} {set t1 [expr {$t1 + $period}]} {
        set amplitude [::orivane::measure::Amplitude $times $values $freq $t1 [expr {$t1 + $period}]]
        lappend envelope [list [expr {($t1 + 0.5 * $period) * 1e9}] [expr {$amplitude * 1e3}]]
    }
    set trace [lmap time $times value $values {list [expr {$time * 1e9}] [expr {$value * 1e3}]}]
    set data [write_data wake [list $trace $envelope]]

    set upper [expr {$settled * 1e3 * 10 ** ($::tol_db / 20.0)}]
    set lower [expr {$settled * 1e3 * 10 ** (-$::tol_db / 20.0)}]
    set t_en_ns [expr {$t_en * 1e9}]
    set t_wake_ns [expr {($t_en + $wake) * 1e9}]
    set end_ns [expr {$t_last * 1e9}]
    draw wake [format "RFOUT after EN rises, %g GHz tone at tt, wake %.1f ns" \
            [expr {$freq / 1e9}] [expr {$wake * 1e9}]] wake [join [list \
        "set xlabel \"Time (ns)\"" \
        "set ylabel \"v(rfout) (mV)\"" \
        "set xrange \[0:$end_ns\]" \
        "set key left center" \
        "set object 1 rect from $t_en_ns,$lower to $end_ns,$upper behind fillcolor rgb \"#f3d9a4\" fillstyle solid noborder" \
        "set object 2 rect from $t_en_ns,-$upper to $end_ns,-$lower behind fillcolor rgb \"#f3d9a4\" fillstyle solid noborder" \
        "set arrow 1 from $t_en_ns, graph 0 to $t_en_ns, graph 1 nohead dt 3 lc rgb \"black\"" \
        "set label 1 \"EN\" at $t_en_ns, graph 0.95 offset 0.5,0" \
        "set arrow 2 from $t_wake_ns, graph 0 to $t_wake_ns, graph 1 nohead front lw 2 dt 2 lc rgb \"#c0392b\"" \
        "set label 2 \"within [format %g $::tol_db] dB\" at $t_wake_ns, graph 0.95 offset 0.5,0" \
        "plot \"$data\" index 0 using 1:2 with lines lc rgb \"#1f4e9c\" lw 0.5 title \"v(rfout)\", \\" \
        "    \"$data\" index 1 using 1:2 with lines lc rgb \"black\" lw 1.5 title \"one-period amplitude\", \\" \
        "    \"$data\" index 1 using 1:(-\$2) with lines lc rgb \"black\" lw 1.5 notitle, \\" \
        "    NaN with boxes fillstyle solid fillcolor rgb \"#f3d9a4\" title \"[format %g $::tol_db] dB band\""] \n]
}

# ==============================================================================
# Trim steps
# ==============================================================================

# Points of one ngspice session log, split at its trim_point lines. A point
# whose op failed is taken from the supply-ramp transient, as trim.tcl does.
proc trim_points {path} {
    set points [dict create]
    set current ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^trim_point (\S+)$} $line -> current]} {
            dict set points $current {}
        } elseif {[regexp {^trim_chosen} $line]} {
            set current ""
        } elseif {$current ne "" && [regexp {Transient op|DC solution failed} $line]} {
            dict set points $current failed 1
        } elseif {$current ne "" && [regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set points $current $name $value
        }
    }
    return $points
}

proc trim_currents {folder} {
    set log [trim_points [file join $folder trim.log]]
    set fallback [file join $folder trim_sweep_fallback.log]
    set ramps [expr {[file isfile $fallback] ? [trim_points $fallback] : {}}]

    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        set name [format code%02d $code]
        if {![dict exists $log $name]} {
            error "[file join $folder trim.log] has no point $name"
        }
        set point [dict get $log $name]
        set keys {ic1 ivcc1}
        if {[dict exists $point failed]} {
            if {![dict exists $ramps $name]} {
                error "the op of $name failed and $fallback holds no transient of it"
            }
            set point [dict get $ramps $name]
            set keys {late_ic1 late_ivcc1}
        }
        set row [list $code]
        foreach key $keys {
            if {![dict exists $point $key] || ![string is double -strict [dict get $point $key]]} {
                error "point $name in $folder gives no number for $key"
            }
            lappend row [expr {[dict get $point $key] * 1e3}]
        }
        lappend rows $row
    }
    return $rows
}

proc trim_plot {} {
    set blocks {}
    set titles {}
    foreach corner $::corners {
        set folder [file join $::run spec trim $corner]
        lappend blocks [trim_currents $folder]
        set code [printed [bench_file trim $corner command.log] code]
        lappend titles $corner "$corner, code $code held"
    }
    set data [write_data trim $blocks]

    set lines {}
    foreach corner $::corners index {0 1 2} {
        set colour [dict get $::colours $corner]
        lappend lines "\"$data\" index $index using 1:2 with linespoints pt 7 ps 0.6 lc rgb \"$colour\"\
            title \"Q1, [dict get $titles $corner]\""
        lappend lines "\"$data\" index $index using 1:3 with linespoints pt 6 ps 0.6 dt 2 lc rgb \"$colour\"\
            title \"VCC1 pin, $corner\""
    }
    draw trim "Stage-one current against trim code, $::trim_temp C and $::trim_vdd V" trim [join [list \
        "set xlabel \"Trim code\"" \
        "set ylabel \"Current (mA)\"" \
        "set xrange \[-0.5:15.5\]" \
        "set xtics 0,1,15" \
        "set key top left" \
        "set arrow 1 from -0.5,$::target_ma to 15.5,$::target_ma nohead dt 3 lc rgb \"black\"" \
        "set label 1 \"target $::target_ma mA\" at 15.3,$::target_ma right offset 0,-0.7" \
        "plot [join $lines {, }]"] \n]
}

# ==============================================================================
# Main
# ==============================================================================

if {[catch {
    set stamp  [run_stamp $run]
    set specs  [read_specs $limits]
    file mkdir $work $output
    sp_plots
    noise_plot
    wake_plot
    trim_plot
} message]} {
    puts stderr "plots: $message"
    exit 1
}

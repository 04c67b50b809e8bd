# ------------------------------------------------------------------------------
# measure.tcl    noise figure, stability, band worst, settling
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::orivane::measure {
    namespace export read_wrdata noise_figure_db k_factor mu_factor band_worst value_at \
        tone_amplitude settle_time dc_settle data_file read_table report

    variable boltzmann  1.380649e-23
    variable min_points 8

    # A settled tone this far below the largest one in its own record is
    # taken as gone: a DC level alone still leaves rounding residue in the
    # one-period amplitudes.
    variable tone_floor 1e-6

    # Plain decimals only: Tcl alone would also take nan, inf, hex and
    # octal, none of which ngspice writes for a good point.
    variable decimal {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ==============================================================================
# Checks
# ==============================================================================

proc ::orivane::measure::Number {text what} {
    variable decimal
    if {![regexp -- $decimal $text]} {
        error "$what is not a finite number: \"$text\""
    }
    scan $text %g value
    if {abs($value) > 1.7976931348623157e308} {
        error "$what is out of range: \"$text\""
    }
    return $value
}

proc ::orivane::measure::Positive {text what} {
    set value [Number $text $what]
    if {$value <= 0.0} {
        error "$what must be positive, got $text"
    }
    return $value
}

proc ::orivane::measure::Complex {pair what} {
    if {[catch {llength $pair} count] || $count != 2} {
        error "$what must be a {re im} pair, got \"$pair\""
    }
    lassign $pair re im
    return [list [Number $re "$what real part"] [Number $im "$what imaginary part"]]
}

# ==============================================================================
# ngspice wrdata reader
# ==============================================================================

# Decks run wrdata with wr_singlescale and wr_vecnames left unset (the
# ngspice default), and noise decks leave sqrnoise unset. Each row is then
# one point: for every vector its own copy of the scale, followed by the
# value (real vector) or by the real and imaginary parts (complex vector).
# A row ends in a space and a newline, so a last row without its newline
# was cut short.
proc ::orivane::measure::read_wrdata {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set failed [catch {read $channel} text]
    close $channel
    if {$failed} {
        error "cannot read $path: $text"
    }
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }

    set lines [split $text \n]
    set complete [expr {[lindex $lines end] eq ""}]
    if {$complete} {
        set lines [lrange $lines 0 end-1]
    }
    set last [llength $lines]

    set rows    {}
    set columns 0
    set number  0
    foreach line $lines {
        incr number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            error "$path line $number: blank line"
        }

        set row {}
        foreach token $tokens {
            if {[regexp -nocase {^[-+]?(nan|inf)} $token]} {
                error "$path line $number: $token in data"
            }
            if {[catch {Number $token "value"} value]} {
                if {$number == $last && !$complete} {
                    error "$path line $number: truncated last row"
                }
                error "$path line $number: not a number: \"$token\""
            }
            lappend row $value
        }

        if {$columns == 0} {
            set columns [llength $row]
        } elseif {[llength $row] != $columns} {
            if {$number == $last && [llength $row] < $columns} {
                error "$path line $number: truncated last row,\
                    [llength $row] of $columns columns"
            }
            error "$path line $number: [llength $row] columns, expected $columns"
        }
        lappend rows $row
    }

    if {!$complete} {
        error "$path line $last: truncated last row, no line end"
    }
    return $rows
}

# ==============================================================================
# Noise figure and stability
# ==============================================================================

proc ::orivane::measure::noise_figure_db {inoise rsource {t0 290.0}} {
    variable boltzmann
    set inoise  [Positive $inoise "input noise PSD"]
    set rsource [Positive $rsource "source resistance"]
    set t0      [Positive $t0 "reference temperature"]

    set source [expr {4.0 * $boltzmann * $t0 * $rsource}]
    return [expr {10.0 * log10(1.0 + $inoise / $source)}]
}

# S11 and S22, the loop product S12 S21 and the determinant
# S11 S22 - S12 S21, each as real and imaginary parts
proc ::orivane::measure::Terms {s11 s12 s21 s22} {
    lassign [Complex $s11 S11] a11 b11
    lassign [Complex $s12 S12] a12 b12
    lassign [Complex $s21 S21] a21 b21
    lassign [Complex $s22 S22] a22 b22
    set loop_re [expr {$a12 * $a21 - $b12 * $b21}]
    set loop_im [expr {$a12 * $b21 + $b12 * $a21}]
    set det_re  [expr {$a11 * $a22 - $b11 * $b22 - $loop_re}]
    set det_im  [expr {$a11 * $b22 + $b11 * $a22 - $loop_im}]
    return [list $a11 $b11 $a22 $b22 $loop_re $loop_im $det_re $det_im]
}

proc ::orivane::measure::k_factor {s11 s12 s21 s22} {
    lassign [Terms $s11 $s12 $s21 $s22] a11 b11 a22 b22 loop_re loop_im det_re det_im
    set loop [expr {hypot($loop_re, $loop_im)}]
    if {$loop == 0.0} {
        error "K factor undefined: S12 S21 is zero"
    }
    set mag11 [expr {$a11 * $a11 + $b11 * $b11}]
    set mag22 [expr {$a22 * $a22 + $b22 * $b22}]
    set magd  [expr {$det_re * $det_re + $det_im * $det_im}]
    return [expr {(1.0 - $mag11 - $mag22 + $magd) / (2.0 * $loop)}]
}

# Edwards-Sinsky mu, the distance from the centre of the Smith chart to the
# nearest unstable load. mu above 1 alone shows unconditional stability,
# where K needs |Delta| below 1 as well.
proc ::orivane::measure::mu_factor {s11 s12 s21 s22} {
    lassign [Terms $s11 $s12 $s21 $s22] a11 b11 a22 b22 loop_re loop_im det_re det_im

    # S22 - Delta conj(S11)
    set far_re [expr {$a22 - ($det_re * $a11 + $det_im * $b11)}]
    set far_im [expr {$b22 - ($det_im * $a11 - $det_re * $b11)}]

    set below [expr {hypot($far_re, $far_im) + hypot($loop_re, $loop_im)}]
    if {$below == 0.0} {
        error "mu factor undefined: S22 - Delta conj(S11) and S12 S21 are both zero"
    }
    return [expr {(1.0 - $a11 * $a11 - $b11 * $b11) / $below}]
}

# ==============================================================================
# Frequency sweeps
# ==============================================================================

# Rows come back in ascending frequency; a sweep written high to low is
# turned round first.
proc ::orivane::measure::Ascending {rows column} {
    if {[llength $rows] < 2} {
        error "sweep has fewer than two points"
    }
    if {![string is integer -strict $column] || $column < 1} {
        error "column must be an integer of 1 or more, got \"$column\""
    }

    set width [llength [lindex $rows 0]]
    set checked {}
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != $width} {
            error "row $number has [llength $row] columns, the first has $width"
        }
        if {$column >= [llength $row]} {
            error "column $column is missing from a row of [llength $row]"
        }
        set freq  [Number [lindex $row 0] "frequency"]
        set value [Number [lindex $row $column] "column $column"]
        lappend checked [list $freq $value]
    }

    if {[lindex $checked 0 0] > [lindex $checked end 0]} {
        set checked [lreverse $checked]
    }
    set previous [lindex $checked 0 0]
    foreach point [lrange $checked 1 end] {
        if {[lindex $point 0] == $previous} {
            error "repeated frequency [lindex $point 0]"
        }
        if {[lindex $point 0] < $previous} {
            error "frequency is not monotonic at [lindex $point 0]"
        }
        set previous [lindex $point 0]
    }
    return $checked
}

proc ::orivane::measure::Interpolate {points freq} {
    set low  0
    set high [expr {[llength $points] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] <= $freq} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $points $low]  f0 y0
    lassign [lindex $points $high] f1 y1
    return [expr {$y0 + ($y1 - $y0) * ($freq - $f0) / ($f1 - $f0)}]
}

proc ::orivane::measure::Covered {points f_lo f_hi} {
    set first [lindex $points 0 0]
    set last  [lindex $points end 0]
    if {$f_lo < $first || $f_hi > $last} {
        error "sweep $first..$last does not cover $f_lo..$f_hi"
    }
}

proc ::orivane::measure::value_at {rows column freq} {
    set freq   [Number $freq "frequency"]
    set points [Ascending $rows $column]
    Covered $points $freq $freq
    return [Interpolate $points $freq]
}

proc ::orivane::measure::band_worst {rows column f_lo f_hi mode} {
    if {$mode ni {min max}} {
        error "mode must be min or max, got \"$mode\""
    }
    set f_lo [Number $f_lo "band start"]
    set f_hi [Number $f_hi "band stop"]
    if {$f_lo > $f_hi} {
        error "band start $f_lo is above band stop $f_hi"
    }
    set points [Ascending $rows $column]
    Covered $points $f_lo $f_hi

    # band edges, then the points strictly inside
    set worst_value [Interpolate $points $f_lo]
    set worst_freq  $f_lo
    set candidates  [list [list $f_hi [Interpolate $points $f_hi]]]
    foreach point $points {
        lassign $point freq value
        if {$freq > $f_lo && $freq < $f_hi} {
            lappend candidates $point
        }
    }

    foreach point $candidates {
        lassign $point freq value
        if {($mode eq "min" && $value < $worst_value)
                || ($mode eq "max" && $value > $worst_value)} {
            set worst_value $value
            set worst_freq  $freq
        }
    }
    return [list $worst_value $worst_freq]
}

# ==============================================================================
# Transient tone
# ==============================================================================

proc ::orivane::measure::Waveform {times values} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "waveform has fewer than two points"
    }
    set checked_times  {}
    set checked_values {}
    set previous -Inf
    foreach time $times value $values {
        set time [Number $time "time"]
        if {$time == $previous} {
            error "repeated time $time"
        }
        if {$time < $previous} {
            error "time is not increasing at $time"
        }
        lappend checked_times  $time
        lappend checked_values [Number $value "value"]
        set previous $time
    }
    return [list $checked_times $checked_values]
}

# Index of the last time point at or before time.
proc ::orivane::measure::Locate {times time} {
    set low  0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {[lindex $times $high] <= $time} {
        return $high
    }
    return $low
}

proc ::orivane::measure::Sample {times values index time} {
    set t0 [lindex $times $index]
    if {$time == $t0 || $index + 1 >= [llength $times]} {
        return [lindex $values $index]
    }
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Amplitude over whole periods from t1, on checked waveform lists. On one
# period the trapezoids read up to 1% low at 10 points a period and 0.1% at
# 20, so transients timed by settle_time should hold the step to 20 or more.
proc ::orivane::measure::Amplitude {times values freq t1 t2} {
    variable min_points
    set period  [expr {1.0 / $freq}]
    set periods [expr {int(floor(($t2 - $t1) * $freq + 1e-9))}]
    if {$periods < 1} {
        error "window $t1..$t2 is shorter than one period of $freq Hz"
    }
    set t_end [expr {$t1 + $periods * $period}]

    # The window end is rebuilt from t1 and the period, so it can land a
    # rounding step past the last point; pull it back in that case.
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$t_end > $last && $t_end - $last < 1e-9 * $period} {
        set t_end $last
    }
    if {$t1 < $first || $t_end > $last} {
        error "waveform $first..$last does not cover window $t1..$t_end"
    }

    set start [Locate $times $t1]
    set stop  [Locate $times $t_end]
    set inside [expr {$stop - $start + ($t1 == [lindex $times $start] ? 1 : 0)}]
    if {$inside < $min_points * $periods} {
        error "window $t1..$t_end has $inside points for $periods periods,\
            fewer than $min_points per period"
    }

    # window samples, edges interpolated
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    set ts [list $t1]
    set vs [list [Sample $times $values $start $t1]]
    for {set index [expr {$start + 1}]} {$index <= $stop} {incr index} {
        set time [lindex $times $index]
        if {$time > $t1 && $time < $t_end} {
            lappend ts $time
            lappend vs [lindex $values $index]
        }
    }
    lappend ts $t_end
    lappend vs [Sample $times $values $stop $t_end]

    # trapezoids on v(t) exp(-j w t), phase taken from t1
    set sum_re 0.0
    set sum_im 0.0
    set previous_t  [lindex $ts 0]
    set previous_re [lindex $vs 0]
    set previous_im 0.0
    foreach time [lrange $ts 1 end] value [lrange $vs 1 end] {
        set phase [expr {$omega * ($time - $t1)}]
        set re [expr {$value * cos($phase)}]
        set im [expr {-$value * sin($phase)}]
        set step [expr {$time - $previous_t}]
        set sum_re [expr {$sum_re + 0.5 * $step * ($re + $previous_re)}]
        set sum_im [expr {$sum_im + 0.5 * $step * ($im + $previous_im)}]
        set previous_t  $time
        set previous_re $re
        set previous_im $im
    }
    return [expr {2.0 / ($t_end - $t1) * hypot($sum_re, $sum_im)}]
}

proc ::orivane::measure::tone_amplitude {times values freq t1 t2} {
    lassign [Waveform $times $values] times values
    set freq [Positive $freq "tone frequency"]
    set t1   [Number $t1 "window start"]
    set t2   [Number $t2 "window stop"]
    return [Amplitude $times $values $freq $t1 $t2]
}

proc ::orivane::measure::settle_time {times values freq t_start tol_db settle_window} {
    variable tone_floor
    lassign [Waveform $times $values] times values
    set freq    [Positive $freq "tone frequency"]
    set t_start [Number $t_start "start time"]
    set tol_db  [Positive $tol_db "tolerance"]
    set settle_window [Positive $settle_window "settle window"]

    set period [expr {1.0 / $freq}]
    set first  [lindex $times 0]
    set last   [lindex $times end]
    set settle_start [expr {$last - $settle_window}]
    if {$t_start < $first} {
        error "start time $t_start is before the record begins at $first"
    }
    if {$settle_start < $t_start} {
        error "record is too short: the $settle_window s settle window\
            reaches back before the start time"
    }

    set settled [Amplitude $times $values $freq $settle_start $last]
    if {$settled == 0.0} {
        error "settled tone amplitude is zero"
    }

    # one-period envelope windows
    set count [expr {int(floor(($last - $t_start) * $freq + 1e-9))}]
    if {$count < 1} {
        error "record is too short for one period after the start time"
    }
    set last_bad -1
    set largest $settled
    for {set window 0} {$window < $count} {incr window} {
        set t1 [expr {$t_start + $window * $period}]
        set amplitude [Amplitude $times $values $freq $t1 [expr {$t1 + $period}]]
        set largest [expr {max($largest, $amplitude)}]
        if {$amplitude == 0.0} {
            set last_bad $window
            continue
        }
        set deviation [expr {20.0 * log10($amplitude / $settled)}]
        if {abs($deviation) > $tol_db} {
            set last_bad $window
        }
    }

    if {$settled < $tone_floor * $largest} {
        error "settled tone amplitude $settled is below [format %g $tone_floor]\
            of the largest, $largest; the tone is gone"
    }
    if {$last_bad == $count - 1} {
        error "tone is still outside $tol_db dB in the last window"
    }
    return [expr {($last_bad + 1) * $period}]
}

# ==============================================================================
# DC settling
# ==============================================================================

# Returns the time after which the waveform stays within tol_frac of its
# final value, the mean over the last final_window seconds. A waveform that
# is still outside the band at its last point is an error.
proc ::orivane::measure::dc_settle {times values tol_frac final_window} {
    lassign [Waveform $times $values] times values
    set tol_frac     [Positive $tol_frac "tolerance"]
    set final_window [Positive $final_window "final window"]

    set last  [lindex $times end]
    set start [expr {$last - $final_window}]
    if {$start <= [lindex $times 0]} {
        error "record is shorter than the $final_window s final window"
    }

    # mean from the window start, interpolated, to the last point
    set index      [Locate $times $start]
    set previous_t $start
    set previous_v [Sample $times $values $index $start]
    set area 0.0
    foreach time [lrange $times [expr {$index + 1}] end] value [lrange $values [expr {$index + 1}] end] {
        set area [expr {$area + 0.5 * ($time - $previous_t) * ($value + $previous_v)}]
        set previous_t $time
        set previous_v $value
    }
    set final [expr {$area / ($last - $start)}]
    if {$final == 0.0} {
        error "final value is zero"
    }

    set band [expr {abs($final) * $tol_frac}]
    set settled [lindex $times 0]
    foreach time $times value $values {
        if {abs($value - $final) > $band} {
            set settled $time
        }
    }
    if {$settled == $last} {
        error "waveform is still outside the band at its last point"
    }
    return [list $settled $final]
}

# ==============================================================================
# Post-script plumbing
# ==============================================================================

proc ::orivane::measure::data_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        return [file join [pwd] $name]
    }
    if {$::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is set but empty"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# Reads a bench's wrdata file from SIGNOFF_DIR and checks its column count.
proc ::orivane::measure::read_table {name columns {layout ""}} {
    set path [data_file $name]
    set rows [read_wrdata $path]
    set found [llength [lindex $rows 0]]
    if {$found != $columns} {
        set message "$path has $found columns, expected $columns"
        if {$layout ne ""} {
            append message " ($layout)"
        }
        error $message
    }
    return $rows
}

# Runs a figures procedure and prints its name/value pairs, or nothing at
# all and exit status 1 when it fails.
proc ::orivane::measure::report {tag script} {
    if {[catch {uplevel #0 $script} result]} {
        puts stderr "$tag: $result"
        exit 1
    }
    foreach {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}

package provide orivane::measure 1.0

# ------------------------------------------------------------------------------
# measure.test    measurement package and post scripts
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
cd $root
lappend auto_path [file join $root scripts]
package require orivane::measure
namespace import ::orivane::measure::*

# Scratch space lives outside the work tree: ngspice writes its data and
# logs there and the post scripts read from it.
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) orivane-measure-[pid]]
} else {
    set scratch [file join /tmp orivane-measure-[pid]]
}
file delete -force $scratch
file mkdir $scratch

set pi        [expr {acos(-1.0)}]
set boltzmann 1.380649e-23

# ==============================================================================
# Helpers
# ==============================================================================

# near: {value ?tolerance?}, 1e-4 by default
# near_list: values that must agree to a part in 1e9
# near_all: {values tolerance}
proc match_near {expected actual} {
    lassign $expected value tolerance
    if {$tolerance eq ""} {
        set tolerance 1e-4
    }
    within $actual $value $tolerance
}

proc match_near_list {expected actual} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach value $actual target $expected {
        set tolerance [expr {1e-9 * max(1.0, abs($target))}]
        if {![within $value $target $tolerance]} {
            return 0
        }
    }
    return 1
}

proc match_near_all {expected actual} {
    lassign $expected values tolerance
    if {[llength $actual] != [llength $values]} {
        return 0
    }
    foreach value $actual target $values {
        if {![within $value $target $tolerance]} {
            return 0
        }
    }
    return 1
}

proc within {value target tolerance} {
    expr {[string is double -strict $value] && abs($value - $target) <= $tolerance}
}

customMatch near      match_near
customMatch near_list match_near_list
customMatch near_all  match_near_all

proc case {name} {
    file join $::cases $name
}

proc fresh_dir {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copies a deck into dir with its .include paths made absolute, applies
# line-anchored regsub edits (each must match), and runs ngspice there.
proc run_ngspice {deck dir {edits {}}} {
    set lines {}
    foreach line [split [slurp [case $deck]] \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]
                && [file pathtype $path] eq "relative"} {
            set line ".include [file join $::root $path]"
        }
        lappend lines $line
    }
    set text [join $lines \n]
    foreach {pattern replacement} $edits {
        if {[regsub -all -line -- $pattern $text $replacement text] == 0} {
            error "edit \"$pattern\" matched nothing in $deck"
        }
    }
    spill [file join $dir $deck] $text

    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck >& ngspice.log} message]
    cd $here
    if {$failed} {
        error "ngspice on $deck failed: $message"
    }
}

# Runs a post script and returns {status stdout stderr}.
proc run_post {script dir args} {
    global env
    set saved [array get env SIGNOFF_DIR]
    if {$dir eq "-unset"} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $dir
    }

    set out [file join $::scratch post.out]
    set err [file join $::scratch post.err]
    set status [catch {
        exec [info nameofexecutable] [file join $::root scripts $script] \
            {*}$args >$out 2>$err
    } message options]

    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved

    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run $script: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status [slurp $out] [slurp $err]]
}

# name = number lines into a dict; anything else is an error
proc figures {text} {
    set result {}
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "not a figure line: \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

proc post_figures {script dir args} {
    lassign [run_post $script $dir {*}$args] status out err
    if {$status != 0} {
        error "$script exited $status: $err"
    }
    return [figures $out]
}

# the source resistor of a noise deck, for post_noise to read
proc noise_deck {dir lines} {
    spill [file join $dir run.sp] "* noise deck\n[join $lines \n]\n.end\n"
}

proc plain_deck {dir {ohms 50}} {
    noise_deck $dir [list ".param rsource=$ohms" "Rsrc src ant {rsource} noisy=0"]
}

# sine records, with a mildly non-uniform step when jitter is nonzero
proc tone_record {freq t_stop points envelope {jitter 0.0}} {
    set step [expr {1.0 / ($freq * $points)}]
    set times  {}
    set values {}
    set time  0.0
    set index 0
    while {$time <= $t_stop} {
        lappend times  $time
        lappend values [expr {[apply $envelope $time]
                              * sin(2.0 * $::pi * $freq * $time + 0.4)}]
        set time [expr {$time + $step * (1.0 + $jitter * sin(0.7 * $index))}]
        incr index
    }
    return [list $times $values]
}

# ==============================================================================
# read_wrdata
# ==============================================================================

test read-good-real {two real vectors, scale repeated per vector} -body {
    set rows [read_wrdata [case noise_good.dat]]
    list [llength $rows] [llength [lindex $rows 0]] \
        [lindex $rows 2 0] [lindex $rows 2 1] [lindex $rows 2 3]
} -result {5 4 28000000000.0 9.28589991e-10 5.32246877e-10}

test read-good-complex {four complex vectors, twelve columns} -body {
    set rows [read_wrdata [case sp_known.dat]]
    list [llength $rows] [llength [lindex $rows 0]] \
        [lindex $rows 1 4] [lindex $rows 1 5] [lindex $rows end 9]
} -result {7 12 3.04967786 -2.55898357 60000000000.0}

test read-good-transient {time and value columns} -body {
    set rows [read_wrdata [case wake_good.dat]]
    list [llength $rows] [llength [lindex $rows 0]] [lindex $rows 0 0]
} -result {138 2 0.0}

test read-missing {missing file} -body {
    read_wrdata [file join $scratch no_such.dat]
} -returnCodes error -match glob -result {cannot read *}

test read-directory {unreadable path} -body {
    read_wrdata $scratch
} -returnCodes error -match glob -result {cannot read *}

test read-empty {empty file} -body {
    read_wrdata [case empty.dat]
} -returnCodes error -match glob -result {*is empty}

test read-text {line of text} -body {
    read_wrdata [case noise_text.dat]
} -returnCodes error -match glob -result {*line 3: not a number: "Error:"}

test read-header {vector name header} -body {
    read_wrdata [case sp_text.dat]
} -returnCodes error -match glob -result {*line 1: not a number: "frequency"}

test read-nan {nan value} -body {
    read_wrdata [case sp_nan.dat]
} -returnCodes error -match glob -result {*line 4: nan in data}

test read-minus-nan {-nan value} -body {
    read_wrdata [case noise_nan.dat]
} -returnCodes error -match glob -result {*line 3: -nan in data}

test read-inf {inf value} -body {
    read_wrdata [case noise_inf.dat]
} -returnCodes error -match glob -result {*line 3: inf in data}

test read-columns-extra {row with an extra column} -body {
    read_wrdata [case noise_columns.dat]
} -returnCodes error -match glob -result {*line 3: 5 columns, expected 4}

test read-columns-missing {row with a missing column} -body {
    read_wrdata [case wake_columns.dat]
} -returnCodes error -match glob -result {*line 70: 1 columns, expected 2}

test read-truncated-number {last row cut inside a number} -body {
    read_wrdata [case sp_truncated.dat]
} -returnCodes error -match glob -result {*line 7: truncated last row}

test read-truncated-columns {last row cut between numbers} -body {
    read_wrdata [case noise_truncated.dat]
} -returnCodes error -match glob -result {*line 5: truncated last row, 3 of 4 columns}

test read-truncated-line-end {last row without its line end} -body {
    read_wrdata [case wake_truncated.dat]
} -returnCodes error -match glob -result {*line 138: truncated last row, no line end}

test read-short-last-row {short last row with a line end} -body {
    read_wrdata [case noise_short_row.dat]
} -returnCodes error -match glob -result {*line 5: truncated last row, 2 of 4 columns}

test read-blank-line {blank line inside the data} -setup {
    set path [file join [fresh_dir blank] blank.dat]
    spill $path " 1.0e+00  2.0e+00 \n\n 2.0e+00  3.0e+00 \n"
} -body {
    read_wrdata $path
} -returnCodes error -match glob -result {*line 2: blank line}

test read-hex {hex is not ngspice output} -setup {
    set path [file join [fresh_dir hex] hex.dat]
    spill $path " 1.0e+00  0x10 \n"
} -body {
    read_wrdata $path
} -returnCodes error -match glob -result {*not a number: "0x10"}

# ==============================================================================
# noise_figure_db
# ==============================================================================

test nf-source-only {noise equal to the source gives 3.01 dB} -body {
    set inoise [expr {4.0 * $boltzmann * 290.0 * 50.0}]
    noise_figure_db $inoise 50
} -match near -result 3.0103

test nf-pad {6.02 dB pad at 290 K, NF equals loss} -body {
    set inoise [expr {3.0 * 4.0 * $boltzmann * 290.0 * 50.0}]
    noise_figure_db $inoise 50
} -match near -result 6.0206

test nf-reference {t0 defaults to 290 K and is used when given} -body {
    set inoise [expr {4.0 * $boltzmann * 290.0 * 50.0}]
    list [noise_figure_db $inoise 50 290] [noise_figure_db $inoise 50 580]
} -match near_all -result {{3.0103 1.7609} 1e-4}

test nf-source-scale {source resistance scales the reference} -body {
    set inoise [expr {4.0 * $boltzmann * 290.0 * 50.0}]
    noise_figure_db $inoise 25
} -match near -result 4.7712

foreach {name arguments} {
    zero-noise      {0 50}
    negative-noise  {-1e-18 50}
    text-noise      {abc 50}
    nan-noise       {nan 50}
    zero-source     {1e-18 0}
    negative-source {1e-18 -50}
    zero-t0         {1e-18 50 0}
    negative-t0     {1e-18 50 -290}
    text-t0         {1e-18 50 hot}
} {
    test nf-bad-$name "noise figure rejects $name" -body {
        noise_figure_db {*}$arguments
    } -returnCodes error -result * -match glob
}

# ==============================================================================
# k_factor
# ==============================================================================

test k-pad {matched 6.02 dB pad} -body {
    k_factor {0 0} {0.5 0} {0.5 0} {0 0}
} -match near -result 2.125

test k-real-mismatch {S11 0.5, S22 0.4, S12 = S21 = 0.5} -body {
    # D = 0.2 - 0.25 = -0.05, K = (1 - 0.25 - 0.16 + 0.0025) / 0.5
    k_factor {0.5 0} {0.5 0} {0.5 0} {0.4 0}
} -match near -result 1.185

test k-complex {complex entries worked by hand} -body {
    # S12 S21 = 0.2j, S11 S22 = 0.10 + 0.05j, D = 0.10 - 0.15j, |D|^2 = 0.0325
    # K = (1 - 0.25 - 0.05 + 0.0325) / 0.4
    k_factor {0.3 0.4} {0.1 0} {0 2} {0.2 -0.1}
} -match near -result 1.83125

test k-zero-loop {S12 S21 of zero} -body {
    k_factor {0.1 0} {0 0} {2 0} {0.1 0}
} -returnCodes error -match glob -result {*zero*}

test k-bad-pair {entry that is not a pair} -body {
    k_factor {0.1} {0.1 0} {2 0} {0.1 0}
} -returnCodes error -match glob -result {S11 must be*}

test k-nan {nan entry} -body {
    k_factor {0.1 0} {0.1 nan} {2 0} {0.1 0}
} -returnCodes error -match glob -result {S12 imaginary part is not*}

# ==============================================================================
# mu_factor
# ==============================================================================

test mu-pad {matched 6.02 dB pad, 1 / |S12 S21|} -body {
    mu_factor {0 0} {0.5 0} {0.5 0} {0 0}
} -match near -result {4.0 1e-9}

test mu-real-mismatch {S11 0.5, S22 0.4, S12 = S21 = 0.5} -body {
    # D = -0.05, |S22 - D S11*| = 0.425, mu = 0.75 / (0.425 + 0.25); the port
    # swapped form would give 0.84 / 0.77 = 1.0909
    mu_factor {0.5 0} {0.5 0} {0.5 0} {0.4 0}
} -match near -result {1.111111 1e-6}

test mu-complex {complex entries worked by hand} -body {
    # D = 0.10 - 0.15j, D conj(S11) = -0.03 - 0.085j, S22 - D conj(S11) =
    # 0.23 - 0.015j of magnitude 0.230489, mu = 0.75 / (0.230489 + 0.2).
    # D S11 without the conjugate would give 2.1718.
    mu_factor {0.3 0.4} {0.1 0} {0 2} {0.2 -0.1}
} -match near -result {1.742206 1e-6}

test mu-k-disagree {K above 1 with |D| above 1, mu below 1} -body {
    # D = -1.5, K = (1 + 2.25) / 3, mu = 1 / 1.5
    list [k_factor {0 0} {1.5 0} {1 0} {0 0}] [mu_factor {0 0} {1.5 0} {1 0} {0 0}]
} -match near_all -result {{1.083333 0.666667} 1e-6}

test mu-unilateral {S12 of zero leaves mu defined} -body {
    # D = 0.15, S22 - D S11 = 0.225, mu = 0.75 / 0.225
    mu_factor {0.5 0} {0 0} {2 0} {0.3 0}
} -match near -result {3.333333 1e-6}

test mu-zero {S12 and S22 of zero} -body {
    mu_factor {0.5 0} {0 0} {2 0} {0 0}
} -returnCodes error -match glob -result {mu factor undefined*}

test mu-bad-pair {entry that is not a pair} -body {
    mu_factor {0.1 0} {0.1 0} {2} {0.1 0}
} -returnCodes error -match glob -result {S21 must be*}

test mu-nan {nan entry} -body {
    mu_factor {0.1 0} {0.1 0} {2 0} {nan 0}
} -returnCodes error -match glob -result {S22 real part is not*}

test mu-text {text entry} -body {
    mu_factor {0.1 abc} {0.1 0} {2 0} {0.1 0}
} -returnCodes error -match glob -result {S11 imaginary part is not*}

# ==============================================================================
# band_worst and value_at
# ==============================================================================

set table {
    {1.0  10.0  -5.0}
    {2.0   4.0  -1.0}
    {3.0   7.0  -9.0}
    {4.0   6.0  -2.0}
    {5.0  12.0  -3.0}
}

test band-min-inside {min of column 1 inside the band} -body {
    band_worst $table 1 1.5 4.5 min
} -match near_list -result {4.0 2.0}

test band-max-upper-edge {max of column 1 at the interpolated upper edge} -body {
    band_worst $table 1 1.5 4.5 max
} -match near_list -result {9.0 4.5}

test band-column-2 {column 2 over the same band} -body {
    list {*}[band_worst $table 2 1.5 4.5 min] {*}[band_worst $table 2 1.5 4.5 max]
} -match near_list -result {-9.0 3.0 -1.0 2.0}

test band-max-lower-edge {max at the interpolated lower edge} -body {
    band_worst $table 1 1.2 2.5 max
} -match near_list -result {8.8 1.2}

test band-min-lower-edge {min at the interpolated lower edge} -body {
    band_worst $table 2 1.0 1.5 min
} -match near_list -result {-5.0 1.0}

test band-upper-edge {max at the upper edge, min inside} -body {
    list {*}[band_worst $table 1 3.5 4.8 max] {*}[band_worst $table 1 3.5 4.8 min]
} -match near_list -result {10.8 4.8 6.0 4.0}

test band-descending {rows written high to low give the same answers} -body {
    set reversed [lreverse $table]
    list {*}[band_worst $reversed 1 1.5 4.5 min] \
        {*}[band_worst $reversed 1 1.5 4.5 max] \
        {*}[band_worst $reversed 1 1.2 2.5 max]
} -match near_list -result {4.0 2.0 9.0 4.5 8.8 1.2}

test band-rising {rising values: min at the low end, max at the high end} -body {
    set rising {{1.0 1.0} {2.0 2.0} {3.0 3.0}}
    list {*}[band_worst $rising 1 1.0 3.0 min] {*}[band_worst $rising 1 1.0 3.0 max]
} -match near_list -result {1.0 1.0 3.0 3.0}

test band-falling {falling values: min at the high end, max at the low end} -body {
    set falling {{1.0 3.0} {2.0 2.0} {3.0 1.0}}
    list {*}[band_worst $falling 1 1.0 3.0 min] {*}[band_worst $falling 1 1.0 3.0 max]
} -match near_list -result {1.0 3.0 3.0 1.0}

test band-single-point {a band of one frequency interpolates} -body {
    band_worst $table 1 2.25 2.25 min
} -match near_list -result {4.75 2.25}

test band-k-min-low {K from S-parameters, least stable at the low end} -body {
    set rows [list \
        [list 1e9 [k_factor {0.5 0} {0.5 0} {0.5 0} {0.4 0}]] \
        [list 2e9 [k_factor {0.3 0.4} {0.1 0} {0 2} {0.2 -0.1}]] \
        [list 3e9 [k_factor {0 0} {0.5 0} {0.5 0} {0 0}]]]
    list {*}[band_worst $rows 1 1e9 3e9 min] {*}[band_worst $rows 1 1e9 3e9 max]
} -match near_list -result {1.185 1e9 2.125 3e9}

test band-k-min-high {K from S-parameters, least stable at the high end} -body {
    set rows [list \
        [list 1e9 [k_factor {0 0} {0.5 0} {0.5 0} {0 0}]] \
        [list 2e9 [k_factor {0.3 0.4} {0.1 0} {0 2} {0.2 -0.1}]] \
        [list 3e9 [k_factor {0.5 0} {0.5 0} {0.5 0} {0.4 0}]]]
    band_worst $rows 1 1e9 3e9 min
} -match near_list -result {1.185 3e9}

test value-at {interpolated value} -body {
    list [value_at $table 1 3.5] [value_at $table 2 3.5] [value_at $table 1 5.0]
} -match near_list -result {6.5 -5.5 12.0}

foreach {name arguments pattern} {
    below      {1 0.5 3.0 min}   {*does not cover*}
    above      {1 2.0 5.5 max}   {*does not cover*}
    mode       {1 2.0 3.0 mean}  {mode must be min or max*}
    reversed   {1 4.0 2.0 min}   {band start * is above band stop*}
    column-0   {0 2.0 3.0 min}   {column must be*}
    column-3   {3 2.0 3.0 min}   {column 3 is missing*}
} {
    test band-bad-$name "band_worst rejects $name" -body {
        band_worst $table {*}$arguments
    } -returnCodes error -match glob -result $pattern
}

test band-bad-order {frequencies out of order} -body {
    band_worst {{1.0 1.0} {3.0 2.0} {2.0 3.0}} 1 1.0 2.0 min
} -returnCodes error -match glob -result {frequency is not monotonic*}

test band-bad-repeated {a repeated frequency} -body {
    band_worst {{1.0 1.0} {2.0 2.0} {2.0 3.0} {3.0 4.0}} 1 1.0 3.0 min
} -returnCodes error -match glob -result {repeated frequency 2.0}

test value-at-repeated {a repeated frequency, written high to low} -body {
    value_at {{3.0 4.0} {2.0 3.0} {2.0 2.0} {1.0 1.0}} 1 2.5
} -returnCodes error -match glob -result {repeated frequency 2.0}

test band-bad-ragged {a row with an extra column} -body {
    band_worst {{1.0 1.0} {2.0 2.0 9.0} {3.0 4.0}} 1 1.0 3.0 min
} -returnCodes error -match glob -result {row 2 has 3 columns, the first has 2}

# ==============================================================================
# tone_amplitude
# ==============================================================================

set steady [tone_record 1e9 12e-9 50 {{time} {return 0.7}} 0.5]

test tone-steady {0.7 V sine on a non-uniform grid} -body {
    lassign $steady times values
    tone_amplitude $times $values 1e9 2e-9 3e-9
} -match near -result {0.7 0.002}

test tone-whole-periods {window cut to whole periods from t1} -body {
    lassign $steady times values
    tone_amplitude $times $values 1e9 0.13e-9 5.9e-9
} -match near -result {0.7 0.002}

test tone-selective {offset and second harmonic do not leak in} -body {
    lassign $steady times values
    set mixed {}
    foreach time $times value $values {
        lappend mixed [expr {$value + 0.2 + 0.35 * sin(4.0 * $pi * 1e9 * $time)}]
    }
    list [tone_amplitude $times $mixed 1e9 1e-9 6e-9] \
        [tone_amplitude $times $mixed 2e9 1e-9 6e-9]
} -match near_all -result {{0.7 0.35} 0.003}

test tone-too-few-points {five points a period} -body {
    lassign [tone_record 1e9 6e-9 5 {{time} {return 1.0}}] times values
    tone_amplitude $times $values 1e9 1e-9 3e-9
} -returnCodes error -match glob -result {*fewer than 8 per period}

test tone-not-covered {window past the end of the record} -body {
    lassign $steady times values
    tone_amplitude $times $values 1e9 10e-9 13e-9
} -returnCodes error -match glob -result {*does not cover window*}

test tone-short-window {window under one period} -body {
    lassign $steady times values
    tone_amplitude $times $values 1e9 2e-9 2.5e-9
} -returnCodes error -match glob -result {*shorter than one period*}

test tone-mismatched {times and values of different length} -body {
    tone_amplitude {0 1 2} {0 1} 1e9 0 1
} -returnCodes error -match glob -result {3 times against 2 values}

test tone-repeated-time {a repeated time point} -body {
    lassign $steady times values
    set times [linsert $times 40 [lindex $times 39]]
    set values [linsert $values 40 [lindex $values 39]]
    tone_amplitude $times $values 1e9 2e-9 3e-9
} -returnCodes error -match glob -result {repeated time *}

# ==============================================================================
# settle_time
# ==============================================================================

# Turn-on at 1 ns with a 4 ns time constant: 1 dB below the final level at
# -tau ln(1 - 10^(-1/20)) = 2.2187 tau after enable.
set tau         4e-9
set rise_answer [expr {-$tau * log(1.0 - pow(10.0, -1.0 / 20.0))}]
set fall_answer [expr {$tau * log(0.5 / (pow(10.0, 1.0 / 20.0) - 1.0))}]

set rising [tone_record 10e9 46e-9 40 [list {time} [format {
    expr {$time < 1e-9 ? 0.0 : 1.0 - exp(-($time - 1e-9) / %g)}
} $tau]] 0.3]

set falling [tone_record 10e9 46e-9 40 [list {time} [format {
    expr {$time < 1e-9 ? 0.0 : 1.0 + 0.5 * exp(-($time - 1e-9) / %g)}
} $tau]] 0.3]

test settle-rising {first-order turn-on, within 2%} -body {
    lassign $rising times values
    set wake [settle_time $times $values 10e9 1e-9 1.0 10e-9]
    expr {abs($wake / $rise_answer - 1.0) < 0.02 ? "ok" : $wake}
} -result ok

test settle-overshoot {decaying overshoot from above, within 2%} -body {
    lassign $falling times values
    set wake [settle_time $times $values 10e9 1e-9 1.0 10e-9]
    expr {abs($wake / $fall_answer - 1.0) < 0.02 ? "ok" : $wake}
} -result ok

test settle-tolerance {a looser tolerance settles sooner} -body {
    lassign $rising times values
    set wake [settle_time $times $values 10e9 1e-9 3.0 10e-9]
    set answer [expr {-$tau * log(1.0 - pow(10.0, -3.0 / 20.0))}]
    expr {abs($wake / $answer - 1.0) < 0.02 ? "ok" : $wake}
} -result ok

test settle-at-once {in tolerance from the first window} -body {
    lassign $steady times values
    settle_time $times $values 1e9 0.5e-9 1.0 10e-9
} -result 0.0

test settle-dropout {a late dip restarts the count} -body {
    lassign [tone_record 1e9 40e-9 40 {{time} {
        expr {$time >= 6e-9 && $time < 7e-9 ? 0.5 : 1.0}
    }}] times values
    settle_time $times $values 1e9 2e-9 1.0 10e-9
} -match near -result {5e-9 1e-12}

test settle-late {last window out of tolerance} -body {
    lassign [tone_record 1e9 20e-9 40 {{time} {
        expr {$time >= 17e-9 ? 0.5 : 1.0}
    }}] times values
    settle_time $times $values 1e9 2e-9 1.0 10e-9
} -returnCodes error -match glob -result {*still outside*}

test settle-silent {no tone at all} -body {
    lassign [tone_record 1e9 20e-9 40 {{time} {return 0.0}}] times values
    settle_time $times $values 1e9 2e-9 1.0 10e-9
} -returnCodes error -match glob -result {*settled tone amplitude is zero}

test settle-short {record shorter than the settle window after start} -body {
    lassign $steady times values
    settle_time $times $values 1e9 5e-9 1.0 10e-9
} -returnCodes error -match glob -result {record is too short*}

test settle-gone {the tone stops, leaving a DC level in the settle window} -body {
    lassign [tone_record 1e9 40e-9 40 {{time} {
        expr {$time < 20e-9 ? 1.0 : 0.0}
    }}] times values
    set values [lmap value $values {expr {$value + 0.7}}]
    settle_time $times $values 1e9 2e-9 1.0 10e-9
} -returnCodes error -match glob -result {*the tone is gone}

test settle-gone-quiet {the tone falls 140 dB, the same} -body {
    lassign [tone_record 1e9 40e-9 40 {{time} {
        expr {$time < 20e-9 ? 1.0 : 1e-7}
    }}] times values
    settle_time $times $values 1e9 2e-9 1.0 10e-9
} -returnCodes error -match glob -result {*the tone is gone}

test settle-small-kept {a tone 100 dB down throughout is still a tone} -body {
    lassign [tone_record 1e9 40e-9 40 {{time} {return 1e-5}}] times values
    settle_time $times $values 1e9 2e-9 1.0 10e-9
} -result 0.0

test settle-zero-window {a settle window of zero} -body {
    lassign $steady times values
    settle_time $times $values 1e9 0.5e-9 1.0 0
} -returnCodes error -match glob -result {settle window must be positive*}

# ==============================================================================
# Known two-ports through ngspice
# ==============================================================================

foreach {corner temp expected} {
    290k  16.85  3.10
    27c   27     3.17
    125c  125    3.85
} {
    test duplexer-nf-$corner "duplexer NF at .temp $temp" -body {
        set dir [fresh_dir duplexer-$corner]
        run_ngspice duplexer_noise.cir $dir [list {^\.temp\s+\S+} ".temp $temp"]
        dict get [post_figures post_noise.tcl $dir duplexer_noise.cir] nf_28g_db
    } -match near -result [list $expected 0.02]
}

test pad-nf {6.02 dB pad, NF equals loss at 290 K} -body {
    set dir [fresh_dir pad-noise]
    run_ngspice pad_noise.cir $dir
    dict get [post_figures post_noise.tcl $dir pad_noise.cir] nf_28g_db
} -match near -result {6.0206 0.005}

test pad-sp {6.02 dB pad through post_sp} -body {
    set dir [fresh_dir pad-sp]
    run_ngspice pad_sp.cir $dir
    set result [post_figures post_sp.tcl $dir]
    list [dict get $result s21_min_db] [dict get $result s21_28g_db] \
        [dict get $result k_min] [dict get $result mu_min] \
        [expr {[dict get $result s11_max_db] < -100}]
} -match near_all -result {{-6.0206 -6.0206 2.125 4.0 1} 0.001}

test wake-tone {ngspice tone with a 4 ns turn-on through post_wake} -body {
    set dir [fresh_dir wake]
    run_ngspice wake_tone.cir $dir
    set result [post_figures post_wake.tcl $dir 10e9 1e-9 0.04]
    set wake [expr {[dict get $result wake_ns] * 1e-9}]
    list [expr {abs($wake / $rise_answer - 1.0) < 0.02}] \
        [dict get $result gain_db] [dict get $result out_amplitude_mv]
} -match near_all -result {{1 0.0 20.0} 0.02}

test wake-gain-reference {gain is against half the source EMF} -body {
    set dir [file join $scratch wake]
    dict get [post_figures post_wake.tcl $dir 10e9 1e-9 0.02] gain_db
} -match near -result {6.0206 0.02}

# ==============================================================================
# Post scripts on known files
# ==============================================================================

test post-sp-known {band edges, in-band worst and K from a known table} -body {
    set dir [fresh_dir sp-known]
    file copy [case sp_known.dat] [file join $dir sp.dat]
    set result [post_figures post_sp.tcl $dir]
    lmap name {s21_min_db s21_min_freq_ghz s11_max_db s11_max_freq_ghz
               s21_28g_db k_min k_min_freq_ghz mu_min mu_min_freq_ghz} {dict get $result $name}
} -match near_all -result {{10.5 26 -8.0 29.5 12.5 0.0522862 60 0.570725 60} 1e-4}

# Worst S21 and S11 exactly at one band edge and lowest K and mu exactly at
# one sweep end, with worse points just outside and better ones just inside,
# so a band or sweep end moved by a step reads another figure. S21 is 3.0
# (9.5424 dB) and |S11| 0.5 (-6.0206 dB) at the edge. The end row is the
# matched pad with |S11| of 0.01: K = (1 - 1e-4 + 0.0625) / 0.5 = 2.1248 and
# mu = 0.9999 / (0.0025 + 0.25) = 3.96.
foreach {which edge end} {
    low   24.25  1
    high  29.5   60
} {
    test post-sp-edge-$which "worst figures at the $which band edge and sweep end" -body {
        set dir [fresh_dir sp-edge-$which]
        file copy [case sp_edge_$which.dat] [file join $dir sp.dat]
        set result [post_figures post_sp.tcl $dir]
        lmap name {s21_min_db s21_min_freq_ghz s11_max_db s11_max_freq_ghz
                   s21_28g_db k_min k_min_freq_ghz mu_min mu_min_freq_ghz} {dict get $result $name}
    } -match near_all -result [list [list 9.54243 $edge -6.02060 $edge 13.9794 2.1248 $end 3.96 $end] 1e-4]
}

test post-sp-repeated {a repeated frequency row} -body {
    set dir [fresh_dir sp-repeated]
    set lines [split [slurp [case sp_edge_low.dat]] \n]
    spill [file join $dir sp.dat] [join [linsert $lines 4 [lindex $lines 3]] \n]
    lassign [run_post post_sp.tcl $dir] status out err
    list $status $out [string match {*repeated frequency 24250000000.0*} $err]
} -result {1 {} 1}

test post-sp-extra-column {a thirteenth column on every row} -body {
    set dir [fresh_dir sp-extra]
    set text {}
    foreach line [split [string trimright [slurp [case sp_edge_low.dat]] \n] \n] {
        append text $line " 0.00000000e+00 \n"
    }
    spill [file join $dir sp.dat] $text
    lassign [run_post post_sp.tcl $dir] status out err
    list $status $out [string match {*13 columns, expected 12*} $err]
} -result {1 {} 1}

test post-noise-known {duplexer spectrum at 27 C} -body {
    set dir [fresh_dir noise-known]
    file copy [case noise_good.dat] [file join $dir noise.dat]
    plain_deck $dir
    dict get [post_figures post_noise.tcl $dir] nf_28g_db
} -match near -result {3.17 0.02}

# ==============================================================================
# Source resistance from the deck
# ==============================================================================

proc noise_with_deck {name lines} {
    set dir [fresh_dir noise-deck-$name]
    file copy [case noise_good.dat] [file join $dir noise.dat]
    noise_deck $dir $lines
    return $dir
}

test noise-deck-param {a 100 ohm source from .param lowers the NF} -body {
    set dir [noise_with_deck param {".param rsource=100" "Rsrc src ant {rsource} noisy=0"}]
    set result [post_figures post_noise.tcl $dir]
    list [dict get $result nf_28g_db] [dict get $result rsource_ohm]
} -match near_all -result {{1.8703 100} 0.005}

foreach {order first second expected} {
    50-then-100  50   100  1.8703
    100-then-50  100  50   3.17
} {
    test noise-deck-last-$order "the last .param counts, $order" -body {
        set dir [noise_with_deck last-$order [list \
            ".param rsource=$first" "Rsrc src ant {rsource} noisy=0" ".param rsource=$second"]]
        dict get [post_figures post_noise.tcl $dir] nf_28g_db
    } -match near -result [list $expected 0.02]
}

test noise-deck-number {a plain value with a scale suffix on a continuation line} -body {
    set dir [noise_with_deck number {"Rsrc src ant" "+ 0.1k noisy=0"}]
    dict get [post_figures post_noise.tcl $dir] rsource_ohm
} -match near -result {100 1e-9}

test noise-deck-bench {the noise bench's own deck gives 50 ohm} -body {
    set dir [fresh_dir noise-deck-bench]
    file copy [case noise_good.dat] [file join $dir noise.dat]
    file copy [file join $root benches noise.sp] [file join $dir run.sp]
    set result [post_figures post_noise.tcl $dir]
    list [dict get $result rsource_ohm] [dict get $result nf_28g_db]
} -match near_all -result {{50 3.17} 0.02}

foreach {name lines pattern} {
    missing-param   {"Rsrc src ant {rsource} noisy=0"}                         {*uses rsource, which no .param defines*}
    expression      {".param rsource=50" "Rsrc src ant {2*rsource} noisy=0"}   {*not a SPICE number*}
    noisy           {".param rsource=50" "Rsrc src ant {rsource}"}             {*must be noiseless*}
    two-sources     {"Rsrc src ant 50 noisy=0" "rsrc src2 ant 50 noisy=0"}      {*2 Rsrc lines, expected one*}
    no-source       {"Rload out 0 50"}                                         {*0 Rsrc lines, expected one*}
    no-value        {"Rsrc src ant"}                                           {*Rsrc has no value*}
    text-value      {"Rsrc src ant fifty noisy=0"}                             {*not a SPICE number*}
    zero-value      {"Rsrc src ant 0 noisy=0"}                                 {*not positive*}
} {
    test noise-deck-bad-$name "post_noise rejects a deck with $name" -body {
        set dir [noise_with_deck bad-$name $lines]
        lassign [run_post post_noise.tcl $dir] status out err
        list $status $out [string match $pattern $err]
    } -result {1 {} 1}
}

test noise-deck-missing {no deck beside the data} -body {
    set dir [fresh_dir noise-deck-missing]
    file copy [case noise_good.dat] [file join $dir noise.dat]
    lassign [run_post post_noise.tcl $dir] status out err
    list $status $out [string match {*cannot read the deck*} $err]
} -result {1 {} 1}

test post-wake-known {short 1 GHz turn-on} -body {
    set dir [fresh_dir wake-known]
    file copy [case wake_good.dat] [file join $dir wake.dat]
    set result [post_figures post_wake.tcl $dir 1e9 1e-9 0.1]
    lmap name {wake_ns gain_db out_amplitude_mv} {dict get $result $name}
} -match near_all -result {{1.0 0.0 50.0} 0.05}

test post-current-dir {without SIGNOFF_DIR the current folder is read} -body {
    set dir [fresh_dir here]
    file copy [case noise_good.dat] [file join $dir noise.dat]
    plain_deck $dir
    set here [pwd]
    cd $dir
    set failed [catch {post_figures post_noise.tcl -unset} result]
    cd $here
    if {$failed} {
        error $result
    }
    dict get $result nf_28g_db
} -match near -result {3.17 0.02}

test post-empty-dir {an empty SIGNOFF_DIR is refused} -body {
    lassign [run_post post_noise.tcl ""] status out err
    list $status $out [string match *SIGNOFF_DIR* $err]
} -result {1 {} 1}

test post-noise-usage {two arguments} -body {
    lassign [run_post post_noise.tcl [file join $scratch noise-known] run.sp 50] status out err
    list $status $out [string match *usage* $err]
} -result {1 {} 1}

test post-noise-squared {a V^2/Hz spectrum is refused} -body {
    set dir [fresh_dir noise-squared]
    set text {}
    foreach row [read_wrdata [case noise_good.dat]] {
        lassign $row freq inoise scale onoise
        append text [format "% .8e % .8e % .8e % .8e \n" \
            $freq [expr {$inoise ** 2}] $scale [expr {$onoise ** 2}]]
    }
    spill [file join $dir noise.dat] $text
    plain_deck $dir
    lassign [run_post post_noise.tcl $dir] status out err
    list $status $out [string match *sqrnoise* $err]
} -result {1 {} 1}

test post-sp-singlescale {a wr_singlescale file is refused} -body {
    set dir [fresh_dir sp-single]
    set text {}
    foreach row [read_wrdata [case sp_known.dat]] {
        set single [list [lindex $row 0]]
        foreach column {1 2 4 5 7 8 10 11} {
            lappend single [lindex $row $column]
        }
        foreach value $single {
            append text [format "% .8e " $value]
        }
        append text \n
    }
    spill [file join $dir sp.dat] $text
    lassign [run_post post_sp.tcl $dir] status out err
    list $status $out [string match {*9 columns, expected 12*} $err]
} -result {1 {} 1}

# ==============================================================================
# Post scripts on garbled or missing output
# ==============================================================================

foreach {script prefix data arguments} {
    post_sp.tcl     sp     sp.dat     {}
    post_noise.tcl  noise  noise.dat  {}
    post_wake.tcl   wake   wake.dat   {1e9 1e-9 0.1}
} {
    foreach {defect source pattern} [list \
        missing    {}                       {*cannot read*} \
        empty      empty.dat                {*is empty*} \
        text       ${prefix}_text.dat       {*not a number*} \
        nan        ${prefix}_nan.dat        {*nan in data*} \
        truncated  ${prefix}_truncated.dat  {*truncated last row*} \
        columns    ${prefix}_columns.dat    {*columns, expected*}] {
        test $prefix-bad-$defect "$script on a $defect data file" -setup {
            set dir [fresh_dir $prefix-$defect]
            if {$prefix eq "noise"} {
                plain_deck $dir
            }
            if {$source ne ""} {
                file copy [case $source] [file join $dir $data]
            }
        } -body {
            lassign [run_post $script $dir {*}$arguments] status out err
            list $status $out [string match -nocase $pattern $err]
        } -result {1 {} 1}
    }
}

# ==============================================================================
# dc_settle and post_startup
# ==============================================================================

# First-order records: the 5 % band is entered at -tau ln 0.05 = 2.9957 tau,
# which falls between the 1 ns samples at 299 and 300 ns for a 100 ns tau.
# The settled time is the last sample outside the band, so it reads 299 ns.
proc dc_record {tau t_stop step shape} {
    set times  {}
    set values {}
    for {set time 0.0} {$time <= $t_stop} {set time [expr {$time + $step}]} {
        lappend times  $time
        lappend values [apply $shape $time $tau]
    }
    return [list $times $values]
}

test dc-settle-rising {rising first-order step, 5 % band} -body {
    lassign [dc_record 100e-9 3e-6 1e-9 {{t tau} {expr {2e-3 * (1.0 - exp(-$t / $tau))}}}] times values
    lassign [dc_settle $times $values 0.05 500e-9] settled final
    list $settled $final
} -match near_all -result {{299e-9 2e-3} 1e-12}

test dc-settle-falling {overshoot decaying from above, same answer} -body {
    lassign [dc_record 100e-9 3e-6 1e-9 {{t tau} {expr {2e-3 * (1.0 + exp(-$t / $tau))}}}] times values
    lassign [dc_settle $times $values 0.05 500e-9] settled final
    list $settled $final
} -match near_all -result {{299e-9 2e-3} 1e-12}

test dc-settle-tolerance {a 1 % band is entered at 4.6052 tau} -body {
    lassign [dc_record 100e-9 3e-6 1e-9 {{t tau} {expr {2e-3 * (1.0 - exp(-$t / $tau))}}}] times values
    lindex [dc_settle $times $values 0.01 500e-9] 0
} -match near -result {460e-9 1e-12}

test dc-settle-negative {a negative current settles by its magnitude} -body {
    lassign [dc_record 100e-9 3e-6 1e-9 {{t tau} {expr {-3.2e-3 * (1.0 - exp(-$t / $tau))}}}] times values
    dc_settle $times $values 0.05 500e-9
} -match near_all -result {{299e-9 -3.2e-3} 1e-12}

test dc-settle-slower {twice the time constant, twice the time} -body {
    lassign [dc_record 200e-9 6e-6 1e-9 {{t tau} {expr {2e-3 * (1.0 - exp(-$t / $tau))}}}] times values
    dc_settle $times $values 0.05 500e-9
} -match near_all -result {{599e-9 2e-3} 1e-12}

test dc-settle-late-dip {a late dip restarts the count} -body {
    lassign [dc_record 100e-9 3e-6 1e-9 {{t tau} {
        expr {1.0 - exp(-$t / $tau) - (abs($t - 1.2e-6) < 20e-9 ? 0.2 : 0.0)}}}] times values
    lassign [dc_settle $times $values 0.05 500e-9] settled
    expr {$settled > 1.2e-6 && $settled < 1.23e-6}
} -result 1

test dc-settle-unsettled {still outside the band at the last point} -body {
    lassign [dc_record 100e-9 3e-6 1e-9 {{t tau} {expr {$t > 2.99e-6 ? 2.0 : 1.0}}}] times values
    dc_settle $times $values 0.05 500e-9
} -returnCodes error -match glob -result {*still outside the band*}

test dc-settle-repeated {a repeated time point} -body {
    dc_settle {0 1e-9 1e-9 2e-9 3e-9} {1 1 1 1 1} 0.05 1e-9
} -returnCodes error -match glob -result {repeated time*}

test dc-settle-short {record shorter than the final window} -body {
    dc_settle {0 1e-9 2e-9} {1 1 1} 0.05 500e-9
} -returnCodes error -match glob -result {*shorter than*}

# Supply ramp to 2.5 V over 1 us, so it passes 90 % at 0.9 us. A 400 ns
# stage is not quite settled at 3 us: its mean over the last 500 ns is
# 1 - 0.8 (exp(-6.25) - exp(-7.5)) = 0.998898 of the step, and it stays
# outside 5 % of that mean until -400 ns ln(1 - 0.95 x 0.998898) = 1190.0 ns,
# so settling reads 1190 - 900 ns = 0.290 us.
proc startup_file {dir tau_one tau_two} {
    set text {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 1e-9}]
        set supply [expr {min(2.5, 2.5 * $time / 1e-6)}]
        set one [expr {3.2e-3 * (1.0 - exp(-$time / $tau_one))}]
        set two [expr {2.0e-3 * (1.0 - exp(-$time / $tau_two))}]
        foreach value [list $time $supply $time $one $time $two] {
            append text [format "% .8e " $value]
        }
        append text \n
    }
    spill [file join $dir startup.dat] $text
}

test post-startup-stage-two-late {stage two sets the time} -body {
    set dir [fresh_dir startup-late]
    startup_file $dir 100e-9 400e-9
    set result [post_figures post_startup.tcl $dir]
    lmap name {settle_us stage_one_ma stage_two_ma} {dict get $result $name}
} -match near_all -result {{0.290 3.2 1.99780} 1e-5}

test post-startup-stage-one-late {the same with the stages swapped} -body {
    set dir [fresh_dir startup-swapped]
    startup_file $dir 400e-9 100e-9
    set result [post_figures post_startup.tcl $dir]
    lmap name {settle_us stage_one_ma stage_two_ma} {dict get $result $name}
} -match near_all -result {{0.290 3.19647 2.0} 1e-5}

test post-startup-scales {time columns that disagree} -body {
    set dir [fresh_dir startup-scales]
    spill [file join $dir startup.dat] " 0.0 0.0 0.0 1.0 0.0 1.0 \n 1e-9 2.5 1e-9 1.0 2e-9 1.0 \n"
    lassign [run_post post_startup.tcl $dir] status out err
    list $status $out [string match {*scale columns disagree at 1e-9 s*} $err]
} -result {1 {} 1}

test post-startup-repeated {a repeated time row} -body {
    set dir [fresh_dir startup-repeated]
    startup_file $dir 100e-9 400e-9
    set lines [split [slurp [file join $dir startup.dat]] \n]
    spill [file join $dir startup.dat] [join [linsert $lines 500 [lindex $lines 499]] \n]
    lassign [run_post post_startup.tcl $dir] status out err
    list $status $out [string match {*repeated time*} $err]
} -result {1 {} 1}

test post-startup-missing {no startup.dat} -body {
    lassign [run_post post_startup.tcl [fresh_dir startup-missing]] status out err
    list $status $out [string match -nocase {*cannot read*} $err]
} -result {1 {} 1}

test post-startup-columns {a file with four columns} -body {
    set dir [fresh_dir startup-columns]
    spill [file join $dir startup.dat] " 0.0 0.0 0.0 1.0 \n 1e-9 2.5 1e-9 1.0 \n"
    lassign [run_post post_startup.tcl $dir] status out err
    list $status $out [string match -nocase {*columns, expected 6*} $err]
} -result {1 {} 1}

test post-startup-nan {a nan in a current column} -body {
    set dir [fresh_dir startup-nan]
    startup_file $dir 100e-9 400e-9
    set text [slurp [file join $dir startup.dat]]
    regsub {(\n\s*\S+\s+\S+\s+\S+\s+)\S+} $text {\1nan} text
    spill [file join $dir startup.dat] $text
    lassign [run_post post_startup.tcl $dir] status out err
    list $status $out [string match -nocase {*nan*} $err]
} -result {1 {} 1}

# ==============================================================================
# Summary
# ==============================================================================

# cleanupTests clears the counters, so the failure count is taken first.
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0 ? 1 : 0}]

# ------------------------------------------------------------------------------
# model.tcl    model parameters from the transistors, and the model against them
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [pwd]
lappend auto_path [file join $root scripts]
package require orivane::measure
package require orivane::bench
namespace import ::orivane::measure::* ::orivane::bench::*

# A run still going when the bench gives up is stopped with it.
::orivane::bench::init model {
    foreach process [dict values $::running] {
        catch {exec kill {*}$process}
    }
}

set started [clock milliseconds]
set seconds [dict create]
set running [dict create]

# ==============================================================================
# Settings
# ==============================================================================

set osdi            [file join $root build/model/orivane_lna.osdi]
set code            8
set iref_a          200e-6
set z0              50.0
set load_c          20e-15
set t_ref           290.0

# 24.25 to 29.5 GHz in 0.25 GHz steps, so 28 GHz is a point of the sweep
set f_ref           28e9
set f_low           24.25e9
set f_high          29.5e9
set sp_points       22
set shape_q_flat    0.1

# wake, as the wake bench
set t_en            10e-9
set wake_stop       80e-9
set wake_tone_dbm   -40
set tol_db          1.0
set settle_window   10e-9
set wake_agree      0.1e-9
set wake_tries      8

# 20 points a period at 28 GHz
set step_s          1.78e-12

# Transistor ladder. Every step is a whole number of periods, so the level
# changes at a zero crossing of the tone.
set ladder_from     -30
set ladder_to       -10
set ladder_step_db  1
set first_hold      2e-9
set step_hold       0.5e-9
set vce_limit       1.5
set fit_floor_db    0.3
set compression_agree 0.02
set compression_tries 8

# model ladder for the compression point
set model_from      -40
set model_to        0
set model_step_db   0.5

set noise_trial     1e-23
set enable_width    0.05

# ==============================================================================
# Helpers
# ==============================================================================

proc figure {name value places} {
    set scale [expr {10.0 ** $places}]
    set value [expr {round($value * $scale) / $scale}]
    puts [format "%-24s = %.${places}f" $name [expr {$value == 0.0 ? 0.0 : $value}]]
}

# EMF amplitude of a 50 ohm source with this available power
proc emf {dbm} {
    return [expr {sqrt(8.0 * $::z0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

proc db {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

# ==============================================================================
# Complex numbers as {re im}
# ==============================================================================

proc c+ {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc c- {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        fail "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Y of a two-port from its S at z0: y0 (I - S)(I + S)^-1
proc y_from_s {s11 s12 s21 s22} {
    set one {1.0 0.0}
    set a11 [c+ $one $s11]
    set a22 [c+ $one $s22]
    set b11 [c- $one $s11]
    set b22 [c- $one $s22]
    set det [c- [c* $a11 $a22] [c* $s12 $s21]]
    set y0  [list [expr {1.0 / $::z0}] 0.0]
    set y2  [list [expr {-2.0 / $::z0}] 0.0]
    set y11 [c* $y0 [c/ [c+ [c* $b11 $a22] [c* $s12 $s21]] $det]]
    set y12 [c* $y2 [c/ $s12 $det]]
    set y21 [c* $y2 [c/ $s21 $det]]
    set y22 [c* $y0 [c/ [c+ [c* $b22 $a11] [c* $s12 $s21]] $det]]
    return [list $y11 $y12 $y21 $y22]
}

# ==============================================================================
# Environment
# ==============================================================================

set folder  [setting SIGNOFF_DIR]
set header  [readable [setting SIGNOFF_HEADER] "header"]
set netlist [readable [setting SIGNOFF_NETLIST] "netlist"]
set vdd     [setting SIGNOFF_VDD]
set corner  [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
if {![file isdirectory $folder]} {
    fail "SIGNOFF_DIR $folder is not a folder"
}
if {![file isfile $osdi]} {
    fail "$osdi is missing; run make model first"
}
if {[catch {::orivane::measure::Positive $vdd "SIGNOFF_VDD"} message]} {
    fail $message
}

# ==============================================================================
# Sessions
# ==============================================================================


set fatal {^\s*(?:Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line|Undefined parameter|Unable to open|cannot open|Too (?:few|many) parameters|Transient op|DC solution failed}

# An ngspice run of a deck written into SIGNOFF_DIR, its output copied into
# the log as it comes. Line buffering keeps ngspice's stderr notes from
# splitting a printed number.
proc launch {tag deck} {
    unset -nocomplain ::finished($tag)
    set deck_path [file join $::folder $tag.sp]
    set channel [open $deck_path w]
    puts -nonewline $channel $deck
    close $channel

    set log [open [file join $::folder $tag.log] w]
    if {[catch {open |[list stdbuf -oL ngspice -b $deck_path 2>@1] r} pipe]} {
        fail "cannot start ngspice on $deck_path: $pipe"
    }
    dict set ::running $tag [pid $pipe]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list drain $tag $pipe $log [clock milliseconds]]
}

proc drain {tag pipe log started} {
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} result]
    dict unset ::running $tag
    close $log
    dict incr ::seconds $tag [expr {([clock milliseconds] - $started) / 1000}]
    set ::finished($tag) [list $status $result]
}

# the log of a launched run once it has ended cleanly
proc await {tag} {
    while {![info exists ::finished($tag)]} {
        vwait ::finished($tag)
    }
    lassign $::finished($tag) status result
    set log_path [file join $::folder $tag.log]
    set channel [open $log_path r]
    set log [read $channel]
    close $channel

    set number 0
    foreach line [split $log \n] {
        incr number
        if {[regexp $::fatal $line]} {
            fail "ngspice log line $number: [string trim $line]; see $log_path"
        }
    }
    if {$status} {
        fail "ngspice failed on [file join $::folder $tag.sp]: $result; see $log_path"
    }
    return $log
}

proc simulate {tag deck} {
    launch $tag $deck
    return [await $tag]
}

proc table {name columns} {
    if {[catch {read_table $name $columns} rows]} {
        fail $rows
    }
    return $rows
}

# a value that the deck printed as "name = number"
proc printed {log name tag} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || [catch {::orivane::measure::Number $value $name} value]} {
        fail "$tag printed no number for $name; see [file join $::folder $tag.log]"
    }
    return $value
}

proc wrdata_path {name} {
    return [file join $::folder $name]
}

# ==============================================================================
# Decks
# ==============================================================================

# The drive of the project's decks. EN is high from the start unless a wake
# is asked for.
proc drive {{wake 0}} {
    set en_from [expr {$wake ? 0 : 1}]
    set en_at   [expr {$wake ? $::t_en : 0}]
    return [string map [list @FROM@ $en_from @AT@ $en_at @CODE@ $::code @IREF@ $::iref_a @ROOT@ $::root] {
.param supply_held=1 supply_ramp=1u vcc_delay=0 vcc1_delay=0
+      en_from=@FROM@ en_to=1 en_at=@AT@ en_edge=0.1n en_width=1 en_period=2
+      code=@CODE@ iref=@IREF@
.include "@ROOT@/benches/drive.sp"
}]
}

# A deck of the bench: title, includes, the body, and a control block whose
# first lines (loading the model) come before the analyses.
proc deck {title includes body control analyses} {
    return [string map [list \
        @TITLE@ $title @INCLUDES@ $includes @BODY@ $body @CONTROL@ $control \
        @ANALYSES@ $analyses] {* model bench, @TITLE@
@INCLUDES@
@BODY@
.control
@CONTROL@if $?num_threads = 0
  set num_threads=1
end
@ANALYSES@
.endc
.end
}]
}

proc transistor_deck {tag body analyses} {
    set includes [join [lmap path [list $::header $::netlist \
        $::root/circuit/passives.sp $::root/circuit/duplexer.sp $::root/circuit/orivane_lna.sp] {
        format {.include "%s"} $path
    }] \n]
    return [deck "transistors, $tag, corner $::corner" $includes $body "" $analyses]
}

proc model_deck {tag card body analyses} {
    set includes [format ".include \"%s\"\n.include \"%s\"\n%s" $::header $::root/circuit/duplexer.sp $card]
    return [deck "Verilog-A model, $tag, corner $::corner" $includes $body "pre_osdi $::osdi\n" $analyses]
}

# circuit parts
set part(lna) {Xdut   rfin   rfout  en trim0 trim1 trim2 trim3 iref vcc vcc1 0  orivane_lna}
set part(model) {Nlna   rfin   rfout  en 0  orivane_model}
set part(enabled) [format {.include "%s/benches/enabled.sp"} $root]

set part(sp_chain) {
* antenna port, the PA winding idle
Vant   ant    0      dc 0 ac 1 portnum 1 z0 50
Xdup   ant    rfin   pa     duplexer
@LNA@
Vout   rfout  0      dc 0 ac 0 portnum 2 z0 50
Cps    rfout  0      @LOAD_C@
}

set part(noise_chain) {
* noiseless source, its 290 K noise is added by the measurement
Vsrc   src    0      dc 0 ac 1
Rsrc   src    ant    50 noisy=0
Xdup   ant    rfin   pa     duplexer
@LNA@
Rps    rfout  0      50 noisy=0
Cps    rfout  0      @LOAD_C@
}

set part(tone_chain) {
Rsrc   src    ant    50
Xdup   ant    rfin   pa     duplexer
@LNA@
Rps    rfout  0      50
Cps    rfout  0      @LOAD_C@
}

proc chain {kind lna} {
    return [string map [list @LNA@ $::part($lna) @LOAD_C@ $::load_c] $::part($kind)]
}

proc sp_analysis {name vectors} {
    set step [expr {($::f_high - $::f_low) / ($::sp_points - 1)}]
    if {abs($::f_low + round(($::f_ref - $::f_low) / $step) * $step - $::f_ref) > 1e3} {
        fail "the S-parameter sweep does not land on [expr {$::f_ref / 1e9}] GHz"
    }
    return [format "sp lin %d %g %g\nwrdata %s %s" $::sp_points $::f_low $::f_high [wrdata_path $name] $vectors]
}

# One noise point at f_ref between two neighbours. Each noise analysis
# leaves two plots, its spectrum first, so a second one in the same deck
# reads noise3.
proc noise_analysis {name {plot noise1}} {
    return [format "noise v(rfout) vsrc lin 3 %g %g\nsetplot %s\nwrdata %s inoise_spectrum" \
        [expr {$::f_ref - 1e9}] [expr {$::f_ref + 1e9}] $plot [wrdata_path $name]]
}

# A tone on the antenna port, stepped in level. Returns the source lines and
# the steps as {dbm start stop}.
proc ladder {from to step_db} {
    set period [expr {1.0 / $::f_ref}]
    set first  [expr {round($::first_hold / $period) * $period}]
    set later  [expr {round($::step_hold / $period) * $period}]
    set count  [expr {int(round(($to - $from) / $step_db)) + 1}]
    set points [list 0 [emf $from]]
    set steps  {}
    set start  0.0
    for {set index 0} {$index < $count} {incr index} {
        set dbm  [expr {$from + $index * $step_db}]
        set stop [expr {$start + ($index ? $later : $first)}]
        lappend steps [list $dbm $start $stop]
        lappend points [format %.6e $stop] [format %.6e [emf $dbm]]
        if {$index + 1 < $count} {
            lappend points [format %.6e [expr {$stop + 1e-13}]] [format %.6e [emf [expr {$dbm + $step_db}]]]
        }
        set start $stop
    }
    set lines "Vamp   amp    0      pwl("
    foreach {time value} $points {
        append lines "\n+ $time $value"
    }
    append lines ")\n"
    append lines [format "Bsrc   src    0      v = v(amp) * sin(%.15g * time)\n" [expr {2.0 * acos(-1.0) * $::f_ref}]]
    return [list $lines $steps]
}

# ==============================================================================
# Readers
# ==============================================================================

# rows of a frequency sweep at the three band points
proc at_band {rows} {
    set found {}
    foreach freq [list $::f_low $::f_ref $::f_high] {
        set row ""
        foreach candidate $rows {
            if {abs([lindex $candidate 0] - $freq) < 1e6} {
                set row $candidate
            }
        }
        if {$row eq ""} {
            fail "no point at $freq Hz in the sweep"
        }
        lappend found $row
    }
    return $found
}

# wrdata of real vectors: time and value columns
proc waveforms {name count} {
    set rows [table $name [expr {2 * $count}]]
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        set column($index) {}
    }
    foreach row $rows {
        lappend times [lindex $row 0]
        for {set index 0} {$index < $count} {incr index} {
            lappend column($index) [lindex $row [expr {2 * $index + 1}]]
        }
    }
    return [list $times [lmap index [lsort -integer [array names column]] {set column($index)}]]
}

proc slice {times values t1 t2} {
    set first [lsearch -bisect -real $times $t1]
    set last  [lsearch -bisect -real $times $t2]
    set first [expr {max(0, $first - 1)}]
    set last  [expr {min([llength $times] - 1, $last + 2)}]
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# tone amplitude over the settled second half of each step
proc step_amplitudes {times values steps} {
    set amplitudes {}
    foreach step $steps {
        lassign $step dbm start stop
        set middle [expr {$start + 0.5 * ($stop - $start)}]
        lassign [slice $times $values $middle $stop] ts vs
        if {[catch {tone_amplitude $ts $vs $::f_ref $middle $stop} amplitude]} {
            fail "step at $dbm dBm: $amplitude"
        }
        if {$amplitude <= 0.0} {
            fail "no output tone in the step at $dbm dBm"
        }
        lappend amplitudes $amplitude
    }
    return $amplitudes
}

proc settle {name} {
    lassign [waveforms $name 1] times columns
    if {[catch {settle_time $times [lindex $columns 0] $::f_ref $::t_en $::tol_db $::settle_window} wake]} {
        fail "$name: $wake"
    }
    return $wake
}

proc input_noise_psd {name} {
    foreach row [table $name 2] {
        if {abs([lindex $row 0] - $::f_ref) < 1e6} {
            return [expr {[lindex $row 1] ** 2}]
        }
    }
    fail "no point at $::f_ref Hz in $name"
}

# ==============================================================================
# Fits
# ==============================================================================

# Least-squares fit of y(w) = w k - m / w to the band edges, held exact at
# the middle frequency; returns m and k
proc edge_fit {omegas values} {
    set w_ref [lindex $omegas 1]
    set fixed [lindex $values 1]
    set top 0.0
    set bottom 0.0
    foreach index {0 2} {
        set w [lindex $omegas $index]
        set slope [expr {$w / $w_ref / $w_ref - 1.0 / $w}]
        set rest  [expr {[lindex $values $index] - $w * $fixed / $w_ref}]
        set top    [expr {$top + $slope * $rest}]
        set bottom [expr {$bottom + $slope * $slope}]
    }
    set m [expr {$top / $bottom}]
    return [list $m [expr {($fixed + $m / $w_ref) / $w_ref}]]
}

# One resonant immittance, held exactly at f_ref: the real part, and the
# imaginary part w k - 1 / (w e) with its one free term fitted to the band
# edges. rising and falling name each element with its unit. Returns the
# real part, the element k that grows with frequency and the element e that
# falls with it, either of them 0 where a non-physical fit
# falls back to the f_ref element alone, and which of the two was kept (both,
# rising or falling).
proc resonant_fit {immittances what fit rising falling} {
    set omegas [lmap freq [list $::f_low $::f_ref $::f_high] {expr {2.0 * acos(-1.0) * $freq}}]
    set w_ref [lindex $omegas 1]
    lassign [lindex $immittances 1] real imaginary
    if {$real <= 0.0} {
        fail "$what at [expr {$::f_ref / 1e9}] GHz is $real; a passive port cannot model it"
    }
    lassign [edge_fit $omegas [lmap value $immittances {lindex $value 1}]] m k
    if {$m > 0.0 && $k >= 0.0} {
        return [list $real $k [expr {1.0 / $m}] both]
    }
    lassign $rising rising_name rising_unit
    lassign $falling falling_name falling_unit
    note "the $fit gives $rising_name = [format %.3g $k] $rising_unit and 1/$falling_name = [format %.3g $m] 1/$falling_unit, so it is the [expr {$::f_ref / 1e9}] GHz element alone"
    if {$imaginary < 0.0} {
        return [list $real 0 [expr {-1.0 / ($w_ref * $imaginary)}] falling]
    }
    return [list $real [expr {$imaginary / $w_ref}] 0 rising]
}

# Series R-L-C on Z = 1 / Y11: X(w) = w L - 1 / (w C)
proc fit_input {admittances} {
    set zs [lmap y $admittances {c/ {1.0 0.0} $y}]
    lassign [resonant_fit $zs "Re(Z11) in ohm" "series R-L-C fit of the input impedance" {L H} {C F}] r l c form
    set forms {both series rising inductive falling capacitive}
    return [list r_in $r l_in $l c_in $c input_form [dict get $forms $form]]
}

# Parallel G-C-L on Y22: B(w) = w C - 1 / (w L)
proc fit_output {admittances} {
    lassign [resonant_fit $admittances "Re(Y22) in S" "parallel G-C-L fit of Y22" {C F} {L H}] g c l form
    set forms {both tuned rising capacitive falling inductive}
    return [list g_out $g c_out $c l_out $l output_form [dict get $forms $form]]
}

# |H(f)| of the band shape, 1 at f_ref
proc shape_gain {freq f0 q} {
    set at_ref [expr {$::f_ref / $f0 - $f0 / $::f_ref}]
    set here   [expr {$freq / $f0 - $f0 / $freq}]
    return [expr {sqrt((1.0 + $q * $q * $at_ref * $at_ref) / (1.0 + $q * $q * $here * $here))}]
}

# f0 and Q of the band shape from the edge ratios the admittances leave, a
# grid in log f0 and log Q refined about its best point
proc fit_shape {low_db high_db} {
    set best ""
    set f_span {10e9 80e9}
    set q_span [list $::shape_q_flat 20.0]
    for {set round 0} {$round < 6} {incr round} {
        lassign $f_span f_lo f_hi
        lassign $q_span q_lo q_hi
        for {set i 0} {$i <= 40} {incr i} {
            set f0 [expr {$f_lo * ($f_hi / $f_lo) ** ($i / 40.0)}]
            for {set k 0} {$k <= 40} {incr k} {
                set q [expr {$q_lo * ($q_hi / $q_lo) ** ($k / 40.0)}]
                set miss [expr {([db [shape_gain $::f_low $f0 $q]] - $low_db) ** 2
                                + ([db [shape_gain $::f_high $f0 $q]] - $high_db) ** 2}]
                if {$best eq "" || $miss < [lindex $best 0]} {
                    set best [list $miss $f0 $q]
                }
            }
        }
        lassign $best miss f0 q
        set f_ratio [expr {($f_hi / $f_lo) ** (2.0 / 40.0)}]
        set q_ratio [expr {($q_hi / $q_lo) ** (2.0 / 40.0)}]
        set f_span [list [expr {$f0 / $f_ratio}] [expr {$f0 * $f_ratio}]]
        set q_span [list [expr {max($::shape_q_flat, $q / $q_ratio)}] [expr {$q * $q_ratio}]]
    }
    return [lrange $best 1 2]
}

# Compression in dB of the fundamental through v_sat tanh(v / v_sat) for a
# sine of x times v_sat, on 400 midpoints of a half period
proc tanh_compression {x} {
    if {$x < 1e-6} {
        return 0.0
    }
    set count 400
    set sum 0.0
    set pi [expr {acos(-1.0)}]
    for {set index 0} {$index < $count} {incr index} {
        set theta [expr {$pi * ($index + 0.5) / $count}]
        set sum [expr {$sum + tanh($x * sin($theta)) * sin($theta)}]
    }
    set fundamental [expr {2.0 / $count * $sum}]
    return [expr {-20.0 * log10($fundamental / $x)}]
}

# amplitude over v_sat that gives target dB of compression
proc tanh_drive {target} {
    set low  1e-3
    set high 1e3
    for {set index 0} {$index < 200} {incr index} {
        set x [expr {sqrt($low * $high)}]
        if {[tanh_compression $x] > $target} {
            set high $x
        } else {
            set low $x
        }
    }
    return [expr {sqrt($low * $high)}]
}

# compression at a level between the steps of a ladder, {dbm compression}
proc compression_at {points dbm} {
    foreach point [lrange $points 1 end] previous [lrange $points 0 end-1] {
        lassign $previous dbm_low low
        lassign $point dbm_high high
        if {$dbm >= $dbm_low - 1e-9 && $dbm <= $dbm_high + 1e-9} {
            return [expr {$low + ($high - $low) * ($dbm - $dbm_low) / ($dbm_high - $dbm_low)}]
        }
    }
    fail "no model step brackets $dbm dBm"
}

# The first-order tone envelope 1 - exp(-t / tau) judged as settle_time does:
# against its mean over the last settle window, not against 1
proc window_t1db {tau} {
    set late [expr {$::wake_stop - $::t_en}]
    set early [expr {$late - $::settle_window}]
    set settled [expr {1.0 - $tau / $::settle_window * (exp(-$early / $tau) - exp(-$late / $tau))}]
    set level [expr {$settled * 10.0 ** (-$::tol_db / 20.0)}]
    return [expr {-$tau * log(1.0 - $level)}]
}

proc window_tau {t1db} {
    set low  [expr {$t1db / 100.0}]
    set high [expr {$t1db}]
    if {[window_t1db $high] < $t1db} {
        fail "a wake of [format %.1f [expr {$t1db * 1e9}]] ns leaves no first-order time constant inside the [expr {$::wake_stop * 1e9}] ns run"
    }
    for {set index 0} {$index < 100} {incr index} {
        set tau [expr {0.5 * ($low + $high)}]
        if {[window_t1db $tau] < $t1db} {
            set low $tau
        } else {
            set high $tau
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# ==============================================================================
# Model cards
# ==============================================================================

set parameter_order {r_in l_in c_in f_ref f0 q_shape gm v_sat g_out c_out l_out tau_wake v_th v_w i_n2}

proc card {values} {
    set line ".model orivane_model orivane_lna"
    foreach name $::parameter_order {
        append line [format "\n+ %-9s = %.8g" $name [dict get $values $name]]
    }
    return $line
}

# ==============================================================================
# Transistor runs
# ==============================================================================

# wake, the longest run, beside the others
set body [string cat [drive 1] [format "Vsrc   src    0      dc 0 sin(0 %.7g %g)\n" [emf $wake_tone_dbm] $f_ref] [chain tone_chain lna]]
set analyses [format "save v(rfout)\ntran %g %g 0 %g\nwrdata %s v(rfout)" $step_s $wake_stop $step_s [wrdata_path transistor_wake.dat]]
launch transistor_wake [transistor_deck wake $body $analyses]

# LNA alone between bare 50 ohm ports
set body [string cat [drive] "
Vin    rfin   0      dc 0 ac 1 portnum 1 z0 50
$part(lna)
$part(enabled)
Vout   rfout  0      dc 0 ac 0 portnum 2 z0 50
"]
simulate transistor_alone [transistor_deck alone $body [sp_analysis transistor_alone.dat "s_1_1 s_1_2 s_2_1 s_2_2"]]

# The model has no Y12, so its input is Y11 of the LNA alone. Taking the
# admittance under the chain's load instead would make the model exact at
# 28 GHz for any linear circuit, and the comparison with the chain then
# could not fail; the error it shows is the feedback the model leaves out.
set yins {}
set y21s {}
set y22s {}
foreach row [at_band [table transistor_alone.dat 12]] {
    lassign $row freq s11r s11i - s12r s12i - s21r s21i - s22r s22i
    lassign [y_from_s [list $s11r $s11i] [list $s12r $s12i] [list $s21r $s21i] [list $s22r $s22i]] y11 y12 y21 y22
    lappend yins $y11
    lappend y21s $y21
    lappend y22s $y22
}

# chain S21
set body [string cat [drive] [chain sp_chain lna] $part(enabled)]
simulate transistor_sp [transistor_deck sp $body [sp_analysis transistor_sp.dat s_2_1]]
set sweep_transistor [table transistor_sp.dat 3]
set s21_transistor [lmap row [at_band $sweep_transistor] {db [cabs [lrange $row 1 2]]}]

# chain noise figure
set body [string cat [drive] [chain noise_chain lna] $part(enabled)]
simulate transistor_noise [transistor_deck noise $body [noise_analysis transistor_noise.dat]]
set nf_transistor [noise_figure_db [input_noise_psd transistor_noise.dat] $z0 $t_ref]

# level ladder with the stack voltages of the headroom bench
lassign [ladder $ladder_from $ladder_to $ladder_step_db] source steps
set body [string cat [drive] $source [chain tone_chain lna] $part(enabled)]
set devices {q1 q2 q3 q4 q1r q3r qd2 qd4}
set analyses [format {save v(rfout) v(xdut.c1) v(xdut.e1) v(xdut.s1out) v(xdut.x) v(xdut.s2) v(xdut.xstage2.m3)
+    v(xdut.xcore.vb1) v(xdut.xcore.e1r) v(xdut.vb3) v(xdut.xcore.vb2) v(xdut.xcore.tap1) v(xdut.vb4) v(xdut.tap2)
tran %g %g 0 %g
let q1  = v(xdut.c1) - v(xdut.e1)
let q2  = v(xdut.s1out) - v(xdut.x)
let q3  = v(xdut.xstage2.m3)
let q4  = v(xdut.s2) - v(xdut.xstage2.m3)
let q1r = v(xdut.xcore.vb1) - v(xdut.xcore.e1r)
let q3r = v(xdut.vb3)
let qd2 = v(xdut.xcore.vb2) - v(xdut.xcore.tap1)
let qd4 = v(xdut.vb4) - v(xdut.tap2)
wrdata %s v(rfout) %s} $step_s [lindex $steps end 2] $step_s [wrdata_path transistor_ladder.dat] $devices]
simulate transistor_ladder [transistor_deck ladder $body $analyses]
lassign [waveforms transistor_ladder.dat [expr {1 + [llength $devices]}]] times columns
set amplitudes [step_amplitudes $times [lindex $columns 0] $steps]

# first step at or above the VCE limit, or the last one
set stop_index [expr {[llength $steps] - 1}]
set highest 0.0
set highest_device ""
set index -1
foreach step $steps {
    lassign $step dbm start stop
    incr index
    set first [lsearch -bisect -real $times $start]
    set last  [lsearch -bisect -real $times $stop]
    foreach device $devices column [lrange $columns 1 end] {
        foreach value [lrange $column [expr {max(0, $first)}] $last] {
            if {$value > $highest} {
                set highest $value
                set highest_device $device
            }
        }
    }
    if {$highest >= $vce_limit} {
        set stop_index $index
        break
    }
}
set stop_dbm [lindex $steps $stop_index 0]
set compressions {}
foreach step $steps amplitude $amplitudes {
    set gain [db [expr {2.0 * $amplitude / [emf [lindex $step 0]]}]]
    if {![llength $compressions]} {
        set gain_first $gain
    }
    lappend compressions [expr {$gain_first - $gain}]
}
set compression_stop [lindex $compressions $stop_index]
if {$highest >= $vce_limit} {
    note "the transistor sweep stopped at $stop_dbm dBm, where $highest_device reached [format %.3f $highest] V VCE"
} else {
    note "the transistor sweep ran to $stop_dbm dBm, the top of the sweep, with [format %.3f $highest] V VCE at most ($highest_device)"
}

await transistor_wake
set wake_transistor [settle transistor_wake.dat]

# ==============================================================================
# Admittances and transfer
# ==============================================================================

set values [dict create f_ref $f_ref v_th [expr {0.5 * $vdd}] v_w $enable_width]
set input  [fit_input $yins]
set output [fit_output $y22s]
dict for {name value} [dict merge $input $output] {
    if {![string match *_form $name]} {
        dict set values $name $value
    }
}
dict set values gm [cabs [lindex $y21s 1]]

# first guesses, replaced below
dict set values f0       $f_ref
dict set values q_shape  $shape_q_flat
dict set values v_sat    1.0
dict set values tau_wake [expr {$wake_transistor / 2.2187}]
dict set values i_n2     0

# ==============================================================================
# Band shape and noise
# ==============================================================================

# The admittances alone give the band edges of a flat shape; the resonator
# takes up what is left against the transistors.
set body [string cat [drive] [chain sp_chain model]]
simulate flat_sp [model_deck flat_sp [card $values] $body [sp_analysis flat_sp.dat s_2_1]]
set s21_flat [lmap row [at_band [table flat_sp.dat 3]] {db [cabs [lrange $row 1 2]]}]
set residual [lmap t $s21_transistor f $s21_flat freq [list $f_low $f_ref $f_high] {
    expr {$t - ($f - [db [shape_gain $freq $f_ref $shape_q_flat]])}
}]
set low_db  [expr {[lindex $residual 0] - [lindex $residual 1]}]
set high_db [expr {[lindex $residual 2] - [lindex $residual 1]}]
lassign [fit_shape $low_db $high_db] f0 q_shape
dict set values f0      $f0
dict set values q_shape $q_shape

# F is linear in the noise current's PSD
set body [string cat [drive] [chain noise_chain model]]
set analyses [string cat \
    [noise_analysis flat_noise_0.dat] "\n" \
    "altermod orivane_model i_n2 = $noise_trial\n" \
    [noise_analysis flat_noise_1.dat noise3] "\n" \
    [format "ac lin 1 %g %g\nlet rfin_gain = mag(v(rfin))\nprint rfin_gain" $f_ref $f_ref]]
set log [simulate flat_noise [model_deck flat_noise [card $values] $body $analyses]]
set rfin_gain [printed $log rfin_gain flat_noise]
set source [expr {4.0 * 1.380649e-23 * $t_ref * $z0}]
set f_zero  [expr {1.0 + [input_noise_psd flat_noise_0.dat] / $source}]
set f_trial [expr {1.0 + [input_noise_psd flat_noise_1.dat] / $source}]
set f_target [expr {10.0 ** ($nf_transistor / 10.0)}]
if {$f_trial <= $f_zero} {
    fail "the trial noise current did not raise the model's noise figure; see [file join $folder flat_noise.log]"
}
if {$f_target < $f_zero} {
    note "the duplexer alone gives the model chain [format %.2f [expr {10.0 * log10($f_zero)}]] dB, above the transistors' [format %.2f $nf_transistor] dB, so the model has no input noise current"
    dict set values i_n2 0
} else {
    dict set values i_n2 [expr {$noise_trial * ($f_target - $f_zero) / ($f_trial - $f_zero)}]
}

# ==============================================================================
# Compression
# ==============================================================================

# The stages clip harder than a tanh. Fitted to the 13 dB that slow_cold
# reaches at -10 dBm, a tanh put its 1 dB point 5 dB below the transistors'.
# A sweep that passes 1 dB before its stop is therefore fitted at the
# transistors' own 1 dB point, interpolated between the steps either side.
set fit_dbm $stop_dbm
set fit_db  $compression_stop
if {$compression_stop >= 1.0} {
    set index 0
    foreach compression [lrange $compressions 0 $stop_index] {
        if {$compression >= 1.0} {
            break
        }
        incr index
    }
    set below [lindex $compressions $index-1]
    set above [lindex $compressions $index]
    set fit_dbm [expr {[lindex $steps $index-1 0] + $ladder_step_db * (1.0 - $below) / ($above - $below)}]
    set fit_db 1.0
    note "the transistors reach 1 dB of compression at [format %.2f $fit_dbm] dBm, where v_sat is fitted"
}

# Below the fit floor the transistors' own compression would set v_sat by
# little more than its rounding, so the floor is taken at the stop instead
# and the model's compression point can only be lower than theirs.
set bound 0
if {$fit_db < $fit_floor_db} {
    set bound 1
    set fit_db $fit_floor_db
    note "the transistors compress by [format %.3f $compression_stop] dB at $stop_dbm dBm, less than the $fit_floor_db dB a fit needs, so v_sat gives $fit_floor_db dB there and model.ip1db_dbm is a lower bound"
}

# first guess from the small-signal swing at RFIN
dict set values v_sat [expr {$rfin_gain * [emf $fit_dbm] / [tanh_drive $fit_db]}]

# ==============================================================================
# Wake
# ==============================================================================

# The record ends 70 ns after EN, so a slow envelope is judged against a
# level it has not reached; tau starts from that window and is then moved
# until the model's own t_1dB, by the same measure, agrees.
set tau [window_tau $wake_transistor]
set body [string cat [drive 1] [format "Vsrc   src    0      dc 0 sin(0 %.7g %g)\n" [emf $wake_tone_dbm] $f_ref] [chain tone_chain model]]
set analyses [format "tran %g %g 0 %g\nwrdata %s v(rfout)" $step_s $wake_stop $step_s [wrdata_path model_wake.dat]]
set agreed 0
for {set try 1} {$try <= $wake_tries} {incr try} {
    dict set values tau_wake $tau
    simulate model_wake [model_deck model_wake [card $values] $body $analyses]
    set wake_model [settle model_wake.dat]
    if {abs($wake_model - $wake_transistor) <= $wake_agree} {
        set agreed 1
        break
    }
    set tau [expr {$tau * $wake_transistor / $wake_model}]
}
if {!$agreed} {
    fail "the model's wake is [format %.2f [expr {$wake_model * 1e9}]] ns after $wake_tries values of tau_wake, against [format %.2f [expr {$wake_transistor * 1e9}]] ns"
}

# ==============================================================================
# Compression on the model
# ==============================================================================

# The transient reads the chain's gain 0.3 dB below its .sp value at 20
# points a period, and the transistors' ladder shares that loss, so v_sat
# is moved until the model's own ladder gives the fitted compression.
lassign [ladder $model_from $model_to $model_step_db] source model_steps
set ladder_body [string cat [drive] $source [chain tone_chain model]]
set ladder_analyses [format "tran %g %g 0 %g\nwrdata %s v(rfout)" $step_s [lindex $model_steps end 2] $step_s [wrdata_path model_ladder.dat]]

proc model_compressions {} {
    lassign [waveforms model_ladder.dat 1] times columns
    set amplitudes [step_amplitudes $times [lindex $columns 0] $::model_steps]
    set reference [expr {[lindex $amplitudes 0] / [emf $::model_from]}]
    return [lmap step $::model_steps amplitude $amplitudes {
        set dbm [lindex $step 0]
        list $dbm [expr {[db $reference] - [db [expr {$amplitude / [emf $dbm]}]]}]
    }]
}

set agreed 0
for {set try 1} {$try <= $compression_tries} {incr try} {
    simulate model_ladder [model_deck model_ladder [card $values] $ladder_body $ladder_analyses]
    set reached [compression_at [model_compressions] $fit_dbm]
    if {abs($reached - $fit_db) <= $compression_agree} {
        set agreed 1
        break
    }
    if {$reached <= 0.0} {
        fail "the model does not compress at [format %.2f $fit_dbm] dBm with v_sat [dict get $values v_sat] V"
    }
    set scale [expr {[tanh_drive $reached] / [tanh_drive $fit_db]}]
    dict set values v_sat [expr {[dict get $values v_sat] * $scale}]
}
if {!$agreed} {
    fail "the model compresses by [format %.3f $reached] dB at [format %.2f $fit_dbm] dBm after $compression_tries values of v_sat, against [format %.3f $fit_db] dB"
}

# ==============================================================================
# Parameters
# ==============================================================================

set channel [open [file join $folder model_parameters.txt] w]
puts $channel "# orivane_lna parameters, corner $corner, SI units"
foreach name $parameter_order {
    puts $channel [format "%-12s %.8g" $name [dict get $values $name]]
}
puts $channel [format "%-12s %s" input_form  [dict get $input input_form]]
puts $channel [format "%-12s %s" output_form [dict get $output output_form]]
close $channel

set card_path [file join $folder model_card.sp]
set channel [open $card_path w]
puts $channel "* orivane_lna model card, corner $corner"
puts $channel [card $values]
close $channel

# ==============================================================================
# Model runs
# ==============================================================================

set include [format {.include "%s"} $card_path]

# S21 and noise figure, no S12 or K, which are undefined for a model with S12 = 0
set body [string cat [drive] [chain sp_chain model]]
simulate model_sp [model_deck model_sp $include $body [sp_analysis model_sp.dat s_2_1]]
set sweep_model [table model_sp.dat 3]
set s21_model [lmap row [at_band $sweep_model] {db [cabs [lrange $row 1 2]]}]

set body [string cat [drive] [chain noise_chain model]]
simulate model_noise [model_deck model_noise $include $body [noise_analysis model_noise.dat]]
set nf_model [noise_figure_db [input_noise_psd model_noise.dat] $z0 $t_ref]

simulate model_ladder [model_deck model_ladder $include $ladder_body $ladder_analyses]
set model_points [model_compressions]
set model_at_stop [compression_at $model_points $stop_dbm]
set ip1db ""
foreach point [lrange $model_points 1 end] previous [lrange $model_points 0 end-1] {
    if {[lindex $point 1] >= 1.0} {
        lassign $previous dbm_low low
        lassign $point dbm_high high
        set ip1db [expr {$dbm_low + ($dbm_high - $dbm_low) * (1.0 - $low) / ($high - $low)}]
        break
    }
}
if {$ip1db eq ""} {
    fail "the model compresses by less than 1 dB up to $model_to dBm"
}

# The ladder runs on past its stop, and the steps there, with a device above
# the VCE limit, can show the transistors clipping before a bounded model.
if {$bound} {
    set index 0
    foreach compression $compressions {
        if {$index > $stop_index && $compression >= 1.0} {
            set below [lindex $compressions $index-1]
            set past [expr {[lindex $steps $index-1 0] + $ladder_step_db * (1.0 - $below) / ($compression - $below)}]
            if {$past < $ip1db} {
                note "past the stop, with an npn13G2 above $vce_limit V VCE, the transistors compress by 1 dB at [format %.2f $past] dBm, below the model's [format %.2f $ip1db] dBm, so the bound does not hold beyond the stop"
            }
            break
        }
        incr index
    }
}

# ==============================================================================
# Figures
# ==============================================================================

set s21_error [expr {abs([lindex $s21_model 1] - [lindex $s21_transistor 1])}]
set band_error 0.0
foreach model $sweep_model transistor $sweep_transistor {
    if {abs([lindex $model 0] - [lindex $transistor 0]) > 1e3} {
        fail "the model and transistor sweeps differ in frequency"
    }
    set apart [expr {abs([db [cabs [lrange $model 1 2]]] - [db [cabs [lrange $transistor 1 2]]])}]
    set band_error [expr {max($band_error, $apart)}]
}

figure s21_error_db           $s21_error 3
figure ip1db_dbm              $ip1db 2
figure s21_model_db           [lindex $s21_model 1] 3
figure s21_transistor_db      [lindex $s21_transistor 1] 3
figure s21_band_error_db      $band_error 3
figure nf_model_db            $nf_model 3
figure nf_transistor_db       $nf_transistor 3
figure wake_model_ns          [expr {$wake_model * 1e9}] 2
figure wake_transistor_ns     [expr {$wake_transistor * 1e9}] 2
figure sweep_stop_dbm         $stop_dbm 1
figure compression_at_stop_db $compression_stop 3
figure model_compression_db   $model_at_stop 3
figure ip1db_bound            $bound 0
figure r_in_ohm               [dict get $values r_in] 3
figure l_in_ph                [expr {[dict get $values l_in] * 1e12}] 2
figure c_in_ff                [expr {[dict get $values c_in] * 1e15}] 2
figure f0_ghz                 [expr {[dict get $values f0] / 1e9}] 3
figure q_shape                [dict get $values q_shape] 3
figure gm_ms                  [expr {[dict get $values gm] * 1e3}] 3
figure v_sat_mv               [expr {[dict get $values v_sat] * 1e3}] 3
figure g_out_ms               [expr {[dict get $values g_out] * 1e3}] 4
figure c_out_ff               [expr {[dict get $values c_out] * 1e15}] 2
figure l_out_ph               [expr {[dict get $values l_out] * 1e12}] 2
figure tau_wake_ns            [expr {[dict get $values tau_wake] * 1e9}] 3
figure i_n_pa_rthz            [expr {sqrt([dict get $values i_n2]) * 1e12}] 3

note "the bench took [expr {([clock milliseconds] - $started) / 1000}] s, the runs [join [lmap {tag time} $seconds {string cat $tag " " $time " s"}] {, }]"

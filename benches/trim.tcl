# ------------------------------------------------------------------------------
# trim.tcl    stage-one bias trim search and hold grid
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [pwd]
lappend auto_path [file join $root scripts]
package require orivane::bench
namespace import ::orivane::bench::*
::orivane::bench::init trim

# whole circuit (the default) or the core alone with its DC inductors
set fixture [expr {$argc ? [lindex $argv 0] : "whole"}]

# ==============================================================================
# Settings
# ==============================================================================

set target_a        3.2e-3
# The VCC1 pin reads Q2's collector current, which is Q1's less Q2's base
# current (Q1/VCC1 is 1.0085 on the mean of the three corners' samples), and
# the drift of the held code is larger towards -40 C than towards 125 C. The
# pin target sits 1.6 % below the stage-one target for both.
set pin_target_a    3.15e-3
set iref_a          200e-6
set nominal_code    8
set code_count      16
set trim_temp       27
set trim_vdd        2.5
set grid_temps      {-40 27 125}
set grid_vdds       {2.375 2.5 2.625}
set agree_limit     0.05
set repeat_limit    1e-6
set printed         {ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)}

# supply-ramp transient for the points whose op fails
set ramp_s          1e-6
set stop_s          3e-6
set step_s          2e-9
set window_s        200e-9
set settle_limit    1e-3
set fallback_limit  2e-3

# ==============================================================================
# Helpers
# ==============================================================================

proc point_name {temp vdd} {
    set degrees [string map {- m} [format %d $temp]]
    return [format %sc_%s $degrees [string map {. v} [format %.3f $vdd]]]
}

proc finite {text} {
    return [regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]
}

proc percent {current} {
    return [expr {100.0 * ($current - $::target_a) / $::target_a}]
}

# rounded first, so that no figure reads -0.000
proc decimals {value places} {
    set scale [expr {10.0 ** $places}]
    set value [expr {round($value * $scale) / $scale}]
    return [format %.${places}f [expr {$value == 0.0 ? 0.0 : $value}]]
}

# ==============================================================================
# Points
# ==============================================================================

set points {}
for {set code 0} {$code < $code_count} {incr code} {
    lappend points [format code%02d $code] sweep $code $trim_temp $trim_vdd
}
foreach temp $grid_temps {
    foreach vdd $grid_vdds {
        lappend points [point_name $temp $vdd] grid chosen $temp $vdd
    }
}

# ==============================================================================
# Deck
# ==============================================================================

set folder  [setting SIGNOFF_DIR]
set header  [readable [setting SIGNOFF_HEADER] "header"]
set netlist [readable [setting SIGNOFF_NETLIST] "netlist"]
if {![file isdirectory $folder]} {
    fail "SIGNOFF_DIR $folder is not a folder"
}
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]

# ==============================================================================
# Fixtures
# ==============================================================================

set fixtures [dict create \
    whole {
.include "@ROOT@/circuit/duplexer.sp"
.include "@ROOT@/circuit/orivane_lna.sp"

* antenna port, transmitter winding left open
Xduplexer  ANT    RFIN   PA     duplexer
Rantenna   ANT    0      50

Xdut       RFIN   RFOUT  EN     TRIM0 TRIM1 TRIM2 TRIM3 IREF VCC VCC1 0  orivane_lna
.include "@ROOT@/benches/enabled.sp"

* load
Rload      RFOUT  0      50
Cload      RFOUT  0      20f
} \
    core {
* the spirals that carry the core's DC, as in orivane_lna
Xcore      RFIN   E1     E1B    C1    X     S1OUT VF1   VB3   VB4   TAP2
+          EN     TRIM0  TRIM1  TRIM2 TRIM3 IREF  VCC   VCC1  0     core
XLE        E1     E1B    ind    l=20p
XLX        X      C1     ind    l=190p
XL1        VF1    S1OUT  ind    l=170p

* source resistance at the DC-blocked input
Rsource    RFIN   0      50
}]
set instances [dict create whole xdut.xcore core xcore]
if {![dict exists $fixtures $fixture]} {
    fail "unknown fixture \"$fixture\", expected one of [join [dict keys $fixtures] {, }]"
}

# Q1 is every npn13G2 of the core from C1 to E1. The extracted netlist
# numbers parallel devices afresh, so the names are read, not assumed.
proc q1_devices {path prefix} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "core"}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* [lindex $words 0]]} {
            set nodes [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            if {[lindex $nodes end] eq "npn13g2" && [lindex $nodes 0] eq "c1" && [lindex $nodes 2] eq "e1"} {
                lappend found $prefix.[lindex $words 0].qnpn13g2
            }
        }
    }
    if {![llength $found]} {
        fail "no npn13G2 from C1 to E1 in the core of $path"
    }
    return $found
}

set q1_parameters [lmap device [q1_devices $netlist [dict get $instances $fixture]] {format "@q.%s\[ic\]" $device}]
set q1_ic         [join $q1_parameters " + "]

# code, supply and temperature of one point
proc point_lines {name code temp vdd} {
    return [list \
        "echo trim_point $name" \
        "alterparam code=$code" \
        "alterparam vdd=$vdd" \
        "reset" \
        "option temp=$temp" \
        "destroy all"]
}

# op at one point
proc op_lines {name code temp vdd} {
    return [concat [point_lines $name $code $temp $vdd] [list \
        "op" \
        "let ic1 = $::q1_ic" \
        "let ivcc1 = -i(vvcc1)" \
        "print $::printed"]]
}

# name of a quantity averaged over a window, v(vcc) as late_vcc
proc averaged {window quantity} {
    return ${window}_[regsub {^v\((\w+)\)$} $quantity {\1}]
}

# supply-ramp transient at one point, every quantity averaged over the last
# window and both currents over the window before it
proc ramp_lines {name code temp vdd} {
    set windows [dict create \
        early [list [expr {$::stop_s - 2 * $::window_s}] [expr {$::stop_s - $::window_s}]] \
        late  [list [expr {$::stop_s - $::window_s}] $::stop_s]]
    set probes [lsearch -all -inline -glob $::printed v(*)]
    set lines [concat [point_lines $name $code $temp $vdd] [list \
        "save [join $::q1_parameters] i(vvcc1) [join $probes]" \
        [format "tran %g %g" $::step_s $::stop_s] \
        "let ic1 = $::q1_ic" \
        "let ivcc1 = -i(vvcc1)" \
        "let end_s = vecmax(time)"]]
    set shown end_s
    foreach {window quantities} [list late $::printed early {ic1 ivcc1}] {
        lassign [dict get $windows $window] from to
        foreach quantity $quantities {
            set average [averaged $window $quantity]
            lappend lines [format "meas tran %s avg %s from=%g to=%g" $average $quantity $from $to]
            lappend shown $average
        }
    }
    lappend lines "print $shown"
    return $lines
}

# Points stay in one session as far as they can: the mismatch sample is drawn
# when the deck is parsed and each reset draws it again from the same seed.
# A session built from the same header and netlist draws the same sample,
# which the fallback checks on a converged point. A reset also restores
# .temp from the header, so the temperature option follows it at every point.
set lines [list "set best = $nominal_code" "set best_miss = 1" ""]
foreach {name kind code temp vdd} $points {
    if {$code eq "chosen"} {
        set code {$chosen}
    }
    lappend lines {*}[op_lines $name $code $temp $vdd]

    # nearest VCC1 current so far
    if {$kind eq "sweep"} {
        lappend lines \
            "let miss = abs(ivcc1 - $pin_target_a)" \
            "if miss < \$best_miss" \
            "  set best_miss = \"\$&miss\"" \
            "  set best = $code" \
            "end"
    }

    # code held for the grid
    if {$name eq [format code%02d [expr {$code_count - 1}]]} {
        lappend lines \
            "set chosen = \$best" \
            "echo trim_chosen \$chosen"
    }
    lappend lines ""
}

# one deck, supplies as {vdd} for the op or ramped for the transient
proc write_deck {path supply lines} {
    set deck [string map [list \
        @CORNER@  $::corner \
        @HEADER@  $::header \
        @NETLIST@ $::netlist \
        @ROOT@    $::root \
        @CODE@    $::nominal_code \
        @IREF@    $::iref_a \
        @SUPPLY@  $supply \
        @POINTS@  [join $lines \n] \
    ] [string map [list @FIXTURE@ [dict get $::fixtures $::fixture]] {* trim bench, corner @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuit/passives.sp"

.param code=@CODE@
@FIXTURE@
* supplies and reference
Vvcc       VCC    0      @SUPPLY@
Vvcc1      VCC1   0      @SUPPLY@
Ven        EN     0      @SUPPLY@
Iref       0      IREF   @IREF@

* trim word, TRIM3 the MSB
Vtrim0     TRIM0  0      {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrim1     TRIM1  0      {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2     TRIM2  0      {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3     TRIM3  0      {vdd * (floor(code / 8) - 2 * floor(code / 16))}

.control
if $?num_threads = 0
  set num_threads=1
end

@POINTS@
.endc
.end
}]]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
}

# ==============================================================================
# Sessions
# ==============================================================================

# A converged op here usually needs dynamic gmin stepping, which is accepted.
# The transient fallback of ngspice's op is not: it can settle on a state that
# no DC solution confirms. Such a point, or one whose op fails outright, is
# simulated again as a supply-ramp transient in a session of its own.
set fatal      {^\s*(?:Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such command|is not a valid .* line|Undefined parameter|Unable to open|cannot open|Too (?:few|many) parameters|Transient op|DC solution failed}
set op_failure {Transient op|DC solution failed}

# One ngspice session, its log split by point. Line buffering keeps ngspice's
# stderr notes from splitting a printed number.
proc session {tag analysis supply lines} {
    set deck_path [file join $::folder $tag.sp]
    set log_path  [file join $::folder $tag.log]
    write_deck $deck_path $supply $lines
    set status [catch {
        exec stdbuf -oL ngspice -b $deck_path >& $log_path
    } result]

    if {[catch {open $log_path r} channel]} {
        fail "ngspice left no log: $channel"
    }
    set log [read $channel]
    close $channel

    # points, the held code, and errors outside any point
    set records [dict create]
    set outside {}
    set current ""
    set chosen ""
    set number 0
    foreach line [split $log \n] {
        incr number
        if {[regexp {^trim_point (\S+)$} $line -> current]} {
            if {[dict exists $records $current]} {
                fail "point $current appears twice in $log_path"
            }
            dict set records $current analyses 0
            dict set records $current rows ""
            dict set records $current values {}
            dict set records $current errors {}
            continue
        }
        if {[regexp {^trim_chosen (\S*)$} $line -> chosen]} {
            set current ""
            continue
        }
        if {[regexp $::fatal $line]} {
            set error "ngspice log line $number: [string trim $line]; see $log_path"
            if {$current eq ""} {
                lappend outside $error
            } else {
                set errors [dict get $records $current errors]
                dict set records $current errors [linsert $errors end $error]
            }
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> temp]} {
            dict set records $current temp $temp
            dict set records $current analyses [expr {[dict get $records $current analyses] + 1}]
        } elseif {[regexp {^No\. of Data Rows : (\S+)} $line -> rows]} {
            dict set records $current rows $rows
        } elseif {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set records $current values $name $value
        }
    }
    if {[llength $outside]} {
        fail [lindex $outside 0]
    }

    return [dict create \
        tag $tag analysis $analysis deck $deck_path log $log_path \
        status $status result $result records $records chosen $chosen]
}

# points whose op failed; any other error voids the run as before
proc failed_ops {session} {
    set failed {}
    dict for {name record} [dict get $session records] {
        set errors [dict get $record errors]
        if {![llength $errors]} {
            continue
        }
        if {![regexp $::op_failure [join $errors \n]]} {
            fail [lindex $errors 0]
        }
        lappend failed $name
        regexp {line (\d+)} [lindex $errors 0] -> number
        note "op failed at $name, ngspice log line $number of [dict get $session log]"
    }
    if {[dict get $session status] && ![llength $failed]} {
        fail "ngspice failed on [dict get $session deck]: [dict get $session result]; see [dict get $session log]"
    }
    return $failed
}

# the fallback session must be clean throughout
proc clean {session} {
    dict for {name record} [dict get $session records] {
        if {[llength [dict get $record errors]]} {
            fail [lindex [dict get $record errors] 0]
        }
    }
    if {[dict get $session status]} {
        fail "ngspice failed on [dict get $session deck]: [dict get $session result]; see [dict get $session log]"
    }
}

# ==============================================================================
# Checks
# ==============================================================================

proc bits {code} {
    return [lmap bit {0 1 2 3} {expr {($code >> $bit) & 1}}]
}

proc printed_number {name record quantity} {
    if {![dict exists $record values $quantity]} {
        fail "point $name printed no $quantity"
    }
    set text [dict get $record values $quantity]
    if {![finite $text]} {
        fail "point $name: $quantity is not a finite number: $text"
    }
    return [expr {double($text)}]
}

# one op, or one settled transient, at the asked corner, sane currents
proc point_currents {session name code temp vdd} {
    set records  [dict get $session records]
    set log_path [dict get $session log]
    set ramp     [expr {[dict get $session analysis] eq "tran"}]
    if {![dict exists $records $name]} {
        fail "point $name is missing from $log_path"
    }
    set record [dict get $records $name]
    set rows   [dict get $record rows]
    if {$ramp} {
        if {[dict get $record analyses] != 1 || ![string is integer -strict $rows] || $rows < 2} {
            fail "point $name has no single transient in $log_path"
        }
    } elseif {[dict get $record analyses] != 1 || $rows ne "1"} {
        fail "point $name has no single converged op in $log_path"
    }
    if {![dict exists $record temp] || ![finite [dict get $record temp]]
            || abs([dict get $record temp] - $temp) > 1e-6} {
        fail "point $name ran at [dict get $record temp] C, expected $temp C"
    }

    # the transient's figures are its averages over the last window
    set values {}
    foreach quantity $::printed {
        set printed_as [expr {$ramp ? [averaged late $quantity] : $quantity}]
        dict set values $quantity [printed_number $name $record $printed_as]
    }

    # transient run to its end and settled
    if {$ramp} {
        set end_s [printed_number $name $record end_s]
        if {$end_s < $::stop_s * (1.0 - 1e-9)} {
            fail "point $name: the transient stopped at $end_s s, not $::stop_s s"
        }
        foreach quantity {ic1 ivcc1} {
            set early [printed_number $name $record [averaged early $quantity]]
            set late  [dict get $values $quantity]
            if {$early == 0.0 || abs($late / $early - 1.0) > $::settle_limit} {
                fail "point $name: $quantity is not settled, $early A then $late A over the last two windows of $::window_s s"
            }
        }
    }

    foreach pin {v(vcc) v(vcc1)} {
        if {abs([dict get $values $pin] - $vdd) > 1e-6} {
            fail "point $name: $pin is [dict get $values $pin] V, expected $vdd V"
        }
    }
    foreach bit [bits $code] pin {v(trim0) v(trim1) v(trim2) v(trim3)} {
        if {abs([dict get $values $pin] - $bit * $vdd) > 1e-6} {
            fail "point $name: $pin is [dict get $values $pin] V, code $code wants [expr {$bit * $vdd}] V"
        }
    }

    set ic1   [dict get $values ic1]
    set ivcc1 [dict get $values ivcc1]
    if {$ic1 <= 0.0 || $ivcc1 <= 0.0} {
        fail "point $name: Q1 collector $ic1 A, VCC1 pin $ivcc1 A, both must be positive"
    }
    if {abs($ic1 / $ivcc1 - 1.0) > $::agree_limit} {
        fail "point $name: Q1 collector $ic1 A disagrees with VCC1 pin $ivcc1 A"
    }
    return [list $ic1 $ivcc1]
}

# ==============================================================================
# Results
# ==============================================================================

# name -> {ic1 ivcc1}, where each came from, and the converged ops
set results   [dict create]
set sources   [dict create]
set converged {}

proc keep {name currents source} {
    dict set ::results $name $currents
    dict set ::sources $name $source
}

# ops of a session at the given points; the failed ones are returned
proc take_ops {session failed targets} {
    set left {}
    foreach target $targets {
        lassign $target name code temp vdd
        if {$name in $failed} {
            lappend left $target
            continue
        }
        keep $name [point_currents $session $name $code $temp $vdd] [dict get $session tag]
        lappend ::converged $target
    }
    return $left
}

# The failed points as supply-ramp transients, and one converged op again
# as the check that this session holds the same mismatch sample: the one
# nearest the first failed point, same code first, then temperature, supply.
proc fallback {tag targets} {
    lassign [lrange [lindex $targets 0] 1 end] code temp vdd
    set check ""
    foreach candidate $::converged {
        lassign [lrange $candidate 1 end] other_code other_temp other_vdd
        set distance [expr {1e4 * abs($other_code - $code) + 10 * abs($other_temp - $temp) + abs($other_vdd - $vdd)}]
        if {$check eq "" || $distance < $nearest} {
            set check   $candidate
            set nearest $distance
        }
    }
    if {$check eq ""} {
        fail "no op converged, so nothing shows that the fallback holds the same mismatch sample"
    }

    set lines {}
    foreach target [list {*}$targets $check] {
        lassign $target name code temp vdd
        if {$target eq $check} {
            set name check_$name
        }
        lappend lines {*}[ramp_lines $name $code $temp $vdd] ""
    }
    set session [session $tag tran [format "pwl(0 0 %g {vdd})" $::ramp_s] $lines]
    clean $session

    foreach target $targets {
        lassign $target name code temp vdd
        keep $name [point_currents $session $name $code $temp $vdd] $tag
        note "point $name taken from the supply-ramp transient in [dict get $session log]"
    }

    # same sample as the op
    lassign $check name code temp vdd
    set again [point_currents $session check_$name $code $temp $vdd]
    foreach quantity {ic1 ivcc1} op [dict get $::results $name] ramp $again {
        set apart [expr {abs($ramp / $op - 1.0)}]
        if {$apart > $::fallback_limit} {
            fail "point $name: $quantity is $op A by op and $ramp A by the fallback in [dict get $session log], more than [format %g [expr {100 * $::fallback_limit}]] % apart"
        }
        note "point $name: $quantity by the fallback differs by [format %.1e [expr {100 * $apart}]] % from its op"
    }
}

# ==============================================================================
# Code search
# ==============================================================================

set main [session trim op {{vdd}} $lines]
set main_failed [failed_ops $main]

set sweep_targets {}
for {set code 0} {$code < $code_count} {incr code} {
    lappend sweep_targets [list [format code%02d $code] $code $trim_temp $trim_vdd]
}
set left [take_ops $main $main_failed $sweep_targets]
if {[llength $left]} {
    fallback trim_sweep_fallback $left
}

# the code from the VCC1 currents alone
set sweep {}
set chosen ""
set best_miss ""
for {set code 0} {$code < $code_count} {incr code} {
    set currents [dict get $results [format code%02d $code]]
    lappend sweep $currents
    set miss [expr {abs([lindex $currents 1] - $pin_target_a)}]
    if {$chosen eq "" || $miss < $best_miss} {
        set chosen    $code
        set best_miss $miss
    }
}

# Without the fallback's currents ngspice may have held another code, and
# then its grid is at the wrong code and runs again.
set grid_session $main
set grid_failed  $main_failed
if {[dict get $main chosen] ne $chosen} {
    if {![llength $left]} {
        fail "ngspice held code \"[dict get $main chosen]\", the VCC1 sweep gives code $chosen"
    }
    note "ngspice held code [dict get $main chosen] without the fallback, so the grid runs again at code $chosen"
    set lines {}
    foreach temp $grid_temps {
        foreach vdd $grid_vdds {
            lappend lines {*}[op_lines [point_name $temp $vdd] $chosen $temp $vdd] ""
        }
    }
    set grid_session [session trim_grid op {{vdd}} $lines]
    set grid_failed  [failed_ops $grid_session]
}

# ==============================================================================
# Hold grid
# ==============================================================================

set grid_targets {}
foreach temp $grid_temps {
    foreach vdd $grid_vdds {
        lappend grid_targets [list [point_name $temp $vdd] $chosen $temp $vdd]
    }
}
set left [take_ops $grid_session $grid_failed $grid_targets]
if {[llength $left]} {
    fallback trim_grid_fallback $left
}

set errors {}
foreach target $grid_targets {
    set name [lindex $target 0]
    dict set errors $name [percent [lindex [dict get $results $name] 0]]
}

# trim point again, same sample; a fallback holds to its own limit
set trim_name [point_name $trim_temp $trim_vdd]
set again [lindex [dict get $results $trim_name] 0]
set first [lindex $sweep $chosen 0]
set limit $repeat_limit
foreach name [list [format code%02d $chosen] $trim_name] {
    if {[string match *fallback [dict get $sources $name]]} {
        set limit $fallback_limit
    }
}
if {abs($again - $first) > $limit * $first} {
    fail "Q1 current at code $chosen moved from $first A to $again A on the same sample"
}

set fallen [lsort [dict keys [dict filter $sources value *fallback]]]

# ==============================================================================
# Figures
# ==============================================================================

set worst 0.0
dict for {name error} $errors {
    set worst [expr {max($worst, abs($error))}]
}

puts [format "%-24s = %s" ic1_error_pct   [decimals $worst 3]]
puts [format "%-24s = %d" code            $chosen]
puts [format "%-24s = %s" untrimmed_pct   [decimals [percent [lindex $sweep $nominal_code 0]] 3]]
puts [format "%-24s = %s" vcc1_ma         [decimals [expr {1e3 * [lindex $sweep $chosen 1]}] 4]]
puts [format "%-24s = %d" fallback_points [llength $fallen]]
dict for {name error} $errors {
    puts [format "%-24s = %s" ic1_error_$name [decimals $error 3]]
}
if {[llength $fallen]} {
    note "fallback points: [join $fallen {, }]"
}

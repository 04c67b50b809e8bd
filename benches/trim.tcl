# ------------------------------------------------------------------------------
# trim.tcl    stage-one bias trim search and hold grid
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [pwd]

# ==============================================================================
# Settings
# ==============================================================================

set target_a        3.2e-3
set iref_a          200e-6
set nominal_code    8
set code_count      16
set trim_temp       27
set trim_vdd        2.5
set grid_temps      {-40 27 125}
set grid_vdds       {2.375 2.5 2.625}
set agree_limit     0.05
set repeat_limit    1e-6
set q1_devices      {xdut.xcore.xq1a.qnpn13g2 xdut.xcore.xq1b.qnpn13g2}
set printed         {ic1 ivcc1 v(vcc) v(vcc1) v(trim0) v(trim1) v(trim2) v(trim3)}

# ==============================================================================
# Helpers
# ==============================================================================

proc fail {message} {
    puts stderr "error: trim: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc readable {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path is not a readable file"
    }
    return [file normalize $path]
}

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

set q1_ic [join [lmap device $q1_devices {format "@q.%s\[ic\]" $device}] " + "]

# The mismatch sample is drawn when the deck is parsed and each reset draws
# it again from the same seed, so every point must stay in this one session.
# A reset also restores .temp from the header, so the temperature option
# follows it at every point.
set lines {}
foreach {name kind code temp vdd} $points {
    if {$code eq "chosen"} {
        set code {$chosen}
    }
    lappend lines \
        "echo trim_point $name" \
        "alterparam code=$code" \
        "alterparam vdd=$vdd" \
        "reset" \
        "option temp=$temp" \
        "destroy all" \
        "op" \
        "let ic1 = $q1_ic" \
        "let ivcc1 = -i(vvcc1)" \
        "print $printed"

    # nearest VCC1 current so far
    if {$kind eq "sweep"} {
        lappend lines \
            "let miss = abs(ivcc1 - $target_a)" \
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

set deck [string map [list \
    @CORNER@  $corner \
    @HEADER@  $header \
    @NETLIST@ $netlist \
    @ROOT@    $root \
    @CODE@    $nominal_code \
    @IREF@    $iref_a \
    @POINTS@  [join $lines \n] \
] {* trim bench, corner @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuit/passives.sp"
.include "@ROOT@/circuit/duplexer.sp"
.include "@ROOT@/circuit/orivane_lna.sp"

.param code=@CODE@

* antenna port, transmitter winding left open
Xduplexer  ANT    RFIN   PA     duplexer
Rantenna   ANT    0      50

Xdut       RFIN   RFOUT  EN     TRIM0 TRIM1 TRIM2 TRIM3 IREF VCC VCC1 0  orivane_lna

* load
Rload      RFOUT  0      50
Cload      RFOUT  0      20f

* supplies and reference
Vvcc       VCC    0      {vdd}
Vvcc1      VCC1   0      {vdd}
Ven        EN     0      {vdd}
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
set best = @CODE@
set best_miss = 1

@POINTS@
.endc
.end
}]

set deck_path [file join $folder trim.sp]
set log_path  [file join $folder trim.log]
set channel [open $deck_path w]
puts -nonewline $channel $deck
close $channel

# ==============================================================================
# Run
# ==============================================================================

# Line buffering keeps ngspice's stderr notes from splitting a printed number.
set status [catch {
    exec stdbuf -oL ngspice -b $deck_path >& $log_path
} result]

# ==============================================================================
# Log
# ==============================================================================

if {[catch {open $log_path r} channel]} {
    fail "ngspice left no log: $channel"
}
set log [read $channel]
close $channel

# A converged op here usually needs dynamic gmin stepping, which is accepted.
# The transient fallback is not: it can settle on a state that no DC
# solution confirms.
set fatal {^\s*(?:Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such command|is not a valid .* line|Undefined parameter|Unable to open|cannot open|Too (?:few|many) parameters|Transient op|DC solution failed}

set number 0
foreach line [split $log \n] {
    incr number
    if {[regexp $fatal $line]} {
        fail "ngspice log line $number: [string trim $line]; see $log_path"
    }
}
if {$status} {
    fail "ngspice failed on $deck_path: $result; see $log_path"
}

# points and the held code
set records [dict create]
set current ""
set chosen_by_ngspice ""
foreach line [split $log \n] {
    if {[regexp {^trim_point (\S+)$} $line -> current]} {
        if {[dict exists $records $current]} {
            fail "point $current appears twice in $log_path"
        }
        dict set records $current analyses 0
        dict set records $current rows ""
        continue
    }
    if {[regexp {^trim_chosen (\S*)$} $line -> chosen_by_ngspice]} {
        set current ""
        continue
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
        if {$name in $printed} {
            dict set records $current values $name $value
        }
    }
}

# ==============================================================================
# Checks
# ==============================================================================

proc bits {code} {
    return [lmap bit {0 1 2 3} {expr {($code >> $bit) & 1}}]
}

# one op at the asked corner, sane currents
proc point_currents {name code temp vdd} {
    if {![dict exists $::records $name]} {
        fail "point $name is missing from $::log_path"
    }
    set record [dict get $::records $name]
    if {[dict get $record analyses] != 1 || [dict get $record rows] ne "1"} {
        fail "point $name has no single converged op in $::log_path"
    }
    if {![dict exists $record temp] || ![finite [dict get $record temp]]
            || abs([dict get $record temp] - $temp) > 1e-6} {
        fail "point $name ran at [dict get $record temp] C, expected $temp C"
    }

    set values {}
    foreach quantity $::printed {
        if {![dict exists $record values $quantity]} {
            fail "point $name printed no $quantity"
        }
        set text [dict get $record values $quantity]
        if {![finite $text]} {
            fail "point $name: $quantity is not a finite number: $text"
        }
        dict set values $quantity [expr {double($text)}]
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
# Code search
# ==============================================================================

set sweep {}
set chosen ""
set best_miss ""
for {set code 0} {$code < $code_count} {incr code} {
    set currents [point_currents [format code%02d $code] $code $trim_temp $trim_vdd]
    lappend sweep $currents
    set miss [expr {abs([lindex $currents 1] - $target_a)}]
    if {$chosen eq "" || $miss < $best_miss} {
        set chosen    $code
        set best_miss $miss
    }
}

if {$chosen_by_ngspice ne $chosen} {
    fail "ngspice held code \"$chosen_by_ngspice\", the VCC1 sweep gives code $chosen"
}

# ==============================================================================
# Hold grid
# ==============================================================================

set errors {}
foreach temp $grid_temps {
    foreach vdd $grid_vdds {
        set name [point_name $temp $vdd]
        set ic1 [lindex [point_currents $name $chosen $temp $vdd] 0]
        dict set errors $name [percent $ic1]
    }
}

# trim point again, same sample
set again [lindex [point_currents [point_name $trim_temp $trim_vdd] $chosen $trim_temp $trim_vdd] 0]
set first [lindex $sweep $chosen 0]
if {abs($again - $first) > $repeat_limit * $first} {
    fail "Q1 current at code $chosen moved from $first A to $again A within one session"
}

# ==============================================================================
# Figures
# ==============================================================================

set worst 0.0
dict for {name error} $errors {
    set worst [expr {max($worst, abs($error))}]
}

puts [format "%-24s = %s" ic1_error_pct [decimals $worst 3]]
puts [format "%-24s = %d" code          $chosen]
puts [format "%-24s = %s" untrimmed_pct [decimals [percent [lindex $sweep $nominal_code 0]] 3]]
puts [format "%-24s = %s" vcc1_ma       [decimals [expr {1e3 * [lindex $sweep $chosen 1]}] 4]]
dict for {name error} $errors {
    puts [format "%-24s = %s" ic1_error_$name [decimals $error 3]]
}

# ------------------------------------------------------------------------------
# merge_fingers.tcl    parallel MOS fingers of an extraction as one device
# ------------------------------------------------------------------------------

# Magic writes every finger of a multi-finger hv MOS as a device of its own,
# which more than doubles the model evaluations of a transient. Fingers
# that share gate, bulk, model, width and length and join the same two nets
# become one device of ng fingers, with width and junction geometry summed,
# as the schematic writes them. Capacitors, resistors and HBTs pass as they
# are.
#
# Fingers on the nets named after the two files pass as they are too. The
# kit's PSP card gives a device of ng fingers other gate, well and junction
# resistances than the same fingers drawn apart, so a device on a signal
# node is simulated finger by finger, as drawn.

package require Tcl 8.6

proc fail {message} {
    puts stderr "error: merge_fingers: $message"
    exit 1
}

if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/merge_fingers.tcl EXTRACTED MERGED ?NET ...?"
}
set signal_nets [lmap net [lrange $argv 2 end] {string tolower $net}]
lassign $argv extracted target

if {[catch {open $extracted r} channel]} {
    fail "cannot read $extracted: $channel"
}
set lines [split [read $channel] \n]
close $channel

# ==============================================================================
# Fingers
# ==============================================================================

# a size in SI units, from a number with an optional m, u, n or p
proc size {text what} {
    if {![regexp {^([0-9.eE+-]+)(m|u|n|p)?$} $text -> number unit]
            || ![string is double -strict $number]} {
        fail "$what \"$text\" is not a size"
    }
    return [expr {$number * [dict get {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12} $unit]}]
}

set devices [dict create]
set order {}
set kept {}
set merged 0
set unmerged 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {![regexp {^X\S*$} [lindex $words 0]] || ![regexp {^sg13_hv_[np]mos$} [lindex $words 5]]} {
        lappend kept $line
        continue
    }
    lassign $words name drain gate source bulk model
    if {[string tolower $drain] in $signal_nets || [string tolower $source] in $signal_nets} {
        lappend kept $line
        incr unmerged
        continue
    }
    set values [dict create]
    foreach pair [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} {
            fail "$extracted: cannot read \"$pair\" of $name"
        }
        dict set values $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {
            fail "$extracted: $name has no $key"
        }
    }
    set ends [lsort [list $drain $source]]
    set key [list {*}$ends $gate $bulk $model [dict get $values w] [dict get $values l]]
    if {![dict exists $devices $key]} {
        dict set devices $key [list $name $drain $source $values 0]
        lappend order $key
        # the merged device takes the place of its first finger
        lappend kept [list device $key]
    } else {
        incr merged
    }
    lassign [dict get $devices $key] first first_drain first_source total count
    set oriented [expr {$drain eq $first_drain}]
    foreach {side other} {ad as as ad pd ps ps pd} {
        # junction geometry follows the net, not the terminal name
        set mine [expr {$oriented ? $side : $other}]
        set add [size [dict get $values $mine] $mine]
        dict set total $side [expr {$count == 0 ? $add : [dict get $total $side] + $add}]
    }
    dict set devices $key [list $first $first_drain $first_source $total [expr {$count + 1}]]
}

# ==============================================================================
# Netlist
# ==============================================================================

set output {}
foreach line $kept {
    if {[lindex $line 0] ne "device" || [llength $line] != 2} {
        lappend output $line
        continue
    }
    set key [lindex $line 1]
    lassign $key - - gate bulk model width length
    lassign [dict get $devices $key] name drain source values count
    set total [expr {[size $width w] * $count}]
    lappend output [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s ng=%d pre_layout=0" \
        $name $drain $gate $source $bulk $model \
        [dict get $values ad] [dict get $values pd] [dict get $values as] [dict get $values ps] \
        $total $length $count]
}

file mkdir [file dirname $target]
set channel [open $target w]
puts $channel "* merged from $extracted by scripts/merge_fingers.tcl"
puts -nonewline $channel [join $output \n]
close $channel
puts "merge_fingers: $merged fingers merged into [llength $order] devices, $unmerged left on signal nets, wrote $target"

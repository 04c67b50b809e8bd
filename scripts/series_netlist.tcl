# ------------------------------------------------------------------------------
# series_netlist.tcl    via and strap resistance into an extracted netlist
# ------------------------------------------------------------------------------

# The extraction is capacitance only, so the series resistance that the
# layout script estimates for each RF connection is put back by hand: the
# device terminal that the connection feeds moves to a node of its own,
# joined to the net through a resistor of the estimated value.

package require Tcl 8.6

proc fail {message} {
    puts stderr "error: series_netlist: $message"
    exit 1
}

if {[llength $argv] != 4} {
    fail "usage: tclsh scripts/series_netlist.tcl SCHEMATIC WIRING EXTRACTED OUTPUT"
}
lassign $argv schematic wiring extracted target

proc read_lines {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# ==============================================================================
# Schematic devices
# ==============================================================================

# instance -> {model nodes}, from the subcircuit lines, continuations joined
set devices [dict create]
set joined {}
foreach line [read_lines $schematic] {
    if {[string match "+*" $line] && [llength $joined]} {
        lset joined end "[lindex $joined end] [string range $line 1 end]"
    } else {
        lappend joined $line
    }
}
foreach line $joined {
    set line [lindex [split $line ";"] 0]
    set words [regexp -all -inline {\S+} $line]
    if {![regexp {^X} [lindex $words 0]]} {
        continue
    }
    set nodes {}
    set model ""
    foreach word [lrange $words 1 end] {
        if {[string match "*=*" $word]} {
            break
        }
        lappend nodes $word
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    dict set devices [lindex $words 0] [list [string tolower $model] [string tolower $nodes]]
}

# terminal letters of the layout script, where the net alone is ambiguous
set positions {npn13g2 {c 0 b 1 e 2} sg13_hv_nmos {d 0 g 1 s 2} sg13_hv_pmos {d 0 g 1 s 2}}

# ==============================================================================
# Series resistances
# ==============================================================================

set series {}
foreach line [read_lines $wiring] {
    set fields [split $line \t]
    if {[lindex $fields 0] ne "series"} {
        continue
    }
    if {[llength $fields] != 6} {
        fail "$wiring: cannot read \"$line\""
    }
    lassign $fields - name net terminal value unit
    if {$unit ne "ohm" || ![string is double -strict $value] || $value < 0} {
        fail "$wiring: $name has no resistance in ohm"
    }
    if {[llength $terminal] != 2} {
        fail "$wiring: $name names no device and terminal"
    }
    lassign $terminal instance letter
    if {![dict exists $devices $instance]} {
        fail "$wiring: $name names $instance, which $schematic does not hold"
    }
    lassign [dict get $devices $instance] model nodes
    set found [lsearch -all -exact $nodes [string tolower $net]]
    if {[llength $found] != 1} {
        if {![dict exists $positions $model $letter]} {
            fail "$wiring: $name: $instance has [llength $found] terminals on $net"
        }
        set found [dict get $positions $model $letter]
    }
    lappend series [list $name $instance $model $nodes $found $value]
}
if {![llength $series]} {
    fail "$wiring holds no series resistance"
}

# ==============================================================================
# Netlist
# ==============================================================================

# Each entry takes the first extracted device of the same model and nets
# whose terminal has no resistor yet, so the two halves of a split device
# each get their own. Devices are matched on their nets as extracted.
set lines [read_lines $extracted]
set original $lines
set taken [dict create]
set added {}
foreach entry $series {
    lassign $entry name instance model nodes position value
    set count [llength $nodes]
    set hit -1
    for {set i 0} {$i < [llength $original]} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $original $i]]
        if {[string tolower [lindex $words [expr {$count + 1}]]] ne $model
                || [string tolower [lrange $words 1 $count]] ne $nodes
                || [dict exists $taken "$i $position"]} {
            continue
        }
        set hit $i
        break
    }
    if {$hit < 0} {
        fail "$extracted has no free $model on [join $nodes { }] for $name"
    }
    dict set taken "$hit $position" 1
    set words [regexp -all -inline {\S+} [lindex $lines $hit]]
    set net [lindex $words [expr {$position + 1}]]
    set node "${net}_series[llength $added]"
    lset words [expr {$position + 1}] $node
    lset lines $hit [join $words " "]
    lappend added "Rseries[llength $added] $net $node $value"
}

# resistors go in before the end of the subcircuit
set end [lsearch -regexp $lines {^\.ends}]
if {$end < 0} {
    fail "$extracted has no .ends"
}
set lines [linsert $lines $end "* series resistance of the drawn RF connections, from $wiring" {*}$added]

file mkdir [file dirname $target]
set channel [open $target w]
puts $channel "* $extracted with series resistances by scripts/series_netlist.tcl"
puts -nonewline $channel [join $lines \n]
close $channel
puts "series_netlist: [llength $added] resistors added, wrote $target"

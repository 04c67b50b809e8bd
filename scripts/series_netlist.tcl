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

# A row "port NET" lies between the net's star point and its pin, and a
# row "total" sums a path, so it adds nothing.
set series {}
set ports {}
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
    if {$terminal eq "total"} {
        continue
    }
    if {[llength $terminal] != 2} {
        fail "$wiring: $name names no device and terminal"
    }
    lassign $terminal instance letter
    if {$instance eq "port"} {
        if {[string tolower $letter] ne [string tolower $net]} {
            fail "$wiring: $name puts the pin of $letter on $net"
        }
        lappend ports [list $net $value]
        continue
    }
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
# each get their own. A MOS takes every finger drawn for it, since they
# share the strap that the resistance belongs to. Resistors and MOS may come
# out of the extraction either way round.
proc ends_sorted {model nodes} {
    if {$model in {rppd rhigh rsil}} {
        return [list {*}[lsort [lrange $nodes 0 1]] {*}[lrange $nodes 2 end]]
    }
    if {[string match sg13_hv_* $model]} {
        return [list [lsort [list [lindex $nodes 0] [lindex $nodes 2]]] {*}[lrange $nodes 1 1] {*}[lrange $nodes 3 end]]
    }
    return $nodes
}

set lines [read_lines $extracted]
set original $lines
set taken [dict create]
set added {}
foreach entry $series {
    lassign $entry name instance model nodes position value
    set count [llength $nodes]
    set wanted [ends_sorted $model $nodes]
    set net [lindex $nodes $position]
    set node "${net}_series[llength $added]"
    set hits {}
    for {set i 0} {$i < [llength $original]} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $original $i]]
        set found [string tolower [lrange $words 1 $count]]
        if {[string tolower [lindex $words [expr {$count + 1}]]] ne $model
                || [ends_sorted $model $found] ne $wanted} {
            continue
        }
        set at $position
        if {[llength [lsearch -all -exact $found $net]] == 1} {
            set at [lsearch -exact $found $net]
        }
        if {[dict exists $taken "$i $at"]} {
            continue
        }
        dict set taken "$i $at" 1
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        lset words [expr {$at + 1}] $node
        lset lines $i [join $words " "]
        lappend hits $i
        if {![string match sg13_hv_* $model]} {
            break
        }
    }
    if {![llength $hits]} {
        fail "$extracted has no free $model on [join $nodes { }] for $name"
    }
    lappend added "Rseries[llength $added] $net $node $value"
}

# A pin's resistor moves every connection of the net but the pin itself
# onto the star point, the resistors added above included.
foreach entry $ports {
    lassign $entry net value
    set star "[string tolower $net]_star"
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^[.*]} $line] || [regexp {^\s*$} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set changed 0
        for {set k 1} {$k < [llength $words]} {incr k} {
            if {[string tolower [lindex $words $k]] eq [string tolower $net]} {
                lset words $k $star
                set changed 1
            }
        }
        if {$changed} {
            lset lines $i [join $words " "]
        }
    }
    set added [lmap line $added {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 1]] eq [string tolower $net]} {
            lset words 1 $star
        }
        join $words " "
    }]
    lappend added "Rseries[llength $added] $net $star $value"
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

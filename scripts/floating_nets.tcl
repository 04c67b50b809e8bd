# ------------------------------------------------------------------------------
# floating_nets.tcl    floating conductors of an extraction folded away
# ------------------------------------------------------------------------------

# Magic extracts each poly resistor body as a conductor of its own, tied to
# nothing but a 1e15 ohm resistor, with its wiring capacitance to every net
# around it. ngspice spends most of a transient on those nodes. Each one is
# removed exactly: its capacitors C(f, k) become C(f, i) C(f, j) / sum C(f, k)
# between every pair of its neighbours, which is the same capacitive
# network seen from the other nets. The folding makes thousands of
# couplings below 1 aF, which are dropped, and their sum is printed.

package require Tcl 8.6

proc fail {message} {
    puts stderr "error: floating_nets: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/floating_nets.tcl NETLIST OUTPUT"
}
lassign $argv netlist target

if {[catch {open $netlist r} channel]} {
    fail "cannot read $netlist: $channel"
}
set lines [split [read $channel] \n]
close $channel

# ==============================================================================
# Floating nets and capacitors
# ==============================================================================

set floating [dict create]
foreach line $lines {
    if {[regexp {^Rfloat\S*\s+(\S+)\s+0\s+(\S+)\s*$} $line -> net value]} {
        if {![string is double -strict $value] || $value < 1e12} {
            fail "$netlist: \"$line\" is not a floating-net tie"
        }
        dict set floating $net 1
    }
}

# capacitance between two nets, keyed by the sorted pair
set pairs [dict create]
set kept {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[regexp {^Rfloat} [lindex $words 0]]} {
        continue
    }
    if {![regexp {^C} [lindex $words 0]] || [llength $words] != 4} {
        lappend kept $line
        continue
    }
    lassign $words name one two value
    if {![string is double -strict $value]} {
        fail "$netlist: cannot read the value of $name"
    }
    if {![dict exists $floating $one] && ![dict exists $floating $two]} {
        lappend kept $line
        continue
    }
    set pair [lsort [list $one $two]]
    dict set pairs $pair [expr {([dict exists $pairs $pair] ? [dict get $pairs $pair] : 0.0) + $value}]
}

# ==============================================================================
# Elimination
# ==============================================================================

set removed 0.0
foreach net [dict keys $floating] {
    set around [dict create]
    dict for {pair value} $pairs {
        if {$net in $pair} {
            set other [lindex $pair [expr {[lindex $pair 0] eq $net}]]
            if {$other ne $net} {
                dict set around $other $value
            }
            dict unset pairs $pair
        }
    }
    set total 0.0
    dict for {other value} $around {
        set total [expr {$total + $value}]
    }
    if {$total <= 0} {
        continue
    }
    set others [dict keys $around]
    set kept_here 0.0
    for {set i 0} {$i < [llength $others]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
            set a [lindex $others $i]
            set b [lindex $others $j]
            set value [expr {[dict get $around $a] * [dict get $around $b] / $total}]
            set pair [lsort [list $a $b]]
            if {[dict exists $pairs $pair]} {
                dict set pairs $pair [expr {[dict get $pairs $pair] + $value}]
            } else {
                dict set pairs $pair $value
            }
            set kept_here [expr {$kept_here + $value}]
        }
    }
    set removed [expr {$removed + $total - $kept_here}]
}

# ==============================================================================
# Netlist
# ==============================================================================

set end [lsearch -regexp $kept {^\.ends}]
if {$end < 0} {
    fail "$netlist has no .ends"
}
set smallest 1e-18
set added {}
set count 0
set dropped 0.0
dict for {pair value} $pairs {
    lassign $pair one two
    if {$one eq $two} {
        continue
    }
    if {$value < $smallest} {
        set dropped [expr {$dropped + $value}]
        continue
    }
    lappend added [format "Cfold%d %s %s %.6g" $count $one $two $value]
    incr count
}
set kept [linsert $kept $end {*}$added]

file mkdir [file dirname $target]
set channel [open $target w]
puts $channel "* $netlist with its floating nets folded away by scripts/floating_nets.tcl"
puts -nonewline $channel [join $kept \n]
close $channel
puts [format "floating_nets: %d floating nets folded into %d capacitors, %.1f fF gone in series, %.2f fF below 1 aF dropped, wrote %s" \
    [dict size $floating] $count [expr {$removed * 1e15}] [expr {$dropped * 1e15}] $target]

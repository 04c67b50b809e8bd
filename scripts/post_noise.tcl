# ------------------------------------------------------------------------------
# post_noise.tcl    noise figure at 28 GHz from the noise bench
# ------------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require orivane::measure
namespace import ::orivane::measure::*

set spot    28e9
set t_ref   290.0

# A V/sqrt(Hz) spectrum from a real circuit never comes near this; a V^2/Hz
# spectrum (a deck with sqrnoise set) always sits far below it.
set rms_floor 1e-14

# ==============================================================================
# Source resistance
# ==============================================================================

# SPICE value with an optional scale suffix, 50, 0.05k or 1e2
proc spice_number {text what} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?(?:ohms?)?$} \
            $text -> mantissa suffix]} {
        error "$what is not a SPICE number: \"$text\""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# The resistance of the deck's Rsrc, a number or one .param name in braces.
# As in ngspice, the last .param of a name is the one that counts.
proc source_resistance {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read the deck $path: $channel"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set parameters [dict create]
    set sources {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            regsub -all {\s*=\s*} $assignments = assignments
            foreach assignment [regexp -all -inline {\S+} $assignments] {
                if {[regexp {^(\w+)=(.*)$} $assignment -> name value]} {
                    dict set parameters [string tolower $name] $value
                }
            }
        } elseif {[regexp -nocase {^rsrc\s} $line]} {
            lappend sources $line
        }
    }

    if {[llength $sources] != 1} {
        error "$path holds [llength $sources] Rsrc lines, expected one"
    }
    set tokens [regexp -all -inline {\S+} [lindex $sources 0]]
    if {[llength $tokens] < 4} {
        error "$path: Rsrc has no value: \"[lindex $sources 0]\""
    }
    if {[lsearch -nocase [lrange $tokens 4 end] noisy=0] < 0} {
        error "$path: Rsrc must be noiseless (noisy=0), its 290 K noise is added here"
    }

    set value [lindex $tokens 3]
    if {[regexp {^[\{']\s*(\w+)\s*[\}']$} $value -> name]} {
        set name [string tolower $name]
        if {![dict exists $parameters $name]} {
            error "$path: Rsrc uses $name, which no .param defines"
        }
        set value [dict get $parameters $name]
    }
    set ohms [spice_number $value "$path: Rsrc value"]
    if {$ohms <= 0.0} {
        error "$path: Rsrc is $ohms ohm, not positive"
    }
    return $ohms
}

# ==============================================================================
# Figures
# ==============================================================================

# wrdata inoise_spectrum onoise_spectrum: frequency, inoise, frequency,
# onoise, both in V/sqrt(Hz). The noise analysis leaves its totals plot
# current, so decks run setplot noise1 before wrdata. The deck that ran is
# run.sp in SIGNOFF_DIR unless another is named.
proc figures {argv} {
    if {[llength $argv] > 1} {
        error "usage: tclsh scripts/post_noise.tcl ?DECK?"
    }
    set deck [expr {[llength $argv] ? [lindex $argv 0] : "run.sp"}]
    set rsource [source_resistance [data_file $deck]]
    set path [data_file noise.dat]
    set rows [read_table noise.dat 4 "wrdata of two real vectors, wr_singlescale unset"]

    set spectrum {}
    foreach row $rows {
        lassign $row freq inoise scale onoise
        if {$scale != $freq} {
            error "$path: scale columns disagree at $freq Hz"
        }
        if {$inoise <= 0.0} {
            error "$path: input noise $inoise at $freq Hz is not positive"
        }
        if {$inoise < $::rms_floor} {
            error "$path: input noise $inoise at $freq Hz is too small for\
                V/sqrt(Hz); was sqrnoise set?"
        }
        lappend spectrum [list $freq \
            [noise_figure_db [expr {$inoise * $inoise}] $rsource $::t_ref]]
    }

    return [list nf_28g_db [value_at $spectrum 1 $::spot] rsource_ohm $rsource]
}

# ==============================================================================
# Report
# ==============================================================================

report post_noise {figures $argv}

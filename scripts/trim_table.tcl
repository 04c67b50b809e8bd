# ------------------------------------------------------------------------------
# trim_table.tcl    trim bench figures into doc/trim.rst
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require orivane::datasheet
namespace import ::orivane::datasheet::*

set build   [file normalize [expr {$argc ? [lindex $argv 0] : "build/signoff"}]]
set run     [file join $build orivane]
set corners {tt slow_cold fast_hot}
set samples 20
set output  doc/trim.rst

set grid {
    m40c_2v375 "-40 C, 2.375 V"   m40c_2v500 "-40 C, 2.5 V"   m40c_2v625 "-40 C, 2.625 V"
    27c_2v375  "27 C, 2.375 V"    27c_2v500  "27 C, 2.5 V"    27c_2v625  "27 C, 2.625 V"
    125c_2v375 "125 C, 2.375 V"   125c_2v500 "125 C, 2.5 V"   125c_2v625 "125 C, 2.625 V"
}

# ==============================================================================
# Figures
# ==============================================================================

# "name = value" lines of one trim run's command.log, every one required
proc trim_figures {folder} {
    set path [file join $::run spec trim $folder command.log]
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path: $name is not a number: \"$value\""
            }
            dict set figures $name $value
        }
    }
    set needed {ic1_error_pct code untrimmed_pct vcc1_ma}
    foreach point [dict keys $::grid] {
        lappend needed ic1_error_$point
    }
    foreach name $needed {
        if {![dict exists $figures $name]} {
            error "$path has no $name"
        }
    }
    return $figures
}

proc signed {value} {
    return [format %+.2f $value]
}

# ==============================================================================
# Tables
# ==============================================================================

# code, pin current and the error at every grid point, one row a corner
proc corner_table {} {
    set rows [list [list Point {*}$::corners]]
    set figures [dict create]
    foreach corner $::corners {
        dict set figures $corner [trim_figures $corner]
    }
    foreach {label name format} {
        "Code chosen"                    code          %d
        "VCC1 pin current (mA)"          vcc1_ma       %.4f
        "Untrimmed error at code 8 (%)"  untrimmed_pct %+.2f
    } {
        lappend rows [list $label {*}[lmap corner $::corners {
            format $format [dict get $figures $corner $name]
        }]]
    }
    dict for {point words} $::grid {
        lappend rows [list "Error at $words (%)" {*}[lmap corner $::corners {
            signed [dict get $figures $corner ic1_error_$point]
        }]]
    }
    lappend rows [list "Worst error after trim (%)" {*}[lmap corner $::corners {
        format %.2f [dict get $figures $corner ic1_error_pct]
    }]]
    return [list_table {30 14 14 14} $rows]
}

# code, worst residual and untrimmed error for every sample and corner
proc sample_table {} {
    set header [list Sample]
    foreach corner $::corners {
        lappend header "$corner code" "$corner after (%)" "$corner untrimmed (%)"
    }
    set rows [list $header]
    foreach corner $::corners {
        dict set ::spread $corner {}
        dict set ::residual $corner {}
    }
    for {set sample 1} {$sample <= $::samples} {incr sample} {
        set row [list $sample]
        foreach corner $::corners {
            set figures [trim_figures ${corner}_sample_$sample]
            lappend row [dict get $figures code] \
                [format %.2f [dict get $figures ic1_error_pct]] \
                [signed [dict get $figures untrimmed_pct]]
            dict lappend ::spread $corner [dict get $figures untrimmed_pct]
            dict lappend ::residual $corner [dict get $figures ic1_error_pct]
        }
        lappend rows $row
    }
    return [list_table {8 8 10 12 8 10 12 8 10 12} $rows]
}

proc summary_table {} {
    set rows [list {Corner "Untrimmed, lowest (%)" "Untrimmed, highest (%)" "After trim, worst (%)"}]
    foreach corner $::corners {
        set spread [lsort -real [dict get $::spread $corner]]
        set residual [lsort -real [dict get $::residual $corner]]
        lappend rows [list $corner [signed [lindex $spread 0]] [signed [lindex $spread end]] \
            [format %.2f [lindex $residual end]]]
    }
    return [list_table {16 20 20 20} $rows]
}

# ==============================================================================
# Document
# ==============================================================================

proc document {} {
    set stamp [run_stamp $::run]
    set source "the [dict get $stamp name] run [dict get $stamp commit], started\
        [dict get $stamp started]"
    set corners [corner_table]
    set samples [sample_table]
    set summary [summary_table]
    return [string cat \
        ".. Generated by scripts/trim_table.tcl (make results) from\n" \
        "   $source. Not edited by hand.\n\n" \
        "=====================\n" \
        "Orivane trim results\n" \
        "=====================\n\n" \
        "1. Corners\n" \
        "==========\n\n" \
        [wrap "The table below gives, for each corner, the code that the trim bench\
            chose from the VCC1 pin current at 27 C and 2.5 V, the pin current at\
            that code, the error of Q1's collector current against 3.2 mA at code 8\
            before trim, and its error at every temperature and supply point with\
            the chosen code held. The figures come from $source, with the core\
            extracted."] \n \
        $corners \
        "2. Mismatch samples\n" \
        "===================\n\n" \
        [wrap "The table below gives the same for each fixed-seed mismatch sample\
            of the same run, with the code chosen again for every sample. The\
            error after trim is the worst of the nine temperature and supply\
            points."] \n \
        $samples \
        "3. Spread\n" \
        "=========\n\n" \
        [wrap "The untrimmed spread and the worst error after trim over the\
            mismatch samples of each corner are given below."] \n \
        $summary]
}

if {[catch {
    set text [document]
    set channel [open [file join $root $output] w]
    puts -nonewline $channel $text
    close $channel
} message]} {
    puts stderr "trim_table: $message"
    exit 1
}
puts "trim_table: wrote $output"

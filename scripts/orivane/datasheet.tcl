# ------------------------------------------------------------------------------
# datasheet.tcl    limits, values and run stamp of a sign-off run
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::orivane::datasheet {
    namespace export read_specs read_values read_text run_stamp run_words cell_sources wrap list_table
}

# ==============================================================================
# Files
# ==============================================================================

proc ::orivane::datasheet::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ==============================================================================
# Limits
# ==============================================================================

# The [[spec]] tables of a limits file as dicts. Only the flat TOML that the
# limits files use is read: strings, numbers, one-line arrays of strings and
# inline tables, the last kept as written.
proc ::orivane::datasheet::read_specs {path} {
    set specs  {}
    set inside 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[spec\]\]"}]
            if {$inside} {
                lappend specs {}
            }
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path line $number: not a key and value: \"$line\""
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [lmap item [split $items ,] {string trim $item {" }}]
        }
        lset specs end [dict replace [lindex $specs end] $key $value]
    }
    if {![llength $specs]} {
        error "$path holds no \[\[spec\]\] table"
    }
    return $specs
}

# ==============================================================================
# Values
# ==============================================================================

# spec/values.csv as a list of {row where value unit netlist}
proc ::orivane::datasheet::read_values {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header \"[lindex $lines 0]\""
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5 || [string first \" $line] >= 0} {
            error "$path line $number: not five plain fields: \"$line\""
        }
        if {![string is double -strict [lindex $fields 2]]} {
            error "$path line $number: value is not a number: \"$line\""
        }
        if {[lindex $fields 4] ni {layout schematic}} {
            error "$path line $number: unknown netlist \"[lindex $fields 4]\""
        }
        lappend values $fields
    }
    return $values
}

# ==============================================================================
# Netlists
# ==============================================================================

# cell -> extracted or schematic, from the cells.spice of one bench folder.
# The netlist column of values.csv says schematic for a whole-circuit row
# unless every cell came from a layout, so the core is looked up here.
proc ::orivane::datasheet::cell_sources {path} {
    set sources [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp {^\* (\w+)(?:, (.*))?$} $line -> cell note]} {
            continue
        }
        if {[string match *extracted* $note]} {
            dict set sources $cell extracted
        } elseif {![dict exists $sources $cell]} {
            dict set sources $cell schematic
        }
    }
    if {![dict size $sources]} {
        error "$path names no cell"
    }
    return $sources
}

# ==============================================================================
# Run stamp
# ==============================================================================

# report.json holds neither commit nor start time. signoff empties the run
# folder and leaves its .signoff marker at the start, so the marker's time
# is taken as the start, and the commit is that of the checkout holding the
# run when it is no newer than the start.
proc ::orivane::datasheet::run_stamp {run} {
    set report [read_text [file join $run report.json]]
    if {![regexp {"name":\s*"([^"]+)"} $report -> name]
            || ![regexp {"verdict":\s*"([^"]+)"} $report -> verdict]} {
        error "[file join $run report.json] has no name or verdict"
    }
    set marker [file join $run .signoff]
    if {![file exists $marker]} {
        error "$marker is missing, so the start of the run is unknown"
    }
    set start [file mtime $marker]

    set commit "of an unknown commit"
    if {![catch {exec git -C $run log -1 --format=%h:%ct} head]} {
        lassign [split [string trim $head] :] hash committed
        if {$committed <= $start} {
            set commit "of commit $hash"
            if {[string trim [exec git -C $run status --porcelain --untracked-files=no]] ne ""} {
                append commit " with local changes"
            }
        }
    }
    return [dict create name $name verdict $verdict commit $commit \
        started [clock format $start -format "%Y-%m-%d %H:%M UTC" -gmt 1]]
}

# "the NAME run of commit C, started T", with the verdict if asked
proc ::orivane::datasheet::run_words {run {with_verdict 0}} {
    set stamp [run_stamp $run]
    set words "the [dict get $stamp name] run [dict get $stamp commit], started [dict get $stamp started]"
    if {$with_verdict} {
        append words " with the verdict [dict get $stamp verdict]"
    }
    return $words
}

# ==============================================================================
# Text
# ==============================================================================

# words refilled to 76 columns
proc ::orivane::datasheet::wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    return "[join [list {*}$lines $line] \n]\n"
}

# reStructuredText list table, one list a row, the first being the header
proc ::orivane::datasheet::list_table {widths rows} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: [join $widths]\n\n"
    foreach row $rows {
        set mark "*"
        foreach item $row {
            # An empty cell gets an escaped blank. Others are written as
            # given, so "+0.60" keeps its sign and its last zero.
            if {$item eq ""} {
                set item "\\ "
            }
            append text "   $mark - $item\n"
            set mark " "
        }
    }
    return "$text\n"
}

package provide orivane::datasheet 1.0

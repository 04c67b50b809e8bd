# ------------------------------------------------------------------------------
# results_table.tcl    sign-off results into doc/results.rst
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require orivane::datasheet
namespace import ::orivane::datasheet::*

set build   [file normalize [expr {$argc ? [lindex $argv 0] : "build/signoff"}]]
set runs {
    orivane  signoff/orivane.limits.toml
    core     signoff/core.limits.toml
}
set corners {tt slow_cold fast_hot}
set output  doc/results.rst

# figures that the benches print and no row judges: bench, log, worst side,
# unit and words
set extras {
    mu_min          {sp        post.log     min  ""   "lowest Edwards-Sinsky mu, 1 to 60 GHz"}
    safe_input_dbm  {headroom  run.log      min  dBm  "largest receive tone before a stack VCE reaches 1.5 V, -10 dBm being the top of the sweep"}
    q1_vbe_min_v    {headroom  run.log      min  V    "lowest Q1 base-emitter voltage, transmit burst included"}
    untrimmed_pct   {trim      command.log  abs  %    "stage-one current error at the nominal code 8, before trim"}
}

# the model bench's fitted parameters and comparison figures, unit and words
set model_figures {
    s21_transistor_db       dB      "S21 at 28 GHz, transistors"
    s21_model_db            dB      "S21 at 28 GHz, model"
    s21_band_error_db       dB      "worst S21 difference, 24.25 to 29.5 GHz"
    nf_transistor_db        dB      "noise figure at 28 GHz, transistors"
    nf_model_db             dB      "noise figure at 28 GHz, model"
    wake_transistor_ns      ns      "wake time, transistors"
    wake_model_ns           ns      "wake time, model"
    sweep_stop_dbm          dBm     "top of the transistor power sweep"
    compression_at_stop_db  dB      "transistor compression there, against the -30 dBm gain"
    ip1db_dbm               dBm     "input 1 dB compression, model, against the -30 dBm gain"
    ip1db_bound             {}      "1 where the compression point is a lower bound"
    r_in_ohm                ohm     "r_in, input series resistance"
    c_in_ff                 fF      "c_in, input series capacitance"
    l_in_ph                 pH      "l_in, input series inductance"
    f0_ghz                  GHz     "f0, band-shape centre"
    q_shape                 {}      "q_shape, band-shape Q"
    gm_ms                   mS      "gm, transfer at 28 GHz"
    v_sat_mv                mV      "v_sat, tanh limit"
    g_out_ms                mS      "g_out, output conductance"
    c_out_ff                fF      "c_out, output capacitance"
    l_out_ph                pH      "l_out, output inductance"
    tau_wake_ns             ns      "tau_wake, enable time constant"
    i_n_pa_rthz             pA/rtHz "input noise current"
}

# ==============================================================================
# Helpers
# ==============================================================================

proc corner_of {where} {
    foreach corner $::corners {
        if {$where eq $corner || [string match "${corner}\[ _\]*" $where]} {
            return $corner
        }
    }
    error "values.csv: \"$where\" is at none of the corners $::corners"
}

# worst of a list of printed numbers, kept as printed
proc worst {numbers side} {
    set chosen [lindex $numbers 0]
    foreach number $numbers {
        switch -- $side {
            min { set worse [expr {$number < $chosen}] }
            max { set worse [expr {$number > $chosen}] }
            abs { set worse [expr {abs($number) > abs($chosen)}] }
        }
        if {$worse} {
            set chosen $number
        }
    }
    return $chosen
}

proc lowest {numbers} {
    return [lindex [lsort -real $numbers] 0]
}

proc highest {numbers} {
    return [lindex [lsort -real $numbers] end]
}

proc limit_text {spec} {
    set parts {}
    foreach {side words} {min "at least" max "at most"} {
        if {[dict exists $spec $side]} {
            lappend parts "$words [dict get $spec $side]"
        }
    }
    set text [join $parts ", "]
    if {[dict exists $spec stretch] && [dict get $spec stretch]} {
        append text " (stretch)"
    }
    return $text
}

# open rows of signoff/pending by key
proc pending {} {
    set rows [dict create]
    foreach line [split [read_text [file join $::root signoff pending]] \n] {
        if {[regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            dict set rows $key $reason
        }
    }
    return $rows
}

# ==============================================================================
# Specification rows
# ==============================================================================

# values.csv calls a row schematic unless every cell came from a layout, so
# the cells of the run are named instead
proc netlist_text {run} {
    set paths [lsort [glob -nocomplain [file join $::build $run spec * tt cells.spice]]]
    if {![llength $paths]} {
        error "no bench of the $run run left a cells.spice at tt"
    }
    return [join [lmap {cell source} [cell_sources [lindex $paths 0]] {string cat $cell " " $source}] ", "]
}

proc spec_rows {run limits prefix} {
    set values [read_values [file join $::build $run spec values.csv]]
    set specs  [read_specs [file join $::root $limits]]
    set open   [pending]
    set rows {}
    foreach spec $specs {
        set name [dict get $spec name]
        set side [expr {[dict exists $spec min] ? "min" : "max"}]

        # the same figure's words for a row that has none
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : ""}]
        foreach other $specs {
            if {$about eq "" && [dict get $other figure] eq [dict get $spec figure] && [dict exists $other about]} {
                set about [dict get $other about]
            }
        }
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]

        set by_corner [dict create]
        set kinds {}
        foreach entry $values {
            lassign $entry row where value unit_printed kind
            if {$row ne $name} {
                continue
            }
            dict lappend by_corner [corner_of $where] $value
            set kind [dict get {layout extracted schematic schematic} $kind]
            if {$kind ni $kinds} {
                lappend kinds $kind
            }
        }

        set label "$prefix$name"
        if {![dict size $by_corner]} {
            set key $run:spec:$name
            set why [expr {[dict exists $open $key] ? "[dict get $open $key] (open in signoff/pending)"
                                                   : "no value, and signoff/pending has no row for it"}]
            lappend ::missing "$label: $why"
            lappend rows [list $label $about "no value" "no value" "no value" $unit [limit_text $spec] none]
            continue
        }
        set per_corner [lmap {corner numbers} $by_corner {worst $numbers $side}]
        set typical [expr {[dict exists $by_corner tt] ? [worst [dict get $by_corner tt] $side] : "not run at tt"}]
        set kind [expr {[llength $kinds] == 1 ? $kinds : "mixed"}]
        if {$kind eq "schematic"} {
            set kind [netlist_text $run]
        }
        lappend rows [list $label $about [lowest $per_corner] $typical [highest $per_corner] \
            $unit [limit_text $spec] $kind]
    }
    return $rows
}

# ==============================================================================
# Figures no row judges
# ==============================================================================

# every printed value of a figure in the corner's folders of a bench,
# at-points included and mismatch samples left out
proc logged {run bench log name corner} {
    set numbers {}
    set folders [glob -nocomplain -types d -directory [file join $::build $run spec $bench] -- $corner ${corner}_*]
    foreach folder $folders {
        if {[string match *_sample_* [file tail $folder]] || ![file isfile [file join $folder $log]]} {
            continue
        }
        foreach {-> value} [regexp -all -line -inline "^$name\\s*=\\s*(\\S+)\\s*$" [read_text [file join $folder $log]]] {
            if {![string is double -strict $value]} {
                error "[file join $folder $log]: $name is not a number: \"$value\""
            }
            lappend numbers $value
        }
    }
    return $numbers
}

proc model_rows {run} {
    set rows {}
    foreach {name unit words} $::model_figures {
        set row [list $name $words]
        foreach corner $::corners {
            set numbers [logged $run model command.log $name $corner]
            if {[llength $numbers] != 1} {
                error "the model run at $corner printed $name [llength $numbers] times"
            }
            lappend row [lindex $numbers 0]
        }
        lappend rows [list {*}$row $unit]
    }
    return $rows
}

proc extra_rows {run} {
    set rows {}
    foreach {name fields} $::extras {
        lassign $fields bench log side unit words
        set row [list $name $words]
        foreach corner $::corners {
            set numbers [logged $run $bench $log $name $corner]
            lappend row [expr {[llength $numbers] ? [worst $numbers $side] : "no value"}]
        }
        lappend rows [list {*}$row $unit "$bench $log"]
    }
    return $rows
}

# ==============================================================================
# Document
# ==============================================================================

# cells and their netlists, from the first bench folder at tt
proc cells_text {run} {
    set paths [lsort [glob -nocomplain [file join $::build $run spec * tt cells.spice]]]
    if {![llength $paths]} {
        error "no bench of the $run run left a cells.spice at tt"
    }
    set parts [lmap {cell source} [cell_sources [lindex $paths 0]] {
        expr {$source eq "extracted" ? "the $cell extracted from its layout" : "the $cell from its schematic"}
    }]
    return "the $run run simulated [join $parts { and }]"
}

# the specification rows as a Markdown table between the README's markers
proc readme_section {rows provenance} {
    set text "The table below is generated by scripts/results_table.tcl (make results)\n"
    append text "from [join $provenance " and from "]. Minimum and maximum are taken\n"
    append text "over the corners that a row covers, and doc/results.rst gives the rows in full.\n\n"
    append text "| [join [lreplace [lindex $rows 0] 1 1] { | }] |\n"
    append text "|[string repeat ---| [expr {[llength [lindex $rows 0]] - 1}]]\n"
    foreach row [lrange $rows 1 end] {
        append text "| [join [lreplace $row 1 1] { | }] |\n"
    }
    return $text
}

proc update_readme {section} {
    set path [file join $::root README.md]
    set text [read_text $path]
    set begin "<!-- results: generated by scripts/results_table.tcl -->\n"
    set end   "<!-- results end -->"
    set first [string first $begin $text]
    set last  [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$path has no results markers"
    }
    set text [string cat [string range $text 0 [expr {$first + [string length $begin] - 1}]] \
        $section\n [string range $text $last end]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc document {} {
    set ::missing {}
    set rows [list {Row Description Minimum "Typical (tt)" Maximum Unit Limit Netlist}]
    set provenance {}
    set cells {}
    dict for {run limits} $::runs {
        lappend provenance [run_words [file join $::build $run] 1]
        lappend cells [cells_text $run]
        lappend rows {*}[spec_rows $run $limits [expr {$run eq "orivane" ? "" : "$run "}]]
    }
    set ::readme [readme_section $rows $provenance]
    set extras [list_table {14 40 10 10 10 6 14} [list \
        {Figure Description tt slow_cold fast_hot Unit Log} {*}[extra_rows orivane]]]

    set missing ""
    if {[llength $::missing]} {
        append missing "The rows below have no value in these runs.\n\n"
        foreach item $::missing {
            append missing "- $item\n"
        }
        append missing \n
    }

    return [string cat \
        ".. Generated by scripts/results_table.tcl (make results) from\n" \
        "   [join $provenance ",\n   "].\n" \
        "   Not edited by hand.\n\n" \
        "===============\n" \
        "Orivane results\n" \
        "===============\n\n" \
        "1. Specification rows\n" \
        "=====================\n\n" \
        [wrap "The figures below come from [join $provenance " and from "].\
            A row with several points at a corner (temperature and supply points,\
            or mismatch samples) gives its worst point there. Minimum and maximum\
            are taken over the corners that the row covers. The netlist column names\
            each cell's netlist, because values.csv calls a row extracted only when\
            every cell came from its layout. [string toupper [join $cells {, and }] 0 0]. Rows of the core\
            run are prefixed with core."] \n \
        [list_table {14 40 9 9 9 5 12 9} $rows] \
        $missing \
        "2. Figures no row judges\n" \
        "========================\n\n" \
        "The benches print the figures below without a row to judge them, so\n" \
        "spec/values.csv does not hold them. They are read from the logs of the\n" \
        "same orivane run, named in the last column, and each gives its worst\n" \
        "point at the corner.\n\n" \
        $extras \
        "3. Model parameters\n" \
        "===================\n\n" \
        [wrap "The Verilog-A model's parameters and its comparison with the\
            transistors, as the model bench of the same orivane run printed them\
            at each corner, are given below."] \n \
        [list_table {16 40 12 12 12 8} [list {Figure Description tt slow_cold fast_hot Unit} {*}[model_rows orivane]]]]
}

if {[catch {
    set text [document]
    set channel [open [file join $root $output] w]
    puts -nonewline $channel $text
    close $channel
    update_readme $::readme
} message]} {
    puts stderr "results_table: $message"
    exit 1
}
puts "results_table: wrote $output and the README's results table"

# the trim procedure's tables from the same runs
source [file join $root scripts trim_table.tcl]

# ------------------------------------------------------------------------------
# crossings.tcl    corner crossings and sequencing tables
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root   [file dirname [file dirname [file normalize [info script]]]]
set config benches/crossings.toml
# cores for each signoff sim, three unless CROSSINGS_CORES names another count
set cores  3
if {[info exists ::env(CROSSINGS_CORES)]} {
    if {![string is integer -strict $::env(CROSSINGS_CORES)] || $::env(CROSSINGS_CORES) < 1} {
        puts stderr "error: crossings: CROSSINGS_CORES \"$::env(CROSSINGS_CORES)\" is not a count of cores"
        exit 1
    }
    set cores $::env(CROSSINGS_CORES)
}

# ==============================================================================
# Runs
# ==============================================================================

set transistor_corners {
    tt_hot_low tt_hot_high ss_hot_low ss_hot_high
    ss_cold_low ff_hot_low
    hbt_wcs_rc_bcs_cold hbt_wcs_rc_bcs_hot
    hbt_bcs_rc_wcs_cold hbt_bcs_rc_wcs_hot
}
set spiral_corners {
    fast_q12_l095 fast_q12_l105 fast_q18_l095 fast_q18_l105
    slow_q12_l095 slow_q12_l105 slow_q18_l095 slow_q18_l105
}
set sequence_corners {fast_hot slow_cold}
set sequence_benches {
    sequence_vcc1_first sequence_vcc_first sequence_slow_ramp
    sequence_en_edge sequence_en_toggle
    sequence_en_low_1ns sequence_en_low_3ns sequence_en_low_10ns
    sequence_en_low_30ns sequence_en_low_100ns
    sequence_en_high_1ns sequence_en_high_3ns sequence_en_high_10ns
    sequence_en_high_30ns sequence_en_high_100ns
    sequence_tone_en_rise sequence_tone_en_fall sequence_tone_en_glitch
}
set iref_benches {sequence_iref_low sequence_iref_high sequence_iref_ramp}

# ==============================================================================
# Limits
# ==============================================================================

# figure -> sense, limit, unit and words, from the specification's rows
set limits {
    s21_min_db       {min 10   dB  "Worst S21 in band"}
    s11_max_db       {max -7   dB  "Worst S11 in band"}
    nf_28g_db        {max 7    dB  "NF at 28 GHz"}
    gain_db          {min 10   dB  "Tone gain after wake"}
    wake_ns          {max 50   ns  "Wake time"}
    idd_ua           {max 5    uA  "Power-down current"}
    ic1_error_pct    {abs 6    %   "Stage-one error at Q1"}
    ie1_error_pct    {abs 6    %   "Stage-one error at Q1's emitter"}
    ivcc1_error_pct  {abs 6    %   "Stage-one error at VCC1"}
    vce_max_v        {max 1.5  V   "Worst VCE"}
}

# printed form of each figure
set formats {
    s21_min_db %.2f  s11_max_db %.2f  nf_28g_db %.2f  gain_db %.2f
    wake_ns %.1f  idd_ua %.2f  ic1_error_pct %.2f  ie1_error_pct %.2f  ivcc1_error_pct %.2f
    vce_max_v %.3f  k_min %.1f  mu_min %.4f
}

# ==============================================================================
# Helpers
# ==============================================================================

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh scripts/crossings.tcl crossings|sequencing|transmit ?--collect?"
}

proc log_path {tag} {
    return [file join $::root build crossings $tag.log]
}

# One signoff sim, its printout kept under build/crossings. A failed run is
# kept too, so that its table cells say so.
proc simulate {tag benches corners {at ""} {config ""}} {
    if {$config eq ""} {
        set config $::config
    }
    set command [list signoff sim -j $::cores --out [file join build crossings $tag] \
        $config {*}$benches --corner [join $corners ,]]
    foreach item $at {
        lappend command --at $item
    }
    puts "crossings: $tag: [join $command]"
    file mkdir [file join $::root build crossings]
    set status [catch {exec {*}$command >& [log_path $tag]}]
    if {$status} {
        puts "crossings: $tag: signoff sim exited non-zero, see [log_path $tag]"
    }
}

proc read_log {tag} {
    set path [log_path $tag]
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# "bench corner ?at?: name=value, ..." lines into bench,corner -> figures
proc collect {tag} {
    set path [log_path $tag]
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) (\w+)(?: [^:]*)?: (\w+=.*)$} $line -> bench corner list]} {
            continue
        }
        # signoff sim shortens a long list to its first figures
        set figures [dict create]
        set cut [regsub { and \d+ more$} $list "" list]
        foreach pair [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]
                    || ![string is double -strict $value]} {
                fail "$path: not a figure: \"$pair\""
            }
            dict set figures $name $value
        }
        if {$cut} {
            set figures [dict merge $figures [run_figures $tag $bench $corner]]
        }
        dict set found $bench,$corner $figures
    }
    return $found
}

# Every "name = number" line of the one run.log of a bench and corner under
# the tag's folder, for a list that signoff sim printed shortened. More than
# one run there (several --at points) cannot be told apart, so it fails.
proc run_figures {tag bench corner} {
    set logs [glob -nocomplain -directory [file join $::root build crossings $tag spec $bench] \
        -- $corner/run.log ${corner}_*/run.log]
    if {[llength $logs] != 1} {
        fail "$tag: $bench at $corner: expected one run.log for the shortened list, found [llength $logs]"
    }
    set channel [open [lindex $logs 0] r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ==============================================================================
# Table cells
# ==============================================================================

# value with its limit mark, "failed" where the run gave no figure
proc cell {results key name} {
    upvar #0 misses misses
    if {![dict exists $results $key $name]} {
        lassign [split $key ,] bench corner
        lappend misses "$bench bench at $corner: no $name, the run failed (see its log under build/crossings)"
        return "failed"
    }
    set value [dict get $results $key $name]
    set text [format [dict get $::formats $name] $value]
    if {[dict exists $::limits $name]} {
        lassign [dict get $::limits $name] sense limit unit words
        if {($sense eq "min" && $value < $limit) || ($sense eq "max" && $value > $limit)
                || ($sense eq "abs" && abs($value) > $limit)} {
            lassign [split $key ,] bench corner
            set side [dict get {min below max above abs beyond} $sense]
            lappend misses "$words, $bench bench at $corner: $text $unit, $side the limit of [expr {$sense eq "abs" ? "+-" : ""}]$limit $unit"
            return "$text (miss)"
        }
    }
    return $text
}

# worst npn13G2 by name, from the vce_<device> figures
proc worst_device {results key} {
    if {![dict exists $results $key]} {
        return "failed"
    }
    set worst ""
    set highest -Inf
    dict for {name value} [dict get $results $key] {
        if {[regexp {^vce_(q\w+)$} $name -> device] && $value > $highest} {
            set worst $device
            set highest $value
        }
    }
    return [expr {$worst eq "" ? "none" : [string toupper $worst]}]
}

# reStructuredText simple table, columns as wide as their longest entry
proc simple_table {header rows} {
    set widths [lmap item $header {string length $item}]
    foreach row $rows {
        set widths [lmap width $widths item $row {expr {max($width, [string length $item])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text "$rule\n"
    foreach row [list $header {*}$rows] {
        set cells [lmap width $widths item $row {format %-${width}s $item}]
        append text [string trimright [join $cells "  "]] \n
        if {$row eq $header} {
            append text $rule \n
        }
    }
    return "$text$rule\n\n"
}

proc corner_rows {corners} {
    set corner_lines [dict create]
    set channel [open [file join $::root $::config] r]
    set name ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^name\s*=\s*"(\w+)"} $line -> name]} {
            dict set corner_lines $name {}
        } elseif {$name ne "" && [regexp {^(process|vdd|temp|res|cap|hbt|params)\s*=\s*(.*)$} $line -> key value]} {
            dict set corner_lines $name $key [string trim $value {"}]
        }
    }
    close $channel

    set rows {}
    foreach corner $corners {
        set fields [dict get $corner_lines $corner]
        set row [list $corner]
        foreach key {process vdd temp res cap hbt} {
            lappend row [expr {[dict exists $fields $key] ? [dict get $fields $key] : "typ"}]
        }
        set q 15
        set scale 1
        if {[dict exists $fields params]} {
            regexp {spiral_q\s*=\s*([\d.]+)} [dict get $fields params] -> q
            regexp {spiral_scale\s*=\s*([\d.]+)} [dict get $fields params] -> scale
        }
        lappend row $q $scale
        lappend rows $row
    }
    return $rows
}

# commit and time of a run, kept beside its logs so that --collect names
# the run that made the figures and not the tree at collection
proc stamp {target} {
    set head [string trim [exec git -C $::root rev-parse --short HEAD]]
    set changed [string trim [exec git -C $::root status --porcelain -- circuit benches scripts]]
    set time [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set text "the run started $time on commit $head"
    if {$changed ne ""} {
        append text ", with uncommitted changes in circuit/, benches/ or scripts/"
    }
    file mkdir [file join $::root build crossings]
    set channel [open [file join $::root build crossings $target.stamp] w]
    puts $channel $text
    close $channel
}

proc provenance {target} {
    set path [file join $::root build crossings $target.stamp]
    if {[catch {open $path r} channel]} {
        fail "cannot read $path, so the run is unknown: $channel"
    }
    set run [string trim [read $channel]]
    close $channel
    return "This file is generated by scripts/crossings.tcl with ``make $target``\nand is not edited by hand. Its figures come from\n$run,\non the extracted core and the schematic of stage2, as printed by ``signoff sim``\non benches/crossings.toml. The logs of that run are kept under\nbuild/crossings/.\n"
}

proc write_doc {path text} {
    set channel [open [file join $::root $path] w]
    puts -nonewline $channel $text
    close $channel
    puts "crossings: wrote $path"
}

proc miss_list {} {
    if {![llength $::misses]} {
        return "Every figure meets its limit.\n"
    }
    set text "The figures below miss their limit or have no value.\n\n"
    foreach miss $::misses {
        append text "- $miss\n"
    }
    return $text
}

# ==============================================================================
# Crossings
# ==============================================================================

# A table of corners, one column a heading and its bench,figure
proc corner_table {results corners columns} {
    set rows {}
    foreach corner $corners {
        set cells [list $corner]
        foreach {heading where} $columns {
            lassign [split $where ,] bench figure
            lappend cells [cell $results $bench,$corner $figure]
        }
        lappend rows $cells
    }
    return [simple_table [concat Corner [dict keys $columns]] $rows]
}

proc crossings {rerun} {
    if {$rerun} {
        stamp crossings
        simulate transistor {sp noise wake trim} $::transistor_corners
        simulate powerdown {powerdown} $::transistor_corners temp=125
        simulate spiral {sp noise} $::spiral_corners
        simulate detector {detector} $::sequence_corners {vdd=2.375,2.625 temp=-40,125}
    }
    set results [dict merge [collect transistor] [collect powerdown] [collect spiral]]
    set ::misses {}

    set transistor_table [corner_table $results $::transistor_corners {
        "S21 (dB)"  sp,s21_min_db     "S11 (dB)"  sp,s11_max_db     "NF (dB)"  noise,nf_28g_db
        "Gain (dB)" wake,gain_db      "Wake (ns)" wake,wake_ns      "Idd (uA)" powerdown,idd_ua
        "Trim (%)"  trim,ic1_error_pct "K"        sp,k_min          "mu"       sp,mu_min
    }]
    set spiral_table [corner_table $results $::spiral_corners {
        "S21 (dB)"  sp,s21_min_db     "S11 (dB)"  sp,s11_max_db     "NF (dB)"  noise,nf_28g_db
        "K"         sp,k_min          "mu"        sp,mu_min
    }]

    set rows {}
    foreach line [split [read_log detector] \n] {
        if {[regexp {^detector (\w+) temp=(\S+) vdd=(\S+): .*trip_pct=([-\d.e+]+), release_pct=([-\d.e+]+)} $line -> corner temp vdd trip release]} {
            lappend rows [list $corner $temp $vdd [format %.1f $trip] [format %.1f $release]]
        } elseif {[regexp {^detector (\w+) (\S+ \S+): (.*)$} $line -> corner at what]} {
            lappend ::misses "detector at $corner $at: $what"
            lappend rows [list $corner $at "" failed failed]
        }
    }
    if {![llength $rows]} {
        fail "no detector figures in [log_path detector]"
    }
    set detector_table [simple_table {Corner "Temp (C)" "VCC (V)" "Trip (% of 200 uA)" "Release (% of 200 uA)"} $rows]

    set corner_table [simple_table \
        {Corner Process "VCC (V)" "Temp (C)" Res Cap HBT "Spiral Q" "L factor"} \
        [corner_rows [concat $::transistor_corners $::spiral_corners]]]

    write_doc doc/crossings.rst [string cat \
        "========================\n" \
        "Orivane corner crossings\n" \
        "========================\n\n" \
        [provenance crossings] "\n" \
        "1. Corners\n" \
        "==========\n\n" \
        "The crossings pair ends of the specification's ranges that its three\n" \
        "corners keep apart: typical and slow transistors at 125 C with both\n" \
        "supplies, the MOS process against the low supply, the HBT corner\n" \
        "against the resistor and capacitor corners both ways, and the lumped\n" \
        "spirals of circuit/passives.sp against fast and slow transistors. They\n" \
        "are defined in benches/crossings.toml as listed below, where typ marks\n" \
        "the kit's typical section, Q is taken at 28 GHz and the L factor scales\n" \
        "every spiral's inductance.\n\n" \
        $corner_table \
        "2. Transistor crossings\n" \
        "=======================\n\n" \
        "The sp, noise, wake, powerdown and trim benches ran once at each\n" \
        "transistor crossing, with the results below. S21 and S11 are the worst\n" \
        "values from 24.25 to 29.5 GHz, NF is taken at 28 GHz, gain and wake come\n" \
        "from the wake bench, Idd is the power-down current, trim is the worst\n" \
        "stage-one error after trim, and K and mu are the lowest values from 1 to\n" \
        "60 GHz. Power-down current is taken at 125 C at every crossing, as the\n" \
        "specification gives it there. The trim bench chooses its code at 27 C and\n" \
        "2.5 V and holds it over its own grid of -40 to 125 C and 2.375 to\n" \
        "2.625 V, so the crossing's own temperature and supply do not change its\n" \
        "figure. A figure that misses the specification's limit is marked (miss).\n\n" \
        $transistor_table \
        "3. Spiral crossings\n" \
        "===================\n\n" \
        "The sp and noise benches ran with every spiral at the Q and inductance of\n" \
        "the crossing, with the results below and the same columns as above.\n\n" \
        $spiral_table \
        "4. Reference detector\n" \
        "=====================\n\n" \
        "The detector bench ramps IREF from zero to 240 uA in 1 us with EN high\n" \
        "and back down in 1 us. The IREF levels at which the stacks are released\n" \
        "and put back into power-down are given below as shares of the nominal\n" \
        "200 uA, at fast_hot and slow_cold with both ends of temperature and\n" \
        "supply.\n\n" \
        $detector_table \
        "5. Misses\n" \
        "=========\n\n" \
        [miss_list]]
}

# ==============================================================================
# Sequencing
# ==============================================================================

proc sequencing {rerun} {
    if {$rerun} {
        stamp sequencing
        simulate sequence_trim {trim} $::sequence_corners
    }
    set trims [collect sequence_trim]

    # IREF runs hold the code that trim chose at 200 uA on the same corner
    set codes [dict create]
    foreach corner $::sequence_corners {
        if {![dict exists $trims trim,$corner code]} {
            fail "trim at $corner gave no code, see [log_path sequence_trim]"
        }
        dict set codes $corner [expr {int([dict get $trims trim,$corner code])}]
    }
    if {$rerun} {
        simulate sequence $::sequence_benches $::sequence_corners
        foreach corner $::sequence_corners {
            simulate sequence_iref_$corner $::iref_benches [list $corner] code=[dict get $codes $corner]
        }
    }
    set results [collect sequence]
    foreach corner $::sequence_corners {
        set results [dict merge $results [collect sequence_iref_$corner]]
    }
    set ::misses {}

    set cases {
        sequence_vcc1_first     "VCC1 powered 10 us before VCC"
        sequence_vcc_first      "VCC powered 10 us before VCC1"
        sequence_slow_ramp      "10 us supply ramp"
        sequence_en_edge        "EN rising and falling in 10 ns"
        sequence_en_toggle      "EN toggled every 100 ns"
        sequence_en_low_1ns     "EN low for 1 ns in receive"
        sequence_en_low_3ns     "EN low for 3 ns in receive"
        sequence_en_low_10ns    "EN low for 10 ns in receive"
        sequence_en_low_30ns    "EN low for 30 ns in receive"
        sequence_en_low_100ns   "EN low for 100 ns in receive"
        sequence_en_high_1ns    "EN high for 1 ns from power-down"
        sequence_en_high_3ns    "EN high for 3 ns from power-down"
        sequence_en_high_10ns   "EN high for 10 ns from power-down"
        sequence_en_high_30ns   "EN high for 30 ns from power-down"
        sequence_en_high_100ns  "EN high for 100 ns from power-down"
        sequence_tone_en_rise   "EN rising under a -25 dBm tone"
        sequence_tone_en_fall   "EN falling under a -25 dBm tone"
        sequence_tone_en_glitch "EN low for 10 ns under a -25 dBm tone"
        sequence_iref_low       "IREF 180 uA, code chosen at 200 uA"
        sequence_iref_high      "IREF 220 uA, code chosen at 200 uA"
        sequence_iref_ramp      "IREF returning over 20 us with EN high"
    }
    set rows {}
    foreach {bench about} $cases {
        foreach corner $::sequence_corners {
            set key $bench,$corner
            set code "-"
            set ic1 "-"
            set ivcc1 "-"
            if {$bench in $::iref_benches} {
                set code [dict get $codes $corner]
                set ic1 [cell $results $key ie1_error_pct]
                set ivcc1 [cell $results $key ivcc1_error_pct]
            }
            lappend rows [list $about $corner [cell $results $key vce_max_v] \
                [worst_device $results $key] $code $ic1 $ivcc1]
        }
    }
    set table [simple_table {Case Corner "VCE (V)" Device Code "Q1 emitter error (%)" "VCC1 error (%)"} $rows]

    write_doc doc/sequencing.rst [string cat \
        "========================\n" \
        "Orivane sequencing cases\n" \
        "========================\n\n" \
        [provenance sequencing] "\n" \
        "1. Cases\n" \
        "========\n\n" \
        "Each case is one transient deck, benches/sequence_*.sp, run once at\n" \
        "fast_hot (ff, 125 C, 2.625 V, res, cap and hbt bcs) and once at slow_cold\n" \
        "(ss, -40 C, 2.375 V, wcs). Supply ramps take 1 us unless the case says\n" \
        "otherwise, and EN rises with VCC in the supply cases. Every deck prints\n" \
        "the highest VCE of each npn13G2 that the headroom bench watches.\n\n" \
        "The EN pulse cases hold the supplies up, wake the stacks at 100 ns and\n" \
        "then drop EN for 1 to 100 ns after 400 ns of receive, or raise EN for 1\n" \
        "to 100 ns from power-down, with 100 ps edges. The tone cases drive the\n" \
        "antenna with a -25 dBm tone at 28 GHz from 50 ohm for the whole run. The\n" \
        "cases that begin with a wake, other than the rising tone case, are read\n" \
        "from EN falling on, since that wake is a case of its own.\n\n" \
        "The IREF cases hold the code that the trim bench chose at 200 uA on the\n" \
        "same corner. Their stage-one error is taken against the 3.2 mA target\n" \
        "over the last 200 ns of the run, from Q1's emitter current in Le and\n" \
        "from the VCC1 pin. It is marked against the 6 % trim limit, although the\n" \
        "specification sets that limit at 200 uA. The runs last 3 us, except the\n" \
        "returning reference: supplies and EN are held high, IREF is zero for\n" \
        "2 us and then rises to 200 uA over 20 us, slower than the reference\n" \
        "detector regenerates, and the run ends 4 us after it.\n\n" \
        "2. Results\n" \
        "==========\n\n" \
        "The worst VCE of each case, the device that sets it and the IREF errors\n" \
        "are given below. A figure above the 1.5 V VCE limit or the 6 % trim\n" \
        "limit is marked (miss).\n\n" \
        $table \
        "3. Misses\n" \
        "=========\n\n" \
        [miss_list]]
}

# ==============================================================================
# Transmit slot
# ==============================================================================

# tag -> bench, corner, settings and words; the headroom runs are the vce
# row's own deck, taken from the crossing configuration for its patience
set transmit_runs {
    burst_fast       headroom    fast_hot   {vdd=2.625 temp=125 burst=2u}   "2 us burst, antenna drive"
    burst_slow_cold  headroom    slow_cold  {vdd=2.625 temp=-40 burst=2u}   "2 us burst, antenna drive"
    burst_slow_hot   headroom    slow_cold  {vdd=2.625 temp=125 burst=2u}   "2 us burst, antenna drive"
    step_loose       headroom    fast_hot   {vdd=2.625 temp=125 burst=200n} "200 ns burst, reltol 1e-4"
    step_tight       headroom    fast_hot   {vdd=2.625 temp=125 burst=200n tight=1} "200 ns burst, reltol 1e-5"
    pa_drive         transmit_pa fast_hot   {burst=500n}                    "500 ns burst, PA winding drive"
}

proc transmit_cell {results key name format} {
    if {![dict exists $results $key $name]} {
        return "-"
    }
    return [format $format [dict get $results $key $name]]
}

# A child that has ended stays in /proc as a zombie until Tcl reaps it, so
# its state letter is read rather than the folder's existence.
proc running {pid} {
    if {[catch {open /proc/$pid/stat} channel]} {
        return 0
    }
    set stat [read $channel]
    close $channel
    return [expr {[lindex [split [string range $stat [string last ")" $stat] end]] 1] ne "Z"}]
}

proc transmit {rerun} {
    # The runs are long and of one ngspice each, so they start together.
    if {$rerun} {
        stamp transmit
        set pids {}
        foreach {tag bench corner at about} $::transmit_runs {
            set command [list signoff sim --schematic --out [file join build crossings transmit_$tag] \
                $::config $bench --corner $corner]
            foreach item $at {
                lappend command --at $item
            }
            puts "transmit: $tag: [join $command]"
            lappend pids [exec {*}$command >& [log_path transmit_$tag] &]
        }
        while {[llength [lmap pid $pids {expr {[running $pid] ? $pid : [continue]}}]]} {
            after 10000
        }
    }
    set ::misses {}
    set rows {}
    foreach {tag bench corner at about} $::transmit_runs {
        set results [collect transmit_$tag]
        set key $bench,$corner
        if {![dict exists $results $key]} {
            lappend ::misses "$about at $corner: the run failed (see [log_path transmit_$tag])"
            lappend rows [list $about $corner [join $at " "] failed - - - - - -]
            continue
        }
        lappend rows [list $about $corner [join $at " "] \
            [cell $results $key vce_max_v] \
            [transmit_cell $results $key q1_vbe_min_v %.3f] \
            [transmit_cell $results $key x_drift_mv_per_us %.1f] \
            [transmit_cell $results $key m3_drift_mv_per_us %.1f] \
            [transmit_cell $results $key tap1_drift_mv_per_us %.1f] \
            [transmit_cell $results $key antenna_dbm %.2f] \
            [transmit_cell $results $key lna_winding_dbm %.2f]]
        if {[dict exists $results $key q1_vbe_min_v] && [dict get $results $key q1_vbe_min_v] < -1.6} {
            lappend ::misses "$about at $corner: Q1 reverse VBE [format %.3f [dict get $results $key q1_vbe_min_v]] V, beyond the kit's 1.6 V"
        }
    }
    set table [simple_table {Run Corner Settings "VCE (V)" "Q1 VBE (V)" "X (mV/us)" "M3 (mV/us)" "TAP1 (mV/us)" "Antenna (dBm)" "LNA winding (dBm)"} $rows]

    write_doc doc/transmit.rst [string cat \
        "==========================\n" \
        "Orivane transmit slot runs\n" \
        "==========================\n\n" \
        [string map {"crossings.tcl with ``make crossings``" "crossings.tcl with ``make transmit``" "on the extracted core and the schematic of stage2" "on the schematic netlists of core and stage2 (signoff sim --schematic)"} [provenance transmit]] "\n" \
        "1. Runs\n" \
        "=======\n\n" \
        "The headroom bench is the vce row's own deck, run with its burst\n" \
        "lengthened to 2 us at the corners where the transmit swing is largest\n" \
        "and where the base clamp is weakest (slow MOS at 125 C and 2.375 V). It\n" \
        "starts the burst from the settled power-down state and raises EN as the\n" \
        "burst ends. Two 200 ns runs at fast_hot differ only in reltol, so the\n" \
        "drift they print shows whether it is converged. The PA-drive run feeds\n" \
        "the PA winding through 50 ohm with the antenna port in 50 ohm, and\n" \
        "gives the power delivered to the antenna and the power the LNA winding\n" \
        "absorbs, which the transmitter sees as loss.\n\n" \
        "2. Results\n" \
        "==========\n\n" \
        "The highest VCE of any npn13G2 over the whole run, Q1's most negative\n" \
        "base-emitter voltage, and the drift of the held nodes over the last\n" \
        "20 ns of the burst are given below. A VCE above 1.5 V is marked (miss).\n\n" \
        $table \
        "3. Misses\n" \
        "=========\n\n" \
        [miss_list]]
}

# ==============================================================================
# Main
# ==============================================================================

cd $root
if {[llength $argv] < 1 || [llength $argv] > 2} {
    usage
}
lassign $argv which option
if {$option ni {"" --collect}} {
    usage
}
set rerun [expr {$option ne "--collect"}]
switch -- $which {
    crossings  { crossings $rerun }
    sequencing { sequencing $rerun }
    transmit   { transmit $rerun }
    default    { usage }
}

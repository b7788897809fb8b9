# Records run outside CI

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval study {
    variable configuration signoff/molrodamp.toml
    variable folder
    variable scratch_configuration
    variable antenna_resistance 4
    variable resistors {0 40 60 124}
    variable series_corners {tt slow_cold}
    variable noise_corner slow
    variable rz_corners {tt slow_cold}

    # Set the crossings that the specification's ranges allow beyond the configuration's corners
    variable crossings {
        ff_cold_low {process ff vdd 1.75 temp 0 res low cap low} "ff, 1.75 V, 0 C, res and cap low"
        ss_hot_low {process ss vdd 1.75 temp 70 res low cap low} "ss, 1.75 V, 70 C, res and cap low"
        ff_cold_high {process ff vdd 1.75 temp 0 res high cap high} "ff, 1.75 V, 0 C, res and cap high"
        tt_cold {process tt vdd 1.8 temp 0} "tt, 1.8 V, 0 C"
        tt_hot {process tt vdd 1.8 temp 70} "tt, 1.8 V, 70 C"
    }
}

# Report progress
proc study::progress {message} {
    puts "study: $message"
    flush stdout
}

# Read and write whole files
proc study::read_text {path} {
    if {![file exists $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc study::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Add a resistance in series with the antenna to a deck's copy
#
# The alter goes first in the control block. A reset would undo it, so a deck
# that resets is refused.
proc study::with_series {text resistance} {
    variable antenna_resistance
    if {[regexp -line {^\s*reset\s*$} $text]} {
        error "the deck resets, which would undo the added resistance"
    }
    set lines [split $text "\n"]
    set found [lsearch -all -regexp $lines {^\s*set num_threads=1\s*$}]
    if {[llength $found] != 1} {
        error "the deck has [llength $found] lines \"set num_threads=1\", expected one"
    }
    set index [lindex $found 0]
    set total [expr {$antenna_resistance + $resistance}]
    set lines [linsert $lines [expr {$index + 1}] "" "* add $resistance ohm in series with the antenna" "alter rantenna $total"]
    lset lines 0 "[lindex $lines 0], $resistance ohm added to the antenna"
    return [join $lines "\n"]
}

# Give the ports of a subcircuit from its file
proc study::ports {path name} {
    set text [read_text $path]
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)\$" $text -> ports]} {
        error "$path: no .subckt $name"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Give a 0 V source across Rz for an instance line of the core
proc study::rz_short {line core_ports} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $core_ports] + 2} {
        error "\"$line\" has [expr {[llength $fields] - 2}] nets, the core has [llength $core_ports] ports"
    }
    set nets [lrange $fields 1 end-1]
    set aout [lindex $nets [lsearch -exact -nocase $core_ports AOUT]]
    set out [lindex $nets [lsearch -exact -nocase $core_ports OUT]]
    if {[string equal -nocase $aout $out]} {
        error "\"$line\" already wires AOUT to OUT"
    }
    return "vrzshort $aout $out 0"
}

# Short Rz from outside the core in a deck's copy
#
# A deck that wires the core itself gets the short beside that instance. A deck
# that uses the top level gets a copy of the top level with the short inside.
proc study::with_rz_shorted {text top_text core_ports} {
    foreach port {OUT AOUT} {
        if {[lsearch -exact -nocase $core_ports $port] < 0} {
            error "the core has no port $port"
        }
    }
    set lines [split $text "\n"]
    set cores [lsearch -all -regexp -nocase $lines {^x\S*\s.*\smolrodamp_core\s*$}]
    set tops [lsearch -all -regexp -nocase $lines {^x\S*\s.*\smolrodamp\s*$}]
    if {[llength $cores] == 1 && [llength $tops] == 0} {
        set index [lindex $cores 0]
        set lines [linsert $lines [expr {$index + 1}] [rz_short [lindex $lines $index] $core_ports]]
    } elseif {[llength $tops] == 1 && [llength $cores] == 0} {
        set index [lindex $tops 0]
        lset lines $index [regsub -nocase {\smolrodamp\s*$} [lindex $lines $index] " molrodamp_rzshort"]

        # Copy the top level with the short after its core
        if {![regexp -nocase {(?:^|\n)(\.subckt\s+molrodamp\s[^\n]*\n.*?\n\.ends[^\n]*)} $top_text -> top]} {
            error "no .subckt molrodamp ... .ends in the top level"
        }
        set top_lines [split $top "\n"]
        lset top_lines 0 [regsub -nocase {^\.subckt\s+molrodamp\s} [lindex $top_lines 0] ".subckt molrodamp_rzshort "]
        lset top_lines end ".ends molrodamp_rzshort"
        set inner [lsearch -all -regexp -nocase $top_lines {^x\S*\s.*\smolrodamp_core\s*$}]
        if {[llength $inner] != 1} {
            error "the top level has [llength $inner] core instances, expected one"
        }
        set index [lindex $inner 0]
        set top_lines [linsert $top_lines [expr {$index + 1}] [rz_short [lindex $top_lines $index] $core_ports]]
        set control [lsearch -regexp $lines {^\s*\.control\s*$}]
        if {$control < 0} {
            error "the deck has no .control"
        }
        set lines [linsert $lines $control "* top level with Rz shorted" {*}$top_lines ""]
    } else {
        error "the deck has [llength $cores] core and [llength $tops] top-level instances, expected one of either"
    }
    lset lines 0 "[lindex $lines 0], Rz shorted"
    return [join $lines "\n"]
}

# Read the line of figures that signoff sim prints for one bench at one corner
proc study::figures {text bench corner} {
    if {![regexp -line "^$bench $corner: (.*)\$" $text -> line]} {
        error "no line of figures for $bench at $corner"
    }
    set figures [dict create]
    foreach pair [split $line ","] {
        if {![regexp {^\s*([a-z0-9_]+)=(\S+)\s*$} $pair -> name value] || [scan $value %g number] != 1
            || ![string is double -strict $value]} {
            error "cannot read figure \"[string trim $pair]\" of $bench at $corner"
        }
        dict set figures $name $number
    }
    return $figures
}

# Run one bench at one corner through signoff sim
#
# Returns its figures. Each run has its own folder, so no run empties another's.
proc study::simulate {bench corner} {
    variable scratch_configuration
    variable folder
    set out [file join $folder runs ${bench}_$corner]
    set log [file join $folder runs ${bench}_$corner.log]
    file mkdir [file dirname $log]
    progress "signoff sim $scratch_configuration $bench --corner $corner"
    if {[catch {exec signoff sim $scratch_configuration $bench --corner $corner --samples 0 --out $out > $log 2>@1} message]} {
        error "signoff sim $bench --corner $corner failed, see $log"
    }

    # Check that the core was the extracted netlist
    set netlists [file join $out netlists]
    if {![file exists [file join $netlists molrodamp_core.spice]] ||
        [file exists [file join $netlists molrodamp_core.schematic.spice]]} {
        error "$bench at $corner did not simulate the extracted core (see $netlists)"
    }
    return [figures [read_text $log] $bench $corner]
}

# Run a bench and keep a failure as a message
proc study::try {bench corner} {
    if {[catch {simulate $bench $corner} result]} {
        progress "failed: $result"
        return [dict create failed $result]
    }
    return $result
}

# Format one figure of a run, or say that it failed
proc study::cell {run name format} {
    if {[dict exists $run failed]} {
        return "failed"
    }
    if {![dict exists $run $name]} {
        return "missing"
    }
    return [format $format [dict get $run $name]]
}

# Write the scratch configuration and the deck copies
proc study::prepare {} {
    variable configuration
    variable scratch_configuration
    variable folder
    variable crossings
    variable resistors
    global root

    set text [read_text $configuration]
    append text "\n# scratch copy for runs outside CI, written by scripts/study.tcl\n"
    foreach {name settings title} $crossings {
        append text "\n\[\[corner\]\]\nname = \"$name\"\n"
        dict for {key value} $settings {
            if {[string is double -strict $value]} {
                append text "$key = $value\n"
            } else {
                append text "$key = \"$value\"\n"
            }
        }
    }

    # Copy the benches with the antenna's series resistance
    foreach bench {ac noise} {
        set deck [read_text [file join benches $bench.sp]]
        foreach resistance $resistors {
            set copy [file join $folder decks ${bench}_series_$resistance.sp]
            write_text $copy [with_series $deck $resistance]
            append text "\n\[\[bench\]\]\nname = \"${bench}_series_$resistance\"\ndeck = \"$copy\"\n"
        }
    }

    # Copy the benches with Rz shorted
    set top [read_text [file join cells molrodamp.sp]]
    set core_ports [ports [file join cells molrodamp_core.sp] molrodamp_core]
    foreach bench {ac test stab} {
        set copy [file join $folder decks ${bench}_rz_shorted.sp]
        write_text $copy [with_rz_shorted [read_text [file join benches $bench.sp]] $top $core_ports]
        append text "\n\[\[bench\]\]\nname = \"${bench}_rz_shorted\"\ndeck = \"$copy\"\n"
        if {$bench eq "stab"} {
            append text "post = \"tclsh scripts/loopgain.tcl\"\n"
        }
    }
    write_text $scratch_configuration $text
    progress "wrote $scratch_configuration"
}

# Describe the source and the core
proc study::state {} {
    global root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} commit]} {
        error "cannot read the commit: $commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        error "cannot read the work tree's state: $changes"
    }
    set state "commit $commit"
    if {$changes ne ""} {
        append state " with uncommitted changes"
    }

    # Find Cf as the MIM units between FB and IN
    set units {}
    foreach line [split [read_text [file join cells molrodamp_core.sp]] "\n"] {
        if {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)} $line -> top bottom width length]
            && [lsort [string toupper [list $top $bottom]]] eq {FB IN}} {
            lappend units "$width x $length um"
        }
    }
    if {[llength $units] == 0} {
        error "cells/molrodamp_core.sp: no MIM capacitor between FB and IN"
    }
    return [dict create state $state cf [join $units " and "]]
}

# Give the head of a record
proc study::head {title target script_arguments state} {
    variable folder
    variable scratch_configuration
    set rule [string repeat "=" [string length $title]]
    list \
        ".. Generated by make $target (scripts/study.tcl). Do not edit, run make $target again." \
        "" $title $rule "" \
        "Made by \`\`make $target\`\`, which runs \`\`tclsh scripts/study.tcl $script_arguments\`\` at [dict get $state state]." \
        "It writes a scratch copy of signoff/molrodamp.toml and copies of the benches under $folder/," \
        "and runs each bench at one corner a run through \`\`signoff sim $scratch_configuration BENCH --corner CORNER --samples 0\`\`." \
        "Every figure is from the extracted core (build/extracted/molrodamp_core_merged.spice, drawn by layout/ at that commit," \
        "with Cf at [dict get $state cf]) with the bias block and the test path as schematics." \
        "These runs are outside CI, and nothing in them gates a landing." ""
}

# Format a table for reStructuredText
proc study::table {header rows} {
    set widths {}
    foreach column [lindex $header 0] {
        lappend widths 0
    }
    foreach row [concat $header $rows] {
        set index 0
        foreach column $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $column])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat "=" $width}] "  "]
    set lines [list $rule]
    foreach row $header {
        lappend lines [string trimright [join [lmap column $row width $widths {format "%-*s" $width $column}] "  "]]
    }
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap column $row width $widths {format "%-*s" $width $column}] "  "]]
    }
    lappend lines $rule ""
    return $lines
}

# Study the phantom zero at the input
proc study::phantom {output} {
    variable resistors
    variable series_corners
    variable noise_corner
    set state [state]
    set failures 0

    set rows {}
    foreach resistance $resistors {
        set row [list $resistance]
        foreach corner $series_corners {
            set run [try ac_series_$resistance $corner]
            incr failures [dict exists $run failed]
            lappend row [cell $run gain_207 %.3f] [cell $run reject_470_db %.2f] [cell $run reject_900_db %.2f] \
                [cell $run flat_174_db %.2f] [cell $run flat_240_db %.2f]
        }
        set run [try noise_series_$resistance $noise_corner]
        incr failures [dict exists $run failed]
        lappend row [cell $run vout_avg_nv %.2f]
        lappend rows $row
    }

    set header [list [list "added" {*}[lrepeat [llength $series_corners] "gain" "470 MHz" "900 MHz" "174 MHz" "240 MHz"] "noise"] \
        [list "(ohm)" {*}[lrepeat [llength $series_corners] "(V/V)" "(dB)" "(dB)" "(dB)" "(dB)"] "(nV/rtHz)"] \
        [list "" {*}[concat {*}[lmap corner $series_corners {list $corner $corner $corner $corner $corner}]] $noise_corner]]
    set lines [head "The phantom zero at the input" phantom "phantom $output" $state]
    lappend lines \
        "Each row adds a resistance in series with the antenna's 4 ohm, in copies of the ac bench at [join $series_corners { and }]" \
        "and of the noise bench at $noise_corner. The gain is the ac bench's gain_207, the columns at 470 and 900 MHz are" \
        "its reject_470_db and reject_900_db (the gain there against the gain at 207 MHz), the columns at 174 and 240 MHz" \
        "its flatness, and the noise is vout_avg_nv, the output noise averaged over 174 to 240 MHz (.noise estimate," \
        "test path off), with the added resistor's own thermal noise in it." ""
    lappend lines {*}[table $header $rows]
    return [finish $output $lines $failures]
}

# Write a record, with a line that counts its failed runs
proc study::finish {output lines failures} {
    if {$failures > 0} {
        lappend lines "$failures runs failed, and their cells say so." ""
    }
    write_text $output [join $lines "\n"]
    progress "wrote $output"
    return $failures
}

# Rerun Rz shorted and the crossings
proc study::crossings {output} {
    variable rz_corners
    variable crossings
    set state [state]
    set failures 0

    # Compare Rz with Rz shorted
    set figures {
        stab pm_antenna_deg %.1f "phase margin, antenna (deg)"
        stab pm_test_deg %.1f "phase margin, test mode (deg)"
        stab loop_mag_antenna %.3f "loop gain at 207 MHz, antenna"
        stab loop_phase_antenna_deg %.1f "loop phase at 207 MHz, antenna (deg)"
        stab gm_antenna_db %.1f "gain margin, antenna (dB)"
        ac gain_207 %.3f "gain at 207 MHz (V/V)"
        ac flat_174_db %.2f "gain at 174 MHz against 207 MHz (dB)"
        ac flat_240_db %.2f "gain at 240 MHz against 207 MHz (dB)"
        test ratio %.3f "test ratio"
    }
    set runs [dict create]
    foreach corner $rz_corners {
        foreach bench {stab ac test} {
            foreach variant [list $bench ${bench}_rz_shorted] {
                set run [try $variant $corner]
                incr failures [dict exists $run failed]
                dict set runs $variant $corner $run
            }
        }
    }
    set rows {}
    foreach {bench name format title} $figures {
        set row [list $title]
        foreach corner $rz_corners {
            lappend row [cell [dict get $runs $bench $corner] $name $format] \
                [cell [dict get $runs ${bench}_rz_shorted $corner] $name $format]
        }
        lappend rows $row
    }
    set header [list [list figure {*}[concat {*}[lmap corner $rz_corners {list "$corner, with Rz" "$corner, Rz shorted"}]]]]

    set lines [head "Rz shorted, and the crossings run outside CI" crossings "crossings $output" $state]
    lappend lines "The phantom zero" "----------------" "" \
        "Rz is shorted from outside the core by a 0 V source between AOUT and OUT, in copies of the stab, ac and test" \
        "benches (a copy of the top level with the short where a bench uses the top level). Each column with Rz is" \
        "the committed bench at the same corner." ""
    lappend lines {*}[table $header $rows]

    # Run the crossings
    set rows {}
    foreach {corner settings title} $crossings {
        set ac [try ac $corner]
        set test [try test $corner]
        incr failures [expr {[dict exists $ac failed] + [dict exists $test failed]}]
        lappend rows [list $title $corner [cell $ac gain_207 %.3f] [cell $ac flat_174_db %.2f] \
            [cell $ac flat_240_db %.2f] [cell $test ratio %.3f]]
    }
    lappend lines "Crossings" "---------" "" \
        "The crossings that the specification's ranges allow beyond the configuration's corners, added as corners" \
        "to the scratch configuration only, with the ac and test benches as committed. The specification's limits" \
        "are 8 to 12 V/V for the gain, within 2 dB for both band edges and 0.9 to 1.1 for the test ratio." ""
    lappend lines {*}[table [list [list crossing corner "gain (V/V)" "174 MHz (dB)" "240 MHz (dB)" "test ratio"]] $rows]
    return [finish $output $lines $failures]
}

proc study::main {arguments} {
    global root
    cd $root
    if {[llength $arguments] != 2 || [lindex $arguments 0] ni {phantom crossings}} {
        error "usage: study.tcl phantom|crossings output.rst"
    }
    lassign $arguments study output

    # Give each study its own scratch folder, so that both can run at once
    variable folder [file join build study $study]
    variable scratch_configuration [file join $folder molrodamp_study.toml]
    prepare
    set failures [$study $output]
    if {$failures > 0} {
        error "$failures runs failed, see build/study/runs/"
    }
}

# Run only as a script, so that the tests can source the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr "study: $message"
        exit 1
    }
}

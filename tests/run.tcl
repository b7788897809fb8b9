# Script tests

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0

# Run from the project root as the post step does
cd $root
unset -nocomplain env(SIGNOFF_DIR)

# Make a scratch folder for generated waveforms
if {[info exists env(TMPDIR)]} {
    set temporary $env(TMPDIR)
} else {
    set temporary /tmp
}
set scratch [file join $temporary molrodamp-scripts-[pid]-[clock microseconds]]
file mkdir $scratch

# Read the listed misses
#
# A case that fails and is listed in tests/misses, a title and a reason a line, is reported
# as a miss and does not fail the run, so a failing case stays in without gating CI.
set missed 0
set misses [dict create]
set misses_file [file join $root tests misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^([^\t]+)\t+(.+)$} $line -> title reason]} {
            dict set misses $title $reason
        } elseif {[string trim $line] ne "" && ![string match "#*" $line]} {
            error "tests/misses: line \"$line\" is not a title and a reason separated by a tab"
        }
    }
    close $channel
}

# Report one case
proc report {ok title detail} {
    global passed failed missed misses
    if {$ok} {
        incr passed
        puts "pass  $title: $detail"
        if {[dict exists $misses $title]} {
            puts "note  $title passes but is listed in tests/misses: remove it there"
        }
    } elseif {[dict exists $misses $title]} {
        incr missed
        puts "MISS  $title: $detail (listed: [dict get $misses $title])"
    } else {
        incr failed
        puts "FAIL  $title: $detail"
    }
    flush stdout
}

# Check one value against its expected value
proc expect_value {title measured expected tolerance} {
    set detail "$measured, expected $expected +/- $tolerance"
    report [expr {abs($measured - $expected) <= $tolerance}] $title $detail
}

# Write an offset and tones as ngspice wrdata writes v(out)
#
# Components are frequency, peak amplitude and phase in degrees. With disturbed
# set, a step and a 200 MHz burst come from 5 to 45 ns, before a window at 50 ns.
proc write_tones {path offset components stop step {disturbed 0}} {
    set pi [expr {acos(-1.0)}]
    set channel [open $path w]
    puts $channel " [format %-15s time] [format %-15s v(out)]"
    set last [expr {round($stop / $step)}]
    for {set k 0} {$k <= $last} {incr k} {
        set time [expr {$k * $step}]
        set value $offset
        foreach {frequency amplitude phase} $components {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $frequency * $time + $phase * $pi / 180.0)}]
        }
        if {$disturbed && $time >= 5e-9 && $time < 45e-9} {
            set value [expr {$value + 0.3 + 0.02 * sin(2.0 * $pi * 200e6 * $time)}]
        }
        puts $channel [format "% .10e  % .10e " $time $value]
    }
    close $channel
}

# Run a script in a child tclsh, or in the interpreter given
#
# Returns a dict of status, output and errors. Status is the exit code.
proc run_script {script arguments {interpreter {}}} {
    global root scratch
    if {$interpreter eq ""} {
        set interpreter [info nameofexecutable]
    }
    set output_file [file join $scratch stdout.txt]
    set error_file [file join $scratch stderr.txt]
    set command [list $interpreter [file join $root scripts $script] {*}$arguments]
    set status 0
    if {[catch {exec {*}$command > $output_file 2> $error_file} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run $script: $message"
        }
        set status [lindex $code 2]
    }
    set result [dict create status $status]
    foreach {key path} [list output $output_file errors $error_file] {
        set channel [open $path r]
        dict set result $key [string trim [read $channel]]
        close $channel
    }
    return $result
}

# Run a script and check its figures
#
# Expected is a list of name, value and tolerance triples. Every line printed
# must be a figure "name = number".
proc expect_figures {title script arguments expected} {
    set result [run_script $script $arguments]
    set figures [dict create]
    set unparsed {}
    foreach line [split [dict get $result output] "\n"] {
        if {[regexp {^([a-z0-9_]+) = (-?[0-9]+\.[0-9]+)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            lappend unparsed $line
        }
    }

    # Fail every figure of a script that did not finish
    if {[dict get $result status] != 0} {
        foreach {name value tolerance} $expected {
            report 0 "$title, $name" "exit [dict get $result status], \"[dict get $result errors]\", expected $value"
        }
        return
    }
    if {[llength $unparsed] > 0} {
        report 0 "$title, output" "unparsed lines \"[join $unparsed {; }]\""
    }

    foreach {name value tolerance} $expected {
        if {[dict exists $figures $name]} {
            expect_value "$title, $name" [dict get $figures $name] $value $tolerance
        } else {
            report 0 "$title, $name" "not printed, expected $value"
        }
    }
}

# Run a script that must fail
#
# It must exit non-zero, print no figure and give a message matching pattern.
proc expect_failure {title script arguments pattern} {
    set result [run_script $script $arguments]
    set status [dict get $result status]
    set output [dict get $result output]
    set errors [dict get $result errors]
    set detail "exit $status, output \"$output\", message \"$errors\", expected a non-zero exit, no output and \"$pattern\""
    report [expr {$status != 0 && $output eq "" && [regexp -- $pattern $errors]}] $title $detail
}

# Run every test file
set files [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]]
if {[llength $files] == 0} {
    report 0 "tests" "no tests/test_*.tcl found"
}
foreach file $files {
    puts "[file tail $file]"
    if {[catch {source $file} message]} {
        report 0 [file tail $file] "stopped with \"$message\""
    }
}

# Clean up and sum up
file delete -force $scratch
puts "listed misses: $missed"
puts "scripts: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]

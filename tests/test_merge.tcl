# Finger merge tests

# Read a merged netlist's devices
proc merge_devices {path} {
    set devices [dict create]
    set channel [open $path r]
    foreach line [split [read $channel] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $fields 0]]} {
            dict set devices [lindex $fields 0] $fields
        }
    }
    close $channel
    return $devices
}

# Give one parameter of a device line
proc merge_parameter {fields name} {
    foreach field $fields {
        if {[regexp "^${name}=(.*)\$" $field -> value]} {
            return $value
        }
    }
    return {}
}

# Merge the known netlist
set merged [file join $scratch merged.spice]
set result [run_script merge_fingers.tcl [list [file join $root tests cases merge fingers.spice] $merged]]
report [expr {[dict get $result status] == 0}] "merge known netlist, exit" \
    "exit [dict get $result status], \"[dict get $result errors]\", \"[dict get $result output]\""
report [string match "*6 fingers in 4 devices*" [dict get $result output]] "merge known netlist, count" \
    "\"[dict get $result output]\", expected 6 fingers in 4 devices"

# Check the three fingers of X0, X1 and X2
# X1 is drawn with A as its source, so its 0.725 of A's area must land on A.
if {[file exists $merged]} {
    set devices [merge_devices $merged]
    report [expr {[dict size $devices] == 5}] "merge known netlist, device lines" \
        "[dict size $devices] lines ([dict keys $devices]), expected 5 with the resistor"
    if {[dict exists $devices X0]} {
        set fields [dict get $devices X0]
        report [expr {[lrange $fields 1 5] eq {A G VSS VSS sky130_fd_pr__nfet_01v8}}] "merge three fingers, nets" \
            "[lrange $fields 1 5], expected A G VSS VSS sky130_fd_pr__nfet_01v8"
        foreach {name expected} {w 15 l 0.25 nf 3 ad 2.175 as 3.625 pd 15.87 ps 26.45} {
            expect_value "merge three fingers, $name" [merge_parameter $fields $name] $expected 1e-6
        }
    } else {
        report 0 "merge three fingers" "no X0 in $merged"
    }

    # Keep a finger of another width apart
    if {[dict exists $devices X3]} {
        set fields [dict get $devices X3]
        foreach {name expected} {w 10 nf 1 ad 2.9 as 3.1} {
            expect_value "merge lone finger, $name" [merge_parameter $fields $name] $expected 1e-6
        }
    } else {
        report 0 "merge lone finger" "no X3 in $merged"
    }

    # Keep lengths apart and read scale suffixes
    foreach {device length} {X4 0.5 X5 0.15} {
        if {[dict exists $devices $device]} {
            set fields [dict get $devices $device]
            expect_value "merge $device of l=$length, l" [merge_parameter $fields l] $length 1e-9
            expect_value "merge $device of l=$length, ad from 0.5k" [merge_parameter $fields ad] 500.0 1e-6
            expect_value "merge $device of l=$length, as from 250m" [merge_parameter $fields as] 0.25 1e-9
        } else {
            report 0 "merge $device of l=$length" "no $device in $merged"
        }
    }
    report [expr {[lsearch -exact [dict get $devices X6] sky130_fd_pr__res_high_po_5p73] == 4}] \
        "merge keeps the resistor" "[dict get $devices X6]"
}

# Reject missing and garbled input
expect_failure "merge missing netlist" merge_fingers.tcl [list [file join $scratch absent.spice] $merged] {file not found}
expect_failure "merge one argument" merge_fingers.tcl [list $merged] {usage}
set garbled [file join $scratch garbled.spice]
set channel [open [file join $root tests cases merge fingers.spice] r]
set text [read $channel]
close $channel
set channel [open $garbled w]
puts -nonewline $channel [string map {ad=2.9 ad=2.9q} $text]
close $channel
expect_failure "merge garbled number" merge_fingers.tcl [list $garbled $merged] {line 6: ad=2.9q is not a finite number}
set channel [open $garbled w]
puts -nonewline $channel [string map {{ w=10 } { }} $text]
close $channel
expect_failure "merge finger without w" merge_fingers.tcl [list $garbled $merged] {line 6: X3 has no w}
set channel [open $garbled w]
puts -nonewline $channel [string map {.ends {}} $text]
close $channel
expect_failure "merge netlist cut short" merge_fingers.tcl [list $garbled $merged] {expected one .subckt and one .ends}

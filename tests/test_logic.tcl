# Sequencer bench script tests

set logic_cases [file join $root tests cases]

# Run the logic script and check its counts exactly
proc logic_counts {title arguments expected} {
    set result [run_script logic.tcl $arguments]
    if {[dict get $result status] != 0} {
        report 0 $title "exit [dict get $result status], \"[dict get $result errors]\""
        return
    }
    set figures [dict create]
    foreach line [split [dict get $result output] "\n"] {
        if {[regexp {^([a-z_]+) = ([0-9]+)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            report 0 "$title, output" "unparsed line \"$line\""
        }
    }
    foreach {name value} $expected {
        if {[dict exists $figures $name]} {
            set measured [dict get $figures $name]
            report [expr {$measured == $value}] "$title, $name" "$measured, expected $value"
        } else {
            report 0 "$title, $name" "not printed, expected $value"
        }
    }
}

# Copy the RTL and apply a patch to the copy
proc logic_patched {name patch} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir [file join $copy rtl]
    file copy -force [file join $root rtl molrodamp_ctrl.sv] [file join $copy rtl]
    exec patch -s -p1 -d $copy -i $patch
    return [file join $copy rtl molrodamp_ctrl.sv]
}

# Pass the product's sequencer
logic_counts "logic, product" [list -folder [file join $scratch logic product]] \
    {failures 0 unknown_outputs 0}

# Count the planted fault's failures
set rtl [logic_patched fault [file join $root tests faults inj_with_dum.patch]]
logic_counts "logic, inj with dum" [list -rtl $rtl -folder [file join $scratch logic fault]] \
    {failures 188 unknown_outputs 0}

# Count an output left out of reset
set rtl [logic_patched unreset [file join $logic_cases logic_inj_unreset.patch]]
logic_counts "logic, inj without reset" [list -rtl $rtl -folder [file join $scratch logic unreset]] \
    {failures 151 unknown_outputs 17}

# Read known counts in both orders
foreach {name failures unknown} {logic_counts_tb 2 3 logic_counts_swapped_tb 3 2} {
    set bench [file join $logic_cases $name.sv]
    logic_counts "logic, $name" [list -bench $bench -reset $bench -folder [file join $scratch logic $name]] \
        [list failures $failures unknown_outputs $unknown]
}

# Fail on a bench that can't run or report
set folder [file join $scratch logic broken]
expect_failure "logic, unfinished bench" logic.tcl \
    [list -bench [file join $logic_cases logic_unfinished_tb.sv] -folder $folder] {did not finish}
expect_failure "logic, garbled summary" logic.tcl \
    [list -bench [file join $logic_cases logic_garbled_tb.sv] -folder $folder] {not a count}
expect_failure "logic, summary twice" logic.tcl \
    [list -bench [file join $logic_cases logic_twice_tb.sv] -folder $folder] {more than once}
expect_failure "logic, fatal error" logic.tcl \
    [list -bench [file join $logic_cases logic_fatal_tb.sv] -folder $folder] {vvp failed}
expect_failure "logic, nothing sampled" logic.tcl \
    [list -reset [file join $logic_cases logic_no_samples_tb.sv] -folder $folder] {no output was sampled}
expect_failure "logic, RTL that does not compile" logic.tcl \
    [list -rtl [file join $logic_cases logic_broken.sv] -folder $folder] {iverilog failed}
expect_failure "logic, missing RTL" logic.tcl \
    [list -rtl [file join $logic_cases no_such_file.sv] -folder $folder] {cannot read}
expect_failure "logic, unknown option" logic.tcl {-speed fast} {usage}

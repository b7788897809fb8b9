# Bias loop bench tests

set biasloop_cases [file join $root tests cases biasloop]

# Write a netlist with one line changed
proc biasloop_variant {name from to} {
    global scratch biasloop_cases
    set channel [open [file join $biasloop_cases cells.spice] r]
    set text [read $channel]
    close $channel
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# Open the loop at the follower's gate alone
set result [run_script biasloop.tcl [list -probe [file join $biasloop_cases cells.spice]]]
set output [dict get $result output]
set expected ".subckt molrodamp_bias_probed VDD VSS IREF VBP VBPC VBT VBNC loop_gate bias_drain"
report [expr {[dict get $result status] == 0 && [lindex [split $output "\n"] 0] eq $expected}] \
    "biasloop probed header" "first line \"[lindex [split $output "\n"] 0]\""
report [regexp -line {^xn_bias_follower VDD loop_gate vbpc_raw VSS sky130_fd_pr__nfet_01v8_lvt w=4} $output] \
    "biasloop follower's gate on the break" "follower line in \"$output\""
report [regexp -line {^xn_bias_sink bias_drain mirror_gate} $output] \
    "biasloop sink left on the replicas' drain" "sink line in \"$output\""
report [regexp -line {^\.ends molrodamp_bias_probed$} $output] "biasloop probed end" "last line"

# Refuse a netlist that cannot be opened as expected
expect_failure "biasloop missing netlist" biasloop.tcl [list -probe [file join $scratch absent.spice]] {absent.spice: file not found}
expect_failure "biasloop no follower" biasloop.tcl \
    [list -probe [biasloop_variant no_follower.spice xn_bias_follower xn_other_follower]] {holds 0 instances named xn_bias_follower}
expect_failure "biasloop two followers" biasloop.tcl \
    [list -probe [biasloop_variant two_followers.spice "xr_vbpc vbpc_raw" "xn_bias_follower VDD bias_drain vbpc_raw VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5\nxr_vbpc vbpc_raw"]] \
    {holds 2 instances named xn_bias_follower}
expect_failure "biasloop follower on another gate" biasloop.tcl \
    [list -probe [biasloop_variant wrong_gate.spice "xn_bias_follower VDD bias_drain" "xn_bias_follower VDD triode_drain"]] \
    {gate on triode_drain, expected bias_drain}
expect_failure "biasloop no bias block" biasloop.tcl \
    [list -probe [biasloop_variant no_bias.spice ".subckt molrodamp_bias " ".subckt molrodamp_other "]] \
    {no molrodamp_bias subcircuit}
expect_failure "biasloop outside signoff" biasloop.tcl {} {SIGNOFF_DIR is not set}

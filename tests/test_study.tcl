# Study script tests

source [file join $root scripts study.tcl]

# Give the outcome of a call as ok or the error's message
proc study_outcome {command} {
    if {[catch {uplevel #0 $command} message]} {
        return [list error $message]
    }
    return [list ok $message]
}

# Expect a call to fail with a message matching pattern
proc study_refuse {title command pattern} {
    lassign [study_outcome $command] status message
    report [expr {$status eq "error" && [regexp -- $pattern $message]}] $title "$status \"$message\", expected an error with \"$pattern\""
}

set study_deck "molrodamp ac bench\n\n.include benches/fixture.sp\nxamplifier vdd 0 iref rfin test out dum inj molrodamp\n\n.control\nset num_threads=1\nac lin 1 207meg 207meg\n.endc\n\n.end\n"

# Add the antenna's series resistance after the thread setting
set lines [split [study::with_series $study_deck 60] "\n"]
set index [lsearch -exact $lines "set num_threads=1"]
report [expr {[lindex $lines $index+3] eq "alter rantenna 64"}] "study 60 ohm added to the antenna's 4 ohm" \
    "third line after the thread setting \"[lindex $lines $index+3]\", expected \"alter rantenna 64\""
report [expr {[lindex $lines 0] eq "molrodamp ac bench, 60 ohm added to the antenna"}] "study series copy's title" "\"[lindex $lines 0]\""
set lines [split [study::with_series $study_deck 0] "\n"]
report [expr {[lsearch -exact $lines "alter rantenna 4"] > $index}] "study no resistance added" "[lsearch -inline -glob $lines alter*]"
study_refuse "study series copy of a deck that resets" {study::with_series [string map {"ac lin" "reset\nac lin"} $study_deck] 40} {resets}
study_refuse "study series copy without the thread setting" {study::with_series [string map {"set num_threads=1\n" ""} $study_deck] 40} {0 lines}
study_refuse "study series copy with two thread settings" \
    {study::with_series [string map {"set num_threads=1" "set num_threads=1\nset num_threads=1"} $study_deck] 40} {2 lines}

# Short Rz in a copy of the top level
set study_top ".subckt molrodamp VDD VSS IREF RFIN TEST OUT DUM INJ\nxbias VDD VSS IREF VBP VBPC VBT VBNC molrodamp_bias\nxcore VDD VSS RFIN OUT AOUT AOUT VBP VBPC VBT VBNC molrodamp_core\n.ends molrodamp\n"
set study_ports {VDD VSS IN OUT AOUT FB VBP VBPC VBT VBNC}
set copy [study::with_rz_shorted $study_deck $study_top $study_ports]
set lines [split $copy "\n"]
set core [lsearch -regexp $lines {^xcore }]
report [expr {[lindex $lines $core+1] eq "vrzshort AOUT OUT 0"}] "study short after the top level's core" "\"[lindex $lines $core+1]\""
report [expr {[regexp -line {^xamplifier .* molrodamp_rzshort$} $copy] && [regexp -line {^\.subckt molrodamp_rzshort } $copy]
    && [regexp -line {^\.ends molrodamp_rzshort$} $copy] && [lsearch -regexp $lines {^\.subckt}] < [lsearch -exact $lines .control]}] \
    "study top level renamed before the control block" $copy

# Find AOUT and OUT by the core's port order
set study_stab "molrodamp loop-gain bench\nxcore vdd 0 rfin fb aout node_out vbp vbpc vbt vbnc molrodamp_core\n.control\n.endc\n"
set lines [split [study::with_rz_shorted $study_stab {} {VDD VSS IN FB AOUT OUT VBP VBPC VBT VBNC}] "\n"]
set core [lsearch -regexp $lines {^xcore }]
report [expr {[lindex $lines $core+1] eq "vrzshort aout node_out 0"}] "study short by port order, OUT sixth" "\"[lindex $lines $core+1]\""
set lines [split [study::with_rz_shorted $study_stab {} {VDD VSS IN AOUT FB OUT VBP VBPC VBT VBNC}] "\n"]
report [expr {[lindex $lines $core+1] eq "vrzshort fb node_out 0"}] "study short by port order, AOUT fourth" "\"[lindex $lines $core+1]\""

study_refuse "study short of a core with no AOUT" {study::with_rz_shorted $study_stab {} {VDD VSS IN OUT A FB VBP VBPC VBT VBNC}} {no port AOUT}
study_refuse "study short of a core with a port too few" {study::with_rz_shorted $study_stab {} {VDD VSS IN OUT AOUT FB VBP VBPC VBT}} {has 10 nets, the core has 9 ports}
study_refuse "study short where AOUT is already OUT" {study::with_rz_shorted $study_deck [string map {"RFIN OUT AOUT" "RFIN OUT OUT"} $study_top] $study_ports} {already wires AOUT to OUT}
study_refuse "study short of a deck with no amplifier" {study::with_rz_shorted "title\n.control\n.endc\n" $study_top $study_ports} {0 core and 0 top-level}
study_refuse "study short with no top level" {study::with_rz_shorted $study_deck "* empty\n" $study_ports} {no .subckt molrodamp}

# Read signoff's line of figures
set study_log "== something\nac tt: gain_207=10.139, flat_174_db=0.5377, reject_470_db=-4.3842\nrow gain_207, met\n"
set figures [study::figures $study_log ac tt]
report [expr {[dict get $figures gain_207] == 10.139 && [dict get $figures reject_470_db] == -4.3842 && [dict size $figures] == 3}] \
    "study figures of ac at tt" $figures
study_refuse "study figures of another corner" {study::figures $study_log ac slow} {no line of figures for ac at slow}
study_refuse "study garbled figure" {study::figures [string map {10.139 10.1x9} $study_log] ac tt} {cannot read figure "gain_207=10.1x9"}
study_refuse "study figure without a value" {study::figures [string map {=0.5377 =} $study_log] ac tt} {cannot read figure}

# Mark failed and missing cells
report [expr {[study::cell {failed boom} gain_207 %.3f] eq "failed" && [study::cell {gain_207 10.1} ratio %.3f] eq "missing"
    && [study::cell {gain_207 10.1} gain_207 %.3f] eq "10.100"}] "study cells" "failed, missing and 10.100"

# VBPC follower loop bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tone.tcl]
source [file join $root scripts spice.tcl]

# Name the loop's break: the follower that drives VBPC, whose gate is the replicas' drain
set follower xn_bias_follower
set driven_net bias_drain

# Say what is happening on stderr
proc progress {message} {
    puts stderr "biasloop: $message"
    flush stderr
}

# Copy the bias block with its loop opened for Tian's probe
#
# Returns molrodamp_bias_probed, whose two extra ports are the follower's gate
# (loop_gate) and the replicas' drain that drove it.
proc probed_bias {netlist} {
    global follower driven_net
    regsub -all {\n\+} $netlist " " netlist
    if {![regexp -nocase {(?:^|\n)(\.subckt\s+molrodamp_bias\s[^\n]*)\n(.*?)\n(\.ends[^\n]*)} $netlist -> header body]} {
        error "the netlist holds no molrodamp_bias subcircuit"
    }
    set lines {}
    set found 0
    foreach line [split $body "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq $follower} {
            incr found
            if {[string tolower [lindex $words 2]] ne $driven_net} {
                error "$follower has its gate on [lindex $words 2], expected $driven_net"
            }
            set line [join [lreplace $words 2 2 loop_gate] " "]
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "molrodamp_bias holds $found instances named $follower, expected one"
    }
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
    return [join [list ".subckt molrodamp_bias_probed [join $ports { }] loop_gate $driven_net" {*}$lines ".ends molrodamp_bias_probed"] "\n"]
}

# Write the loop's deck
proc loop_deck {header netlist probed} {
    global root
    set fixture [file join $root benches fixture.sp]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @FIXTURE@ $fixture @PROBED@ $probed] {molrodamp bias loop bench

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@
.param av=0 ai=0

@PROBED@

* wire the blocks with Tian's probe between the replicas' drain and the follower's gate
xbias vdd 0 iref vbp vbpc vbt vbnc fb aout molrodamp_bias_probed
xcore vdd 0 rfin out amplifier_out amplifier_out vbp vbpc vbt vbnc molrodamp_core
xtpath vdd 0 rfin test dum inj molrodamp_tpath
vprobe fb aout dc 0 ac {av}
iprobe 0 aout dc 0 ac {ai}

.control
set wr_singlescale
set wr_vecnames

* inject voltage, then current
alterparam aemf=0
alterparam av=1
reset
ac dec 50 1k 200g
wrdata stab_bias_voltage.txt v(fb) v(aout)
alterparam av=0
alterparam ai=1
reset
ac dec 50 1k 200g
wrdata stab_bias_current.txt i(vprobe)
.endc

.end
}]
}

proc main {arguments} {
    global env root

    # Read the run's settings
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-probe"} {
        puts [probed_bias [tone::read_text [lindex $arguments 1]]]
        return
    } elseif {[llength $arguments] != 0} {
        error "usage: biasloop.tcl, under signoff with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set, or biasloop.tcl -probe NETLIST"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set probed [probed_bias [tone::read_text $env(SIGNOFF_NETLIST)]]
    cd $folder

    # Run the probe
    spice::settings $folder
    set channel [open bias_loop.sp w]
    puts -nonewline $channel [loop_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $probed]
    close $channel
    progress "running bias_loop.sp in $folder"
    spice::run $folder bias_loop.sp {stab_bias_voltage.txt stab_bias_current.txt}

    # Measure the loop
    # Ask for the phase margin and the lowest phase only, because the loop's phase stays above
    # -180 degrees up to 200 GHz and its gain margin lies beyond any sweep the models hold.
    puts [exec [info nameofexecutable] [file join $root scripts loopgain.tcl] -modes bias -phase-only $folder 2>@stderr]
}

if {[catch {main $argv} message]} {
    puts stderr "biasloop: $message"
    exit 1
}

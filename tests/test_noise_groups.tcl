# Noise group tests

set groups_netlist [file join $root tests cases noise_groups cells.spice]

# Write a generator file as the noise bench's print all does
#
# Takes name and value pairs in V rms over the band, adds onoise_total from their powers
# unless told otherwise, and the band of 1 MHz, so that 1e-6 V reads as 1 nV/rtHz.
proc groups_write {name generators {total {}}} {
    global scratch
    set sum 0.0
    set text ""
    foreach {generator value} $generators {
        append text [format "%s = %.10e\n" $generator $value]
        if {![regexp {\.(id|1overf)$|_(thermal|1overf)$} $generator]} {
            set sum [expr {$sum + $value * $value}]
        }
    }
    if {$total eq ""} {
        set total [expr {sqrt($sum)}]
    }
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "inoise_total = 1.0e-05"
    puts $channel [format "onoise_total = %.10e" $total]
    puts -nonewline $channel $text
    puts $channel "noise_band_hz = 1.0e+06"
    puts $channel "vout_avg_nv = 9.0"
    close $channel
    return $path
}

# Set the known generators, each group's answer in the comment above it
set core m.xamplifier.xcore
set known_generators [list \
    onoise_total.$core.x1.msky130_fd_pr__nfet_01v8 6e-6 \
    onoise_total.$core.x1.msky130_fd_pr__nfet_01v8.id 5.9e-6 \
    onoise_total.$core.x1.msky130_fd_pr__nfet_01v8.1overf 1e-6 \
    onoise_total.$core.x2.msky130_fd_pr__nfet_01v8 2e-6 \
    onoise_total_r.xamplifier.xcore.x3.x0.rbody 2e-6 \
    onoise_total_r.xamplifier.xcore.x3.x0.rbody_thermal 2e-6 \
    onoise_total_r.xamplifier.xcore.x3.x0.rhead 1e-6 \
    onoise_total.$core.x4.msky130_fd_pr__pfet_01v8 1.2e-6 \
    onoise_total.$core.x5.msky130_fd_pr__pfet_01v8 1.6e-6 \
    onoise_total.$core.x6.msky130_fd_pr__pfet_01v8_lvt 0.6e-6 \
    onoise_total.$core.x7.msky130_fd_pr__pfet_01v8_lvt 0.8e-6 \
    onoise_total.$core.x8.msky130_fd_pr__pfet_01v8 0.7e-6 \
    onoise_total.$core.x9.msky130_fd_pr__nfet_01v8 2.4e-6 \
    onoise_total.$core.x10.msky130_fd_pr__nfet_01v8 3.2e-6 \
    onoise_total_r.xamplifier.xcore.x11.x0.rbody 3e-6 \
    onoise_total_r.xamplifier.xcore.x12.x0.rbody 1.2e-6 \
    onoise_total_r.xamplifier.xcore.x12.x0.rhead 0.9e-6 \
    onoise_total_r.xamplifier.xcore.x13.x0.rbody 0.1e-6 \
    onoise_total_r.xamplifier.xcore.x14.x0.rbody 0.2e-6 \
    onoise_total.$core.x15.msky130_fd_pr__pfet_01v8 0.2e-6 \
    onoise_total_r.xamplifier.xbias.xr_vbp.x0.rbody 0.8e-6 \
    onoise_total_rantenna 0.9e-6 \
    onoise_total_rantenna_thermal 0.9e-6 \
    onoise_total.$core.x16.msky130_fd_pr__nfet_01v8 0.3e-6 \
    onoise_total.$core.x17.msky130_fd_pr__nfet_01v8 0.4e-6 \
    onoise_total_rsupply 1.2e-6]

# Check the known answer
#
# The load counts its degeneration (2 alone, 3 with it) and the mirror the resistor
# under its diode (4 alone, 5 with it), and Rf counts its pull-up. The netlist writes the
# load and the mirror's diode with drain and source swapped, as Magic's extraction can.
expect_figures "noise groups known answer" noise_groups.tcl \
    [list [groups_write known.txt $known_generators] $groups_netlist] {
    noise_input_nv 6.000 0.001
    noise_load_nv 3.000 0.001
    noise_source_nv 2.000 0.001
    noise_pair_nv 1.000 0.001
    noise_mirror_nv 5.000 0.001
    noise_tail_nv 0.700 0.001
    noise_rz_nv 1.500 0.001
    noise_rf_nv 0.300 0.001
    noise_bias_nv 0.800 0.001
    noise_antenna_nv 0.900 0.001
    noise_rest_nv 1.300 0.001
}

# Refuse missing and garbled input
expect_failure "noise groups missing file" noise_groups.tcl \
    [list [file join $scratch absent.txt] $groups_netlist] {absent.txt: file not found}
expect_failure "noise groups missing netlist" noise_groups.tcl \
    [list [groups_write netlist_absent.txt $known_generators] [file join $scratch absent.spice]] {absent.spice: file not found}
set path [file join $scratch garbled_value.txt]
set channel [open $path w]
puts $channel "onoise_total = 6.0e-06\nonoise_total.$core.x1.msky130_fd_pr__nfet_01v8 = 6.O-06\nnoise_band_hz = 1e6"
close $channel
expect_failure "noise groups garbled number" noise_groups.tcl [list $path $groups_netlist] {"6.O-06" is not a finite number}
set path [file join $scratch cut_line.txt]
set channel [open $path w]
puts $channel "onoise_total = 6.0e-06\nonoise_total.$core.x1.msky130_fd_pr__nfet_01v8\nnoise_band_hz = 1e6"
close $channel
expect_failure "noise groups line without value" noise_groups.tcl [list $path $groups_netlist] {line 2: .* is not "name = value"}

# Refuse a generator of no known kind
expect_failure "noise groups unknown generator" noise_groups.tcl \
    [list [groups_write unknown.txt [concat $known_generators [list onoise_total.q.xamplifier.xcore.x1 1e-6]]] \
    $groups_netlist] {generator "onoise_total.q.xamplifier.xcore.x1" is of no known kind}

# Refuse generators that do not make up the total
expect_failure "noise groups generator missing from the sum" noise_groups.tcl \
    [list [groups_write short.txt [lrange $known_generators 6 end] 8.99833e-6] $groups_netlist] {generators sum to}

# Refuse a core generator that the netlist does not hold
expect_failure "noise groups unknown core instance" noise_groups.tcl \
    [list [groups_write stray.txt [concat $known_generators [list onoise_total.$core.x99.msky130_fd_pr__nfet_01v8 1e-6]]] \
    $groups_netlist] {xamplifier.xcore.x99 is not an instance of molrodamp_core}

# Refuse a netlist without the core
set path [file join $scratch no_core.spice]
set channel [open $path w]
puts $channel ".subckt molrodamp_bias VDD VSS\nX1 a b VSS sky130_fd_pr__res_high_po_0p35 l=2\n.ends"
close $channel
expect_failure "noise groups netlist without the core" noise_groups.tcl \
    [list [groups_write no_core.txt $known_generators] $path] {no molrodamp_core subcircuit}

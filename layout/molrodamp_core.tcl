# molrodamp core layout

# Find the project
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
foreach group {molrodamp_input molrodamp_second molrodamp_passives} {
    source [file join $here $group.tcl]
}

# Paint one rectangle in um
proc core_rect {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend corners [format %.3fum [expr {round($value * 200.0) / 200.0}]]
    }
    box {*}$corners
    paint $layer
}

# Join two metals over one rectangle
# Inset each via by 0.15 um, because a via painted to the metal's edge has no enclosure.
set core_metals {m1 m2 m3 m4}
set core_vias {via1 via2 via3}
proc core_stack {low high x1 y1 x2 y2} {
    global core_metals core_vias
    set first [lsearch $core_metals $low]
    set last [lsearch $core_metals $high]
    for {set k $first} {$k <= $last} {incr k} {
        core_rect [lindex $core_metals $k] $x1 $y1 $x2 $y2
    }
    for {set k $first} {$k < $last} {incr k} {
        core_rect [lindex $core_vias $k] [expr {min($x1, $x2) + 0.15}] [expr {min($y1, $y2) + 0.15}] \
            [expr {max($x1, $x2) - 0.15}] [expr {max($y1, $y2) - 0.15}]
    }
}

# Give one terminal strap of a group
proc core_strap {straps net {index 0}} {
    if {![dict exists $straps $net]} {
        error "no terminal strap for $net"
    }
    lindex [dict get $straps $net] $index
}

# Label a port on one rectangle
proc core_port {net layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $net c $layer
    port make
    puts "core: port $net on $layer"
}

# Set the group sizes
load molrodamp_core
set input_size {100.0 70.5}
set second_size {162.88 64.76}
set passives_size {174.0 39.5}

# Place the groups
# The passives strip lies under the second stage with Rz right under the pair's output,
# and the input array sits to the left with its top on the second stage's top.
set gap 14.0
set channel 14.0
lassign $input_size input_width input_height
lassign $second_size second_width second_height
lassign $passives_size passives_width passives_height
set second_x [expr {$input_width + $channel}]
set second_y [expr {$passives_height + $gap}]
set input_x 0.0
set input_y [expr {$second_y + $second_height - $input_height}]
# Align Rz's strap right under the pair's AOUT strap, whose centres lie 38.3 and 82.44 um from their groups' left edges.
set aout_offset [expr {(80.94 + 83.94) / 2.0 - (36.8 + 39.8) / 2.0}]
set passives_x [expr {$second_x + $aout_offset}]
set passives_y 0.0
puts "core: input at ($input_x, $input_y), second stage at ($second_x, $second_y), passives at ($passives_x, $passives_y)"
set input [molrodamp_input_draw $input_x $input_y]
set second [molrodamp_second_draw $second_x $second_y]
set passives [molrodamp_passives_draw $passives_x $passives_y]

# Read the terminal straps
foreach {group nets} {input {VDD VSS IN x r VBNC VBP VBPC} second {VDD VSS x vref AOUT VBT} \
        passives {VDD VSS IN FB AOUT OUT r vref VBP}} {
    foreach net $nets {
        set ${group}_$net [lrange [core_strap [set $group] $net] 1 end]
    }
}
set second_VSS_right [lrange [core_strap $second VSS 1] 1 end]
set input_VSS_left [lrange [core_strap $input VSS 1] 1 end]

# Set the routing tracks between the upper groups and the passives
set in_track {41.0 42.2}
set r_track {44.0 45.0}
set vref_track {46.5 47.7}
set vss_track {49.5 53.5}

# Join the supplies of the input array and the second stage
# Make the VDD bridge as tall as the input array's strap, because it carries that array's 6.8 mA,
# and label the VDD pin on it, between the two loads, so that neither strap carries the other's current.
lassign $input_VDD x1 y1 x2 y2
lassign $second_VDD u1 v1 u2 v2
core_rect m2 [expr {$x2 - 1.0}] [expr {min($y1, $v1)}] [expr {$u1 + 1.0}] [expr {max($y2, $v2)}]
set vdd_port [list m2 $x2 [expr {min($y1, $v1)}] $u1 [expr {max($y2, $v2)}]]
lassign $input_VSS x1 y1 x2 y2
lassign $second_VSS u1 v1 u2 v2
lassign $vss_track t1 t2
core_stack m2 m3 [expr {$x2 - 16.0}] $t1 [expr {$x2 - 2.0}] $t2
core_rect m3 [expr {$x2 - 16.0}] $t1 [expr {$u1 + 6.5}] $t2
core_rect m3 $u1 $t1 [expr {$u1 + 6.5}] $v2
core_stack m2 m3 $u1 $v1 [expr {$u1 + 6.5}] $v2

# Feed the passives' supplies round the right of the strip
lassign $second_VDD u1 v1 u2 v2
lassign $passives_VDD p1 q1 p2 q2
set right [expr {$passives_x + $passives_width}]
core_stack m2 m4 [expr {$u2 - 4.0}] $v1 $u2 $v2
core_rect m4 [expr {$u2 - 4.0}] $v1 [expr {$right + 7.0}] $v2
core_rect m4 [expr {$right + 4.0}] $q1 [expr {$right + 7.0}] $v2
core_rect m4 $p1 $q1 [expr {$right + 7.0}] $q2
core_stack m2 m4 $p1 $q1 $p2 $q2
lassign $second_VSS_right u1 v1 u2 v2
lassign $passives_VSS p1 q1 p2 q2
core_stack m2 m3 [expr {$u2 - 6.0}] $v1 $u2 [expr {$v1 + 5.0}]
core_rect m3 [expr {$u2 - 6.0}] $t1 $u2 [expr {$v1 + 5.0}]
core_rect m3 [expr {$u2 - 6.0}] $t1 [expr {$right + 13.0}] $t2
core_rect m3 [expr {$right + 10.0}] -4.0 [expr {$right + 13.0}] $t2
core_rect m3 $p1 -4.0 [expr {$right + 13.0}] -1.0
core_rect m3 $p1 -4.0 $p2 3.0
core_stack m2 m3 $p1 $q1 $p2 3.0

# Join node x across the channel
lassign $input_x x1 y1 x2 y2
lassign $second_x u1 v1 u2 v2
set jog [expr {$x2 + 3.0}]
core_stack m2 m3 $x1 $y1 $x2 $y2
core_rect m3 $x1 $y1 [expr {$jog + 5.0}] $y2
core_rect m3 $jog $v1 [expr {$jog + 5.0}] $y2
core_rect m3 $jog $v1 $u2 $v2
core_stack m2 m3 $u1 $v1 $u2 $v2

# Bring the replica level down to the VREF filter
# Drop it on m4 at the input array's edge, because it passes over IN and the supply bar.
lassign $input_r x1 y1 x2 y2
lassign $passives_r p1 q1 p2 q2
lassign $r_track t1 t2
core_stack m2 m4 [expr {$x2 - 1.5}] $y1 $x2 $y2
core_rect m4 [expr {$x2 - 1.5}] $t1 $x2 $y2
core_stack m3 m4 [expr {$x2 - 1.5}] $t1 $x2 $t2
core_rect m3 [expr {$x2 - 1.5}] $t1 $p2 $t2
core_rect m3 $p1 [expr {$q2 - 1.5}] $p2 $t2
core_stack m2 m3 $p1 [expr {$q2 - 1.5}] $p2 $q2

# Take VREF from the filter to the pair
lassign $second_vref u1 v1 u2 v2
lassign $passives_vref p1 q1 p2 q2
lassign $vref_track t1 t2
core_rect m2 $u1 $t1 $u2 $v1
core_stack m2 m3 $u1 $t1 $u2 $t2
core_rect m3 $u1 $t1 $p2 $t2
core_rect m3 $p1 [expr {$q2 - 1.5}] $p2 $t2
core_stack m2 m3 $p1 [expr {$q2 - 1.5}] $p2 $q2

# Join IN to Cf, Rf and the pull-up
lassign $input_IN x1 y1 x2 y2
lassign $passives_IN p1 q1 p2 q2
lassign $in_track t1 t2
core_rect m2 $x1 $t1 $x2 $y1
core_stack m2 m3 $x1 $t1 $x2 $t2
core_rect m3 $x1 $t1 $p2 $t2
core_rect m3 $p1 [expr {$q2 - 1.5}] $p2 $t2
core_stack m2 m3 $p1 [expr {$q2 - 1.5}] $p2 $q2

# Drop AOUT on m4 from the pair's output to Rz
lassign $second_AOUT u1 v1 u2 v2
lassign $passives_AOUT p1 q1 p2 q2
core_stack m2 m4 $u1 $v1 $u2 [expr {$v1 + 3.5}]
core_rect m4 $p1 [expr {$q2 - 1.5}] $p2 [expr {$v1 + 3.5}]
core_stack m2 m4 $p1 [expr {$q2 - 1.5}] $p2 $q2
set aout_port [list m4 $p1 $q2 $p2 $v1]

# Take VBP down the left side to the pull-up
lassign $input_VBP x1 y1 x2 y2
lassign $passives_VBP p1 q1 p2 q2
core_stack m2 m3 $x1 $y1 [expr {$x1 + 1.5}] $y2
core_rect m3 -4.0 $y1 [expr {$x1 + 1.5}] $y2
core_rect m3 -4.0 $q1 -3.0 $y2
core_rect m3 -4.0 $q1 [expr {$p1 + 1.5}] $q2
core_stack m2 m3 $p1 $q1 [expr {$p1 + 1.5}] $q2

# Label the ports
core_port VDD {*}$vdd_port
# Label VSS on the input array's tall left end, where the strap is sized for the whole 9.5 mA
core_port VSS m2 {*}$input_VSS_left
core_port IN m3 [lindex $input_IN 0] [lindex $in_track 0] [lindex $input_IN 2] [lindex $in_track 1]
core_port OUT m2 {*}$passives_OUT
core_port AOUT {*}$aout_port
core_port FB m2 {*}$passives_FB
core_port VBP m2 {*}$input_VBP
core_port VBPC m2 {*}$input_VBPC
core_port VBT m2 {*}$second_VBT
core_port VBNC m2 {*}$input_VBNC

# Write the layout
select top cell
file mkdir build/gds
gds write build/gds/molrodamp_core.gds
puts "core: wrote build/gds/molrodamp_core.gds"
quit -noprompt

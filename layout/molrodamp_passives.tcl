# molrodamp passives and decoupling

# Draw the group into the edit cell with its lower-left corner at (x, y) um.
# Return a dict from each external net to its terminal straps {layer llx lly urx ury}.
# Give x and y on the 5 nm grid, because every offset below is a multiple of 5 nm.
proc molrodamp_passives_draw {x y} {
    # Fix the group's size
    set width 174.0
    set height 39.5

    # Paint one rectangle given in group coordinates
    set paint {{x y layer x1 y1 x2 y2} {
        box [format %.3fum [expr {$x + $x1}]] [format %.3fum [expr {$y + $y1}]] \
            [format %.3fum [expr {$x + $x2}]] [format %.3fum [expr {$y + $y2}]]
        paint $layer
    }}

    # Place a kit device with its centre at (cx, cy) in group coordinates
    set place {{x y device name cx cy params {flip 0}} {
        puts "molrodamp_passives: placing $name ($device)"
        box 0 0 0 0
        magic::gencell sky130::$device $name {*}$params
        select cell $name
        if {$flip} { sideways }
        select cell $name
        lassign [box values] llx lly urx ury
        set halfx [expr {($urx - $llx) / 2}]
        set halfy [expr {($ury - $lly) / 2}]
        set tox [expr {round(($x + $cx) * 200) - $halfx}]
        set toy [expr {round(($y + $cy) * 200) - $halfy}]
        move to ${tox}i ${toy}i
        select clear
    }}

    # Set the device centres
    set rf_x 10.8;       set rf_y 18.0
    set pullup_x 13.8;   set pullup_y 32.9
    set cf_x 26.9;       set cf_y 22.0
    set rz_x 38.3;       set rz_y 18.0
    set filter_x 45.5;   set filter_y 18.0
    set vrefcap_x 88.7;  set decap_x 147.785
    set lower_y 11.4;    set upper_y 24.2

    # Place Rf as sixteen straight segments in one guard ring
    apply $place $x $y sky130_fd_pr__res_high_po_0p35 xrf $rf_x $rf_y \
        {l 19.15 nx 16 guard 1 viagb 100}
    # Place the pull-up with its gate contact at the bottom only
    apply $place $x $y sky130_fd_pr__pfet_01v8 xpullup $pullup_x $pullup_y \
        {w 0.42 l 7 nf 1 topc 0 botc 1 viagt 100}
    # Mirror Cf so that its bottom-plate via strip lies on the IN side
    apply $place $x $y sky130_fd_pr__cap_mim_m3_1 xcf $cf_x $cf_y {w 10 l 9.7} 1
    # Place Rz and the VREF filter
    apply $place $x $y sky130_fd_pr__res_high_po_5p73 xrz $rz_x $rz_y \
        {l 2.24 viagb 100}
    apply $place $x $y sky130_fd_pr__res_high_po_0p35 xvreffilter $filter_x $filter_y \
        {l 7 viagb 100}
    # Contact the MOS capacitors' gates at the top only, so that their sources
    # and drains can join the guard ring below. Cover only 90 % of two ring sides
    # with metal, because full sides make the generator's corner contacts overlap.
    foreach {name cy} [list xvrefcap_1 $lower_y xvrefcap_2 $upper_y] {
        apply $place $x $y sky130_fd_pr__nfet_01v8 $name $vrefcap_x $cy \
            {w 10 l 2 nf 30 topc 1 botc 0 viagb 90 viagr 90}
    }
    foreach {name cy} [list xdecap_1 $lower_y xdecap_2 $upper_y] {
        apply $place $x $y sky130_fd_pr__nfet_01v8 $name $decap_x $cy \
            {w 10 l 4 nf 10 topc 1 botc 0 viagb 90 viagl 90}
    }
    puts "molrodamp_passives: wiring"

    # Set the terminal straps, each running to its edge of the box
    set straps [dict create \
        IN   [list m2 18.5 24.5 19.7 $height] \
        AOUT [list m2 36.8 [expr {$rz_y + 1.2}] 39.8 $height] \
        r    [list m2 45.0 [expr {$filter_y + 3.6}] 46.0 $height] \
        vref [list m2 51.5 [expr {$filter_y - 5.1}] 52.5 $height] \
        VBP  [list m2 0.0 32.0 7.2 33.0] \
        FB   [list m2 25.9 0.0 27.9 12.4] \
        OUT  [list m2 36.8 0.0 39.8 [expr {$rz_y - 1.2}]] \
        VDD  [list m2 171.0 35.0 $width 38.0] \
        VSS  [list m2 165.0 0.0 168.0 4.5]]
    dict for {net strap} $straps {
        apply $paint $x $y {*}$strap
    }

    # Draw the supply rails
    apply $paint $x $y m1 3.5 1.5 170.5 4.5
    apply $paint $x $y m1 9.3 35.0 172.5 38.0

    # Join the Rf segments end to end
    for {set i 0} {$i < 15} {incr i} {
        set left [expr {$rf_x - 6.225 + 0.83 * $i - 0.125}]
        set right [expr {$left + 0.83 + 0.25}]
        if {$i % 2 == 0} {
            apply $paint $x $y m1 $left [expr {$rf_y - 11.625}] $right [expr {$rf_y - 9.52}]
        } else {
            apply $paint $x $y m1 $left [expr {$rf_y + 9.52}] $right [expr {$rf_y + 11.625}]
        }
    }
    # Tie the Rf guard ring to VSS
    apply $paint $x $y m1 4.0 4.5 17.6 [expr {$rf_y - 12.105}]

    # Route FB from the first segment round the left of Rf to Cf
    set head_y1 [expr {$rf_y + 10.2}]
    set head_y2 [expr {$rf_y + 11.0}]
    apply $paint $x $y m1 2.0 $head_y1 [expr {$rf_x - 6.1}] $head_y2
    apply $paint $x $y via1 2.2 [expr {$head_y1 + 0.1}] 2.8 [expr {$head_y2 - 0.1}]
    apply $paint $x $y m2 2.0 2.0 3.0 $head_y2
    apply $paint $x $y m2 2.0 2.0 27.9 3.0

    # Join Rf's IN end, the pull-up's drain and Cf's bottom plate on the IN strap
    apply $paint $x $y m1 [expr {$rf_x + 6.1}] $head_y1 19.7 $head_y2
    apply $paint $x $y via1 18.8 [expr {$head_y1 + 0.1}] 19.4 [expr {$head_y2 - 0.1}]
    set drain_y1 [expr {$pullup_y - 0.03}]
    set drain_y2 [expr {$pullup_y + 0.39}]
    apply $paint $x $y m1 [expr {$pullup_x + 3.53}] $drain_y1 19.7 $drain_y2
    apply $paint $x $y m1 18.5 [expr {$pullup_y - 0.2}] 19.7 [expr {$pullup_y + 0.55}]
    apply $paint $x $y via1 18.8 [expr {$pullup_y - 0.1}] 19.4 [expr {$pullup_y + 0.45}]
    apply $paint $x $y m3 18.5 24.5 21.2 26.0
    apply $paint $x $y via2 18.7 24.8 19.5 25.7

    # Tie the pull-up's source and n-well ring to VDD
    apply $paint $x $y m1 [expr {$pullup_x - 3.76}] [expr {$pullup_y + 0.3}] \
        [expr {$pullup_x - 3.53}] [expr {$pullup_y + 0.8}]
    apply $paint $x $y m1 [expr {$pullup_x - 4.19}] [expr {$pullup_y + 0.75}] \
        [expr {$pullup_x + 4.19}] 35.0
    # Bring VBP from the left edge to the pull-up's gate
    set gate_y1 [expr {$pullup_y - 0.465}]
    set gate_y2 [expr {$pullup_y - 0.235}]
    apply $paint $x $y m1 7.0 $gate_y1 [expr {$pullup_x - 3.4}] $gate_y2
    apply $paint $x $y m1 6.0 32.0 7.2 33.0
    apply $paint $x $y via1 6.2 32.2 7.0 32.8

    # Bring Cf's top plate down to the FB strap through m4, m3 and m2
    apply $paint $x $y m4 25.9 13.3 27.9 18.5
    apply $paint $x $y m3 25.9 11.0 27.9 14.7
    apply $paint $x $y via3 26.2 13.6 27.6 14.4
    apply $paint $x $y via2 26.2 11.3 27.6 12.1

    # Drop Rz's heads onto the AOUT and OUT straps
    apply $paint $x $y via1 36.9 [expr {$rz_y + 1.3}] 39.7 [expr {$rz_y + 2.9}]
    apply $paint $x $y via1 36.9 [expr {$rz_y - 2.9}] 39.7 [expr {$rz_y - 1.3}]
    # Tie Rz's guard ring to VSS
    apply $paint $x $y m1 35.0 4.5 36.0 [expr {$rz_y - 3.7}]

    # Drop the filter's top head onto the r strap
    apply $paint $x $y m1 45.2 [expr {$filter_y + 3.6}] 45.8 [expr {$filter_y + 5.4}]
    apply $paint $x $y via1 45.3 [expr {$filter_y + 3.8}] 45.7 [expr {$filter_y + 5.2}]
    # Bring the filter's bottom head to the vref strap
    apply $paint $x $y m1 45.2 [expr {$filter_y - 5.4}] 45.8 [expr {$filter_y - 3.6}]
    apply $paint $x $y m1 45.2 [expr {$filter_y - 5.0}] 52.5 [expr {$filter_y - 4.0}]
    apply $paint $x $y via1 51.7 [expr {$filter_y - 4.9}] 52.3 [expr {$filter_y - 4.1}]
    # Tie the filter's guard ring to VSS
    apply $paint $x $y m1 45.0 4.5 46.0 [expr {$filter_y - 6.1}]

    # Join each MOS capacitor's gates, and its sources and drains to its ring
    foreach {cx half} [list $vrefcap_x 34.465 $decap_x 21.565] {
        set pad [expr {$half - 0.28}]
        foreach cy [list $lower_y $upper_y] {
            apply $paint $x $y m1 [expr {$cx - $pad}] [expr {$cy + 5.005}] \
                [expr {$cx + $pad}] [expr {$cy + 5.235}]
            apply $paint $x $y m1 [expr {$cx - $half}] [expr {$cy - 5.6}] \
                [expr {$cx + $half}] [expr {$cy - 5.1}]
        }
        # Tie the lower ring to the VSS rail
        apply $paint $x $y m1 [expr {$cx - $half + 1.0}] 4.5 \
            [expr {$cx + $half - 1.0}] [expr {$lower_y - 5.6}]
    }
    # Join the two VREF capacitor rings on their right sides
    apply $paint $x $y m1 [expr {$vrefcap_x + 34.805}] $lower_y \
        [expr {$vrefcap_x + 35.035}] $upper_y
    # Join the two decoupling rings on their left sides
    apply $paint $x $y m1 [expr {$decap_x - 22.135}] $lower_y \
        [expr {$decap_x - 21.905}] $upper_y

    # Bring both VREF capacitor gate rows to the vref strap
    foreach cy [list $lower_y $upper_y] {
        apply $paint $x $y m1 51.5 [expr {$cy + 5.005}] [expr {$vrefcap_x - 34.0}] \
            [expr {$cy + 5.235}]
        apply $paint $x $y m1 51.5 [expr {$cy + 4.7}] 52.5 [expr {$cy + 5.5}]
        apply $paint $x $y via1 51.7 [expr {$cy + 4.8}] 52.3 [expr {$cy + 5.4}]
    }

    # Bring both decoupling gate rows to VDD through an m2 riser on the right
    foreach cy [list $lower_y $upper_y] {
        apply $paint $x $y m1 [expr {$decap_x + 21.0}] [expr {$cy + 5.005}] \
            172.5 [expr {$cy + 5.235}]
        apply $paint $x $y m1 171.0 [expr {$cy + 4.7}] 172.5 [expr {$cy + 5.5}]
        apply $paint $x $y via1 171.2 [expr {$cy + 4.8}] 172.3 [expr {$cy + 5.4}]
    }
    apply $paint $x $y m2 171.0 [expr {$lower_y + 4.7}] 172.5 38.0
    apply $paint $x $y via1 171.2 35.2 172.3 37.8

    # Join the VSS strap to the rail
    apply $paint $x $y via1 165.2 1.7 167.8 4.3

    # Return the terminal straps in cell coordinates
    set result [dict create]
    dict for {net strap} $straps {
        lassign $strap layer x1 y1 x2 y2
        dict lappend result $net [list $layer [expr {$x + $x1}] [expr {$y + $y1}] \
            [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    puts "molrodamp_passives: drawn at ($x, $y), $width x $height um"
    return $result
}

# Input array group layout

namespace eval molrodamp_input {
    variable ox 0.0
    variable oy 0.0
    # Group box and the centre line that every row is centred on
    variable width 100.0
    variable height 70.5
    variable xc 0.0
    variable vias {}
}

# Snap a length to the 5 nm grid
proc molrodamp_input::g {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# Paint one rectangle given in group coordinates
proc molrodamp_input::rect {layer x1 y1 x2 y2} {
    variable ox
    variable oy
    box [g [expr {$ox + $x1}]]um [g [expr {$oy + $y1}]]um \
        [g [expr {$ox + $x2}]]um [g [expr {$oy + $y2}]]um
    paint $layer
}

# Erase one rectangle of a layer in the edit cell
proc molrodamp_input::unpaint {layer x1 y1 x2 y2} {
    variable ox
    variable oy
    box [g [expr {$ox + $x1}]]um [g [expr {$oy + $y1}]]um \
        [g [expr {$ox + $x2}]]um [g [expr {$oy + $y2}]]um
    erase $layer
}

# Give the finger geometry of one kit transistor
# The numbers are those of the kit's generator with w = 5 um and guard 1,
# which puts l = 0.15 fingers on a 0.48 um pitch.
# X and Y are the lower left corner of the guard ring's centre line.
proc molrodamp_input::shape {kind nf X Y} {
    switch $kind {
        n25 {set dx 0.54; set fw 0.83; set gy 6.57; set yo 3.285
             set pad {2.66 2.89}; set fo 0.27}
        n15 {set dx 0.48; set fw 0.77; set gy 6.57; set yo 3.285
             set pad {2.66 2.89}; set fo 0.24}
        p15 {set dx 0.48; set fw 0.77; set gy 6.66; set yo 3.33
             set pad {2.705 2.935}; set fo 0.24
             if {$nf == 1} {set fw 0.73; set fo 0.22}}
        p50 {set dx 0.79; set fw 1.08; set gy 6.31; set yo 3.335
             set pad {2.705 2.935}; set fo 0.395}
    }
    if {$nf == 1} {set dx [expr {2.0 * $fo}]}
    set gx [expr {($nf - 1) * $dx + $fw + 0.85}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [expr {$X + 0.57 + $k * $dx}]
    }
    return [dict create X $X Y $Y gx $gx gy $gy yc [expr {$Y + $yo}] \
        cols $cols pad $pad fo $fo nf $nf]
}

# Place one kit device with its guard ring centre line corner at X Y
proc molrodamp_input::place {name device X Y args} {
    variable ox
    variable oy
    set px [g [expr {$ox + $X}]]
    set py [g [expr {$oy + $Y}]]
    box ${px}um ${py}um ${px}um ${py}um
    magic::gencell sky130::$device $name {*}$args
}

# Note a via1 to paint once all metal is down
proc molrodamp_input::via {x1 y1 x2 y2} {
    variable vias
    lappend vias [list $x1 $y1 $x2 $y2]
}

# Note a via1 over a column between y1 and y2
# Widen the column's m1 to the via's width, because Magic wants m1 beyond
# the via's whole edge.
proc molrodamp_input::colvia {xcol y1 y2} {
    rect metal1 [expr {$xcol - 0.13}] [expr {$y1 - 0.05}] [expr {$xcol + 0.13}] [expr {$y2 + 0.05}]
    via [expr {$xcol - 0.13}] $y1 [expr {$xcol + 0.13}] $y2
}

# Give a rectangle in cell coordinates
proc molrodamp_input::tocell {r} {
    variable ox
    variable oy
    lassign $r layer x1 y1 x2 y2
    return [list $layer [g [expr {$ox + $x1}]] [g [expr {$oy + $y1}]] \
        [g [expr {$ox + $x2}]] [g [expr {$oy + $y2}]]]
}

# Cover the gate pads of a device with one m1 strip on each side
proc molrodamp_input::strips {s {sides {top bottom}}} {
    set cols [dict get $s cols]
    set x1 [expr {[lindex $cols 0] - 0.115}]
    set x2 [expr {[lindex $cols end] + 0.115}]
    set yc [dict get $s yc]
    lassign [dict get $s pad] p1 p2
    if {"top" in $sides} {rect metal1 $x1 [expr {$yc + $p1}] $x2 [expr {$yc + $p2}]}
    if {"bottom" in $sides} {rect metal1 $x1 [expr {$yc - $p2}] $x2 [expr {$yc - $p1}]}
}

# Join gate strips to drain columns for a diode
proc molrodamp_input::diode {s cols} {
    set yc [dict get $s yc]
    lassign [dict get $s pad] p1 p2
    foreach k $cols {
        set xk [lindex [dict get $s cols] $k]
        rect metal1 [expr {$xk - 0.115}] [expr {$yc + 2.4}] [expr {$xk + 0.115}] [expr {$yc + $p1 + 0.05}]
        rect metal1 [expr {$xk - 0.115}] [expr {$yc - $p1 - 0.05}] [expr {$xk + 0.115}] [expr {$yc - 2.4}]
    }
}

# Tie a dummy's diffusion, poly and ring together on li and m1
proc molrodamp_input::dummy {s} {
    set X [dict get $s X]
    set Y [dict get $s Y]
    set cols [dict get $s cols]
    set yc [dict get $s yc]
    rect locali $X $Y [expr {$X + [dict get $s gx]}] [expr {$Y + [dict get $s gy]}]
    rect metal1 [expr {[lindex $cols 0] - 0.115}] [expr {$yc - 2.89}] \
        [expr {[lindex $cols end] + 0.115}] [expr {$yc + 2.89}]
}

# Tie a guard ring to the device's first or last column on li
# Use it only where that column is the ring's own net (VSS or VDD).
proc molrodamp_input::ringtie {s side} {
    set yc [dict get $s yc]
    if {$side eq "left"} {
        set xr [dict get $s X]
        set xk [lindex [dict get $s cols] 0]
    } else {
        set xr [expr {[dict get $s X] + [dict get $s gx]}]
        set xk [lindex [dict get $s cols] end]
    }
    if {$xr > $xk} {lassign [list $xk $xr] xr xk}
    rect locali $xr [expr {$yc - 1.0}] $xk [expr {$yc + 1.0}]
}

# Draw the whole input array group with its lower left corner at x y (um)
proc molrodamp_input_draw {x y} {
    return [molrodamp_input::draw $x $y]
}

# Draw the group into the edit cell and return its terminal straps
proc molrodamp_input::draw {x y} {
    variable ox
    variable oy
    variable width
    variable height
    variable xc
    variable vias
    set ox $x
    set oy $y
    set W $width
    set H $height
    set vias {}
    set vias2 {}
    puts "molrodamp_input: drawing at ($x, $y)"

    set nf01 sky130_fd_pr__nfet_01v8
    set pf01 sky130_fd_pr__pfet_01v8

    # Set the rows' heights (ring centre lines)
    # Raise the degeneration row as its units shorten, so that their top ends stay put.
    set degl 2.2
    set yRes [expr {10.9 - $degl}]
    set yB 20.5
    set yA 27.07
    set yNC 37.3
    set yPC 50.0
    set yPS 57.13

    # Lay out the source row and centre every other row on it
    # Separate the rings next to the replica units by 0.31 um here and by
    # 0.28 um in the cascode row, so that each replica source sits exactly
    # over its cascode while the wells still overlap.
    set gs 0.48
    set gc 0.45
    set srow {
        {xsource_1 24 0} {xreplicasource_1 1 0} {xsource_2 25 1}
        {xreplicasource_2 1 1} {xsource_3 25 1} {xreplicasource_3 1 1}
        {xsource_4 24 0}
    }
    set X 5.0
    set sdev {}
    set first 1
    foreach item $srow {
        lassign $item name nf gap
        if {!$first && $gap} {set X [expr {$X + $gs}]}
        set first 0
        set s [shape p50 $nf $X $yPS]
        dict set s name $name
        lappend sdev $s
        set X [expr {$X + [dict get $s gx]}]
    }
    set xc [expr {(5.0 + $X) / 2.0}]

    # Place the source row
    puts "molrodamp_input: source row"
    set n [llength $sdev]
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $sdev $i]
        set grc 1
        if {$i < $n - 1} {
            set nx [dict get [lindex $sdev [expr {$i + 1}]] X]
            if {abs($nx - [dict get $s X] - [dict get $s gx]) < 0.001} {set grc 0}
        }
        place [dict get $s name] $pf01 [dict get $s X] $yPS \
            w 5 l 0.5 nf [dict get $s nf] guard 1 topc 0 botc 1 \
            glc 1 grc $grc gtc 1 gbc 1
    }

    # Lay out the cascode row with its replica units under the replica sources
    set crow {
        {xsourcecascode_1 7} {xreplicacascode_1 1} {xsourcecascode_2 42}
        {xreplicacascode_2 1} {xsourcecascode_3 42} {xreplicacascode_3 1}
        {xsourcecascode_4 7}
    }
    set widths {}
    foreach item $crow {
        lassign $item name nf
        lappend widths [dict get [shape p15 $nf 0 0] gx]
    }
    set total [expr {[tcl::mathop::+ {*}$widths] + 4 * $gc}]
    set X [expr {$xc - $total / 2.0}]
    set cdev {}
    for {set i 0} {$i < 7} {incr i} {
        lassign [lindex $crow $i] name nf
        if {$i in {2 3 4 5}} {set X [expr {$X + $gc}]}
        set s [shape p15 $nf $X $yPC]
        dict set s name $name
        lappend cdev $s
        set X [expr {$X + [dict get $s gx]}]
    }
    puts "molrodamp_input: cascode row"
    for {set i 0} {$i < 7} {incr i} {
        set s [lindex $cdev $i]
        set grc [expr {$i in {0 5} ? 0 : 1}]
        place [dict get $s name] $pf01 [dict get $s X] $yPC \
            w 5 l 0.15 nf [dict get $s nf] guard 1 glc 1 grc $grc gtc 1 gbc 1
    }

    # Place the nfet cascode row
    puts "molrodamp_input: nfet cascode row"
    set ncw [dict get [shape n15 112 0 0] gx]
    set nc [shape n15 112 [expr {$xc - $ncw / 2.0}] $yNC]
    place xcascode $nf01 [dict get $nc X] $yNC w 5 l 0.15 nf 112 guard 1

    # Lay out the common-centroid pair of rows
    # Each entry is the instance name of rows A and B, nf, and the
    # net of each column, in order.
    set In {VSS s1 VSS s1 VSS s1 VSS s1 VSS s1 VSS s1 VSS s1 VSS}
    set Ld {ls x ls x ls x ls}
    set arow [list \
        [list xinputdummy_1 xinputdummy_3 2 {VSS VSS VSS} {VSS VSS VSS}] \
        [list xinput_1 xinput_5 14 $In $In] \
        [list xload_1 xload_4 6 $Ld $Ld] \
        [list xinput_2 xinput_6 14 $In $In] \
        [list xreplica_1 xreplica_4 1 {r rs} {r rs}] \
        [list xload_2 xload_5 6 $Ld $Ld] \
        [list xreplica_2 xreplica_3 1 {rs r} {rs r}] \
        [list xinput_3 xinput_7 14 $In $In] \
        [list xload_3 xload_6 6 $Ld $Ld] \
        [list xinput_4 xinput_8 14 $In $In] \
        [list xinputdummy_2 xinputdummy_4 2 {VSS VSS VSS} {VSS VSS VSS}] \
    ]
    set total 0.0
    foreach item $arow {
        set total [expr {$total + [dict get [shape n25 [lindex $item 2] 0 0] gx]}]
    }
    set X [expr {$xc - $total / 2.0}]
    set aleft $X
    set adev {}
    foreach item $arow {
        lassign $item nameA nameB nf netsA netsB
        set sA [shape n25 $nf $X $yA]
        set sB [shape n25 $nf $X $yB]
        dict set sA name $nameA
        dict set sA nets $netsA
        dict set sB name $nameB
        dict set sB nets $netsB
        lappend adev [list $sA $sB]
        set X [expr {$X + [dict get $sA gx]}]
    }
    set aright $X

    # Place both rows, with row B's top ring on row A's bottom ring
    puts "molrodamp_input: input array rows"
    set n [llength $adev]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $adev $i] sA sB
        set grc [expr {$i == $n - 1 ? 1 : 0}]
        set nf [dict get $sA nf]
        place [dict get $sA name] $nf01 [dict get $sA X] $yA \
            w 5 l 0.25 nf $nf guard 1 glc 1 grc $grc gtc 1 gbc 1
        place [dict get $sB name] $nf01 [dict get $sB X] $yB \
            w 5 l 0.25 nf $nf guard 1 glc 1 grc $grc gtc 0 gbc 1
    }

    # Place the eleven degeneration units in one ring
    puts "molrodamp_input: degeneration row"
    set rgx [expr {10 * 6.21 + 5.73 + 2 * 0.48 + 0.17}]
    place xdegeneration sky130_fd_pr__res_high_po_5p73 [expr {$xc - $rgx / 2.0}] $yRes \
        l $degl nx 11 guard 1
    set ryc [expr {$yRes + 4.095}]
    set rx {}
    for {set k 0} {$k < 11} {incr k} {lappend rx [expr {$xc + ($k - 5) * 6.21}]}

    # Give each net's stripe end in the channels
    # Up-going nets end on their track or band above row A, down-going ones
    # below row B.
    set top [dict create s1 38.7 x 36.9 r 34.6]
    set bot [dict create VSS 10.6 ls 16.5 rs 13.52]
    set tvia [dict create x {35.1 36.7} r {34.22 34.48}]
    set bvia [dict create ls {16.8 19.2} rs {13.8 15.3}]

    # Wire the pair of rows with one m2 stripe over each column
    puts "molrodamp_input: array stripes and gates"
    foreach pair $adev {
        lassign $pair sA sB
        set colsA [dict get $sA cols]
        set ycA [dict get $sA yc]
        set ycB [dict get $sB yc]
        set isdummyA [string match xinputdummy* [dict get $sA name]]
        set isdummyB [string match xinputdummy* [dict get $sB name]]
        foreach xk $colsA netA [dict get $sA nets] netB [dict get $sB nets] {
            if {$isdummyA} {continue}
            set same [expr {!$isdummyB && $netA eq $netB}]
            if {[dict exists $top $netA]} {
                set y1 [expr {$same ? $ycB - 2.45 : $ycA - 2.45}]
                set y2 [dict get $top $netA]
            } else {
                set y1 [dict get $bot $netA]
                set y2 [expr {$ycA + 2.45}]
            }
            rect metal2 [expr {$xk - 0.13}] $y1 [expr {$xk + 0.13}] $y2
            colvia $xk [expr {$ycA - 2.3}] [expr {$ycA + 2.3}]
            if {$same} {colvia $xk [expr {$ycB - 2.3}] [expr {$ycB + 2.3}]}
            if {[dict exists $tvia $netA]} {
                lassign [dict get $tvia $netA] v1 v2
                colvia $xk $v1 $v2
            }
            if {[dict exists $bvia $netA]} {
                lassign [dict get $bvia $netA] v1 v2
                colvia $xk $v1 $v2
            }
        }
        # Tie the dummies and give each one a VSS stripe down to the strap
        if {$isdummyA} {
            dummy $sA
            dummy $sB
            if {[dict get $sA nf] == 2} {
                set xk [lindex $colsA 1]
                rect metal2 [expr {$xk - 0.13}] [dict get $bot VSS] [expr {$xk + 0.13}] [expr {$ycA + 2.45}]
                colvia $xk [expr {$ycA - 2.3}] [expr {$ycA + 2.3}]
                colvia $xk [expr {$ycB - 2.3}] [expr {$ycB + 2.3}]
            }
            continue
        }
        if {$isdummyB} {dummy $sB}
        foreach s [list $sA $sB] {
            if {[string match xinputdummy* [dict get $s name]]} {continue}
            strips $s
            set nets [dict get $s nets]
            switch -glob [dict get $s name] {
                xinput* {
                    # Tie the ring to the VSS column and run stubs to IN
                    ringtie $s left
                    set yc [dict get $s yc]
                    set cols [dict get $s cols]
                    foreach k {3 11} {
                        set xs [expr {[lindex $cols $k] + 0.27}]
                        rect metal1 [expr {$xs - 0.15}] [expr {$yc + 2.7}] [expr {$xs + 0.15}] [expr {$yc + 3.4}]
                        set xs [expr {[lindex $cols [expr {$k - 1}]] + 0.27}]
                        rect metal1 [expr {$xs - 0.15}] [expr {$yc - 3.4}] [expr {$xs + 0.15}] [expr {$yc - 2.7}]
                    }
                }
                xload* {diode $s {1 3 5}}
                xreplica* {diode $s [lsearch -all $nets r]}
            }
        }
    }

    # Draw the IN tracks over the rings and join them at the left
    set xin1 [expr {$aleft - 0.715}]
    foreach yt [list $yB $yA [expr {$yA + 6.57}]] {
        rect metal1 $xin1 [expr {$yt - 0.15}] [expr {$aright + 0.1}] [expr {$yt + 0.15}]
    }
    rect metal1 $xin1 [expr {$yB - 0.15}] [expr {$xin1 + 0.3}] [expr {$yA + 6.57 + 0.15}]

    # Run IN to its strap at the bottom right
    set xinr [expr {$W - 3.2}]
    rect metal1 $aright [expr {$yB - 0.15}] [expr {$xinr + 1.2}] [expr {$yB + 0.15}]
    rect metal1 $xinr [expr {$yB - 0.6}] [expr {$xinr + 1.2}] [expr {$yB + 0.6}]
    via [expr {$xinr + 0.2}] [expr {$yB - 0.4}] [expr {$xinr + 1.0}] [expr {$yB + 0.4}]
    rect metal2 $xinr 0.0 [expr {$xinr + 1.2}] [expr {$yB + 0.6}]

    # Collect x and r above row A
    set xl [lindex [dict get [lindex [lindex $adev 2] 0] cols] 1]
    set rl [lindex [dict get [lindex [lindex $adev 4] 0] cols] 0]
    set xtr [expr {$aright + 1.0}]
    set rtr [expr {$aright + 3.8}]
    rect metal1 [expr {$xl - 0.3}] 34.9 [expr {$xtr + 2.0}] 36.9
    rect metal1 [expr {$rl - 0.3}] 34.1 [expr {$rtr + 0.6}] 34.6

    # Run the x trunk up to the x plane
    rect metal2 $xtr 34.9 [expr {$xtr + 2.0}] 41.5
    via [expr {$xtr + 0.2}] 35.1 [expr {$xtr + 1.8}] 36.7

    # Collect the degeneration units' top ends on the ls bar
    set rleft [expr {$xc - $rgx / 2.0}]
    rect metal1 [expr {$rleft + 0.3}] 16.5 [expr {$rleft + $rgx - 0.3}] 19.5
    for {set k 0} {$k < 11} {incr k} {
        if {$k == 5} {continue}
        set xk [lindex $rx $k]
        rect metal1 [expr {$xk - 1.0}] 15.0 [expr {$xk + 1.0}] 16.6
    }

    # Join the units' bottom ends to the VSS strap
    set vssr [expr {$xinr - 0.5}]
    rect metal2 0.0 0.0 $vssr 6.5
    rect metal2 [expr {$rleft - 0.3}] 6.4 [expr {$rleft + $rgx + 0.3}] [expr {$ryc - 1.295}]
    # Raise the strap to the plane's height left of the units, because up to 9.5 mA
    # passes there when the ground lands on the strap's left end.
    rect metal2 0.0 6.4 [expr {$rleft - 0.3}] [expr {$ryc - 1.295}]
    foreach xk $rx {
        via [expr {$xk - 2.6}] [expr {$ryc - 3.245}] [expr {$xk + 2.6}] [expr {$ryc - 1.645}]
    }

    # Wire the nfet cascode: s1 band below, x band above
    puts "molrodamp_input: cascode wiring"
    set cols [dict get $nc cols]
    set yc [dict get $nc yc]
    rect metal2 [expr {[lindex $cols 0] - 0.2}] [expr {$yc - 2.5}] [expr {[lindex $cols end] + 0.2}] [expr {$yc - 0.2}]
    for {set k 0} {$k <= 112} {incr k} {
        set xk [lindex $cols $k]
        if {$k % 2 == 0} {
            colvia $xk [expr {$yc - 2.3}] [expr {$yc - 0.4}]
        } else {
            colvia $xk [expr {$yc + 0.4}] [expr {$yc + 2.3}]
        }
    }
    # Join its gates at the left and run VBNC to the left edge
    strips $nc
    set xv [expr {[dict get $nc X] - 1.0}]
    lassign [dict get $nc pad] p1 p2
    rect metal1 $xv [expr {$yc + $p1}] [lindex $cols 0] [expr {$yc + $p2}]
    rect metal1 $xv [expr {$yc - $p2}] [lindex $cols 0] [expr {$yc - $p1}]
    rect metal1 $xv [expr {$yc - $p2}] [expr {$xv + 0.3}] [expr {$yc + $p2}]
    set yvbnc $yc
    rect metal1 1.6 [expr {$yvbnc - 0.25}] [expr {$xv + 0.3}] [expr {$yvbnc + 0.25}]

    # Wire the pfet cascode row
    set ycc [dict get [lindex $cdev 0] yc]
    set xplane_l [expr {[dict get [lindex $cdev 0] X] + 0.5}]
    set xplane_r [expr {$xtr + 2.0}]
    # Paint the x plane between the cascode rows, with holes for r
    rect metal2 $xplane_l [expr {$yc + 0.2}] $xplane_r [expr {$ycc - 0.2}]
    foreach s $cdev {
        set cols [dict get $s cols]
        for {set k 0} {$k < [llength $cols]} {incr k} {
            set xk [lindex $cols $k]
            if {$k % 2 == 0} {
                colvia $xk [expr {$ycc + 0.4}] [expr {$ycc + 2.3}]
            } else {
                colvia $xk [expr {$ycc - 2.3}] [expr {$ycc - 0.4}]
            }
        }
    }
    # Run the p1 band, which reaches out under the outer source units
    set c0 [lindex [dict get [lindex $sdev 0] cols] 1]
    set c1 [lindex [dict get [lindex $sdev end] cols] end-1]
    rect metal2 [expr {$c0 - 0.3}] [expr {$ycc + 0.2}] [expr {$c1 + 0.3}] [expr {$ycc + 2.5}]
    set rtrack_l 0.0
    foreach i {1 3 5} {
        set s [lindex $cdev $i]
        set xr [expr {[dict get $s X] + [dict get $s gx] / 2.0}]
        # Cut a p2 island out of the p1 band
        unpaint metal2 [expr {$xr - 0.88}] [expr {$ycc + 0.2}] [expr {$xr + 0.28}] [expr {$ycc + 2.5}]
        rect metal2 [expr {$xr - 0.6}] [expr {$ycc + 0.2}] [expr {$xr + 0.0}] [expr {$ycc + 2.5}]
        # Cut an r island out of the x plane
        unpaint metal2 [expr {$xr - 0.33}] [expr {$yPC - 1.08}] [expr {$xr + 0.88}] [expr {$ycc - 0.2}]
        rect metal2 [expr {$xr - 0.05}] [expr {$yPC - 0.8}] [expr {$xr + 0.6}] [expr {$ycc - 0.2}]
        via [expr {$xr + 0.15}] [expr {$yPC - 0.68}] [expr {$xr + 0.41}] [expr {$yPC - 0.42}]
        if {$i == 1} {set rtrack_l [expr {$xr - 0.1}]}
    }
    # Collect r under the x plane and bring it down the right side
    rect metal1 $rtrack_l [expr {$yPC - 0.8}] [expr {$rtr + 0.6}] [expr {$yPC - 0.3}]
    rect metal1 $rtr 28.0 [expr {$rtr + 0.6}] [expr {$yPC - 0.3}]
    rect metal1 $rtr 28.0 [expr {$rtr + 1.4}] 29.2
    via [expr {$rtr + 0.4}] 28.2 [expr {$rtr + 1.2}] 29.0
    rect metal2 $rtr 28.0 $W 29.2
    # Run the x strap to the right edge
    rect metal2 $xtr 44.0 $W 49.5

    # Join the cascode gates at the left and run VBPC to the left edge
    set s0 [lindex $cdev 0]
    set colsN [dict get [lindex $cdev end] cols]
    lassign [dict get $s0 pad] p1 p2
    set xv [expr {[dict get $s0 X] - 0.9}]
    rect metal1 $xv [expr {$ycc + $p1}] [expr {[lindex $colsN end] + 0.115}] [expr {$ycc + $p2}]
    rect metal1 $xv [expr {$ycc - $p2}] [expr {[lindex $colsN end] + 0.115}] [expr {$ycc - $p1}]
    rect metal1 $xv [expr {$ycc - $p2}] [expr {$xv + 0.3}] [expr {$ycc + $p2}]
    set yvbpc [expr {$ycc - 0.05}]
    rect metal1 1.6 [expr {$yvbpc - 0.25}] [expr {$xv + 0.3}] [expr {$yvbpc + 0.25}]

    # Wire the source row: VDD stripes up, p1 and p2 stripes down
    puts "molrodamp_input: source row wiring"
    set ycs [dict get [lindex $sdev 0] yc]
    foreach s $sdev {
        set cols [dict get $s cols]
        set isrep [string match xreplica* [dict get $s name]]
        for {set k 0} {$k < [llength $cols]} {incr k} {
            set xk [lindex $cols $k]
            set vdd [expr {$isrep ? $k == 1 : $k % 2 == 0}]
            if {$vdd} {
                rect metal2 [expr {$xk - 0.13}] [expr {$ycs - 2.45}] [expr {$xk + 0.13}] 64.2
            } else {
                rect metal2 [expr {$xk - 0.13}] [expr {$ycc + 0.3}] [expr {$xk + 0.13}] [expr {$ycs + 2.45}]
            }
            colvia $xk [expr {$ycs - 2.3}] [expr {$ycs + 2.3}]
        }
    }
    ringtie [lindex $sdev 0] left
    ringtie [lindex $sdev end] right

    # Join the three p2 nodes on m1 above the source row
    set xs {}
    foreach i {1 3 5} {
        set xk [lindex [dict get [lindex $sdev $i] cols] 0]
        lappend xs $xk
        rect metal1 [expr {$xk - 0.115}] [expr {$ycs + 2.4}] [expr {$xk + 0.115}] 63.7
    }
    rect metal1 [expr {[lindex $xs 0] - 0.115}] 63.2 [expr {[lindex $xs end] + 0.115}] 63.7

    # Bridge p1 past each replica column on m1 between the two rows
    # The replica's p2 path cuts the p1 band, and up to 0.9 mA crosses each
    # cut, so each bridge takes eight p1 stripes on each side.
    foreach i {1 3 5} {
        set sl [lindex $sdev [expr {$i - 1}]]
        set sr [lindex $sdev [expr {$i + 1}]]
        set left {}
        set cols [dict get $sl cols]
        for {set k [expr {[llength $cols] - 1}]} {$k >= 0 && [llength $left] < 8} {incr k -1} {
            if {$k % 2 == 1} {lappend left [lindex $cols $k]}
        }
        set right {}
        set cols [dict get $sr cols]
        for {set k 0} {$k < [llength $cols] && [llength $right] < 8} {incr k} {
            if {$k % 2 == 1} {lappend right [lindex $cols $k]}
        }
        rect metal1 [expr {[lindex $left end] - 0.3}] 56.42 [expr {[lindex $right end] + 0.3}] 57.37
        foreach xk [concat $left $right] {
            via [expr {$xk - 0.13}] 56.47 [expr {$xk + 0.13}] 57.32
        }
    }
    # Bridge each cut again on m3 over the band
    # The outer cuts carry 1.15 mA, more than the 0.95 um m1 bridge is wide, so an m3 bar
    # as tall as the band crosses each cut, tied down by via2 columns that sit between the
    # cascode's via1 columns.
    foreach i {1 3 5} {
        set s [lindex $cdev $i]
        set xr [expr {[dict get $s X] + [dict get $s gx] / 2.0}]
        set xcols {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            set cols [dict get [lindex $cdev $j] cols]
            for {set k 1} {$k < [llength $cols]} {incr k 2} {
                set xk [lindex $cols $k]
                if {abs($xk - $xr) < 4.0 && ($xk < $xr - 1.2 || $xk > $xr + 0.6)} {lappend xcols $xk}
            }
        }
        set xcols [lsort -real $xcols]
        rect metal3 [expr {[lindex $xcols 0] - 0.3}] [expr {$ycc + 0.2}] [expr {[lindex $xcols end] + 0.3}] [expr {$ycc + 2.5}]
        foreach xk $xcols {
            lappend vias2 [list [expr {$xk - 0.16}] [expr {$ycc + 0.4}] [expr {$xk + 0.16}] [expr {$ycc + 2.3}]]
        }
    }
    # Run VBP along the bottom gate strip to the left edge
    set s0 [lindex $sdev 0]
    lassign [dict get $s0 pad] p1 p2
    rect metal1 1.6 [expr {$ycs - $p2}] [expr {[lindex [dict get [lindex $sdev end] cols] end] + 0.115}] [expr {$ycs - $p1}]
    set yvbp [expr {$ycs - ($p1 + $p2) / 2.0}]

    # Draw the gate straps at the left edge
    set straps [dict create]
    foreach {net yv} [list VBNC $yvbnc VBPC $yvbpc VBP $yvbp] {
        rect metal1 1.6 [expr {$yv - 0.5}] 2.9 [expr {$yv + 0.5}]
        via 1.9 [expr {$yv - 0.3}] 2.6 [expr {$yv + 0.3}]
        rect metal2 0.0 [expr {$yv - 0.5}] 2.9 [expr {$yv + 0.5}]
        dict set straps $net [list [list m2 0.0 [expr {$yv - 0.5}] 2.9 [expr {$yv + 0.5}]]]
    }

    # Draw the VDD strap along the top
    # Start it 0.33 um above the p1 stripes, because its right end carries the whole 6.8 mA of the row.
    set vddlow 63.25
    rect metal2 0.0 $vddlow $W $H

    # Paint the vias now that no m1 or m2 will be erased
    puts "molrodamp_input: [llength $vias] vias"
    foreach v $vias {rect via1 {*}$v}
    foreach v $vias2 {rect via2 {*}$v}

    # Return every terminal strap in cell coordinates
    dict set straps VDD [list [list m2 0.0 $vddlow $W $H]]
    dict set straps VSS [list [list m2 0.0 0.0 $vssr 6.5] [list m2 0.0 0.0 [expr {$rleft - 0.3}] [expr {$ryc - 1.295}]]]
    dict set straps IN [list [list m2 $xinr 0.0 [expr {$xinr + 1.2}] 6.5]]
    dict set straps x [list [list m2 [expr {$W - 5.0}] 44.0 $W 49.5]]
    dict set straps r [list [list m2 [expr {$W - 5.0}] 28.0 $W 29.2]]
    set out [dict create]
    dict for {net rects} $straps {
        set l {}
        foreach r $rects {lappend l [tocell $r]}
        dict set out $net $l
    }
    puts "molrodamp_input: done, box ($x, $y) to ([g [expr {$x + $W}]], [g [expr {$y + $H}]])"
    return $out
}

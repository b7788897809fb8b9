# Second-stage group layout

# Draw the group into the edit cell with its lower-left corner at (x, y) um, and return a dict
# from each external net to its terminal straps {layer llx lly urx ury}.
# Flip the units so that the stripes facing each other across a column boundary carry one net,
# because a vertical m2 corridor over each boundary then carries that net (da, t, AOUT, t, da
# in the pair and VDD, t, VDD, t, VDD in the tail, from the left).
proc molrodamp_second_draw {x y} {
    # Set the generator's geometry for l = 0.5 um, read from its drawing.
    # Check it against each placed cell's size, so that a change in the kit fails.
    set pitch 0.79            ;# finger pitch, l + 0.29
    set edge 0.835            ;# outer stripe centre to well edge
    set ringinset 0.265       ;# ring centre inside the well edge
    set wellmargin 1.095      ;# diffusion edge to well edge, gate contacts on that side
    set gatenear 0.205        ;# diffusion edge to pfet gate contact metal
    set gatefar 0.435
    set nfetgate 0.16         ;# diffusion edge to nfet gate contact metal
    set nfetdiff 0.74         ;# nfet cell bottom to diffusion, no bottom gate contact
    set nfetring 0.475        ;# nfet diffusion bottom to bottom ring centre
    set nfettop 1.05          ;# nfet diffusion top to cell top, gate contacts on that side

    # Set the unit sizes
    set unitfingers 45
    set columnwidth [expr {$unitfingers * $pitch + 2 * $edge}]
    set mirrorfingers 4
    set mirrorpitch 0.59      ;# l = 0.3 um
    set mirrorfinger 3.5
    set mirrorwidth [expr {$mirrorfingers * $mirrorpitch + 2 * $edge}]
    set mirrorheight [expr {$nfetdiff + $mirrorfinger + $nfettop}]

    # Set the floorplan
    set columnsleft 8.0
    set columnsright [expr {$columnsleft + 4 * $columnwidth}]
    set width [expr {$columnsright + 6.0}]
    # Keep the m1 over the mirror's gates under 3 um tall, so that it is not wide metal
    set mirrory [expr {9.5 - $mirrorfinger}]
    set vsstop [expr {$mirrory + 0.5}]
    set daline {11.6 13.1}
    set aoutline {13.5 15.5}
    set vrefline {16.0 16.8}
    set pairlowery 17.5
    set pairheight [expr {5.0 + 2 * $wellmargin}]
    set pairuppery [expr {$pairlowery + $pairheight}]
    set wellgap 3.0
    set taillowery [expr {$pairuppery + $pairheight + $wellgap}]
    set tailheight [expr {10.0 + 2 * $wellmargin}]
    set tailuppery [expr {$taillowery + $tailheight}]
    set vddbottom [expr {$tailuppery + $tailheight + 0.5}]
    set height [expr {$vddbottom + 5.0}]
    set middle [expr {($columnsleft + $columnsright) / 2.0}]

    # Paint one rectangle, in group coordinates snapped to the 5 nm grid
    set paint {{layer llx lly urx ury} {
        upvar 1 x offsetx y offsety
        set corners {}
        foreach value [list [expr {$llx + $offsetx}] [expr {$lly + $offsety}] \
                       [expr {$urx + $offsetx}] [expr {$ury + $offsety}]] {
            lappend corners [format %.3fum [expr {round($value * 200.0) / 200.0}]]
        }
        box {*}$corners
        paint $layer
    }}

    # Place one generated device with its cell's lower-left corner at (llx, lly)
    set place {{device name parameters llx lly flip wantwidth wantheight} {
        upvar 1 x offsetx y offsety
        box 0um 0um 0um 0um
        magic::gencell sky130::$device $name {*}$parameters
        select cell $name
        if {$flip} {sideways}
        select cell $name
        set extent [box values]
        set gotwidth [magic::i2u [expr {[lindex $extent 2] - [lindex $extent 0]}]]
        set gotheight [magic::i2u [expr {[lindex $extent 3] - [lindex $extent 1]}]]
        if {abs($gotwidth - $wantwidth) > 0.004 || abs($gotheight - $wantheight) > 0.004} {
            error "$name is $gotwidth x $gotheight um, the layout expects $wantwidth x $wantheight um"
        }
        set placex [format %.3f [expr {round(($llx + $offsetx) * 200.0) / 200.0}]]
        set placey [format %.3f [expr {round(($lly + $offsety) * 200.0) / 200.0}]]
        move to ${placex}um ${placey}um
        select clear
    }}

    # Join one stripe to a bar through a widened m1 and a via1
    set stripevia {{stripex low high} {
        upvar 1 paint paint x x y y
        apply $paint m1 [expr {$stripex - 0.15}] [expr {$low - 0.05}] [expr {$stripex + 0.15}] [expr {$high + 0.05}]
        apply $paint via1 [expr {$stripex - 0.13}] $low [expr {$stripex + 0.13}] $high
    }}

    # Tie a vertical ring side to the m2 above it
    set ringvia {{ringx low high} {
        upvar 1 paint paint x x y y
        apply $paint mcon [expr {$ringx - 0.085}] $low [expr {$ringx + 0.085}] $high
        apply $paint m1 [expr {$ringx - 0.15}] [expr {$low - 0.06}] [expr {$ringx + 0.15}] [expr {$high + 0.06}]
        apply $paint via1 [expr {$ringx - 0.13}] $low [expr {$ringx + 0.13}] $high
    }}

    # Draw the source and drain bars of one 45-finger unit.
    # Stripes whose index has the parity drainparity are drains.
    set unitbars {{llx diffbottom fingerwidth drainparity} {
        upvar 1 paint paint stripevia stripevia x x y y pitch pitch edge edge unitfingers unitfingers
        set firststripe [expr {$llx + $edge}]
        set half [expr {$fingerwidth / 2.0}]
        set drainlow [expr {$diffbottom + 0.1}]
        # Part the bars by 0.3 um, because m2 over 3 um wide needs 0.28 um of space
        set drainhigh [expr {$diffbottom + $half - 0.15}]
        set sourcelow [expr {$diffbottom + $half + 0.15}]
        set sourcehigh [expr {$diffbottom + $fingerwidth - 0.1}]
        foreach role {drain source} low [list $drainlow $sourcelow] high [list $drainhigh $sourcehigh] {
            set first {}
            set last {}
            for {set stripe 0} {$stripe <= $unitfingers} {incr stripe} {
                set isdrain [expr {($stripe % 2) == $drainparity}]
                if {($role eq "drain") != $isdrain} {continue}
                set stripex [expr {$firststripe + $stripe * $pitch}]
                apply $stripevia $stripex [expr {$low + 0.1}] [expr {$high - 0.1}]
                if {$first eq ""} {set first $stripex}
                set last $stripex
            }
            apply $paint m2 [expr {$first - 0.13}] $low [expr {$last + 0.13}] $high
        }
    }}

    puts "molrodamp_second: placing the tail"
    # Place the tail, drains toward columns 1|2 and 3|4
    set tailparameters {w 10 l 0.5 nf 45 guard 1 topc 1 botc 1}
    set tailnames {{xtaila_1 xtailb_1 xtailc_1 xtaild_1} {xtaila_2 xtailb_2 xtailc_2 xtaild_2}}
    foreach row {0 1} rowbottom [list $tailuppery $taillowery] {
        for {set column 0} {$column < 4} {incr column} {
            set flip [expr {($column % 2) == 0}]
            apply $place sky130_fd_pr__pfet_01v8 [lindex $tailnames $row $column] $tailparameters \
                [expr {$columnsleft + $column * $columnwidth}] $rowbottom $flip $columnwidth $tailheight
            # Take drains on odd stripes in flipped units
            apply $unitbars [expr {$columnsleft + $column * $columnwidth}] [expr {$rowbottom + $wellmargin}] 10.0 \
                [expr {$flip ? 1 : 0}]
        }
    }

    puts "molrodamp_second: placing the pair"
    # Place the pair, A B B A in both rows, drains toward the edges and columns 2|3
    set pairparameters {w 5 l 0.5 nf 45 guard 1 topc 1 botc 1}
    set pairnames {{xpairx_1 xpairref_1 xpairref_2 xpairx_2} {xpairx_3 xpairref_3 xpairref_4 xpairx_4}}
    foreach row {0 1} rowbottom [list $pairuppery $pairlowery] {
        for {set column 0} {$column < 4} {incr column} {
            set flip [expr {($column % 2) == 1}]
            apply $place sky130_fd_pr__pfet_01v8_lvt [lindex $pairnames $row $column] $pairparameters \
                [expr {$columnsleft + $column * $columnwidth}] $rowbottom $flip $columnwidth $pairheight
            apply $unitbars [expr {$columnsleft + $column * $columnwidth}] [expr {$rowbottom + $wellmargin}] 5.0 \
                [expr {$flip ? 1 : 0}]
        }
    }

    puts "molrodamp_second: placing the mirror"
    # Place the mirror, ABBA twice on each side of the AOUT strap
    set mirrorparameters [list w $mirrorfinger l 0.3 nf 4 guard 1 topc 1 botc 0]
    set mirrornames {}
    foreach {first second} {1 2 3 4 5 6 7 8} {
        lappend mirrornames xmirrordiode_$first xmirrorout_$first xmirrorout_$second xmirrordiode_$second
    }
    set mirrorx {}
    for {set index 0} {$index < 16} {incr index} {
        if {$index < 8} {
            lappend mirrorx [expr {$middle - 2.5 - (8 - $index) * $mirrorwidth}]
        } else {
            lappend mirrorx [expr {$middle + 2.5 + ($index - 8) * $mirrorwidth}]
        }
    }
    foreach name $mirrornames llx $mirrorx {
        apply $place sky130_fd_pr__nfet_01v8 $name $mirrorparameters $llx $mirrory 0 $mirrorwidth $mirrorheight
    }

    puts "molrodamp_second: wiring the tail"
    # Set the tail's diffusion rows
    set tailupperdiff [expr {$tailuppery + $wellmargin}]
    set taillowerdiff [expr {$taillowery + $wellmargin}]
    # Draw the VDD corridors at the left edge, columns 2|3 and the right edge
    foreach boundary [list $columnsleft [expr {$columnsleft + 2 * $columnwidth}] $columnsright] {
        set low [expr {$boundary == $columnsleft ? $boundary - 1.165 : $boundary - 0.965}]
        set high [expr {$boundary == $columnsright ? $boundary + 1.165 : $boundary + 0.965}]
        apply $paint m2 $low [expr {$taillowerdiff + 0.1}] $high [expr {$vddbottom + 1.0}]
        # Tie the tail's ring sides under this corridor to VDD
        foreach ringx [list [expr {$boundary - $ringinset}] [expr {$boundary + $ringinset}]] {
            if {$ringx < $columnsleft || $ringx > $columnsright} {continue}
            foreach diffbottom [list $tailupperdiff $taillowerdiff] {
                apply $ringvia $ringx [expr {$diffbottom + 0.3}] [expr {$diffbottom + 9.7}]
            }
        }
    }
    # Draw the t corridors from the tail's drains down to the pair's sources
    set pairupperdiff [expr {$pairuppery + $wellmargin}]
    set pairlowerdiff [expr {$pairlowery + $wellmargin}]
    foreach boundary [list [expr {$columnsleft + $columnwidth}] [expr {$columnsleft + 3 * $columnwidth}]] {
        apply $paint m2 [expr {$boundary - 0.965}] [expr {$pairlowerdiff + 0.1}] \
            [expr {$boundary + 0.965}] [expr {$tailupperdiff + 4.9}]
        # Tie the pair's ring sides under this corridor to t
        foreach ringx [list [expr {$boundary - $ringinset}] [expr {$boundary + $ringinset}]] {
            foreach diffbottom [list $pairupperdiff $pairlowerdiff] {
                apply $ringvia $ringx [expr {$diffbottom + 0.3}] [expr {$diffbottom + 4.7}]
            }
        }
    }
    # Join the two t corridors in the well gap
    set gapmiddle [expr {$pairuppery + $pairheight + $wellgap / 2.0}]
    apply $paint m2 [expr {$columnsleft + $columnwidth - 0.965}] [expr {$gapmiddle - 0.5}] \
        [expr {$columnsleft + 3 * $columnwidth + 0.965}] [expr {$gapmiddle + 0.5}]
    # Join every tail gate in one m1 band between the rows
    set vbtlow [expr {$taillowerdiff + 10.0 + $gatenear}]
    set vbthigh [expr {$tailupperdiff - $gatenear}]
    apply $paint m1 [expr {$columnsleft + 1.0}] $vbtlow [expr {$columnsright + 3.4}] $vbthigh
    apply $paint via1 [expr {$columnsright + 2.3}] [expr {$vbtlow + 0.2}] [expr {$columnsright + 3.3}] [expr {$vbthigh - 0.2}]
    set vbtmiddle [expr {($vbtlow + $vbthigh) / 2.0}]
    set vbtstrap [list m2 [expr {$columnsright + 2.2}] [expr {$vbtmiddle - 0.75}] $width [expr {$vbtmiddle + 0.75}]]
    apply $paint {*}$vbtstrap
    # Draw the VDD strap
    set vddstrap [list m2 0 $vddbottom $width $height]
    apply $paint {*}$vddstrap

    puts "molrodamp_second: wiring the pair"
    # Draw the da corridors at the edges and the AOUT corridor at columns 2|3
    set corridortop [expr {$pairupperdiff + 4.9}]
    apply $paint m2 [expr {$columnsleft - 1.165}] [lindex $daline 0] [expr {$columnsleft + 0.965}] $corridortop
    apply $paint m2 [expr {$columnsright - 0.965}] [lindex $daline 0] [expr {$columnsright + 1.165}] $corridortop
    apply $paint m2 [expr {$middle - 0.965}] [lindex $aoutline 0] [expr {$middle + 0.965}] $corridortop
    # Join the x gates of columns 1 and 4 between the rows
    set bandlow [expr {$pairlowerdiff + 5.0 + $gatenear}]
    set bandhigh [expr {$pairupperdiff - $gatenear}]
    foreach column {0 3} {
        apply $paint m1 [expr {$columnsleft + $column * $columnwidth + 1.0}] $bandlow \
            [expr {$columnsleft + ($column + 1) * $columnwidth - 1.0}] $bandhigh
    }
    set xlinelow [expr {$pairlowerdiff + 5.0 + $gatefar + 0.045 + 0.17}]
    set xlinehigh [expr {$pairupperdiff - $gatefar - 0.045 - 0.17}]
    apply $paint m1 4.0 $xlinelow [expr {$columnsright - 1.0}] $xlinehigh
    apply $paint via1 4.3 [expr {$xlinelow + 0.1}] 5.2 [expr {$xlinehigh - 0.1}]
    set xlinemiddle [expr {($xlinelow + $xlinehigh) / 2.0}]
    set xstrap [list m2 0 [expr {$xlinemiddle - 1.25}] 5.5 [expr {$xlinemiddle + 1.25}]]
    apply $paint {*}$xstrap
    # Join the vref gates of columns 2 and 3 on each gate contact row
    set vrefleft [expr {$columnsleft + $columnwidth + 1.0}]
    set vrefright [expr {$columnsleft + 3 * $columnwidth - 1.0}]
    apply $paint m1 $vrefleft [expr {$pairupperdiff - $gatefar}] $vrefright [expr {$pairupperdiff - $gatenear}]
    apply $paint m1 $vrefleft [expr {$pairlowerdiff + 5.0 + $gatenear}] $vrefright [expr {$pairlowerdiff + 5.0 + $gatefar}]
    apply $paint m1 $vrefleft [lindex $vrefline 0] $vrefright [expr {$pairlowerdiff - $gatenear}]
    # Jump the x line on m2 to tie the upper row's vref gates to the lower row's
    foreach column {1 2} {
        foreach finger {5 22 39} {
            set jumper [expr {$columnsleft + $column * $columnwidth + $edge + 0.395 + $finger * $pitch}]
            foreach gatey [list [expr {$pairupperdiff - ($gatenear + $gatefar) / 2.0}] \
                            [expr {$pairlowerdiff + 5.0 + ($gatenear + $gatefar) / 2.0}]] {
                apply $paint m1 [expr {$jumper - 0.25}] [expr {$gatey - 0.16}] [expr {$jumper + 0.25}] [expr {$gatey + 0.16}]
                apply $paint via1 [expr {$jumper - 0.13}] [expr {$gatey - 0.13}] [expr {$jumper + 0.13}] [expr {$gatey + 0.13}]
            }
            apply $paint m2 [expr {$jumper - 0.2}] [expr {$pairlowerdiff + 5.0 + ($gatenear + $gatefar) / 2.0 - 0.16}] \
                [expr {$jumper + 0.2}] [expr {$pairupperdiff - ($gatenear + $gatefar) / 2.0 + 0.16}]
        }
    }
    # Run the vref line to its strap at the left
    apply $paint m1 2.0 [lindex $vrefline 0] $vrefleft [lindex $vrefline 1]
    apply $paint via1 2.2 [expr {[lindex $vrefline 0] + 0.1}] 3.3 [expr {[lindex $vrefline 1] - 0.1}]
    set vrefstrap [list m2 2.0 0 3.5 [lindex $vrefline 1]]
    apply $paint {*}$vrefstrap

    puts "molrodamp_second: wiring the mirror"
    set mirrordiff [expr {$mirrory + $nfetdiff}]
    set mirrorleft [lindex $mirrorx 0]
    set mirrorright [expr {[lindex $mirrorx end] + $mirrorwidth}]
    # Draw the da line from corridor to corridor
    apply $paint m1 [expr {$columnsleft - 1.165}] [lindex $daline 0] [expr {$columnsright + 1.165}] [lindex $daline 1]
    foreach centre [list [expr {$columnsleft - 0.1}] [expr {$columnsright + 0.1}]] {
        apply $paint via1 [expr {$centre - 0.9}] [expr {[lindex $daline 0] + 0.1}] \
            [expr {$centre + 0.9}] [expr {[lindex $daline 1] - 0.1}]
    }
    # Fill m1 from the mirror's gate contacts up to the da line, which ties every gate to da
    apply $paint m1 [expr {$mirrorleft + 1.0}] [expr {$mirrordiff + $mirrorfinger + $nfetgate}] \
        [expr {$mirrorright - 1.0}] [lindex $daline 1]
    # Draw the AOUT line and the AOUT strap through the mirror's middle
    apply $paint m2 [expr {$mirrorleft + 0.5}] [lindex $aoutline 0] [expr {$mirrorright - 0.5}] [lindex $aoutline 1]
    set aoutstrap [list m2 [expr {$middle - 1.5}] 0 [expr {$middle + 1.5}] [expr {[lindex $aoutline 0] + 0.5}]]
    apply $paint {*}$aoutstrap
    # Draw the VSS straps either side of the AOUT strap, joined under it on m1
    set vssleft [list m2 4.5 0 [expr {$middle - 2.5}] $vsstop]
    set vssright [list m2 [expr {$middle + 2.5}] 0 $width $vsstop]
    apply $paint {*}$vssleft
    apply $paint {*}$vssright
    apply $paint m1 [expr {$middle - 4.0}] 2.0 [expr {$middle + 4.0}] 4.0
    foreach centre [list [expr {$middle - 3.3}] [expr {$middle + 3.3}]] {
        apply $paint via1 [expr {$centre - 0.5}] 2.2 [expr {$centre + 0.5}] 3.8
    }
    # Set the bands where the source bars drop to their m3 lines, so below sd
    set soline [list [expr {$mirrordiff + 0.1}] [expr {$mirrordiff + 0.9}]]
    set sdline [list [expr {$mirrordiff + 1.25}] [expr {$mirrordiff + 2.05}]]
    set sourcetop [expr {$mirrordiff + 2.05}]
    set draintop [expr {$mirrordiff + $mirrorfinger - 0.1}]
    set drainbottom [expr {$sourcetop + 0.3}]
    # Draw each mirror unit's bars, stubs and ring tie
    foreach name $mirrornames llx $mirrorx {
        set centre [expr {$llx + $mirrorwidth / 2.0}]
        set firststripe [expr {$llx + $edge}]
        # Join the sources, the outer stripes 0, 2 and 4, in a bar and drop it on its source line
        foreach stripe {0 2 4} {
            apply $stripevia [expr {$firststripe + $stripe * $mirrorpitch}] [expr {$mirrordiff + 0.2}] [expr {$sourcetop - 0.1}]
        }
        apply $paint m2 [expr {$firststripe - 0.13}] [expr {$mirrordiff + 0.1}] \
            [expr {$firststripe + 4 * $mirrorpitch + 0.13}] $sourcetop
        set line [expr {[string match xmirrordiode* $name] ? $sdline : $soline}]
        apply $paint via2 [expr {$centre - 0.75}] [expr {[lindex $line 0] + 0.16}] \
            [expr {$centre + 0.75}] [expr {[lindex $line 1] - 0.16}]
        # Join the drains, the inner stripes 1 and 3
        foreach stripe {1 3} {
            apply $stripevia [expr {$firststripe + $stripe * $mirrorpitch}] [expr {$drainbottom + 0.1}] [expr {$draintop - 0.1}]
        }
        apply $paint m2 [expr {$firststripe + $mirrorpitch - 0.13}] $drainbottom \
            [expr {$firststripe + 3 * $mirrorpitch + 0.13}] $draintop
        # Run the drain up to da (diode units) or AOUT (output units)
        if {[string match xmirrordiode* $name]} {
            apply $paint m2 [expr {$centre - 0.5}] $drainbottom [expr {$centre + 0.5}] [expr {[lindex $daline 1] - 0.05}]
            apply $paint via1 [expr {$centre - 0.4}] [expr {[lindex $daline 0] + 0.15}] \
                [expr {$centre + 0.4}] [expr {[lindex $daline 1] - 0.15}]
        } else {
            apply $paint m2 [expr {$centre - 0.5}] $drainbottom [expr {$centre + 0.5}] [lindex $aoutline 1]
        }
        # Tie the bottom ring to the VSS strap
        set ringy [expr {$mirrordiff - $nfetring}]
        apply $paint mcon [expr {$centre - 1.2}] [expr {$ringy - 0.085}] [expr {$centre + 1.2}] [expr {$ringy + 0.085}]
        apply $paint m1 [expr {$centre - 1.26}] [expr {$ringy - 0.16}] [expr {$centre + 1.26}] [expr {$ringy + 0.16}]
        apply $paint via1 [expr {$centre - 1.2}] [expr {$ringy - 0.13}] [expr {$centre + 1.2}] [expr {$ringy + 0.13}]
    }

    puts "molrodamp_second: placing the mirror's degeneration"
    # Place the four units left of the mirror, sd so so sd, with their lower heads under the VSS strap
    # Set the generator's geometry about the cell's centre, read from its drawing.
    set resistorlength 0.6
    set resistorwidth 26.02
    set resistorheight [expr {$resistorlength + 5.82}]
    set headinner [expr {$resistorlength / 2.0 - 0.025}]
    set headouter [expr {$resistorlength / 2.0 + 2.02}]
    set ringcentre [expr {$resistorlength / 2.0 + 2.645}]
    set resistorx 30.0
    set resistory [expr {$vsstop - 0.9}]
    apply $place sky130_fd_pr__res_high_po_5p73 xmirrordeg [list l $resistorlength nx 4 guard 1] \
        [expr {$resistorx - $resistorwidth / 2.0}] [expr {$resistory - $resistorheight / 2.0}] 0 \
        $resistorwidth $resistorheight
    set stublow [expr {$vsstop + 0.35}]
    set stubhigh [expr {[lindex $sdline 1] - 0.09}]
    foreach unit {0 1 2 3} net {sd so so sd} {
        set unitx [expr {$resistorx + ($unit - 1.5) * 6.21}]
        # Tie the lower head to VSS
        apply $paint m1 [expr {$unitx - 2.845}] [expr {$resistory - $headouter}] [expr {$unitx + 2.845}] [expr {$resistory - $headinner}]
        apply $paint via1 [expr {$unitx - 2.5}] [expr {$resistory - $headouter + 0.15}] \
            [expr {$unitx + 2.5}] [expr {$resistory - $headinner - 0.15}]
        # Lift the upper head to its source line
        set line [expr {$net eq "sd" ? $sdline : $soline}]
        apply $paint m1 [expr {$unitx - 2.845}] [expr {$resistory + $headinner}] [expr {$unitx + 2.845}] [expr {$resistory + $headouter}]
        apply $paint m2 [expr {$unitx - 1.0}] $stublow [expr {$unitx + 1.0}] $stubhigh
        apply $paint via1 [expr {$unitx - 0.85}] [expr {$stublow + 0.1}] \
            [expr {$unitx + 0.85}] [expr {$resistory + $headouter - 0.15}]
        apply $paint via2 [expr {$unitx - 0.75}] [expr {[lindex $line 0] + 0.16}] \
            [expr {$unitx + 0.75}] [expr {[lindex $line 1] - 0.16}]
    }
    # Tie the lower ring side to the VSS strap
    set ringy [expr {$resistory - $ringcentre}]
    apply $paint mcon [expr {$resistorx - 10.0}] [expr {$ringy - 0.085}] [expr {$resistorx + 10.0}] [expr {$ringy + 0.085}]
    apply $paint m1 [expr {$resistorx - 10.06}] [expr {$ringy - 0.16}] [expr {$resistorx + 10.06}] [expr {$ringy + 0.16}]
    apply $paint via1 [expr {$resistorx - 10.0}] [expr {$ringy - 0.13}] [expr {$resistorx + 10.0}] [expr {$ringy + 0.13}]
    # Draw the source lines from the resistors to the mirror's right end, 1.5 um wide for 1.3 mA
    foreach low [list [expr {$mirrordiff - 0.6}] [expr {$mirrordiff + 1.25}]] {
        apply $paint m3 [expr {$resistorx - 10.5}] $low [expr {$mirrorright - 0.5}] [expr {$low + 1.5}]
    }

    puts [format "molrodamp_second: drawn, %.3f x %.3f um" $width $height]
    # Return the straps in the cell's coordinates
    set result {}
    foreach {net straps} [list VDD [list $vddstrap] VBT [list $vbtstrap] x [list $xstrap] \
                              vref [list $vrefstrap] AOUT [list $aoutstrap] \
                              VSS [list $vssleft $vssright]] {
        set moved {}
        foreach strap $straps {
            lassign $strap layer llx lly urx ury
            set rounded [list $layer]
            foreach value [list [expr {$llx + $x}] [expr {$lly + $y}] [expr {$urx + $x}] [expr {$ury + $y}]] {
                lappend rounded [format %.3f [expr {round($value * 200.0) / 200.0}]]
            }
            lappend moved $rounded
        }
        dict set result $net $moved
    }
    return $result
}

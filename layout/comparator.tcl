crashbackups stop
drc off
snap internal
cellname create comparator
load comparator

# HELPERS
# The right half is drawn in its own coordinates and the left half is its mirror image, so
# every x below passes through the mirror sign. xoff and yoff move a group drawn in its own
# coordinates: the rows under the input pair and the evaluate NOR.
set mirror 1
set xoff 0
set yoff 0

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    global mirror xoff yoff
    set a [grid [expr {$mirror * $x1 + $xoff}]]
    set b [grid [expr {$mirror * $x2 + $xoff}]]
    if {$a > $b} {lassign [list $a $b] b a}
    box values ${a}um [grid [expr {$y1 + $yoff}]]um ${b}um [grid [expr {$y2 + $yoff}]]um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.26}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# A via1 stretches its metal1 along the strip it sits on (v) or along a bar (h).
proc via1 {x y {along v}} {
    if {$along eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc name {net layer x y} {
    global mirror ports xoff yoff
    set x [expr {$mirror * $x + $xoff}]
    set y [expr {$y + $yoff}]
    box values [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
    label $net c $layer
    if {[lsearch $ports $net] >= 0} {
        port make
    }
}

# One generator cell for each size, placed by its origin. The gate contact is drawn on one
# side only (top, or bottom when flipped) so that the diffusion strips leave by the other.
array set cells {}
proc device {inst model w l nf x y flip tie} {
    global mirror cells xoff yoff
    set key "$model $w $l $nf $tie"
    if {![info exists cells($key)]} {
        set p [sky130::${model}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf $nf
        dict set p botc 0
        dict set p via$tie 100
        box values 0 0 0 0
        magic::gencell sky130::$model scratch {*}$p
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    set orient [lindex {0 v h 180} [expr {($mirror < 0 ? 2 : 0) + ($flip ? 1 : 0)}]]
    box values 0 0 0 0
    getcell $cells($key) $orient child 0 0 parent [grid [expr {$mirror * $x + $xoff}]]um [grid [expr {$y + $yoff}]]um
    identify $inst
}

proc mim {inst w x y orient} {
    global mirror
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch {*}$p
    set def [instance list celldef scratch]
    select cell scratch
    delete
    if {$mirror < 0} {set orient [expr {$orient eq "h" ? "0" : "h"}]}
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent [grid [expr {$mirror * $x}]]um [grid $y]um
    identify $inst
}

set ports {inp inn refp refn vclear ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q qb vdd vss}

# FLOORPLAN
# Rows of the StrongARM, from the input pair down to the SR latch
set xa 2.3           ;# input pair and nfet column
set xb 5.8           ;# precharge and pfet column
set xc [expr {$xa - 0.22}]
set vss_in 0.45
set vdd_out 7.4
set vss_out 8.1
set eval_x 9.4        ;# 0.9 um clear of vss_out, so evaluate couples little to it
set vss_far 27.2
set vdd_far 27.9
set ph2_far 28.6
set edge 29.0
set vss_rail -39.2
set vdd_rail -40.0
set drop -3.0        ;# the rows under the input pair, moved down for its 6 um fingers

# One half of the comparator. Side 1 is the reset side (gate_n, Minn), side -1 its mirror.
proc half {side} {
    global mirror xa xb xc vss_in vdd_out vss_out eval_x vss_far vdd_far ph2_far edge
    global vss_rail vdd_rail drop yoff
    set mirror $side
    if {$side > 0} {
        set s n; set t reset; set o set; set out q; set in qb; set sr sr2
    } else {
        set s p; set t set; set o reset; set out qb; set in q; set sr sr1
    }
    set drain ${t}_drain
    set bar ${t}_bar

    # SAMPLING CAPACITORS
    # Top plates face up with the bottom plate contacts toward the axis. The hold capacitor
    # shares the top plate through a met4 bridge.
    # The hold capacitor stands 1.34 um clear of the sampling capacitor's plates (capm.11).
    mim XCs$s 13.99 8.6 9.2 h
    mim XCh$s 6.92 22.1 12.2 0
    rect m4 16.0 11.2 18.3 13.2
    rect m3 26.4 11.2 27.4 13.2
    rect m4 2.6 -0.2 2.95 2.5
    rect m4 2.6 15.9 2.95 17.8
    rect m3 11.8 16.2 12.2 17.2
    via2 12.0 17.2
    foreach y {17.8 -0.2} {
        rect m3 2.565 [expr {$y - 0.19}] 2.985 [expr {$y + 0.41}]
        via3 2.775 $y
        via2 2.775 $y
    }
    name gate_$s m4 2.775 0.5
    name plate_$s m3 12.0 16.7

    # INPUT SWITCHES
    # name model w l x inner_net inner_line outer_net outer_line clock tie_rail
    set ysw 21.5
    set lines [dict create L1 18.4 L2 17.8 L3 17.2]
    set clocks [dict create ph2db 26.0 ph2d 26.6 ph2b 27.2 ph2 27.8 ph1b 28.4 ph1 29.0]
    foreach {inst model w l x inner inner_line outer outer_line clock rail} [list \
        Mclear_$s  nfet_01v8_lvt 1.68 0.15 1.655  gate_$s L2 vclear L1 ph2   24.6 \
        Mclear_${s}p pfet_01v8_lvt 1.68 0.35 4.265 gate_$s L2 vclear L1 ph2b 25.2 \
        Mtap_$s    nfet_01v8_lvt 1.68 0.15 6.875  ref$s L1 plate_$s L3 ph2d  24.6 \
        Mtap_${s}p pfet_01v8_lvt 3.36 0.35 9.485  ref$s L1 plate_$s L3 ph2db 25.2 \
        Msig_$s    nfet_01v8_lvt 0.84 0.15 12.095 in$s L2 plate_$s L3 ph1    24.6 \
        Msig_${s}p pfet_01v8_lvt 0.84 0.35 14.705 in$s L2 plate_$s L3 ph1b  25.2 \
        Mdum_$s    nfet_01v8_lvt 0.5 0.15 17.315 plate_$s L3 plate_$s L3 ph1b 24.6 \
        Mdum_${s}p pfet_01v8_lvt 0.5 0.35 19.925 plate_$s L3 plate_$s L3 ph1 25.2] {
        set pfet [string match pfet* $model]
        device $inst sky130_fd_pr__$model $w $l 1 $x $ysw 0 gl
        set shift [expr {$pfet ? 0.18 : 0.155}]
        set strip [expr {$l / 2.0 + 0.145}]
        set bottom [expr {$ysw - $shift - $w / 2.0}]
        set pad [expr {$ysw + $w / 2.0 + ($pfet ? 0.14 : 0.12)}]
        set ring [expr {$x - $l / 2.0 - 0.98 + 0.265}]
        set line [dict get $lines $inner_line]
        vwire m1 [expr {$x - $strip}] $line $bottom
        via1 [expr {$x - $strip}] $line
        set line [dict get $lines $outer_line]
        vwire m1 [expr {$x + $strip}] $line $bottom
        via1 [expr {$x + $strip}] $line
        set line [dict get $clocks $clock]
        vwire m1 $x $pad $line
        via1 $x $line
        vwire m1 $ring $ysw $rail
        via1 $ring $rail
    }
    hwire m2 1.435 3.945 17.8
    hwire m2 11.875 $edge 17.8
    hwire m2 6.655 $edge 18.4
    hwire m2 7.095 20.245 17.2
    name in$s m2 [expr {$edge - 0.2}] 17.8
    name ref$s m2 [expr {$edge - 0.2}] 18.4

    # INPUT PAIR AND TAIL
    # Each pair device has its drain on the middle strip, so both drains see the same
    # diffusion. The tail is split in two halves beside the pair, where evaluate can reach
    # its gate from the outside.
    set y1 -4.0
    set pitch 0.64       ;# strip to strip at l = 0.35
    device Min$s sky130_fd_pr__nfet_01v8_lvt 6 0.35 2 $xa $y1 0 gl
    device Mtail_$s sky130_fd_pr__nfet_01v8 5 0.15 1 $xb -1.585 1 gr
    hwire m1 [expr {$xa - 0.625}] [expr {$xa + 0.625}] -0.88 0.23
    vwire m1 2.775 -0.88 -0.2
    via1 2.775 -0.2
    via2 2.775 -0.2
    via3 2.775 -0.2
    foreach x [list [expr {$xa - $pitch}] [expr {$xa + $pitch}] [expr {$xb - 0.22}]] {
        via1 $x -3.1
    }
    hwire m2 0 $xb -3.1
    via1 [expr {$xa - $pitch - 0.57}] -2.5
    hwire m2 $vss_in [expr {$xa - $pitch - 0.57}] -2.5
    via2 $vss_in -2.5
    foreach x [list [expr {$xb + 0.22}] [expr {$xb + 0.79}]] {
        via1 $x -1.6
    }
    hwire m2 [expr {$xb + 0.22}] $vss_out -1.6
    via2 $vss_out -1.6
    via1 $xb -4.205 h
    hwire m2 $xb $eval_x -4.205
    via2 $eval_x -4.205

    # LATCH
    # Everything from here down is drawn in the coordinates of the 3 um pair and moved down.
    set yoff $drop
    # The latch nfet sits under the pair drain with its gate facing the latch pfet gate. The
    # two latch nodes cross the axis on metal2 at c1 and c2, each under the other's metal3.
    set y2 -7.2
    set y3 -11.6
    set c_own [expr {$side > 0 ? -9.75 : -9.05}]
    set c_other [expr {$side > 0 ? -9.05 : -9.75}]
    device Mlatchn_$t sky130_fd_pr__nfet_01v8 2 0.15 1 $xc $y2 1 gl
    device Mpre_$drain sky130_fd_pr__pfet_01v8 2 0.15 1 $xb $y2 1 gr
    device Mlatchp_$t sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 $xc $y3 0 gr
    device Mpre_$bar sky130_fd_pr__pfet_01v8 0.42 0.5 1 $xb $y3 0 gr
    vwire m1 $xa -4.155 -6.045
    via1 $xa -7.5
    via1 [expr {$xb - 0.22}] -7.5
    hwire m2 $xa [expr {$xb - 0.22}] -7.5
    name $drain m2 4.0 -7.5
    via1 [expr {$xc - 0.79}] -7.2
    hwire m2 $vss_in [expr {$xc - 0.79}] -7.2
    via2 $vss_in -7.2
    foreach x [list [expr {$xb + 0.22}] [expr {$xb + 0.79}]] {
        via1 $x -6.5
    }
    hwire m2 [expr {$xb + 0.22}] $vdd_out -6.5
    via2 $vdd_out -6.5
    via1 $xb -8.34 h
    hwire m2 $xb $eval_x -8.34
    via2 $eval_x -8.34

    # The bar node: latch drains joined on metal3, then across to the other side's gates
    vwire m1 $xc -8.32 -10.46
    via1 1.86 -6.5
    via2 1.86 -6.5
    via1 1.76 -11.78
    via2 1.76 -11.78
    vwire m3 1.81 -6.5 -14.6 0.4
    via2 1.81 $c_own
    hwire m2 1.81 [expr {-$xc}] $c_own
    via1 $xc $c_other
    name $bar m2 0.0 $c_own
    via1 [expr {$xb - 0.395}] -11.78
    hwire m2 1.76 [expr {$xb - 0.395}] -11.78
    foreach x [list 2.40 2.97] {
        via1 $x -12.45
    }
    hwire m2 2.40 $vdd_out -12.45
    via2 $vdd_out -12.45
    foreach x [list [expr {$xb + 0.395}] [expr {$xb + 0.965}]] {
        via1 $x -11.78
    }
    hwire m2 [expr {$xb + 0.395}] $vdd_out -11.78
    via2 $vdd_out -11.78
    via1 $xb -11.25 h
    hwire m2 $xb $eval_x -11.25
    via2 $eval_x -11.25

    # GATED BUFFER
    set y4 -16.2
    set y5 -20.04
    device Mbufn_$t sky130_fd_pr__nfet_01v8 1 0.15 1 $xc $y4 0 gl
    device Mbufq_$t sky130_fd_pr__pfet_01v8 2 0.15 1 $xb $y4 0 gr
    device Mbufg_$t sky130_fd_pr__nfet_01v8 0.5 0.15 1 $xc $y5 1 gl
    device Mbufp_$t sky130_fd_pr__pfet_01v8 2 0.15 1 $xb $y5 1 gr
    hwire m1 1.61 $xb -14.6 0.23
    vwire m1 $xc -15.58 -14.6
    vwire m1 $xb -15.06 -14.6
    via2 1.81 -14.6
    via1 1.81 -14.6 h
    vwire m1 $xa -16.855 -19.635
    hwire m1 $xa [expr {$xb - 0.22}] -17.15 0.23
    vwire m1 [expr {$xb + 0.22}] -17.38 -18.86
    name $t m1 3.0 -17.15
    name ${t}_mid m1 [expr {$xb + 0.22}] -18.1
    foreach {y tie} {-16.4 1 -19.885 1} {
        via1 1.86 $y
        via1 [expr {$xc - 0.79}] $y
        hwire m2 $vss_in 1.86 $y
        via2 $vss_in $y
    }
    via1 [expr {$xb + 0.79}] -16.2
    hwire m2 [expr {$xb + 0.79}] $vdd_out -16.2
    via2 $vdd_out -16.2
    foreach x [list [expr {$xb - 0.22}] [expr {$xb + 0.79}]] {
        via1 $x -19.86
    }
    hwire m2 [expr {$xb - 0.22}] $vdd_out -19.86
    via2 $vdd_out -19.86
    vwire m1 $xc -20.41 -21.7
    vwire m1 $xb -21.18 -21.7
    via1 $xc -21.7
    via1 $xb -21.7
    hwire m2 $xc $ph2_far -21.7
    via2 $ph2_far -21.7
    via1 4.0 -17.15 h
    via2 4.0 -17.15
    vwire m3 4.0 -17.15 -22.3 0.4

    # SR LATCH
    # q and qb cross the axis below the latch on metal2 at d1 and d2.
    set y6 -24.88
    set y7 -30.72
    set d_own [expr {$side > 0 ? -34.2 : -34.9}]
    set d_other [expr {$side > 0 ? -34.9 : -34.2}]
    device M${sr}n1 sky130_fd_pr__nfet_01v8 2 0.15 1 $xc $y6 0 gl
    device M${sr}p1 sky130_fd_pr__pfet_01v8 4 0.15 1 $xb $y6 0 gr
    device M${sr}n2 sky130_fd_pr__nfet_01v8 0.5 0.15 1 $xc $y7 1 gl
    device M${sr}p2 sky130_fd_pr__pfet_01v8 4 0.15 1 $xb $y7 1 gr
    hwire m1 $xc $xb -22.3 0.23
    vwire m1 $xc -22.3 -23.76
    vwire m1 $xb -22.3 -22.74
    via2 4.0 -22.3
    via1 4.0 -22.3 h
    vwire m1 $xa -26.035 -30.315
    vwire m1 [expr {$xb + 0.22}] -27.06 -28.54
    hwire m1 $xa [expr {$xb - 0.22}] -28.0 0.23
    vwire m1 [expr {$xb - 0.22}] -28.0 -28.54
    name ${out}_mid m1 [expr {$xb + 0.22}] -27.8
    foreach y {-25.035 -30.565} {
        via1 1.86 $y
        via1 [expr {$xc - 0.79}] $y
        hwire m2 $vss_in 1.86 $y
        via2 $vss_in $y
    }
    foreach x [list [expr {$xb - 0.22}] [expr {$xb + 0.79}]] {
        via1 $x -25.06
    }
    hwire m2 [expr {$xb - 0.22}] $vdd_out -25.06
    via2 $vdd_out -25.06
    via1 [expr {$xb + 0.79}] -30.72
    hwire m2 [expr {$xb + 0.79}] $vdd_out -30.72
    via2 $vdd_out -30.72
    vwire m1 $xc -31.09 -34.9
    vwire m1 $xb -32.86 -33.3
    hwire m1 $xc $xb -33.3 0.23
    via1 $xc $d_other
    via1 3.5 -28.0 h
    via2 3.5 -28.0
    vwire m3 3.5 -28.0 $d_own 0.4
    via2 3.5 $d_own
    hwire m2 3.5 [expr {-$xc}] $d_own
    name $out m3 3.5 -31.0

    # SUPPLY AND CLOCK SPINES
    # In the cell's own coordinates again. The evaluate spine ends at the last precharge gate.
    set yoff 0
    vwire m3 $vss_in -2.5 $vss_rail 0.4
    vwire m3 $vdd_out [expr {-6.5 + $drop}] $vdd_rail 0.4
    vwire m3 $vss_out -1.6 $vss_rail 0.4
    vwire m3 $eval_x -4.205 [expr {-11.25 + $drop}] 0.4
    vwire m3 $vss_far 24.6 $vss_rail 0.4
    vwire m3 $vdd_far 25.2 $vdd_rail 0.4
    vwire m3 $ph2_far 27.8 [expr {-21.7 + $drop}] 0.4
    via2 $vss_far 24.6
    via2 $vdd_far 25.2
    via2 $ph2_far 27.8
    foreach {x y} [list $vss_in $vss_rail $vss_out $vss_rail $vss_far $vss_rail \
        $vdd_out $vdd_rail $vdd_far $vdd_rail] {
        via2 $x $y
    }
}

half 1
half -1
set mirror 1

# SHARED LINES
hwire m2 -4.585 4.585 18.4
name vclear m2 0.0 18.4
name tail m2 0.0 -3.1
hwire m2 -27.4 27.4 24.6
hwire m2 -28.1 28.1 25.2
foreach {clock y} {ph2db 26.0 ph2d 26.6 ph2b 27.2 ph2 27.8 ph1b 28.4 ph1 29.0} {
    hwire m2 -$edge $edge $y
    name $clock m2 [expr {0.2 - $edge}] $y
}
hwire m2 -$edge $edge $vss_rail 0.4
hwire m2 -$edge $edge $vdd_rail 0.4
name vss m2 0.0 $vss_rail
name vdd m2 0.0 $vdd_rail

# EVALUATE CLOCK
# The NOR sits beside the right tail, so evaluate runs 14 um from the NOR to the far tail
# on one metal2 line and each spine ends at its side's precharge gates (the NOR below the SR
# latch gave evaluate 26.6 fF of wiring and 0.48 ns more at slow). It is drawn in the
# coordinates that it had there and moved by xoff and yoff, which put its evaluate line on
# the tails' gate line.
set nor_x 12.0
set nor_y 35.295
set xoff $nor_x
set yoff $nor_y
device Mevp1 sky130_fd_pr__pfet_01v8 8 0.15 1 -1.055 -40.3 1 gl
device Mevp2 sky130_fd_pr__pfet_01v8 8 0.15 1 1.055 -40.3 1 gr
device Mevn2 sky130_fd_pr__nfet_01v8 1 0.15 1 -1.055 -47.05 0 gl
device Mevn1 sky130_fd_pr__nfet_01v8 1 0.15 1 1.055 -47.05 0 gr
foreach x {-0.835 0.835} {
    via1 $x -38.9
}
hwire m2 -0.835 0.835 -38.9
name evaluate_mid m2 0.0 -38.9
via1 1.275 -39.5
foreach x {-1.275 -1.845 1.845} {
    via1 $x -37.0
}
hwire m2 -1.845 1.845 -37.0
foreach x {-1.055 1.055} {
    vwire m1 $x -44.44 -46.43
}
name phr m1 -1.055 -45.4
name ph1d m1 1.055 -45.4
foreach x {-0.835 0.835} {
    vwire m1 $x -47.705 -48.9
    via1 $x -48.9
}
hwire m2 -0.835 0.835 -48.9
foreach x {-1.845 -1.275 1.275 1.845} {
    vwire m1 $x -47.05 -49.7
    via1 $x -49.7
}
hwire m2 -1.845 1.845 -49.7

# Its lines to the spines, in the cell's own coordinates
set xoff 0
set yoff 0
set evaluate_y [expr {-39.5 + $nor_y}]
hwire m2 -$eval_x [expr {$nor_x + 1.275}] $evaluate_y
name evaluate m2 -4.0 $evaluate_y
set y [expr {-48.9 + $nor_y}]
hwire m2 $eval_x [expr {$nor_x + 0.835}] $y
via2 $eval_x $y
set y [expr {-37.0 + $nor_y}]
hwire m2 [expr {$nor_x + 1.845}] $vdd_far $y
via2 $vdd_far $y
set y [expr {-49.7 + $nor_y}]
hwire m2 [expr {$nor_x + 1.845}] $vss_far $y
via2 $vss_far $y

gds write $env(OUT)
quit -noprompt

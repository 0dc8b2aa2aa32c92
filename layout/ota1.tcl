# OTA1 folded cascode, drawn from the kit's device generators
crashbackups stop
drc off
load ota1

# GEOMETRY HELPERS
proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc mcon {x y} {
    pad m1 $x $y 0.115 0.145
    pad mcon $x $y 0.085 0.085
}

proc via1 {x y} {
    pad m1 $x $y 0.18 0.13
    pad m2 $x $y 0.13 0.18
    pad via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.14 0.19
    pad m3 $x $y 0.19 0.165
    pad via2 $x $y 0.14 0.14
}

proc track {y x1 x2} {rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]}
proc column {x y1 y2} {rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2}
proc strap {x y1 y2} {rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2}

proc tag {net layer x y {port 0}} {
    pad $layer $x $y 0.1 0.1
    label $net c $layer
    if {$port} {port make}
}

# Tap ring on the centre lines x1..x2, y1..y2; the contact strips stop short of the corners.
proc ring {x1 y1 x2 y2 tap contact} {
    foreach {ax ay bx by cx1 cy1 cx2 cy2} [list \
        $x1 $y1 $x1 $y2 $x1 [expr {$y1 + 0.4}] $x1 [expr {$y2 - 0.4}] \
        $x2 $y1 $x2 $y2 $x2 [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}] \
        $x1 $y1 $x2 $y1 [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] $y1 \
        $x1 $y2 $x2 $y2 [expr {$x1 + 0.4}] $y2 [expr {$x2 - 0.4}] $y2] {
        rect $tap [expr {$ax - 0.25}] [expr {$ay - 0.25}] [expr {$bx + 0.25}] [expr {$by + 0.25}]
        rect $contact [expr {$cx1 - 0.085}] [expr {$cy1 - 0.085}] [expr {$cx2 + 0.085}] [expr {$cy2 + 0.085}]
        rect li [expr {$ax - 0.125}] [expr {$ay - 0.125}] [expr {$bx + 0.125}] [expr {$by + 0.125}]
        rect m1 [expr {$ax - 0.2}] [expr {$ay - 0.2}] [expr {$bx + 0.2}] [expr {$by + 0.2}]
        rect mcon [expr {$cx1 - 0.085}] [expr {$cy1 - 0.085}] [expr {$cx2 + 0.085}] [expr {$cy2 + 0.085}]
    }
}

# DEVICES
# Every device is centred on (x, y) with contacts on both gate ends and no metal on them, so
# that source and drain strips can run out past the gate contacts in metal 1.
# Each call gets a cell of its own through a distinct rlcov, which does nothing without a guard
# ring. Magic's extraction misplaces source and drain areas between repeated instances of one
# generator cell, and the merged netlist then carried pF of junction on topp and outp.
set serial 0
proc mos {name model w l nf x y} {
    set p [sky130::${model}_defaults]
    set rlcov [expr {100 - [incr ::serial]}]
    foreach {key value} [list w $w l $l nf $nf guard 0 topc 1 botc 1 viagate 0 rlcov $rlcov] {
        dict set p $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$p
    select cell $name
    move to [um [expr {$x - [magic::i2u [box width]] / 2.0}]] [um [expr {$y - [magic::i2u [box height]] / 2.0}]]
    select clear
}

proc stripe {x l nf k} {expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}}
proc finger {x l nf f} {expr {$x + ($f + 0.5 - $nf / 2.0) * ($l + 0.29)}}
proc reach {w g} {expr {$w / 2.0 + $g}}

# Source-coupled row: units of two fingers around a drain, a dummy finger at each end, and
# the source strips run to a rail on side (+1 above, -1 below). Gates of the letters in
# outer are tapped on the far contact row, those in inner on the rail side.
proc shared_row {name model w l g units x y side outer inner drains} {
    set nf [expr {2 * [string length $units] + 2}]
    mos $name $model $w $l $nf $x $y
    set far [expr {$y - $side * [reach $w $g]}]
    set near [expr {$y + $side * [reach $w $g]}]
    set rail [expr {$near + $side * 0.6}]
    set sources [list 0 $nf]
    for {set k 1} {$k < $nf} {incr k 2} {lappend sources $k}
    foreach k $sources {
        strap [stripe $x $l $nf $k] [expr {$y + $side * ($w / 2.0 - 0.1)}] [expr {$rail + $side * 0.25}]
    }
    foreach f [list 0 [expr {$nf - 1}]] k [list 0 [expr {$nf - 1}]] {
        mcon [finger $x $l $nf $f] $near
        rect m1 [expr {[stripe $x $l $nf $k] - 0.115}] [expr {$near - 0.145}] \
            [expr {[stripe $x $l $nf [expr {$k + 1}]] + 0.115}] [expr {$near + 0.145}]
    }
    set u 0
    foreach letter [split $units ""] {
        via1 [stripe $x $l $nf [expr {2 * $u + 2}]] [expr {$y + [dict get $drains $letter]}]
        foreach f [list [expr {2 * $u + 1}] [expr {2 * $u + 2}]] {
            if {[string first $letter $outer] >= 0} {
                mcon [finger $x $l $nf $f] $far
                via1 [finger $x $l $nf $f] $far
            }
            if {[string first $letter $inner] >= 0} {
                mcon [finger $x $l $nf $f] $near
                via1 [finger $x $l $nf $f] $near
            }
        }
        incr u
    }
    return [list [stripe $x $l $nf 0] [stripe $x $l $nf $nf]]
}

# Row of separate diffusions, one per group of fingers, with a tied-off one-finger dummy at
# each end. Even strips are sources and odd strips drains, turned round in one-finger groups
# right of the axis so that the row is its own mirror image with the letters exchanged. The
# sources and drains dicts give each letter's track offset. Gates are tapped on both contact rows, so that the tracks either side
# of the centre see the same gate metal.
proc split_row {name model w l g groups y sources drains rail edge} {
    set pitch [expr {$l + 0.29}]
    set groups [concat D 1 $groups D 1]
    set total [expr {-0.6}]
    foreach {letter nf} $groups {set total [expr {$total + $nf * $pitch + 0.29 + 0.6}]}
    set x [expr {-$total / 2.0}]
    set top [expr {$y + [reach $w $g]}]
    set bottom [expr {$y - [reach $w $g]}]
    set index 0
    foreach {letter nf} $groups {
        set width [expr {$nf * $pitch + 0.29}]
        set centre [expr {$x + $width / 2.0}]
        mos $name$index $model $w $l $nf $centre $y
        if {$letter eq "D"} {
            set left [stripe $centre $l 1 0]
            set right [stripe $centre $l 1 1]
            strap $left [expr {$y - $w / 2.0 + 0.1}] $bottom
            strap $right [expr {$y - $w / 2.0 + 0.1}] $bottom
            mcon $centre $bottom
            set outside [expr {$index == 0 ? -$edge : $edge}]
            rect m1 $outside [expr {$bottom - 0.145}] [expr {$index == 0 ? $right + 0.115 : $left - 0.115}] [expr {$bottom + 0.145}]
        } else {
            set turn [expr {$nf % 2 && $centre > 0}]
            for {set k 0} {$k <= $nf} {incr k} {
                set table [expr {($k + $turn) % 2 ? $drains : $sources}]
                via1 [stripe $centre $l $nf $k] [expr {$y + [dict get $table $letter]}]
            }
            for {set f 0} {$f < $nf} {incr f} {
                foreach row [list $top $bottom] {
                    mcon [finger $centre $l $nf $f] $row
                    via1 [finger $centre $l $nf $f] $row
                }
            }
        }
        set x [expr {$x + $width + 0.6}]
        incr index
    }
    return [list [expr {-$total / 2.0 + 0.145}] [expr {$total / 2.0 - 0.145}]]
}

# TRUNKS
# Vertical metal 3 trunks outside the rings, at the same offset on both sides. The p-side
# signal nets run on the left and their n-side twins on the right.
set edge 22.5
array set lane {fold 0 top 0 out 1 bias 2 vbpc 3 vbnc 4 cmfb 5 vdd 6 vss 7}
proc lane {net} {expr {24.0 + $::lane($net) * 1.0}}

# Track on y from the row's ends out to the trunk of net: on side -1, +1 or both (0).
proc stub {net y x1 x2 side} {
    set x [lane $net]
    set from [expr {$side > 0 ? $x1 : -$x - 0.2}]
    set to [expr {$side < 0 ? $x2 : $x + 0.2}]
    track $y $from $to
    foreach s [expr {$side == 0 ? "-1 1" : $side}] {via2 [expr {$s * $x}] $y}
    lappend ::landing($net) $y
}

# Ring side at y joined in metal 1 to the supply trunks on both sides.
proc supply {net y} {
    set x [lane $net]
    foreach s {-1 1} {
        rect m1 [expr {$s * $::edge}] [expr {$y - 0.2}] [expr {$s * ($x + 0.2)}] [expr {$y + 0.2}]
        via1 [expr {$s * $x}] $y
        via2 [expr {$s * $x}] $y
    }
    lappend ::landing($net) $y
}

set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set gp 0.32 ;# pfet gate contact centre beyond the diffusion
set gn 0.275

# PMOS LOADS AND CASCODES
set top 60.0
set y [expr {$top - 1.0 - [reach 2.5 $gp]}]
foreach row {1 2} units {ABBAABBAABBA BAABBAABBAAB} side {-1 1} {
    lassign [shared_row topload$row $pfet 2.5 1 $gp $units 0 $y $side AB "" {A 0.55 B -0.55}] x1 x2
    stub top [expr {$y + 0.55}] $x1 $x2 -1
    stub top [expr {$y - 0.55}] $x1 $x2 1
    stub bias [expr {$y - $side * [reach 2.5 $gp]}] $x1 $x2 0
    if {$row == 1} {
        set rail [expr {$y - [reach 2.5 $gp] - 0.6}]
        rect m1 -$edge [expr {$rail - 0.25}] $edge [expr {$rail + 0.25}]
        set y [expr {$y - 2 * [reach 2.5 $gp] - 1.2}]
    }
}
set shield [expr {$y - [reach 2.5 $gp] - 1.0}]
rect m1 -$edge [expr {$shield - 0.2}] $edge [expr {$shield + 0.2}]
set y [expr {$shield - 1.0 - [reach 10 $gp]}]
lassign [split_row pcas $lvt 10 1 $gp {A 2 B 4 A 4 B 4 A 4 B 4 A 2} $y {A 3 B -3} {A 1 B -1} vdd $edge] x1 x2
stub top [expr {$y + 3}] $x1 $x2 -1
stub top [expr {$y - 3}] $x1 $x2 1
stub out [expr {$y + 1}] $x1 $x2 -1
stub out [expr {$y - 1}] $x1 $x2 1
foreach side {1 -1} {stub vbpc [expr {$y + $side * [reach 10 $gp]}] $x1 $x2 0}
set bottom [expr {$y - [reach 10 $gp] - 1.0}]
ring -$edge $bottom $edge $top nsd nsc
rect nwell [expr {-$edge - 0.5}] [expr {$bottom - 0.5}] [expr {$edge + 0.5}] [expr {$top + 0.5}]
supply vdd $top
tag vdd m1 0 $top 1

# NMOS CASCODES AND FOLDING SINKS
set top [expr {$bottom - 3.0}]
set y [expr {$top - 1.0 - [reach 6 $gn]}]
lassign [split_row ncas $nfet 6 1 $gn {A 1 B 2 A 1 B 1 A 2 B 1} $y {A 2.1 B -2.1} {A 0.7 B -0.7} vss $edge] x1 x2
stub fold [expr {$y + 2.1}] $x1 $x2 -1
stub fold [expr {$y - 2.1}] $x1 $x2 1
stub out [expr {$y + 0.7}] $x1 $x2 -1
stub out [expr {$y - 0.7}] $x1 $x2 1
foreach side {1 -1} {stub vbnc [expr {$y + $side * [reach 6 $gn]}] $x1 $x2 0}
set shield [expr {$y - [reach 6 $gn] - 1.0}]
rect m1 -$edge [expr {$shield - 0.2}] $edge [expr {$shield + 0.2}]
set y [expr {$shield - 1.0 - [reach 4 $gn]}]
foreach row {1 2} units {ABBAAB BAABBA} side {-1 1} {
    lassign [shared_row sink$row $nfet 4 2 $gn $units 0 $y $side AB "" {A 1.0 B -1.0}] x1 x2
    stub fold [expr {$y + 1.0}] $x1 $x2 -1
    stub fold [expr {$y - 1.0}] $x1 $x2 1
    stub cmfb [expr {$y - $side * [reach 4 $gn]}] $x1 $x2 0
    if {$row == 1} {
        set rail [expr {$y - [reach 4 $gn] - 0.6}]
        rect m1 -$edge [expr {$rail - 0.25}] $edge [expr {$rail + 0.25}]
        set y [expr {$y - 2 * [reach 4 $gn] - 1.2}]
    }
}
set bottom [expr {$y - [reach 4 $gn] - 1.0}]
ring -$edge $bottom $edge $top psd psc
supply vss $top
tag vss m1 0 $top 1

# INPUT PAIR
# Minp is A, so its drains are foldn. The second row is the first mirrored about the tail rail
# with the devices exchanged, so each gate and drain track has a twin on the other net.
set top [expr {$bottom - 3.0}]
set y [expr {$top - 1.0 - [reach 10 $gp]}]
set gates {}
foreach row {1 2} units {ABBA BAAB} side {-1 1} outer {A B} inner {B A} {
    lassign [shared_row pair$row $lvt 10 1 $gp $units 0 $y $side $outer $inner {A 2.0 B -2.0}] x1 x2
    stub fold [expr {$y + 2.0}] $x1 $x2 1
    stub fold [expr {$y - 2.0}] $x1 $x2 -1
    lappend gates [expr {$y - $side * [reach 10 $gp]}] [expr {$y + $side * [reach 10 $gp]}]
    if {$row == 1} {
        set rail [expr {$y - [reach 10 $gp] - 0.6}]
        rect m1 -$edge [expr {$rail - 0.25}] $edge [expr {$rail + 0.25}]
        via1 0 $rail
        via2 0 $rail
        tag tail m1 -10 $rail
        set y [expr {$y - 2 * [reach 10 $gp] - 1.2}]
    }
}
lassign $gates inp1 inn1 inn2 inp2
set x [expr {$x2 + 0.8}]
foreach net {inp inn} s {-1 1} first [list $inp1 $inn1] second [list $inp2 $inn2] {
    foreach yy [list $first $second] {
        track $yy [expr {$s > 0 ? $x1 : -$x - 0.2}] [expr {$s > 0 ? $x + 0.2 : $x2}]
        via2 [expr {$s * $x}] $yy
    }
    column [expr {$s * $x}] [expr {min($first, $second) - 0.165}] [expr {max($first, $second) + 0.165}]
    tag $net m3 [expr {$s * $x}] [expr {($first + $second) / 2.0}] 1
}
set bottom [expr {$y - [reach 10 $gp] - 1.0}]
ring -$edge $bottom $edge $top nsd nsc
rect nwell [expr {-$edge - 0.5}] [expr {$bottom - 0.5}] [expr {$edge + 0.5}] [expr {$top + 0.5}]

# TAIL SOURCE
set tail $rail
set top [expr {$bottom - 3.0}]
set y [expr {$top - 1.0 - [reach 2.5 $gp]}]
foreach row {1 2} side {-1 1} {
    lassign [shared_row tailsrc$row $pfet 2.5 1 $gp AAAAAAAAAAAA 0 $y $side A "" {A 0}] x1 x2
    track $y $x1 $x2
    via2 0 $y
    stub bias [expr {$y - $side * [reach 2.5 $gp]}] $x1 $x2 0
    if {$row == 1} {
        set rail [expr {$y - [reach 2.5 $gp] - 0.6}]
        rect m1 -$edge [expr {$rail - 0.25}] $edge [expr {$rail + 0.25}]
        set y [expr {$y - 2 * [reach 2.5 $gp] - 1.2}]
    }
}
column 0 [expr {$y - 0.2}] [expr {$tail + 0.2}]
set bottom [expr {$y - [reach 2.5 $gp] - 1.0}]
ring -$edge $bottom $edge $top nsd nsc
rect nwell [expr {-$edge - 0.5}] [expr {$bottom - 0.5}] [expr {$edge + 0.5}] [expr {$top + 0.5}]
supply vdd $top

# BIAS PMOS
# Mdiode is A and Mnsrc is B in one source-coupled row; Mpcrep sits to its right.
set top [expr {$bottom - 3.0}]
set y [expr {$top - 1.0 - [reach 10 $gp]}]
lassign [shared_row biasp $pfet 2.5 1 $gp AABBAA -8 $y -1 AB "" {A 0.55 B -0.55}] x1 x2
set rail [expr {$y - [reach 2.5 $gp] - 0.6}]
rect m1 -$edge [expr {$rail - 0.25}] [expr {$x2 + 0.5}] [expr {$rail + 0.25}]
stub bias [expr {$y + 0.55}] $x1 $x2 0
stub bias [expr {$y + [reach 2.5 $gp]}] $x1 $x2 0
stub vbnc [expr {$y - 0.55}] $x1 $x2 0
set x 8.0
mos pcrep $lvt 10 1 2 $x $y
foreach k {0 1 2} offset {3 -3 3} {via1 [stripe $x 1 2 $k] [expr {$y + $offset}]}
foreach f {0 1} {
    mcon [finger $x 1 2 $f] [expr {$y + [reach 10 $gp]}]
    via1 [finger $x 1 2 $f] [expr {$y + [reach 10 $gp]}]
}
stub vbpc [expr {$y + [reach 10 $gp]}] $x $x 0
stub vbpc [expr {$y - 3}] $x $x 0
set prep [expr {$y + 3}]
track $prep -21.2 [expr {[stripe $x 1 2 2] + 0.2}]
via2 -21 $prep
set bottom [expr {$y - [reach 10 $gp] - 1.0}]
ring -$edge $bottom $edge $top nsd nsc
rect nwell [expr {-$edge - 0.5}] [expr {$bottom - 0.5}] [expr {$edge + 0.5}] [expr {$top + 0.5}]
supply vdd $top
set vddres $bottom
via1 21 $vddres
via2 21 $vddres

# BIAS NMOS
# Mncrep and Mpsink share the vbnc gate track; each drain and source has a track of its own.
set top [expr {$bottom - 3.0}]
set y [expr {$top - 1.0 - [reach 4 $gn]}]
foreach name {ncrep psink} x {-5.0 5.0} drain {1.5 0.5} source {-0.5 -1.5} {
    mos $name $nfet 4 1 1 $x $y
    via1 [stripe $x 1 1 0] [expr {$y + $drain}]
    via1 [stripe $x 1 1 1] [expr {$y + $source}]
    mcon $x [expr {$y + [reach 4 $gn]}]
    via1 $x [expr {$y + [reach 4 $gn]}]
}
stub vbnc [expr {$y + [reach 4 $gn]}] -5 5 0
stub vbnc [expr {$y + 1.5}] -5 5 0
stub vbpc [expr {$y + 0.5}] -5 5 0
set nrep [expr {$y - 0.5}]
set nsink [expr {$y - 1.5}]
track $nrep -20.2 [expr {[stripe -5 1 1 1] + 0.2}]
track $nsink -19.2 [expr {[stripe 5 1 1 1] + 0.2}]
via2 -20 $nrep
via2 -19 $nsink
set bottom [expr {$y - [reach 4 $gn] - 1.0}]
ring -$edge $bottom $edge $top psd psc
supply vss $top

# BIAS RESISTORS
# The three res_high_po are one kit array turned to lie across the cell, Rp on top.
set top [expr {$bottom - 3.0}]
set wide 27.5
set length 40
set end [expr {$length / 2.0 + 1.0}]
set y [expr {$top - 1.5 - 0.83}]
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
foreach {key value} [list l $length nx 3 guard 0] {dict set p $key $value}
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 resistors {*}$p
select cell resistors
rotate 90
select cell resistors
move to [um [expr {-[magic::i2u [box width]] / 2.0}]] [um [expr {$y - [magic::i2u [box height]] / 2.0}]]
select clear
foreach net {prep nrep nsink} x {-21 -20 -19} row {1 0 -1} {
    set yy [expr {$y + 0.83 * $row}]
    via1 -$end $yy
    track $yy [expr {min(-$end, $x) - 0.2}] [expr {max(-$end, $x) + 0.2}]
    via2 $x $yy
    column $x [expr {$yy - 0.2}] [expr {[set $net] + 0.2}]
    tag $net m3 $x [expr {$yy + 1.0}]
}
via1 $end [expr {$y + 0.83}]
track [expr {$y + 0.83}] [expr {min($end, 21) - 0.2}] [expr {max($end, 21) + 0.2}]
via2 21 [expr {$y + 0.83}]
column 21 [expr {$y + 0.83 - 0.2}] [expr {$vddres + 0.2}]
foreach row {0 -1} {
    set yy [expr {$y + 0.83 * $row}]
    rect m1 [expr {$end - 0.1}] [expr {$yy - 0.125}] $wide [expr {$yy + 0.125}]
}
set bottom [expr {$y - 0.83 - 1.5}]
ring -$wide $bottom $wide $top psd psc
foreach s {-1 1} {
    rect m1 [expr {$s * $wide}] [expr {$top - 0.2}] [expr {$s * ([lane vss] + 0.2)}] [expr {$top + 0.2}]
    via1 [expr {$s * [lane vss]}] $top
    via2 [expr {$s * [lane vss]}] $top
}
lappend landing(vss) $top

# TRUNK METAL
# Twin trunks span the union of both nets' landings, so that each is the other's mirror image.
foreach {net span} {fold 0 top 0 out 0 bias 1 vbpc 1 vbnc 1 cmfb 1 vdd 1 vss 1} {
    set low [tcl::mathfunc::min {*}$landing($net)]
    set high [tcl::mathfunc::max {*}$landing($net)]
    foreach s {-1 1} {column [expr {$s * [lane $net]}] [expr {$low - 0.2}] [expr {$high + 0.2}]}
}
proc lowest {net} {tcl::mathfunc::min {*}$::landing($net)}
foreach {net trunk s} [list foldp fold -1 foldn fold 1 topp top -1 topn top 1 vbpc vbpc -1 vbnc vbnc -1] {
    tag $net m3 [expr {$s * [lane $trunk]}] [lowest $trunk]
}
tag outp m3 -[lane out] [lowest out] 1
tag outn m3 [lane out] [lowest out] 1
tag bias m3 -[lane bias] [lowest bias] 1
tag cmfb m3 -[lane cmfb] [lowest cmfb] 1

# OUTPUT
select top cell
load ota1
gds write $env(OUT)
quit -noprompt

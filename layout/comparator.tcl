# comparator: StrongARM latch from the kit's device generators

# Every device is split into nf=1 units with guard rings, abutted in rows. Gates leave a
# row on metal1 on one side, sources and drains on metal2 on the other, to metal3 tracks
# between the rows, and metal4 spines join a net's tracks. The cell is mirror-symmetric
# about x = 0 with the p-side nets on the left, and the pairs are cross-quads.

load comparator

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# vias with their metal pads
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
}

proc spine {x args} {
    set low [tcl::mathfunc::min {*}$args]
    set high [tcl::mathfunc::max {*}$args]
    rect m4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    foreach y $args {
        via3 $x $y
    }
}

# strip on metal1 up to a via stack on a track
proc gatestub {x from to} {
    rect m1 [expr {$x - 0.145}] $from [expr {$x + 0.145}] $to
    via1 $x $to
    via2 $x $to
}

# strip via1 on metal2 down or up to a track
proc stripstub {x from to} {
    via1 $x $from
    rect m2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $to
    via2 $x $to
}

# unit geometry
proc geometry {model w l} {
    set width [expr {$l + 1.43}]
    if {[string match p* $model]} {
        return [list $width [expr {$w + 1.66}] [expr {$w / 2.0 + 0.32}]]
    }
    return [list $width [expr {$w + 1.57}] [expr {$w / 2.0 + 0.275}]]
}

proc place {name model w l x y} {
    lassign [geometry $model $w $l] width height
    box [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]] \
        [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 1
}

# source or drain strip to the unit's own guard ring on li
proc tie {model w l x y side} {
    lassign [geometry $model $w $l] width
    rect li [expr {$x + $side * ($width / 2.0 + 0.085)}] [expr {$y - $w / 2.0 - 0.02}] \
        [expr {$x + $side * ($l / 2.0 + 0.06)}] [expr {$y + $w / 2.0 + 0.02}]
}

# an unused gate contact grows outward to the metal1 minimum area
proc widen {x ypad outward} {
    rect m1 [expr {$x - 0.145}] [expr {$ypad - $outward * 0.115}] \
        [expr {$x + 0.145}] [expr {$ypad + $outward * 0.245}]
}

# One unit: gate to the track gy through the pad on side gdir, source strip on side
# ("ring" ties it to the guard ring), drain strip opposite, both to tracks beyond
# the other pad.
proc mos {name model w l x y gdir gy side source drain} {
    place $name $model $w $l $x $y
    lassign [geometry $model $w $l] width height padoffset
    set ypad [expr {$y + $gdir * $padoffset}]
    gatestub $x $ypad $gy
    widen $x [expr {$y - $gdir * $padoffset}] [expr {-$gdir}]
    set ystrip [expr {$y - $gdir * ($w / 2.0 - 0.16)}]
    set offset [expr {$l / 2.0 + 0.145}]
    if {$source eq "ring"} {
        tie $model $w $l $x $y $side
    } else {
        stripstub [expr {$x + $side * $offset}] $ystrip $source
    }
    stripstub [expr {$x - $side * $offset}] $ystrip $drain
}

# dummy: gate, source and drain all on the guard ring (vss)
proc dummy {name model w l x y} {
    place $name $model $w $l $x $y
    lassign [geometry $model $w $l] width height padoffset
    tie $model $w $l $x $y -1
    tie $model $w $l $x $y 1
    foreach side {-1 1} {
        rect li [expr {$x - 0.165}] [expr {$y + $side * ($w / 2.0 + 0.19)}] \
            [expr {$x + 0.165}] [expr {$y + $side * ($height / 2.0 + 0.085)}]
        widen $x [expr {$y + $side * $padoffset}] $side
    }
}

# guard ring to a supply strap on metal1
proc ear {xring y xstrap} {
    mcon $xring $y
    rect m1 $xring [expr {$y - 0.145}] $xstrap [expr {$y + 0.145}]
}

set nlvt nfet_01v8_lvt
set n nfet_01v8
set p pfet_01v8

# tail, gates down to clk
mos xtail_l $n 2 0.15 -0.79 0 -1 -2.3 -1 ring 2.3
mos xtail_r $n 2 0.15 0.79 0 -1 -2.3 1 ring 2.3
track -2.3 -6.2 6.2
track 2.3 -0.57 0.57

# input quad, lower row: gates down, drains up
mos xinp_a $nlvt 1 0.3 -2.595 5.6 -1 3.0 -1 8.0 6.6
mos xthp_a $nlvt 1 0.3 -0.865 5.6 -1 4.4 -1 8.0 7.3
mos xthn_a $nlvt 1 0.3 0.865 5.6 -1 3.7 1 8.0 6.6
mos xinn_a $nlvt 1 0.3 2.595 5.6 -1 3.0 1 8.0 7.3
dummy xdummy_al $nlvt 1 0.3 -4.325 5.6
dummy xdummy_ar $nlvt 1 0.3 4.325 5.6
track 3.0 -5.3 -2.595
track 3.0 2.595 5.3
track 3.7 -3.46 0.865
track 4.4 -0.865 3.46

# input quad, upper row: gates up, drains down
mos xinn_b $nlvt 1 0.3 -2.595 10.4 1 13.0 -1 8.0 9.4
mos xthn_b $nlvt 1 0.3 -0.865 10.4 1 11.6 -1 8.0 8.7
mos xthp_b $nlvt 1 0.3 0.865 10.4 1 11.6 1 8.0 9.4
mos xinp_b $nlvt 1 0.3 2.595 10.4 1 12.3 1 8.0 8.7
dummy xdummy_bl $nlvt 1 0.3 -4.325 10.4
dummy xdummy_br $nlvt 1 0.3 4.325 10.4
track 11.6 -3.46 -0.865
track 11.6 0.865 3.46
track 12.3 -5.3 2.595
track 13.0 -2.595 5.3

# summing node and tail tracks between the input rows
track 6.6 -2.3 0.57
track 7.3 -0.57 2.3
track 8.0 -2.89 2.89
track 8.7 -1.73 2.3
track 9.4 -2.3 1.73

# latch nmos quad
mos xlatnp_c $n 1.5 0.3 -0.865 15.6 -1 14.4 -1 16.9 17.6
mos xlatnn_c $n 1.5 0.3 0.865 15.6 -1 13.7 1 16.9 17.6
mos xlatnn_d $n 1.5 0.3 -0.865 21.7 1 22.9 -1 20.4 18.3
mos xlatnp_d $n 1.5 0.3 0.865 21.7 1 22.9 1 19.7 19.0
track 13.7 -2.6 0.865
track 14.4 -0.865 2.6

# output inverter nmos, on the upper latch row
mos xoutpn $n 1 0.15 -3.12 21.7 1 22.9 -1 ring 16.9
mos xoutnn $n 1 0.15 3.12 21.7 1 22.9 1 ring 16.9
rect li -2.33 21.6 -1.73 21.8
rect li 1.73 21.6 2.33 21.8

# tracks between the latch rows
track 16.9 -5.0 -2.9
track 16.9 -1.73 -1.16
track 16.9 1.16 1.73
track 16.9 2.9 5.0
track 17.6 -2.6 -0.57
track 17.6 0.57 2.6
track 18.3 -0.57 2.6
track 19.0 -2.6 0.57
track 19.7 -1.73 1.16
track 20.4 -1.16 1.73

# latch gates between the nmos and pmos rows
track 22.9 -3.12 -0.865
track 22.9 0.865 3.12
track 23.6 -6.2 -2.52
track 23.6 2.52 6.2
track 24.3 -0.865 4.1
track 25.0 -4.1 0.865

# pmos, lower row: output inverter, latch reset, latch quad
mos xoutpp_e $p 1 0.15 -4.1 26.3 -1 25.0 -1 ring 27.6
mos xreslp $p 1 0.15 -2.52 26.3 -1 23.6 -1 ring 27.6
mos xlatpp_e $p 1 0.3 -0.865 26.3 -1 24.3 -1 ring 27.6
mos xlatpn_e $p 1 0.3 0.865 26.3 -1 25.0 1 ring 27.6
mos xresln $p 1 0.15 2.52 26.3 -1 23.6 1 ring 27.6
mos xoutnp_e $p 1 0.15 4.1 26.3 -1 24.3 1 ring 27.6

# pmos, upper row: output inverter, summing-node reset, latch quad
mos xoutpp_f $p 1 0.15 -4.1 31.0 1 32.2 -1 ring 29.7
mos xressp $p 1 0.15 -2.52 31.0 1 32.9 -1 ring 29.7
mos xlatpn_f $p 1 0.3 -0.865 31.0 1 32.2 -1 ring 28.3
mos xlatpp_f $p 1 0.3 0.865 31.0 1 32.2 1 ring 29.0
mos xressn $p 1 0.15 2.52 31.0 1 32.9 1 ring 29.7
mos xoutnp_f $p 1 0.15 4.1 31.0 1 32.2 1 ring 29.7
rect nwell -5.2 24.7 5.2 32.6

# tracks between and above the pmos rows
track 27.6 -5.0 -3.88
track 27.6 -2.6 -0.57
track 27.6 0.57 2.6
track 27.6 3.88 5.0
track 28.3 -0.57 2.6
track 29.0 -2.6 0.57
track 29.7 -5.0 -3.88
track 29.7 -2.3 -1.73
track 29.7 1.73 2.3
track 29.7 3.88 5.0
track 32.2 -4.1 -0.865
track 32.2 0.865 4.1
track 32.9 -6.2 -2.52
track 32.9 2.52 6.2

# spines
spine 0 2.3 8.0
spine -1.73 6.6 8.7 16.9 19.7 29.7
spine 1.73 7.3 9.4 16.9 20.4 29.7
spine -2.6 13.7 17.6 19.0 22.9 25.0 27.6 29.0 32.2
spine 2.6 14.4 17.6 18.3 22.9 24.3 27.6 28.3 32.2
spine -3.46 3.7 11.6
spine 3.46 4.4 11.6
spine -5.3 3.0 12.3
spine 5.3 3.0 13.0
spine -5.0 16.9 27.6 29.7
spine 5.0 16.9 27.6 29.7
spine -6.2 -2.3 23.6 32.9
spine 6.2 -2.3 23.6 32.9

# supply straps
foreach side {-1 1} {
    rect m1 [expr {$side * 6.75}] -0.5 [expr {$side * 7.25}] 22.2
    ear [expr {$side * 1.58}] 0 [expr {$side * 7.0}]
    ear [expr {$side * 5.19}] 5.6 [expr {$side * 7.0}]
    ear [expr {$side * 5.19}] 10.4 [expr {$side * 7.0}]
    ear [expr {$side * 1.73}] 15.6 [expr {$side * 7.0}]
    ear [expr {$side * 3.91}] 21.7 [expr {$side * 7.0}]
    rect m1 [expr {$side * 6.75}] 25.8 [expr {$side * 7.25}] 31.5
    ear [expr {$side * 4.89}] 26.3 [expr {$side * 7.0}]
    ear [expr {$side * 4.89}] 31.0 [expr {$side * 7.0}]
}

# ports
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
pin inp metal4 -5.5 7.0 -5.1 7.4
pin inn metal4 5.1 7.0 5.5 7.4
pin thn metal4 -3.66 7.0 -3.26 7.4
pin thp metal4 3.26 7.0 3.66 7.4
pin clk metal4 -6.4 10.0 -6.0 10.4
pin outp metal4 -5.2 22.0 -4.8 22.4
pin outn metal4 4.8 22.0 5.2 22.4
pin vdd metal1 -7.25 28.0 -6.75 28.4
pin vss metal1 -7.25 3.0 -6.75 3.4

gds write build/layout/comparator.gds
quit -noprompt

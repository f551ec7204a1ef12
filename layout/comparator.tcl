# comparator: StrongARM latch from the kit's device generators

# Every device is split into nf=1 units with guard rings and a gate contact on one side
# only, abutted in rows. Wires leave a row on metal1 (gates) and metal2 (sources and
# drains) to metal3 tracks between the rows, and metal4 spines join a net's tracks. The
# latch inverters are columns: each nmos unit sits under a pmos unit of the same
# inverter and shares straight gate and drain wires with it. The cell is
# mirror-symmetric about x = 0 with the p-side nets on the left, and the pairs are
# cross-quads.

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

proc spine {x low high args} {
    rect m4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    foreach y $args {
        via3 $x $y
    }
}

# metal1 gate wire to a via stack on a track
proc gatestub {x from to} {
    rect m1 [expr {$x - 0.145}] $from [expr {$x + 0.145}] $to
    via1 $x $to
    via2 $x $to
}

# metal2 strip wire to a track
proc stripstub {x from to} {
    rect m2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $to
    via2 $x $to
}

# side branch of a gate wire, so that its via stack clears the drain wire
proc branch {x y xstack} {
    rect m1 $x [expr {$y - 0.145}] $xstack [expr {$y + 0.145}]
    via1 $xstack $y
    via2 $xstack $y
}

# unit geometry: width, height, gate contact offset and the shift of the device from the
# cell centre, all for one gate contact
proc geometry {model w l} {
    set width [expr {$l + 1.43}]
    if {[string match p* $model]} {
        return [list $width [expr {$w + 1.31}] [expr {$w / 2.0 + 0.32}] 0.18]
    }
    return [list $width [expr {$w + 1.26}] [expr {$w / 2.0 + 0.275}] 0.155]
}

# a unit with its device centred at x y and its gate contact on side gdir
proc place {name model w l x y gdir} {
    lassign [geometry $model $w $l] width height padoffset shift
    set bottom [expr {$y + $gdir * $shift - $height / 2.0}]
    box [um [expr {$x - $width / 2.0}]] [um $bottom] [um [expr {$x - $width / 2.0}]] [um $bottom]
    if {$gdir > 0} {
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 1 botc 0
    } else {
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 1 topc 0
    }
}

# source or drain strip to the unit's own guard ring on li
proc tie {model w l x y side} {
    lassign [geometry $model $w $l] width
    rect li [expr {$x + $side * ($width / 2.0 + 0.085)}] [expr {$y - $w / 2.0 - 0.02}] \
        [expr {$x + $side * ($l / 2.0 + 0.06)}] [expr {$y + $w / 2.0 + 0.02}]
}

# One unit. The gate goes to track gate (or "-" for a wire drawn apart); the source strip
# on side "side" goes to the ring or to a track, leaving on side sdir; the drain strip
# opposite leaves on side ddir to a track (or "-", a via1 only).
proc mos {name model w l x y gdir gate side source sdir drain ddir} {
    place $name $model $w $l $x $y $gdir
    lassign [geometry $model $w $l] width height padoffset
    set ypad [expr {$y + $gdir * $padoffset}]
    if {$gate ne "-"} {
        gatestub $x $ypad $gate
    }
    set offset [expr {$l / 2.0 + 0.145}]
    if {$source eq "ring"} {
        tie $model $w $l $x $y $side
    } else {
        set ystrip [expr {$y + $sdir * ($w / 2.0 - 0.16)}]
        via1 [expr {$x + $side * $offset}] $ystrip
        stripstub [expr {$x + $side * $offset}] $ystrip $source
    }
    set ystrip [expr {$y + $ddir * ($w / 2.0 - 0.16)}]
    via1 [expr {$x - $side * $offset}] $ystrip
    if {$drain ne "-"} {
        stripstub [expr {$x - $side * $offset}] $ystrip $drain
    }
}

# dummy: gate, source and drain all on the guard ring (vss)
proc dummy {name model w l x y gdir} {
    place $name $model $w $l $x $y $gdir
    lassign [geometry $model $w $l] width height padoffset shift
    tie $model $w $l $x $y -1
    tie $model $w $l $x $y 1
    rect li [expr {$x - 0.165}] [expr {$y + $gdir * ($w / 2.0 + 0.19)}] \
        [expr {$x + 0.165}] [expr {$y + $gdir * ($shift + $height / 2.0 + 0.085)}]
    # gate contact grown to the metal1 minimum area
    rect m1 [expr {$x - 0.145}] [expr {$y + $gdir * ($padoffset - 0.115)}] \
        [expr {$x + 0.145}] [expr {$y + $gdir * ($padoffset + 0.245)}]
}

# guard ring to a supply strap
proc ear {xring y xstrap} {
    mcon $xring $y
    rect m1 $xring [expr {$y - 0.145}] $xstrap [expr {$y + 0.145}]
}

# gate wire between the pads at ylow and yhigh, run at xj to keep it clear of the drain
# wire beside the pads
proc jog {x xj ylow yhigh} {
    rect m1 $x [expr {$ylow - 0.115}] $xj [expr {$ylow + 0.115}]
    rect m1 [expr {$xj - 0.145}] $ylow [expr {$xj + 0.145}] $yhigh
    rect m1 $x [expr {$yhigh - 0.115}] $xj [expr {$yhigh + 0.115}]
}

# A net leaves the left half of the channel on track yleft and continues on the right
# half on track yright, crossing over at the centre on metal4 or metal2; hand puts the
# step between the tracks left (1) or right (-1) of the centre. Apart from these few
# square microns the right half of the cell is the mirror image of the left.
proc cross4 {yleft yright hand} {
    via3 -0.55 $yleft
    via3 0.55 $yright
    set y [expr {$hand > 0 ? $yright : $yleft}]
    set x [expr {-0.55 * $hand}]
    rect m4 [expr {$x - 0.2}] $yleft [expr {$x + 0.2}] $yright
    rect m4 -0.75 [expr {$y - 0.2}] 0.75 [expr {$y + 0.2}]
}

proc cross2 {yleft yright hand} {
    via2 -0.15 $yleft
    via2 0.15 $yright
    set y [expr {$hand > 0 ? $yright : $yleft}]
    set x [expr {-0.15 * $hand}]
    rect m2 [expr {$x - 0.14}] $yleft [expr {$x + 0.14}] $yright
    rect m2 -0.29 [expr {$y - 0.19}] 0.29 [expr {$y + 0.19}]
}

# Tracks ya and yb swap nets at the centre: the net on the left of ya continues on the
# right of yb, and the net on the left of yb on the right of ya. The x arguments are the
# outer ends of the four half tracks.
proc swapover {ya yb hand layer xal xar xbl xbr} {
    if {$layer > 0} {
        set near 0.55
        set far 0.15
        cross4 $ya $yb $hand
        cross2 $yb $ya $hand
    } else {
        set near 0.15
        set far 0.55
        cross2 $ya $yb $hand
        cross4 $yb $ya $hand
    }
    track $ya $xal [expr {-$near}]
    track $ya $far $xar
    track $yb $xbl [expr {-$far}]
    track $yb $near $xbr
}

set nlvt nfet_01v8_lvt
set n nfet_01v8
set p pfet_01v8

# Rows, and the tracks between them. The latch and summing-node tracks swap sides at the
# centre of their channels, no other net runs within 2 um of these crossovers, and the
# two crossovers of a pair of nets put opposite nets on metal4: a few hundredths of a
# femtofarad more on one latch node gave millivolts of offset.
set yt 0.0
set ya 7.1
set yb 13.1
set ye 17.2
set yc 24.6
set yd 31.0
set yf 38.4

set clkt [expr {$yt - 2.3}]
set tailt [expr {$yt + 1.7}]
set inpa 2.9
set thna 3.9
set thpa 4.9
set inna 5.9
set taila [expr {$ya + 1.0}]
set drainsa [expr {$ya + 2.0}]
set spinesa [expr {$ya + 3.0}]
set sumb [expr {$ya + 4.0}]
set tailb [expr {$ya + 5.0}]
set inb [expr {$yb + 1.2}]
set thb [expr {$yb + 2.2}]
set sume [expr {$ye + 1.4}]
set clke [expr {$yc - 5.2}]
set gatee [expr {$yc - 2.8}]
set draine [expr {$yc - 2.0}]
set sumc [expr {$yc + 1.4}]
set spinesd [expr {$yc + 2.7}]
set outgate [expr {$yc + 3.2}]
set sourcesd [expr {$yc + 3.7}]
set drainf [expr {$yd + 2.0}]
set gatef [expr {$yd + 2.8}]
set clkf [expr {$yd + 5.2}]
set youtp [expr {$yd + 2.5}]

# tail, gates down to clk
mos xtail_l $n 2 0.15 -0.79 $yt -1 $clkt -1 ring 0 $tailt 1
mos xtail_r $n 2 0.15 0.79 $yt -1 $clkt 1 ring 0 $tailt 1
track $clkt -6.8 6.8
track $tailt -0.57 0.57

# Input quad, lower row: gates down, sources and drains up. The threshold tracks lie
# between the two input tracks, so thn and thp see the same neighbours, and no summing
# node runs near them: charge coupled onto the threshold nodes stays there.
mos xthp_a $nlvt 1 0.3 -2.595 $ya -1 $thpa -1 $taila 1 $drainsa 1
mos xinn_a $nlvt 1 0.3 -0.865 $ya -1 $inna -1 $taila 1 $drainsa 1
mos xinp_a $nlvt 1 0.3 0.865 $ya -1 $inpa 1 $taila 1 $drainsa 1
mos xthn_a $nlvt 1 0.3 2.595 $ya -1 $thna 1 $taila 1 $drainsa 1
dummy xdummy_al $nlvt 1 0.3 -4.325 $ya -1
dummy xdummy_ar $nlvt 1 0.3 4.325 $ya -1
track $inna -0.865 3.7
track $thpa -2.595 4.5
track $thna -4.5 2.595
track $inpa -3.7 0.865

# input quad, upper row: gates up, sources and drains down
mos xthn_b $nlvt 1 0.3 -2.595 $yb 1 $thb -1 $tailb -1 $sumb -1
mos xinp_b $nlvt 1 0.3 -0.865 $yb 1 $inb -1 $tailb -1 $sumb -1
mos xinn_b $nlvt 1 0.3 0.865 $yb 1 $inb 1 $tailb -1 $sumb -1
mos xthp_b $nlvt 1 0.3 2.595 $yb 1 $thb 1 $tailb -1 $sumb -1
dummy xdummy_bl $nlvt 1 0.3 -4.325 $yb 1
dummy xdummy_br $nlvt 1 0.3 4.325 $yb 1
track $inb -3.7 -0.865
track $inb 0.865 3.7
track $thb -4.5 -2.595
track $thb 2.595 4.5

# tail and summing-node tracks between the input rows, one tail track for each row
track $taila -2.9 2.9
swapover $spinesa $drainsa -1 1 -1.9 1.9 -2.3 2.3
track $sumb -2.3 -0.57
track $sumb 0.57 2.3
track $tailb -2.9 2.9

# pmos, lower row: summing-node reset and latch
mos xressp $p 1 0.15 -2.52 $ye 1 $clke -1 ring 0 $sume 1
mos xlatpp_e $p 1 0.3 -0.865 $ye 1 - -1 ring 0 - 1
mos xlatpn_e $p 1 0.3 0.865 $ye 1 - 1 ring 0 - 1
mos xressn $p 1 0.15 2.52 $ye 1 $clke 1 ring 0 $sume 1
rect nwell -3.6 [expr {$ye - 1.25}] 3.6 [expr {$ye + 1.6}]

# nmos latch, lower row
mos xlatnp_c $n 1.5 0.3 -0.865 $yc -1 - -1 $sumc 1 - -1
mos xlatnn_c $n 1.5 0.3 0.865 $yc -1 - 1 $sumc 1 - -1

# inverter columns between the lower pmos and nmos rows
foreach side {-1 1} {
    set latch [expr {$side * 0.865}]
    jog $latch [expr {$side * 1.4}] [expr {$ye + 0.82}] [expr {$yc - 1.025}]
    rect m2 [expr {$latch - $side * 0.295 - 0.1}] [expr {$ye + 0.34}] \
        [expr {$latch - $side * 0.295 + 0.1}] [expr {$yc - 0.59}]
}
via2 -0.57 $draine
via2 0.57 $draine
foreach {x y} [list -1.4 $gatee 1.4 $gatee] {
    via1 $x $y
    via2 $x $y
}
track $sume -2.8 -2.3
track $sume 2.3 2.8
track $clke -6.8 -2.52
track $clke 2.52 6.8
swapover $draine $gatee 1 1 -4.0 4.0 -1.4 1.4

# nmos latch, upper row
mos xlatnn_d $n 1.5 0.3 -0.865 $yd 1 - -1 $sourcesd -1 - 1
mos xlatnp_d $n 1.5 0.3 0.865 $yd 1 - 1 $sourcesd -1 - 1

# summing-node tracks between the nmos latch rows
track $sumc -2.8 -1.16
track $sumc 1.16 2.8
swapover $spinesd $sourcesd 1 -1 -2.8 2.8 -1.16 1.16

# pmos, upper row: latch reset and latch
mos xreslp $p 1 0.15 -2.52 $yf -1 - -1 ring 0 $gatef -1
mos xlatpn_f $p 1 0.3 -0.865 $yf -1 - -1 ring 0 - -1
mos xlatpp_f $p 1 0.3 0.865 $yf -1 - 1 ring 0 - -1
mos xresln $p 1 0.15 2.52 $yf -1 - 1 ring 0 $gatef -1
rect nwell -3.6 [expr {$yf - 1.6}] 3.6 [expr {$yf + 1.25}]

# inverter columns between the upper nmos and pmos rows
foreach side {-1 1} {
    set latch [expr {$side * 0.865}]
    jog $latch [expr {$side * 1.4}] [expr {$yd + 1.025}] [expr {$yf - 0.82}]
    rect m2 [expr {$latch - $side * 0.295 - 0.1}] [expr {$yd + 0.59}] \
        [expr {$latch - $side * 0.295 + 0.1}] [expr {$yf - 0.34}]
    rect m1 [expr {$side * 2.52 - 0.145}] $clkf [expr {$side * 2.52 + 0.145}] [expr {$yf - 0.82}]
    branch [expr {$side * 2.52}] $clkf [expr {$side * 3.3}]
}
via2 -0.57 $drainf
via2 0.57 $drainf
foreach {x y} [list -1.4 $gatef 1.4 $gatef] {
    via1 $x $y
    via2 $x $y
}
swapover $gatef $drainf 1 -1 -4.0 4.0 -1.0 1.0
track $clkf -6.8 -3.3
track $clkf 3.3 6.8

# output inverters beside the latch, nmos under pmos
mos xoutpn $n 1 0.15 -5.2 $yc 1 - -1 ring 0 - 1
mos xoutnn $n 1 0.15 5.2 $yc 1 - 1 ring 0 - 1
mos xoutpp $p 2 0.15 -5.2 $youtp -1 - -1 ring 0 - -1
mos xoutnp $p 2 0.15 5.2 $youtp -1 - 1 ring 0 - -1
foreach side {-1 1} {
    set output [expr {$side * 5.2}]
    jog $output [expr {$side * 5.8}] [expr {$yc + 0.775}] [expr {$youtp - 1.32}]
    via1 [expr {$side * 5.8}] $outgate
    via2 [expr {$side * 5.8}] $outgate
    track $outgate [expr {$side * 5.8}] [expr {$side * 4.0}]
    rect m2 [expr {$output - $side * 0.22 - 0.1}] [expr {$yc + 0.34}] \
        [expr {$output - $side * 0.22 + 0.1}] [expr {$youtp - 0.84}]
}

# Spines. The summing-node spines step out above the input quad and run on past the
# upper latch crossover, so that both latch crossovers see them alike.
spine 0 $tailt $taila $tailt $taila
spine -2.9 $taila $tailb $taila $tailb
spine 2.9 $taila $tailb $taila $tailb
foreach side {-1 1} {
    set inner [expr {$side * 1.9}]
    set outer [expr {$side * 2.8}]
    spine $inner $spinesa $ye $spinesa $sumb
    rect m4 [expr {min($inner, $outer) - 0.2}] [expr {$ye - 0.2}] [expr {max($inner, $outer) + 0.2}] [expr {$ye + 0.2}]
    spine $outer $ye [expr {$gatef + 1.0}] $sume $sumc $spinesd
}
spine -4.5 $thna $thb $thna $thb
spine 4.5 $thna $thb $thpa $thb
spine -3.7 $inpa $inb $inpa $inb
spine 3.7 $inpa $inb $inna $inb

# vss shields between the threshold spines and clk
foreach side {-1 1} {
    spine [expr {$side * 5.3}] [expr {$thna - 0.6}] [expr {$thb + 0.6}] $yb
    track $yb [expr {$side * 5.3}] [expr {$side * 7.0}]
    via2 [expr {$side * 7.0}] $yb
}
spine -4.0 $draine $gatef $draine $outgate $gatef
spine 4.0 $draine $gatef $draine $outgate $gatef
spine -6.8 $clkt $clkf $clkt $clke $clkf
spine 6.8 $clkt $clkf $clkt $clke $clkf

# supply straps: vss on metal2, vdd on metal1
foreach side {-1 1} {
    set strap [expr {$side * 7.0}]
    rect m2 [expr {$strap - 0.25}] -0.5 [expr {$strap + 0.25}] [expr {$yd + 0.5}]
    foreach {xring y} [list 1.58 $yt 5.19 $ya 5.19 $yb 5.99 $yc] {
        ear [expr {$side * $xring}] $y $strap
        via1 $strap $y
    }
    rect li [expr {$side * 1.73}] [expr {$yc - 0.1}] [expr {$side * 4.41}] [expr {$yc + 0.1}]

    # The upper nmos latch row reaches the strap on metal3, across the output wiring.
    mcon [expr {$side * 1.73}] $yd
    via1 [expr {$side * 1.73}] $yd
    via2 [expr {$side * 1.73}] $yd
    track $yd [expr {$side * 1.73}] $strap
    via2 $strap $yd

    rect m1 [expr {$side * 7.55}] [expr {$ye - 0.5}] [expr {$side * 8.05}] [expr {$yf + 0.5}]
    ear [expr {$side * 3.31}] $ye [expr {$side * 7.8}]
    ear [expr {$side * 3.31}] $yf [expr {$side * 7.8}]
    ear [expr {$side * 5.99}] $youtp [expr {$side * 7.8}]
}

# ports
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
pin inp metal4 -3.9 9.4 -3.5 9.8
pin inn metal4 3.5 9.4 3.9 9.8
pin thn metal4 -4.7 9.4 -4.3 9.8
pin thp metal4 4.3 9.4 4.7 9.8
pin clk metal4 -7.0 11.0 -6.6 11.4
pin outp metal2 -5.08 [expr {$outgate - 0.2}] -4.88 [expr {$outgate + 0.2}]
pin outn metal2 4.88 [expr {$outgate - 0.2}] 5.08 [expr {$outgate + 0.2}]
pin vdd metal1 -8.05 24.0 -7.55 24.4
pin vss metal2 -7.25 3.0 -6.75 3.4

gds write build/layout/comparator.gds
quit -noprompt

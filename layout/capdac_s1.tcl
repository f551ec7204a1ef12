# capdac_s1: stage-1 MIM array and its DAC drivers, from the kit's device generators

load capdac_s1

proc um {value} {
    return [format %.3fum $value]
}

# The array is drawn twice, as written and turned by half a turn about its centre
# (0, lift), which swaps the p and n sides. rect follows the turn.
set turn 0
set lift 2.0

proc rect {layer x1 y1 x2 y2} {
    global turn lift
    if {$turn} {
        lassign [list [expr {-$x1}] [expr {-$y1}] [expr {-$x2}] [expr {-$y2}]] x1 y1 x2 y2
    }
    set y1 [expr {$y1 + $lift}]
    set y2 [expr {$y2 + $lift}]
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

proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# MIM array
#
# Every unit is the same tile: the generator's cell, its metal3 plate widened to a
# 0.4 um slit from the next tile, and a metal4 ring of its own bottom plate around
# the top plate. The ring's wide side covers the slit, so the bottom-plate tracks
# under a row are seen by bottom plates only. The top plate leaves upward through
# via4 to a metal5 track over the row, and couples to its own bottom plate, its own
# track and nothing else.
#
# Every row holds units of one side, and each DAC half has one unit in each row of
# its side where Cs has eight. Whatever a row adds to its units (the next rows'
# tracks, the dummies at its ends) then adds to a half exactly an eighth of what it
# adds to Cs, and the DAC step keeps its 3/24 of Cs.
set pitchx 6.2
set pitchy 5.3
set edge [expr {$pitchy / 2 - 0.15}]

# Rows 2 and 3 (and -2 and -3) face the other side and are 2 um further apart. The
# same 2 um goes between rows 0 and 1 to keep every centroid at the centre.
set split 2.0
array set height [list 0 0 1 [expr {$pitchy + $split}] 2 [expr {2 * $pitchy + $split}] \
    3 [expr {3 * $pitchy + 2 * $split}] 4 [expr {4 * $pitchy + 2 * $split + 1.5}]]

# metal5 tracks off centre, away from the other side and from row 0
array set shift {4 0 3 0.7 2 -0.7 1 0.7}

# The generator's contacts cover only the left 40% of the plate, because Magic's DRC
# refuses via4 over them. A unit's metal4 plate is painted back to full width and
# takes via4 on the right. A slim dummy sits under a track with only the metal4 it
# needs.
proc tile {column row kind {shift 0}} {
    global turn pitchx edge height lift
    set x [expr {$column * $pitchx}]
    set y $height($row)
    set sign [expr {$turn ? -1 : 1}]
    box [um [expr {$sign * $x - 2.51}]] [um [expr {$sign * $y + $lift - 1.78}]] \
        [um [expr {$sign * $x - 2.51}]] [um [expr {$sign * $y + $lift - 1.78}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c_${turn}_${row}_$column w 3.16 l 3.16 ccov +40
    if {$turn} {
        upsidedown
        sideways
    }
    rect m3 [expr {$x - 3.27}] [expr {$y - 1.78}] [expr {$x + 2.53}] [expr {$y + 1.78}]
    if {$kind eq "slim"} {
        rect m4 [expr {$x + 2.33}] [expr {$y - $edge}] [expr {$x + 3.13}] [expr {$y + $edge}]
        rect m4 [expr {$x - 1.2}] [expr {$y - 0.3}] [expr {$x + 2.4}] [expr {$y + 0.3}]
        return
    }
    rect m4 [expr {$x - 2.115}] [expr {$y - 1.385}] [expr {$x + 0.655}] [expr {$y + 1.385}]
    rect m4 [expr {$x - 2.77}] [expr {$y - $edge}] [expr {$x - 2.415}] [expr {$y + $edge}]
    rect m4 [expr {$x - 2.77}] [expr {$y + 1.685}] [expr {$x + 3.13}] [expr {$y + $edge}]
    rect m4 [expr {$x - 2.77}] [expr {$y - $edge}] [expr {$x + 3.13}] [expr {$y - 1.685}]
    rect m4 [expr {$x + 0.955}] [expr {$y - $edge}] [expr {$x + 3.13}] [expr {$y + $edge}]
    if {$kind eq "dummy"} {
        rect m4 [expr {$x + 0.5}] [expr {$y - 0.5}] [expr {$x + 1.1}] [expr {$y + 0.5}]
    } else {
        via4 [expr {$x - 0.01}] [expr {$y + $shift}]
    }
}

# dummies tied on metal4, across to the next column and down to the next row
proc across {column row} {
    global pitchx height
    set x [expr {$column * $pitchx}]
    set y $height($row)
    rect m4 [expr {$x + 3.0}] [expr {$y - 0.5}] [expr {$x + $pitchx - 2.6}] [expr {$y + 0.5}]
}

proc down {column row left right depth} {
    global pitchx height
    set x [expr {$column * $pitchx}]
    rect m4 [expr {$x + $left}] [expr {$height([expr {$row - 1}]) + $depth}] \
        [expr {$x + $right}] [expr {$height($row) - $depth}]
}

# P and N are Cs on botp and botn, L and H the p side's halves (plo, phi), l and h
# the n side's (nlo, nhi), and D a dummy with both plates on vss. Rows 4 to 1 are
# written here and the half turn draws rows -1 to -4, so row 3 turns into the p row
# -3 and rows 2 and 1 into the n rows -2 and -1. Three units cannot be centred on a
# row of ten, so the centre column is dummies.
set plan {
    4 "D D D D D D D D D D D D D"
    3 "D N N N l N D N h N N N D"
    2 "D P P P H P D P L P P P D"
    1 "D P L P P P D P P P H P D"
}
array set bottom {P botp L plo H phi N botn l nlo h nhi}
array set level {botp 0.9 plo 0 phi -0.9 botn 0.9 nlo 0 nhi -0.9}
array set bus {botp -38.3 plo -37.3 phi -36.3 botn 38.3 nlo 37.3 nhi 36.3}
array set toward {botp -1 plo -1 phi -1 botn 1 nlo 1 nhi 1}
set topbus 42.8
set reach [expr {$height(4) + 1.5}]

foreach turn {0 1} {
    foreach {row line} $plan {
        set y $height($row)
        foreach net [array names bus] {
            set xs($net) {}
        }
        set column -6
        foreach letter $line {
            set x [expr {$column * $pitchx}]
            if {$letter ne "D"} {
                set net $bottom($letter)
                set side $toward($net)
                tile $column $row unit $shift($row)
                via2 [expr {$x + 1.6}] [expr {$y + $level($net)}]
                lappend xs($net) [expr {$x + 1.6}]
            } elseif {$column == 0 && $row < 4} {
                tile $column $row slim
            } else {
                tile $column $row dummy
            }
            incr column
        }
        down -6 $row -1.5 1.3 1.8
        down 0 $row -0.3 0.3 0.2
        down 6 $row -1.3 1.5 1.8
        if {$row == 4} {
            for {set column -6} {$column < 6} {incr column} {
                across $column $row
            }
            continue
        }

        # top-plate track, from the side's bus to just past the last unit
        set ytop [expr {$y + $shift($row)}]
        rect m5 [expr {$side * ($topbus + 0.8)}] [expr {$ytop - 0.8}] \
            [expr {-$side * (5 * $pitchx + 3.6)}] [expr {$ytop + 0.8}]

        # bottom-plate tracks on metal2 to the buses under the end column
        foreach net [array names bus] {
            if {[llength $xs($net)]} {
                set ytrack [expr {$y + $level($net)}]
                set far [expr {$side < 0 ? [tcl::mathfunc::max {*}$xs($net)] : [tcl::mathfunc::min {*}$xs($net)]}]
                rect m2 $bus($net) [expr {$ytrack - 0.16}] $far [expr {$ytrack + 0.16}]
                via1 $bus($net) $ytrack
            }
        }
    }

    # dummy row through the centre
    for {set column 1} {$column <= 6} {incr column} {
        tile $column 0 dummy
    }
    for {set column 1} {$column < 6} {incr column} {
        across $column 0
    }
    rect m4 1.4 -0.5 3.6 0.5

    # top-plate bus
    rect m5 [expr {-$topbus - 0.8}] [expr {-$height(3) - $shift(3) - 0.8}] \
        [expr {-$topbus + 0.8}] [expr {$height(2) + $shift(2) + 0.8}]
}
set turn 0

# No generated unit is symmetric under the turn, so the centre is plain metal.
rect m3 -2.53 -1.78 2.53 1.78
rect m4 -1.4 -1.4 1.4 1.4
via3 0 0

# bottom-plate buses on metal1 under the end columns
foreach net [array names bus] {
    rect m1 [expr {$bus($net) - 0.25}] [expr {-$reach}] [expr {$bus($net) + 0.25}] $reach
}
set floor [expr {$lift - $reach}]
set ring [expr {$lift - $height(4) - $edge}]
set lift 0

# drivers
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

proc gatestub {x from to} {
    rect m1 [expr {$x - 0.145}] $from [expr {$x + 0.145}] $to
    via1 $x $to
    via2 $x $to
}

proc stripstub {x from to} {
    via1 $x $from
    rect m2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $to
    via2 $x $to
}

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

proc tie {model w l x y side} {
    lassign [geometry $model $w $l] width
    rect li [expr {$x + $side * ($width / 2.0 + 0.085)}] [expr {$y - $w / 2.0 - 0.02}] \
        [expr {$x + $side * ($l / 2.0 + 0.06)}] [expr {$y + $w / 2.0 + 0.02}]
}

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

proc ear {xring y xstrap} {
    mcon $xring $y
    rect m1 $xring [expr {$y - 0.145}] $xstrap [expr {$y + 0.145}]
}

# drivers: nmos row, gates down
set yn -38.1
set yp -33.2
set n nfet_01v8
set p pfet_01v8
mos xuinvn $n 1 0.15 -0.79 $yn -1 -40.7 -1 ring -36.4
mos xdpn_a $n 1 0.15 -2.37 $yn -1 -40.0 -1 -37.1 -35.7
mos xdpn_b $n 1 0.15 -3.95 $yn -1 -40.0 -1 -37.1 -35.7
mos xupn_a $n 1 0.15 -5.53 $yn -1 -39.3 -1 -37.1 -36.4
mos xupn_b $n 1 0.15 -7.11 $yn -1 -39.3 -1 -37.1 -36.4
mos xdinvn $n 1 0.15 0.79 $yn -1 -40.0 1 ring -36.4
mos xunn_a $n 1 0.15 2.37 $yn -1 -40.7 1 -37.1 -35.7
mos xunn_b $n 1 0.15 3.95 $yn -1 -40.7 1 -37.1 -35.7
mos xdnn_a $n 1 0.15 5.53 $yn -1 -39.3 1 -37.1 -36.4
mos xdnn_b $n 1 0.15 7.11 $yn -1 -39.3 1 -37.1 -36.4

# drivers: pmos row, gates up
mos xuinvp $p 2 0.15 -0.79 $yp 1 -30.7 -1 ring -36.4
mos xdpp_a $p 2 0.15 -2.37 $yp 1 -30.0 -1 -35.0 -35.7
mos xdpp_b $p 2 0.15 -3.95 $yp 1 -30.0 -1 -35.0 -35.7
mos xupp_a $p 2 0.15 -5.53 $yp 1 -31.4 -1 -35.0 -36.4
mos xupp_b $p 2 0.15 -7.11 $yp 1 -31.4 -1 -35.0 -36.4
mos xdinvp $p 2 0.15 0.79 $yp 1 -30.0 1 ring -36.4
mos xunp_a $p 2 0.15 2.37 $yp 1 -30.7 1 -35.0 -35.7
mos xunp_b $p 2 0.15 3.95 $yp 1 -30.7 1 -35.0 -35.7
mos xdnp_a $p 2 0.15 5.53 $yp 1 -31.4 1 -35.0 -36.4
mos xdnp_b $p 2 0.15 7.11 $yp 1 -31.4 1 -35.0 -36.4

# driver tracks: references, drains, and gates below and above the rows
# u and dn each take the outer gate track in one row, so that the comparator's two
# outputs see the same wiring.
track -37.1 -7.33 7.33
track -35.0 -7.33 7.33
track -36.4 $bus(plo) -5.31
track -36.4 -3.16 -0.57
track -36.4 0.57 3.16
track -36.4 5.31 $bus(nlo)
track -35.7 $bus(phi) -2.15
track -35.7 2.15 $bus(nhi)
foreach {yub yu ydn} {-39.3 -40.7 -40.0 -31.4 -30.7 -30.0} {
    track $yub -7.11 -3.16
    track $yub 3.16 7.11
    track $yu -0.79 3.95
    track $ydn -3.95 0.79
}
spine -3.16 -39.3 -36.4 -31.4
spine 3.16 -39.3 -36.4 -31.4
spine 1.58 -40.7 -30.7
spine -1.58 -40.0 -30.0

# driven halves up to their buses
foreach {net y} {plo -36.4 nlo -36.4 phi -35.7 nhi -35.7} {
    rect m1 [expr {$bus($net) - 0.25}] $y [expr {$bus($net) + 0.25}] $floor
    via2 $bus($net) $y
    via1 $bus($net) $y
}

# supplies: vss from the nmos rings to both lower corners of the dummy ring
set vssbus 39.3
foreach side {-1 1} {
    set x [expr {$side * $vssbus}]
    ear [expr {$side * 7.9}] $yn $x
    rect m1 [expr {$x - 0.25}] [expr {$yn - 0.145}] [expr {$x + 0.25}] [expr {$ring - 1.0}]
    via1 $x [expr {$ring - 1.0}]
    via2 $x [expr {$ring - 1.0}]
    rect m3 [expr {$x - 0.3}] [expr {$ring - 1.3}] [expr {$x + 0.3}] [expr {$ring - 0.7}]
    via3 $x [expr {$ring - 1.0}]
    rect m4 [expr {$x - 0.2}] [expr {$ring - 1.2}] [expr {$x + 0.2}] [expr {$ring + 0.2}]
    rect m1 [expr {$side * 8.75}] -34.5 [expr {$side * 9.25}] -32.0
    ear [expr {$side * 7.9}] $yp [expr {$side * 9}]
}
rect nwell -7.95 -35.3 7.95 -31.1

# ports
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
pin topp metal5 [expr {-$topbus - 0.8}] 1.2 [expr {-$topbus + 0.8}] 2.8
pin topn metal5 [expr {$topbus - 0.8}] 1.2 [expr {$topbus + 0.8}] 2.8
pin botp metal1 [expr {$bus(botp) - 0.25}] 1.8 [expr {$bus(botp) + 0.25}] 2.2
pin botn metal1 [expr {$bus(botn) - 0.25}] 1.8 [expr {$bus(botn) + 0.25}] 2.2
pin u metal4 1.38 -38.0 1.78 -37.6
pin dn metal4 -1.78 -38.0 -1.38 -37.6
pin vrefp metal3 -7.0 -35.19 -6.6 -34.81
pin vrefn metal3 -7.0 -37.29 -6.6 -36.91
pin vdd metal1 -9.25 -33.4 -8.75 -33.0
pin vss metal1 [expr {-$vssbus - 0.25}] -30.2 [expr {-$vssbus + 0.25}] -29.8

gds write build/layout/capdac_s1.gds
quit -noprompt

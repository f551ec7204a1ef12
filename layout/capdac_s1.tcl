# capdac_s1: stage-1 MIM array and its DAC drivers, from the kit's device generators

load capdac_s1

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

# MIM array
#
# P and N are Cs on botp and botn, L and H the p side's halves (plo, phi), l and h the
# n side's (nlo, nhi), and D a dummy with its plates shorted to vss. A half of three
# units can only be centred on an odd grid, so the core is 7 by 9 with three dummies
# inside. Turning the array by 180 degrees swaps the p and n sides, which puts every
# capacitor's centroid at the centre.
set plan {
    "D D D D D D D D D"
    "D P l N D P N N D"
    "D N P P N P P N D"
    "D L N h P L N P D"
    "D H N P N P H P D"
    "D P N P D N P N D"
    "D N h N P N P h D"
    "D N P l N H P l D"
    "D P N N P N N P D"
    "D P P N D P L N D"
    "D D D D D D D D D"
}
set pitchx 6.2
set pitchy 5.3

# bottom-plate track in each row, by unit, and the bus it runs to
array set bottom {P botp L plo H phi D vss h nhi l nlo N botn}
array set level {botp -1.5 plo -1.0 phi -0.5 vss 0 nhi 0.5 nlo 1.0 botn 1.5}
array set bus {botp -29 plo -30 phi -31 botn 29 nlo 30 nhi 31}

set reach(topp) {}
set reach(topn) {}
foreach net {botp plo phi botn nlo nhi} {
    set rows($net) {}
}

set row 5
foreach line $plan {
    set y [expr {$row * $pitchy}]
    set column -4
    foreach net {botp plo phi botn nlo nhi topp topn} {
        set xs($net) {}
    }

    # Rows alternate which side each top plate leaves by, so the two tracks that share
    # a gap between rows belong to the same plate. Tracks of topp and topn side by side
    # coupled 36 fF across the amplifier input, which cost about a tenth of Cs/Ct.
    set toward(topp) [expr {$row % 2 == 0 ? 1 : -1}]
    set toward(topn) [expr {-$toward(topp)}]
    foreach unit $line {
        set x [expr {$column * $pitchx}]
        box [um [expr {$x - 2.51}]] [um [expr {$y - 1.78}]] [um [expr {$x - 2.51}]] [um [expr {$y - 1.78}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c_${row}_$column w 3.16 l 3.16
        set net $bottom($unit)
        set ytrack [expr {$y + $level($net)}]
        via2 [expr {$x + 1.34}] $ytrack
        if {$unit eq "D"} {
            rect m4 [expr {$x + 0.655}] [expr {$y - 0.5}] [expr {$x + 2.01}] [expr {$y + 0.5}]
        } elseif {$unit in {P L H}} {
            rect m4 [expr {$x - 0.93}] [expr {$y + $toward(topp) * 1.385}] [expr {$x - 0.53}] [expr {$y + $toward(topp) * 2.45}]
            lappend xs(topp) [expr {$x - 0.53}]
        } else {
            rect m4 [expr {$x - 0.93}] [expr {$y + $toward(topn) * 1.385}] [expr {$x - 0.53}] [expr {$y + $toward(topn) * 2.45}]
            lappend xs(topn) [expr {$x - 0.93}]
        }
        if {$unit ne "D"} {
            lappend xs($net) [expr {$x + 1.34}]
        }
        incr column
    }

    # top-plate tracks, topp to the left bus and topn to the right
    if {[llength $xs(topp)]} {
        set ytrack [expr {$y + $toward(topp) * 2.25}]
        rect m4 -28.3 [expr {$ytrack - 0.2}] [tcl::mathfunc::max {*}$xs(topp)] [expr {$ytrack + 0.2}]
        lappend reach(topp) $ytrack
    }
    if {[llength $xs(topn)]} {
        set ytrack [expr {$y + $toward(topn) * 2.25}]
        rect m4 [tcl::mathfunc::min {*}$xs(topn)] [expr {$ytrack - 0.2}] 28.3 [expr {$ytrack + 0.2}]
        lappend reach(topn) $ytrack
    }

    # bottom-plate tracks on metal2, each to its own bus on metal1
    foreach net {botp plo phi} {
        if {[llength $xs($net)]} {
            set ytrack [expr {$y + $level($net)}]
            rect m2 $bus($net) [expr {$ytrack - 0.16}] [tcl::mathfunc::max {*}$xs($net)] [expr {$ytrack + 0.16}]
            via1 $bus($net) $ytrack
            lappend rows($net) $ytrack
        }
    }
    foreach net {botn nlo nhi} {
        if {[llength $xs($net)]} {
            set ytrack [expr {$y + $level($net)}]
            rect m2 [tcl::mathfunc::min {*}$xs($net)] [expr {$ytrack - 0.16}] $bus($net) [expr {$ytrack + 0.16}]
            via1 $bus($net) $ytrack
            lappend rows($net) $ytrack
        }
    }
    rect m2 -32 [expr {$y - 0.16}] 32 [expr {$y + 0.16}]
    via1 -32 $y
    via1 32 $y
    incr row -1
}

# top-plate buses
rect m4 -28.3 [tcl::mathfunc::min {*}$reach(topp)] -27.7 [tcl::mathfunc::max {*}$reach(topp)]
rect m4 27.7 [tcl::mathfunc::min {*}$reach(topn)] 28.3 [tcl::mathfunc::max {*}$reach(topn)]

# drivers: nmos row, gates down
set yn -38.1
set yp -33.2
set n nfet_01v8
set p pfet_01v8
mos xuinvn $n 1 0.15 -0.79 $yn -1 -40.0 -1 ring -36.4
mos xdpn_a $n 1 0.15 -2.37 $yn -1 -40.7 -1 -37.1 -35.7
mos xdpn_b $n 1 0.15 -3.95 $yn -1 -40.7 -1 -37.1 -35.7
mos xupn_a $n 1 0.15 -5.53 $yn -1 -39.3 -1 -37.1 -36.4
mos xupn_b $n 1 0.15 -7.11 $yn -1 -39.3 -1 -37.1 -36.4
mos xdinvn $n 1 0.15 0.79 $yn -1 -40.7 1 ring -36.4
mos xunn_a $n 1 0.15 2.37 $yn -1 -40.0 1 -37.1 -35.7
mos xunn_b $n 1 0.15 3.95 $yn -1 -40.0 1 -37.1 -35.7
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
track -37.1 -7.33 7.33
track -35.0 -7.33 7.33
track -36.4 -30 -5.31
track -36.4 -3.16 -0.57
track -36.4 0.57 3.16
track -36.4 5.31 30
track -35.7 -31 -2.15
track -35.7 2.15 31
foreach {yub yu ydn} {-39.3 -40.0 -40.7 -31.4 -30.7 -30.0} {
    track $yub -7.11 -3.16
    track $yub 3.16 7.11
    track $yu -0.79 3.95
    track $ydn -3.95 0.79
}

# driven halves down to their buses
foreach {x y} {-30 -36.4 30 -36.4 -31 -35.7 31 -35.7} {
    via2 $x $y
    via1 $x $y
}
spine -3.16 -39.3 -36.4 -31.4
spine 3.16 -39.3 -36.4 -31.4
spine 1.58 -40.0 -30.7
spine -1.58 -40.7 -30.0

# bottom-plate and supply buses
foreach net {botp botn} {
    rect m1 [expr {$bus($net) - 0.25}] [tcl::mathfunc::min {*}$rows($net)] \
        [expr {$bus($net) + 0.25}] [tcl::mathfunc::max {*}$rows($net)]
}
foreach {net ybottom} {plo -36.4 phi -35.7 nlo -36.4 nhi -35.7} {
    rect m1 [expr {$bus($net) - 0.25}] $ybottom \
        [expr {$bus($net) + 0.25}] [tcl::mathfunc::max {*}$rows($net)]
}
foreach side {-1 1} {
    rect m1 [expr {$side * 31.75}] $yn [expr {$side * 32.25}] [expr {5 * $pitchy}]
    ear [expr {$side * 7.9}] $yn [expr {$side * 32}]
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
pin topp metal4 -28.3 -1.0 -27.7 -0.6
pin topn metal4 27.7 0.6 28.3 1.0
pin botp metal1 -29.25 -0.2 -28.75 0.2
pin botn metal1 28.75 -0.2 29.25 0.2
pin u metal4 1.38 -38.0 1.78 -37.6
pin dn metal4 -1.78 -38.0 -1.38 -37.6
pin vrefp metal3 -7.0 -35.19 -6.6 -34.81
pin vrefn metal3 -7.0 -37.29 -6.6 -36.91
pin vdd metal1 -9.25 -33.4 -8.75 -33.0
pin vss metal1 -32.25 -10.0 -31.75 -9.6

gds write build/layout/capdac_s1.gds
quit -noprompt

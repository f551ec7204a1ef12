# sampler_s1: stage-1 sampler from the kit's device generators

load sampler_s1

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# vias with their metal pads
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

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

# via stack from metal1 to metal4, with a metal3 pad of the minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# straight wires: metal2 bus across strips, metal3 track, metal4 spine
proc bus {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.16}]
}

proc track {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.19}] [expr {$y - 0.19}] [expr {max($x1, $x2) + 0.19}] [expr {$y + 0.19}]
}

proc spine {x args} {
    rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$args] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$args] + 0.2}]
    foreach y $args {
        via3 $x $y
    }
}

# finger pitch, guard-ring half width and half height, gate pad offset
proc geometry {model w l nf} {
    if {[string match p* $model]} {
        set hh [expr {$w / 2.0 + 0.83}]
        set pad [expr {$w / 2.0 + 0.32}]
    } else {
        set hh [expr {$w / 2.0 + 0.785}]
        set pad [expr {$w / 2.0 + 0.275}]
    }
    if {$nf == 1 || $l > 0.2} {
        set pitch [expr {$l + 0.29}]
    } else {
        set pitch [expr {$l + 0.33}]
    }
    return [list $pitch [expr {$nf * $pitch / 2.0 + 0.57}] $hh $pad]
}

# a device centred at x y; side -1 mirrors it, so its strips count from the right
proc device {name model w l nf x y {side 1}} {
    global dev
    lassign [geometry $model $w $l $nf] pitch hw hh pad
    box [um [expr {$x - $hw}]] [um [expr {$y - $hh}]] [um [expr {$x - $hw}]] [um [expr {$y - $hh}]]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1
    if {$side < 0} {
        select cell $name
        sideways
        select clear
    }
    array set d [list model $model w $w l $l nf $nf x $x y $y pitch $pitch hw $hw hh $hh pad $pad side $side]
    set dev($name) [array get d]
}

proc get {name key} {
    global dev
    array set d $dev($name)
    return $d($key)
}

# source or drain strip k, and gate finger i, counted from the left of the unmirrored device
proc sx {name k} {
    return [expr {[get $name x] + [get $name side] * ($k - [get $name nf] / 2.0) * [get $name pitch]}]
}

proc fx {name i} {
    return [expr {[get $name x] + [get $name side] * ($i + 0.5 - [get $name nf] / 2.0) * [get $name pitch]}]
}

# the pad rows a finger has: both, or one alternating row on a multi-finger nmos
proc padrows {name i} {
    if {[string match n* [get $name model]] && [get $name nf] > 1} {
        return [expr {$i % 2 ? 1 : -1}]
    }
    return {-1 1}
}

# gate: join the fingers with poly over the top ends, and every pad row with metal1
proc gates {name} {
    set y [get $name y]
    set w [get $name w]
    set nf [get $name nf]
    if {[string match n* [get $name model]] && $nf > 1} {
        rect poly [expr {min([fx $name 0], [fx $name [expr {$nf - 1}]]) - 0.165}] [expr {$y + $w / 2.0 + 0.09}] \
            [expr {max([fx $name 0], [fx $name [expr {$nf - 1}]]) + 0.165}] [expr {$y + $w / 2.0 + 0.44}]
    }
    foreach row {-1 1} {
        set xs {}
        for {set i 0} {$i < $nf} {incr i} {
            if {$row in [padrows $name $i]} {
                lappend xs [fx $name $i]
            }
        }
        if {[llength $xs]} {
            set ypad [expr {$y + $row * [get $name pad]}]
            rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ypad - 0.115}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ypad + 0.115}]
        }
    }
}

# via1 on strip k near its end on side dir
proc stripvia {name k dir} {
    set y [expr {[get $name y] + $dir * ([get $name w] / 2.0 - 0.16)}]
    via1 [sx $name $k] $y
    return $y
}

# via1 on strip k at height y
proc tap {name k y} {
    via1 [sx $name $k] $y
}

# strip k to a track at ytrack, by a metal2 stub
proc sdstub {name k dir ytrack} {
    set x [sx $name $k]
    set y [stripvia $name $k $dir]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ytrack
    via2 $x $ytrack
}

# gate pad row dir of finger i to a track at ytrack, by a metal1 stub; jog moves the via
# sideways, off a strip stub that runs on past the track
proc gstub {name i dir ytrack {jog 0}} {
    set x [fx $name $i]
    set ypad [expr {[get $name y] + $dir * [get $name pad]}]
    rect m1 [expr {$x - 0.145}] $ypad [expr {$x + 0.145}] $ytrack
    set xv [expr {$x + $jog * [get $name side]}]
    rect m1 [expr {min($x, $xv) - 0.145}] [expr {$ytrack - 0.16}] [expr {max($x, $xv) + 0.145}] [expr {$ytrack + 0.16}]
    via1 $xv $ytrack
    via2 $xv $ytrack
    return $xv
}

# strip k to its own guard ring on li, for a source on the supply
proc tie {name k} {
    set x [sx $name $k]
    set y [get $name y]
    set w [get $name w]
    set edge [expr {[get $name x] + ($x > [get $name x] ? 1 : -1) * [get $name hw]}]
    rect li [expr {min($x, $edge)}] [expr {$y - $w / 2.0 - 0.02}] [expr {max($x, $edge)}] [expr {$y + $w / 2.0 + 0.02}]
}

# contact on the guard ring's top or bottom edge at x
proc ear {name dir x} {
    mcon $x [expr {[get $name y] + $dir * [get $name hh]}]
}

# port label on a rectangle of metal
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# The p side is on the left and the n side is its mirror image. Rows are wired on metal1
# and metal2, the channels between rows on metal3 tracks, and metal4 spines cross rows.
# The pmos row sits half a pitch off the nmos row below it, so that no two stubs in the
# channel between them come within 0.58 um of each other.

set y2 -7.4
set y3 -15.45
set y4 -25.8
set y5 -35.4
set ym -46.0

# top-plate switches, one vdd well, gates on phe_b
device xtopp pfet_01v8_lvt 6 0.35 6 -6.19 0
device xtopd_a pfet_01v8_lvt 6 0.35 4 -1.85 0
device xtopd_b pfet_01v8_lvt 6 0.35 4 1.85 0 -1
device xtopn pfet_01v8_lvt 6 0.35 6 6.19 0 -1
foreach row {-1 1} {
    rect m1 -8.1 [expr {$row * 3.32 - 0.115}] 8.1 [expr {$row * 3.32 + 0.115}]
}
rect m1 -8.68 3.685 8.68 3.975
foreach x {-8.2 -5.5 -3.0 -0.6 0.6 3.0 5.5 8.2} {
    ear xtopp 1 $x
}
foreach name {xtopp xtopn} {
    foreach k {0 2 4 6} {
        tap $name $k 2.2
    }
}
bus 2.2 -8.11 8.11

# top plates on inner strips, so each carries half the junction of its strips
foreach k {1 3 5} {
    tap xtopp $k 0.6
    tap xtopn $k -0.6
}
foreach k {0 2 4} {
    tap xtopd_a $k 0.6
    tap xtopd_b $k -0.6
}
foreach k {1 3} {
    tap xtopd_a $k -0.6
    tap xtopd_b $k 0.6
}
bus 0.6 [sx xtopp 1] [sx xtopd_b 1]
bus -0.6 [sx xtopd_a 1] [sx xtopn 1]

# input switches and followers, nmos short as two mirrored units
device xfollowp nfet_01v8 4 0.15 1 -6.33 $y2
device xswp nfet_01v8 4 0.15 4 -3.56 $y2
device xshortn_a nfet_01v8_lvt 4 0.15 1 -0.79 $y2
device xshortn_b nfet_01v8_lvt 4 0.15 1 0.79 $y2 -1
device xswn nfet_01v8 4 0.15 4 3.56 $y2 -1
device xfollown nfet_01v8 4 0.15 1 6.33 $y2 -1
foreach name {xfollowp xswp xshortn_a xshortn_b xswn xfollown} {
    gates $name
}
rect m1 -6.63 [expr {$y2 + 2.16}] -2.54 [expr {$y2 + 2.39}]
rect m1 2.54 [expr {$y2 + 2.16}] 6.63 [expr {$y2 + 2.39}]
rect m1 -1.09 [expr {$y2 + 2.16}] 1.09 [expr {$y2 + 2.39}]
foreach s {p n} {
    foreach k {0 2 4} {
        tap xsw$s $k [expr {$y2 + 1.2}]
    }
    tap xfollow$s 1 [expr {$y2 + 1.2}]
    bus [expr {$y2 + 1.2}] [sx xfollow$s 1] [sx xsw$s 4]
}
foreach k {1 3} {
    tap xswp $k [expr {$y2 + 0.2}]
    tap xswn $k [expr {$y2 - 0.6}]
}
tap xshortn_a 0 [expr {$y2 + 0.2}]
tap xshortn_b 1 [expr {$y2 + 0.2}]
tap xshortn_a 1 [expr {$y2 - 0.6}]
tap xshortn_b 0 [expr {$y2 - 0.6}]
bus [expr {$y2 + 0.2}] [sx xswp 1] [sx xshortn_b 1]
bus [expr {$y2 - 0.6}] [sx xshortn_a 1] [sx xswn 1]
foreach name {xswp xshortn_a xshortn_b xswn} {
    ear $name -1 [get $name x]
}
ear xfollowp -1 -6.9
ear xfollown -1 6.9

# channel below the input switches: bottom plates to the pmos short, xp down, gp across
set c2a -10.9
set c2b -11.6
rect m2 -1.8 $c2a -1.6 [expr {$y2 + 0.2}]
via2 -1.7 $c2a
rect m2 1.6 $c2b 1.8 [expr {$y2 - 0.6}]
via2 1.7 $c2b
sdstub xfollowp 0 -1 $c2a
sdstub xfollown 0 -1 $c2a
gstub xfollowp 0 -1 $c2b
gstub xfollown 0 -1 $c2b

# pmos row: the yp and yn wells outside, vdd in the middle
device xchargep pfet_01v8 3 0.15 1 -17.425 $y3
device xliftp pfet_01v8 4 0.15 1 -15.375 $y3
device xzupp pfet_01v8 1 0.15 1 -11.275 $y3
device xckp pfet_01v8 2 0.15 1 -9.225 $y3
device xckbp2 pfet_01v8 2 0.15 1 -7.175 $y3
device xckbp1 pfet_01v8 2 0.15 1 -5.125 $y3
device xshortp_a pfet_01v8_lvt 5 0.35 2 -1.21 $y3
device xshortp_b pfet_01v8_lvt 5 0.35 2 1.21 $y3 -1
device xgap pfet_01v8 2 0.15 1 5.125 $y3
device xgbp pfet_01v8 2 0.15 1 7.175 $y3
device xgcp pfet_01v8 2 0.15 1 9.225 $y3
device xzupn pfet_01v8 1 0.15 1 11.275 $y3 -1
device xliftn pfet_01v8 4 0.15 1 15.375 $y3 -1
device xchargen pfet_01v8 3 0.15 1 17.425 $y3 -1
rect nwell -5.0 [expr {$y3 - 1.8}] 5.0 [expr {$y3 + 1.8}]
foreach name {xchargep xliftp xzupp xckp xckbp2 xckbp1 xgap xgbp xgcp xzupn xliftn xchargen} {
    gates $name
}
foreach row {-1 1} {
    rect m1 -1.83 [expr {$y3 + $row * 2.82 - 0.115}] 1.83 [expr {$y3 + $row * 2.82 + 0.115}]
}
foreach {name k} {xchargep 1 xliftp 0 xzupp 1 xckp 0 xckbp2 0 xckbp1 0 xzupn 1 xliftn 0 xchargen 1} {
    tie $name $k
}

# pmos short strips up to the bottom-plate tracks
foreach {name k y} [list xshortp_a 0 $c2a xshortp_a 1 $c2b xshortp_a 2 $c2a xshortp_b 0 $c2b xshortp_b 1 $c2a xshortp_b 2 $c2b] {
    sdstub $name $k 1 $y
}
track $c2a [sx xshortp_a 0] [sx xshortp_b 1]
track $c2b [sx xshortp_a 1] [sx xshortp_b 0]

# gp and gn across to the charge and lift devices
foreach s {p n} {
    sdstub xlift$s 1 1 $c2b
    gstub xcharge$s 0 1 $c2b
    track $c2b [get xcharge$s x] [get xfollow$s x]
}

# nmos row: bootstrap devices outside, clock and steering gates in the middle
set x -18.45
foreach {name w} {xguardp 2 xoffp 2 xgroundp 2 xzkickp 1 xzfollowp 1 xckbn2 2 xckbn1 2 xckn 1 xgan 1 xgao 2 \
        xgbn 1 xgbo 2 xgcn 1 xgco 2} {
    device $name nfet_01v8 $w 0.15 1 $x $y4
    set x [expr {$x + 2.05}]
}
foreach {name w} {xzfollown 1 xzkickn 1 xgroundn 2 xoffn 2 xguardn 2} {
    device $name nfet_01v8 $w 0.15 1 $x $y4 -1
    set x [expr {$x + 2.05}]
}
foreach name {xguardp xoffp xgroundp xzkickp xzfollowp xckbn2 xckbn1 xckn xgan xgao xgbn xgbo xgcn xgco \
        xzfollown xzkickn xgroundn xoffn xguardn} {
    gates $name
}
foreach name {xoffp xgroundp xckbn2 xckn xgan xgao xgbn xgbo xgcn xgco xgroundn xoffn} {
    tie $name 0
}

# channel between the pmos and nmos rows
set t(vdd) -19.0
set t(ckb) -19.7
set t(ck) -20.4
set t(gp) -21.1
set t(ph) -21.1
set t(gn) -21.1
set t(zp) -21.8
set t(ga) -21.8
set t(sc_n) -21.8
set t(zn) -21.8
set t(hold_n) -22.5
set t(sa_n) -22.5
set t(gc) -22.5
set t(sb_n) -23.2
set t(gb) -23.9

# strips: device, strip, side of the row it leaves, net
foreach {name k dir net} {
    xchargep 0 -1 vdd   xliftp 1 -1 gp   xzupp 0 -1 zp   xzupp 1 -1 vdd   xckp 0 -1 vdd   xckp 1 -1 ck
    xckbp2 0 -1 vdd   xckbp2 1 -1 ckb   xckbp1 0 -1 vdd   xckbp1 1 -1 ckb
    xgap 0 -1 ph   xgap 1 -1 ga   xgbp 0 -1 ph   xgbp 1 -1 gb   xgcp 0 -1 ph   xgcp 1 -1 gc
    xzupn 0 -1 zn   xzupn 1 -1 vdd   xliftn 1 -1 gn   xchargen 0 -1 vdd
    xguardp 1 1 gp   xzkickp 1 1 zp   xzfollowp 1 1 zp   xckbn1 1 1 ckb   xckn 1 1 ck
    xgan 1 1 ga   xgao 1 1 ga   xgbn 1 1 gb   xgbo 1 1 gb   xgcn 1 1 gc   xgco 1 1 gc
    xzfollown 1 1 zn   xzkickn 1 1 zn   xguardn 1 1 gn
} {
    sdstub $name $k $dir $t($net)
    lappend reach($net) [sx $name $k]
}

# gates: device, pad row, net, jog
foreach {name dir net jog} {
    xliftp -1 zp 0   xzupp -1 ck 0.3   xckp -1 ckb -0.3   xckbp2 -1 hold_n 0   xckbp1 -1 ph 0
    xgap -1 sa_n 0   xgbp -1 sb_n -0.3   xgcp -1 sc_n -0.3   xzupn -1 ck 0.3   xliftn -1 zn 0
    xguardp 1 vdd 0   xoffp 1 ckb 0   xgroundp 1 ckb 0   xzkickp 1 ck 0   xzfollowp 1 gp 0   xckbn2 1 hold_n 0
    xckbn1 1 ph -0.3   xckn 1 ckb 0   xgan 1 sa_n -0.3   xgbn 1 sb_n 0   xgcn 1 sc_n 0
    xzfollown 1 gn 0   xzkickn 1 ck 0   xgroundn 1 ckb 0   xoffn 1 ckb 0   xguardn 1 vdd 0
} {
    lappend reach($net) [gstub $name 0 $dir $t($net) $jog]
}
foreach net [array names reach] {
    track $t($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]
}

# steering switches and resistors
device xap nfet_01v8_lvt 5.85 0.15 2 -11.4 $y5
device xbp nfet_01v8_lvt 5.25 0.15 2 -8.85 $y5
device xcp nfet_01v8_lvt 4.5 0.15 2 -6.3 $y5
device xcn nfet_01v8_lvt 5.25 0.15 2 6.3 $y5 -1
device xbn nfet_01v8_lvt 4.5 0.15 2 8.85 $y5 -1
device xan nfet_01v8_lvt 4.5 0.15 2 11.4 $y5 -1
foreach name {xap xbp xcp xcn xbn xan} {
    gates $name
}
# At l 0.5 the generator left a sliver between body and contacts in this place, so l is 0.55.
set yr -35.405
foreach {name x} {xrsp -2.3 xrsn 2.3} {
    box [um [expr {$x - 1.99}]] [um [expr {$yr - 2.92}]] [um [expr {$x - 1.99}]] [um [expr {$yr - 2.92}]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 $name l 0.55
}

# levels on the outer strips, the steered side on the middle strip to its resistor
foreach {name level} {xap vcal2 xbp vcal1 xcp vcal0 xcn vcal1 xbn vcal0 xan vcal0} {
    foreach k {0 2} {
        tap $name $k [expr {$y5 + [dict get {vcal2 1.6 vcal1 0.9 vcal0 0.2} $level]}]
    }
    tap $name 1 [expr {$y5 - 1.2}]
}
bus [expr {$y5 + 1.6}] [sx xap 0] [sx xap 2]
bus [expr {$y5 + 0.9}] [sx xbp 0] [sx xcn 0]
bus [expr {$y5 + 0.2}] [sx xcp 0] [sx xan 0]
via1 -2.6 [expr {$y5 - 1.2}]
via1 2.6 [expr {$y5 - 1.2}]
bus [expr {$y5 - 1.2}] [sx xap 1] -2.6
bus [expr {$y5 - 1.2}] 2.6 [sx xan 1]

# channel between the nmos row and the steering switches
set u(vss) -28.2
set u(mp) -28.9
set u(ckbs) -28.9
set u(ph_b) -28.9
set u(mn) -28.9
set u(xp) -29.6
set u(xn) -29.6
set u(gc) -30.3
set u(gb) -31.0
set u(ga) -31.7

# sources on vss, tied to their rings, also reach the vss track on metal
foreach {name k dir net} {
    xoffp 0 -1 vss   xgroundp 0 -1 vss   xckbn2 0 -1 vss   xckn 0 -1 vss   xgan 0 -1 vss   xgao 0 -1 vss
    xgbn 0 -1 vss   xgbo 0 -1 vss   xgcn 0 -1 vss   xgco 0 -1 vss   xgroundn 0 -1 vss   xoffn 0 -1 vss
    xguardp 0 -1 mp   xoffp 1 -1 mp   xgroundp 1 -1 xp   xzkickp 0 -1 xp   xzfollowp 0 -1 xp
    xckbn2 1 -1 ckbs   xckbn1 0 -1 ckbs   xgao 1 -1 ga   xgbo 1 -1 gb   xgco 1 -1 gc
    xzfollown 0 -1 xn   xzkickn 0 -1 xn   xgroundn 1 -1 xn   xoffn 1 -1 mn   xguardn 0 -1 mn
} {
    sdstub $name $k $dir $u($net)
    lappend under($net) [sx $name $k]
}
foreach {name i dir net jog} {
    xgao 0 -1 ph_b -0.3   xgbo 0 -1 ph_b -0.3   xgco 0 -1 ph_b -0.3
    xap 1 1 ga 0   xbp 1 1 gb 0   xcp 1 1 gc 0   xcn 1 1 gc 0   xbn 1 1 gb 0   xan 1 1 ga 0
} {
    lappend under($net) [gstub $name $i $dir $u($net) $jog]
}
lappend under(xp) -6.55 -2.71
lappend under(xn) 6.55 2.71
foreach net [array names under] {
    track $u($net) [tcl::mathfunc::min {*}$under($net)] [tcl::mathfunc::max {*}$under($net)]
}

# boot capacitors, the n side mirrored so both bottom-plate contacts face the middle
foreach {name x side} {xcbp -9.5 1 xcbn 9.5 -1} {
    box [um [expr {$x - 7.05}]] [um [expr {$ym - 6.32}]] [um [expr {$x - 7.05}]] [um [expr {$ym - 6.32}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 12.24 l 12.24
    if {$side < 0} {
        select cell $name
        sideways
        select clear
    }
}

# spines: xp and xn from the followers and to the bottom plates, bottom plates to the
# resistors, the boot nodes to their wells, vdd from the top row
foreach side {-1 1} {
    set x [expr {$side * 6.55}]
    rect m3 [expr {$x - 0.35}] [expr {$c2a - 0.19}] [expr {$x + 0.35}] [expr {$c2a + 0.19}]
    spine $x $c2a $u(xp)

    # into the bottom plate on metal3, clear of the capacitor
    set x [expr {$side * 2.71}]
    spine $x $u(xp) [expr {$ym + 6.9}]
    rect m3 [expr {$x - 0.2}] [expr {$ym + 6.2}] [expr {$x + 0.2}] [expr {$ym + 6.9}]

    # the steered path's resistor, from the bottom-plate tracks
    set x [expr {$side * 1.0}]
    stack $x [expr {$y5 + 1.8}]
    spine $x [expr {$side < 0 ? $c2a : $c2b}] [expr {$y5 + 1.8}]

    # the boot node to its well, and down onto the capacitor's top plate without covering its contact
    set x [expr {$side * 16.0}]
    set y [expr {$y3 + 1.2}]
    mcon [expr {$side * 16.165}] $y
    mcon [expr {$side * 16.635}] $y
    rect m1 [expr {$side * 16.165}] [expr {$y - 0.145}] [expr {$side * 16.635}] [expr {$y + 0.145}]
    stack $x $y
    rect m4 [expr {$x - 0.2}] [expr {$ym + 5.925}] [expr {$x + 0.2}] $y
}
stack -8.4 3.83
spine -8.4 3.83 $t(vdd)

# ports
pin phe_b metal1 -8.0 3.22 -7.6 3.42
pin vdd metal1 -8.0 3.7 -7.6 3.95
pin vtop metal2 -7.9 2.06 -7.5 2.34
pin topp metal2 -7.6 0.46 -7.3 0.74
pin topn metal2 7.3 -0.74 7.6 -0.46
pin vinp metal2 -5.9 [expr {$y2 + 1.06}] -5.5 [expr {$y2 + 1.34}]
pin vinn metal2 5.5 [expr {$y2 + 1.06}] 5.9 [expr {$y2 + 1.34}]
pin botp metal2 -3.9 [expr {$y2 + 0.06}] -3.5 [expr {$y2 + 0.34}]
pin botn metal2 3.5 [expr {$y2 - 0.74}] 3.9 [expr {$y2 - 0.46}]
pin sh metal1 -0.2 [expr {$y2 + 2.18}] 0.2 [expr {$y2 + 2.37}]
pin sh_b metal1 -0.2 [expr {$y3 - 2.92}] 0.2 [expr {$y3 - 2.72}]
pin vss metal3 -0.15 [expr {$u(vss) - 0.15}] 0.15 [expr {$u(vss) + 0.15}]
foreach net {ph hold_n sa_n sb_n sc_n} {
    set x [tcl::mathfunc::min {*}$reach($net)]
    pin $net metal3 [expr {$x - 0.15}] [expr {$t($net) - 0.15}] [expr {$x + 0.15}] [expr {$t($net) + 0.15}]
}
pin ph_b metal3 -0.15 [expr {$u(ph_b) - 0.15}] 0.15 [expr {$u(ph_b) + 0.15}]
pin vcal2 metal2 -11.3 [expr {$y5 + 1.46}] -11.0 [expr {$y5 + 1.74}]
pin vcal1 metal2 -8.0 [expr {$y5 + 0.76}] -7.6 [expr {$y5 + 1.04}]
pin vcal0 metal2 -5.6 [expr {$y5 + 0.06}] -5.2 [expr {$y5 + 0.34}]
rect m2 9.0 2.0 9.5 2.5
pin phe metal2 9.05 2.05 9.45 2.45

gds write build/layout/sampler_s1.gds
quit -noprompt

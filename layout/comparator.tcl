# comparator: StrongARM latch from the kit's device generators

# The cell is its own mirror image about x = 0, with latchp, sump and outp on the left,
# except where the input, threshold, summing and latch nets cross over at the centre and
# at the equaliser between the summing links. A few hundredths of a femtofarad more on one
# latch or summing node than on its twin gave millivolts of offset, so each crossing is
# drawn to load its two nets alike.

load comparator

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a shape and its mirror image
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc hwire {layer y x1 x2 {half 0.1}} {
    both $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.1}} {
    both $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# centred rectangles {layer half-width half-height} at x y and -x y, or at x y alone
proc stack {x y mirror shapes} {
    foreach side [expr {$mirror ? {-1 1} : {1}}] {
        set xs [expr {$side * $x}]
        foreach shape $shapes {
            lassign $shape layer hx hy
            rect $layer [expr {$xs - $hx}] [expr {$y - $hy}] [expr {$xs + $hx}] [expr {$y + $hy}]
        }
    }
}

# vias with their metal pads
proc via1 {x y {mirror 1}} {
    stack $x $y $mirror {{m1 0.13 0.16} {m2 0.13 0.16} {via1 0.13 0.13}}
}

proc via2 {x y {mirror 1}} {
    stack $x $y $mirror {{m2 0.14 0.19} {m3 0.19 0.19} {via2 0.14 0.14}}
}

proc via3 {x y {mirror 1}} {
    stack $x $y $mirror {{m3 0.19 0.19} {m4 0.2 0.2} {via3 0.16 0.16}}
}

proc mcon {x y {mirror 1}} {
    stack $x $y $mirror {{li 0.085 0.085} {mcon 0.085 0.085} {m1 0.115 0.145}}
}

# A generated device with its diffusion centred at x y and its gate contacts on the top
# (side 1), the bottom (side -1) or neither (side 0). Source and drain strips sit at the
# finger pitch l + 0.29 from the diffusion's ends, and the gate contacts 0.275 (nmos) or
# 0.32 (pmos) out from its edge.
proc device {name model w l nf x y side args} {
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    set pmos [string match p* $model]
    set left [expr {$x - $width / 2.0 - ($pmos ? 0.18 : 0.0)}]
    if {$side < 0} {
        set below [expr {$pmos ? 0.5 : 0.44}]
        set contacts {topc 0 botc 1}
    } else {
        set below [expr {$pmos ? 0.31 : 0.13}]
        set contacts [expr {$side > 0 ? {topc 1 botc 0} : {topc 0 botc 0}}]
    }
    set bottom [expr {$y - $w / 2.0 - $below}]
    box [um $left] [um $bottom] [um $left] [um $bottom]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 {*}$contacts {*}$args
}

set nlvt nfet_01v8_lvt
set n nfet_01v8
set p pfet_01v8
set plvt pfet_01v8_lvt

# Row centres and the levels of the channels between them
set ytail 0.0
set yin1 2.2
set ylo [expr {$yin1 + 0.775}]
set yhi [expr {$ylo + 1.7}]
set yin2 [expr {$yhi + 0.775}]
set ylat1 [expr {$yin2 + 4.65}]
set ylow [expr {$ylat1 + 1.025}]
set yup [expr {$ylow + 0.84}]
set ylat2 [expr {$yup + 1.025}]
set yres [expr {$ylat2 + 1.9}]
set yreslat [expr {$ylat2 + 1.265}]

set yclkt [expr {$ytail - 1.275}]
set ytap [expr {$ytail - 1.85}]
set ybar1 [expr {$yin1 - 0.74}]
set yexit [expr {$ylo + 0.42}]
set ylink [expr {$ylo + 0.5}]
set yth [expr {$ylo + 0.85}]
set ycross [expr {$ylo + 1.25}]
set yacross [expr {$ylo + 1.255}]
set yback [expr {$ylo + 1.63}]
set ybar2 [expr {$yin2 + 0.74}]
set ysumn [expr {$yin2 + 3.05}]
set ysump [expr {$yin2 + 2.4}]
set ylinks [expr {($ysump + $ysumn) / 2.0}]
set ymid [expr {$ylow + 0.42}]
set yclk [expr {$yres + 0.82}]
set yvdd [expr {$yres + 1.35}]
set youtn [expr {$ylat1 - 2.445}]

# tail: two halves sharing the tail strip, gates down to clk
device xtail_l $n 2 0.15 1 -0.22 $ytail -1 viagate 0
device xtail_r $n 2 0.15 1 0.22 $ytail -1 viagate 0
rect poly -0.2 [expr {$yclkt - 0.165}] 0.2 [expr {$yclkt + 0.165}]
rect li -0.85 [expr {$yclkt - 0.085}] 0.85 [expr {$yclkt + 0.085}]
mcon 0.85 $yclkt
hwire m1 $yclkt 0.85 4.4 0.115
vwire m1 0.44 $ytap [expr {$ytail - 1.0}] 0.115
rect m1 -0.115 [expr {$ytail + 1.0}] 0.115 [expr {$ybar1 - 0.1}]

# substrate ties: a row under the tail and a column beside each input row
rect psd -2.65 [expr {$ytap - 0.2}] 2.65 [expr {$ytap + 0.2}]
rect psc -2.5 [expr {$ytap - 0.085}] 2.5 [expr {$ytap + 0.085}]
rect li -2.6 [expr {$ytap - 0.17}] 2.6 [expr {$ytap + 0.17}]
rect mcon -2.2 [expr {$ytap - 0.085}] 2.2 [expr {$ytap + 0.085}]
rect m1 -2.3 [expr {$ytap - 0.15}] 2.3 [expr {$ytap + 0.15}]
both psd -2.65 $ytap -2.25 [expr {$youtn + 0.35}]
both psc -2.535 $ytap -2.365 [expr {$youtn + 0.2}]
both li -2.62 $ytap -2.28 [expr {$youtn + 0.3}]

# Input rows. Each of the four devices has one finger in each row, at mirrored places,
# with a dummy at each end whose gate, source and drain are all on tail. The lower row
# has its gates up and the upper row its gates down, so the gate wiring stays between
# the rows, away from the tail, clk and the latch.
device xquad_a $nlvt 1 0.3 6 0 $yin1 1
device xquad_b $nlvt 1 0.3 6 0 $yin2 -1

# lower row: tail bar underneath
rect m1 -1.885 [expr {$ybar1 - 0.1}] 1.885 [expr {$ybar1 + 0.1}]
foreach x {1.77 1.18} {
    vwire m1 $x $ybar1 [expr {$yin1 - 0.4}] 0.115
}
rect m1 -0.115 $ybar1 0.115 [expr {$yin1 - 0.4}]

# Tail strips of the two rows: the outer ones joined on metal2, the centre ones on
# metal4, above the gate crossings and clear of the summing nodes' metal3.
via1 1.77 [expr {$yin1 + 0.25}]
via1 1.77 [expr {$yin2 - 0.25}]
vwire m2 1.77 [expr {$yin1 + 0.25}] [expr {$yin2 - 0.25}] 0.07
foreach {y down up} [list [expr {$yin1 - 0.25}] 0.5 0.16 [expr {$yin2 - 0.25}] 0.16 0.5] {
    via1 0 $y 0
    via2 0 $y 0
    via3 0 $y 0
    rect m3 -0.19 [expr {$y - $down}] 0.19 [expr {$y + $up}]
}
rect m4 -0.15 [expr {$yin1 - 0.25}] 0.15 [expr {$yin2 - 0.25}]

# dummy gates to the outer tail strips
hwire m1 $ylo 1.475 1.885 0.115
vwire m1 1.77 [expr {$yin1 + 0.4}] $ylo 0.115
hwire m1 $yhi 1.475 1.885 0.115
vwire m1 1.77 $yhi [expr {$yin2 - 0.4}] 0.115

# thresholds: each leaves at yth on its own side, and thn crosses under thp on li
vwire m1 0.295 $ylo $yth 0.115
hwire m1 $yth 0.295 2.9
rect m1 -0.41 $ycross -0.18 $yhi
rect m1 -0.41 [expr {$ycross - 0.1}] 0.41 [expr {$ycross + 0.1}]
rect m1 0.18 $yth 0.41 $ycross
rect li 0.13 $ylink 0.3 $yhi
rect m1 0.15 [expr {$yhi - 0.2}] 0.44 $yhi
rect li -0.38 [expr {$ylink - 0.085}] 0.3 [expr {$ylink + 0.085}]
mcon -0.295 $ylink 0

# inputs: each leaves at yexit on its own side, and they cross on metal2
vwire m1 0.885 $ylo $yexit 0.115
hwire m1 $yexit 0.885 2.9
rect m1 0.85 $yacross 1.05 $yhi
via1 0.95 $yacross 0
rect m2 -1.47 [expr {$yacross - 0.07}] 0.95 [expr {$yacross + 0.07}]
rect m2 -1.47 $yexit -1.33 $yacross
via1 -1.4 $yexit 0
via1 -0.95 [expr {$yhi - 0.05}] 0
rect m2 -1.02 $yback -0.88 [expr {$yhi - 0.05}]
rect m2 -0.95 [expr {$yback - 0.07}] 1.47 [expr {$yback + 0.07}]
rect m2 1.33 $yexit 1.47 $yback
via1 1.4 $yexit 0

# upper row: tail bars above the outer strips, drains up to the latch on metal1
rect m1 -1.885 [expr {$ybar2 - 0.1}] -1.065 [expr {$ybar2 + 0.1}]
rect m1 1.065 [expr {$ybar2 - 0.1}] 1.885 [expr {$ybar2 + 0.1}]
foreach x {1.77 1.18} {
    vwire m1 $x [expr {$yin2 + 0.4}] $ybar2 0.115
}
vwire m1 0.59 [expr {$yin2 + 0.4}] [expr {$ylat1 - 0.6}] 0.115

# Summing nodes. sump runs on metal3 from the lower input row to the upper latch row,
# first over sumn at x = -0.65 and then beside the latch between its nmos and pmos, and
# the mirror carries sumn. Each crosses to the other half on metal3 in the channel above
# the inputs. The two links lie one above the other, so the channel is made tall enough
# that the rows on either side load them alike.
via1 0.65 [expr {$yin1 + 0.3}]
via2 0.65 [expr {$yin1 + 0.3}]
vwire m3 0.65 [expr {$yin1 + 0.3}] $yin2 0.15
hwire m3 $yin2 0.5 1.75 0.15
vwire m3 1.6 $yin2 [expr {$ylat2 + 0.3}] 0.15
hwire m3 [expr {$ylat2 + 0.3}] 0.5 1.75 0.15
via2 0.65 [expr {$ylat2 + 0.3}]
via1 0.65 [expr {$ylat2 + 0.3}]
rect m3 -1.6 [expr {$ysump - 0.15}] 0.59 [expr {$ysump + 0.15}]
via2 0.59 $ysump 0
via1 0.59 $ysump 0
rect m3 -0.59 [expr {$ysumn - 0.15}] 1.6 [expr {$ysumn + 0.15}]
via2 -0.59 $ysumn 0
via1 -0.59 $ysumn 0

# Equaliser. It is turned a quarter so that its gate runs midway between the summing
# links, and eq leaves the gate at both ends at that height, which keeps eq as near sump as
# sumn. Magic keeps the lower left corner in place as it turns the device, which is 1.88
# by 0.73 once turned. The device sits 0.04 below the middle and eq 0.02 above it, which
# evens the two nodes' totals in the extraction.
set ydevice [expr {$ylinks - 0.04}]
set yeq [expr {$ylinks + 0.02}]
box [um -0.94] [um [expr {$ydevice - 0.365}]] [um -0.94] [um [expr {$ydevice - 0.365}]]
magic::gencell sky130::sky130_fd_pr__$n xeq w 1 l 0.15 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0
select cell xeq
rotate 90
select clear

# Strips to the summing metal1. Each lies under the other node's link, which loads the two
# nodes from the rows above and below more alike than the other way round.
mcon -0.4 [expr {$ydevice - 0.22}] 0
mcon 0.4 [expr {$ydevice + 0.22}] 0

# gate out to both edges
hwire li $yeq 0.69 2.0 0.085
mcon 2.0 $yeq
hwire m1 $yeq 2.0 2.8 0.07
via1 2.8 $yeq
via2 2.8 $yeq
hwire m3 $yeq 2.8 4.47 0.15

# Latch rows. The left half of the lower row is the latchn inverter and the left half of
# the upper row the latchp inverter, with the mirror on the right, so each pair is a
# cross-quad. The rows face each other with their gate contacts. Source and drain strips
# carry metal1 only over the part a wire lands on, which takes a few tenths of a
# femtofarad off each latch node. The lvt pmos are centred so that their longer diffusion
# and wider well grow outward only, which keeps their drain strips at x = 1.99 and their
# well 0.34 from the latch nmos. Beyond them the output inverters keep the minimum
# diffusion spacing of 0.27.
device xlatnn_a $n 1.5 0.3 1 -0.885 $ylat1 1 viadrn 40 viasrc +40
device xlatnp_a $n 1.5 0.3 1 0.885 $ylat1 1 viadrn +40 viasrc 40
device xlatnp_b $n 1.5 0.3 1 -0.885 $ylat2 -1 viadrn 40 viasrc -60
device xlatnn_b $n 1.5 0.3 1 0.885 $ylat2 -1 viadrn -60 viasrc 40
device xlatpn_a $plvt 1 0.35 1 -2.31 [expr {$ylat1 + 0.205}] 1 viadrn 50 viasrc 50
device xlatpp_a $plvt 1 0.35 1 2.31 [expr {$ylat1 + 0.205}] 1 viadrn 50 viasrc 50
device xlatpp_b $plvt 1 0.35 1 -2.31 [expr {$ylat2 - 0.205}] -1 viadrn -60 viasrc -60
device xlatpn_b $plvt 1 0.35 1 2.31 [expr {$ylat2 - 0.205}] -1 viadrn -60 viasrc -60

# drains of each inverter
hwire m1 [expr {$ylat1 + 0.2}] 1.99 1.18
hwire m1 [expr {$ylat2 - 0.2}] 1.99 1.18

# gate bars, with the output inverters' gates on the lower ones
hwire m1 $ylow 0.2 3.41 0.115
hwire m1 $yup 0.2 2.31 0.115

# Latch crossing: two mirror-image steps, latchp on metal2 and latchn under it on
# metal1, so the two nodes differ only in the layer of one short step. latchn's step
# ends in metal1 pads as large as latchp's vias, to load both nodes alike.
via1 -0.2 $ylow 0
rect m2 -0.27 $ylow -0.13 $ymid
rect m2 -0.27 [expr {$ymid - 0.07}] 0.27 [expr {$ymid + 0.07}]
rect m2 0.13 $ymid 0.27 $yup
via1 0.2 $yup 0
rect m1 -0.3 $ymid -0.1 $yup
rect m1 -0.3 [expr {$ymid - 0.1}] 0.3 [expr {$ymid + 0.1}]
rect m1 0.1 $ylow 0.3 $ymid
rect m1 -0.33 [expr {$yup - 0.16}] -0.07 [expr {$yup + 0.16}]
rect m1 0.07 [expr {$ylow - 0.16}] 0.33 [expr {$ylow + 0.16}]

# each inverter's drains to the other's gates, over its own drain strips
via1 1.99 [expr {$ylat1 + 0.2}]
via1 1.99 [expr {$yup - 0.05}]
vwire m2 1.99 [expr {$ylat1 + 0.2}] [expr {$yup - 0.05}] 0.07
via1 1.18 [expr {$ylat2 - 0.2}]
via1 1.18 [expr {$ylow + 0.05}]
vwire m2 1.18 [expr {$ylow + 0.05}] [expr {$ylat2 - 0.2}] 0.07

# Output inverters at the outer ends of the lower row, pmos in the row and nmos below it.
# The nmos has no gate contact: its gate finger runs on in poly to the pmos one.
device xoutpp $p 2 0.15 1 -3.41 [expr {$ylat1 - 0.295}] 1 viadrn +40 viasrc -40
device xoutnp $p 2 0.15 1 3.41 [expr {$ylat1 - 0.295}] 1 viadrn -40 viasrc +40
device xoutpn $n 1 0.15 1 -3.41 $youtn 0 viadrn -40 viasrc 40
device xoutnn $n 1 0.15 1 3.41 $youtn 0 viadrn 40 viasrc -40
vwire poly 3.41 [expr {$youtn + 0.5}] [expr {$ylat1 - 1.295}] 0.075
vwire m1 3.63 [expr {$youtn + 0.4}] [expr {$ylat1 - 1.2}] 0.115
hwire m1 $youtn 3.19 2.45
mcon 2.45 $youtn

# Resets: each device sits over the drain strip it resets, gates up to clk. The latch
# resets are in the pmos column just over the latch pmos, the summing-node resets higher,
# clear of the latch nmos.
device xreslp $p 1 0.15 1 -2.21 $yreslat 1 viadrn +60 viasrc +40
device xressp $p 1 0.15 1 -0.81 $yres 1 viadrn +60 viasrc +40
device xresln $p 1 0.15 1 2.21 $yreslat 1 viadrn +40 viasrc +60
device xressn $p 1 0.15 1 0.81 $yres 1 viadrn +40 viasrc +60
vwire m1 0.59 [expr {$ylat2 + 0.6}] [expr {$yres - 0.4}] 0.115
vwire m1 1.99 [expr {$ylat2 + 0.2}] [expr {$yreslat - 0.4}] 0.115
vwire m1 2.63 [expr {$ylat2 + 0.2}] [expr {$ylat2 + 0.53}] 0.115
hwire m1 [expr {$ylat2 + 0.53}] 2.63 2.43 0.115
vwire m1 2.43 [expr {$ylat2 + 0.53}] [expr {$yreslat - 0.4}] 0.115

# clk: across the reset gates, down both sides to the tail
hwire m1 $yclk 0.81 4.4 0.115
vwire m1 2.21 [expr {$yreslat + 0.82}] $yclk 0.115
rect m1 -0.81 [expr {$yclk - 0.115}] 0.81 [expr {$yclk + 0.115}]
via1 4.4 $yclk
via1 4.4 $yclkt
vwire m2 4.4 $yclkt $yclk 0.07

# Supplies. The pmos of each column share one vdd wire up to the reset row, and the
# well is tied along its top.
hwire m1 [expr {$ylat1 + 0.2}] 3.19 2.63 0.16
via1 2.86 [expr {$ylat1 + 0.2}]
via1 2.86 [expr {$ylat2 - 0.2}]
vwire m2 2.86 [expr {$ylat1 + 0.2}] [expr {$ylat2 - 0.2}] 0.07
hwire m1 [expr {$ylat2 - 0.2}] 2.86 2.63 0.16
foreach {x y} [list 2.43 $yreslat 1.03 $yres] {
    via1 $x $y
    via1 $x $yvdd
    vwire m2 $x $y $yvdd 0.07
}
both nwell -4.0 [expr {$ylat1 - 1.605}] -1.665 [expr {$yvdd + 0.45}]
rect nwell -4.0 [expr {$ylat2 + 1.09}] 4.0 [expr {$yvdd + 0.45}]
rect nsd -3.7 [expr {$yvdd - 0.2}] 3.7 [expr {$yvdd + 0.2}]
rect nsc -3.55 [expr {$yvdd - 0.085}] 3.55 [expr {$yvdd + 0.085}]
rect li -3.65 [expr {$yvdd - 0.17}] 3.65 [expr {$yvdd + 0.17}]
rect mcon -3.3 [expr {$yvdd - 0.085}] 3.3 [expr {$yvdd + 0.085}]
rect m1 -3.4 [expr {$yvdd - 0.15}] 3.4 [expr {$yvdd + 0.15}]

# ports
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
pin inp metal1 -2.9 [expr {$yexit - 0.1}] -2.7 [expr {$yexit + 0.1}]
pin inn metal1 2.7 [expr {$yexit - 0.1}] 2.9 [expr {$yexit + 0.1}]
pin thn metal1 -2.9 [expr {$yth - 0.1}] -2.7 [expr {$yth + 0.1}]
pin thp metal1 2.7 [expr {$yth - 0.1}] 2.9 [expr {$yth + 0.1}]
pin eq metal3 -4.47 [expr {$yeq - 0.15}] -4.17 [expr {$yeq + 0.15}]
pin clk metal2 -4.47 [expr {$ylat1 - 0.2}] -4.33 [expr {$ylat1 + 0.2}]
pin outp metal1 -3.745 [expr {$ylat1 - 1.7}] -3.515 [expr {$ylat1 - 1.4}]
pin outn metal1 3.515 [expr {$ylat1 - 1.7}] 3.745 [expr {$ylat1 - 1.4}]
pin vdd metal1 -0.2 [expr {$yvdd - 0.15}] 0.2 [expr {$yvdd + 0.15}]
pin vss metal1 -0.2 [expr {$ytap - 0.15}] 0.2 [expr {$ytap + 0.15}]

gds write build/layout/comparator.gds
quit -noprompt

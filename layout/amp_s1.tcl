# amp_s1: stage-1 residue amplifier, drawn from the kit's device generators
units microns
drc off
load amp_s1

# degeneration strip length, set against the extracted stage gain
set rs_l 7.25

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.165
    square metal2 $x $y 0.165
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc mcon {x y} {
    square locali $x $y 0.1
    square metal1 $x $y 0.145
    square viali $x $y 0.085
}

# one device from the kit's generator, centred on (x, y)
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set b [box values]
    move [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    select clear
}

# x of a source-drain strip and of a gate finger in a generated MOS
proc strip {x nf pitch i} {
    return [expr {$x + ($i - $nf / 2.0) * $pitch}]
}

proc finger {x nf pitch j} {
    return [expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}]
}

# half width of a generated MOS with its guard ring
proc half {nf pitch} {
    return [expr {$nf * $pitch / 2.0 + 0.835}]
}

# via1 onto the listed strips at height y
proc vias {x nf pitch y strips} {
    foreach i $strips {
        via1 [strip $x $nf $pitch $i] $y
    }
}

proc grid {value} {
    return [expr {round($value * 100) / 100.0}]
}

# devices: finger width and pitch
set pair_w 25
set pair_pitch 0.54
set tail_w 57.45
set tail_pitch 1.29
set neut_pitch 0.48

# columns
set tail_x {-15.45 -5.15 5.15 15.45}
set pair_half [half 2 $pair_pitch]
set centre_half [half 4 $pair_pitch]
set pair_x [expr {$centre_half + 1.2 + $pair_half}]
set island [expr {$pair_x + $pair_half}]
set well [expr {$island + 1.635}]
set neut_x [expr {$well + 0.5 + [half 4 $neut_pitch]}]
set pair_a [list [expr {-$pair_x}] $pair_x]
set neut_a [list [expr {-$neut_x}] $neut_x]
set short_x 23.0
set short_nf 6
set short_half [expr {$short_nf * 0.24}]

# rows, from the tails up; the pair and everything above it follow the degeneration's length
set tail_h [expr {$tail_w / 2.0}]
set tail_y [expr {$tail_h + 3.35}]
set rs_y [grid [expr {$tail_y + $tail_h + 3.45 + $rs_l / 2.0 + 2.02}]]
set pair_y [grid [expr {$rs_y + $rs_l / 2.0 + 2.02 + 21.2}]]
set pair_h [expr {$pair_w / 2.0}]
set island_h [expr {$pair_h + 1.05}]
set pad_lo [expr {$pair_h + 0.16}]
set pad_hi [expr {$pair_h + 0.39}]
set rail_on [expr {$pair_y + 21.5}]
set rail_op [expr {$pair_y + 23.5}]
set short_y [expr {$pair_y + 22.5}]
set low_y [expr {$pair_y + 33.16}]
set high_y [expr {$pair_y + 49.7}]
set rail_vdd [expr {$pair_y + 59.0}]

# tails, xt1 outside and xt2 inside for a common centroid
foreach name {xt1a xt2a xt2b xt1b} x $tail_x {
    place $name sky130_fd_pr__nfet_01v8 $x $tail_y w $tail_w l 1 nf 6 guard 1
}

# degeneration, both strips between the sources
place xrs sky130_fd_pr__res_high_po_5p73 0 $rs_y l $rs_l nx 2

# input pair, each device in its own isolated p-well: xm1 outside, xm2 in the middle
place xm1a sky130_fd_pr__nfet_01v8 [lindex $pair_a 0] $pair_y w $pair_w l 0.25 nf 2 guard 1
place xm2 sky130_fd_pr__nfet_01v8 0 $pair_y w $pair_w l 0.25 nf 4 guard 1
place xm1b sky130_fd_pr__nfet_01v8 [lindex $pair_a 1] $pair_y w $pair_w l 0.25 nf 2 guard 1

# neutralisation beside the pair
place xn1 sky130_fd_pr__nfet_01v8 [lindex $neut_a 0] $pair_y w 35 l 0.15 nf 4 guard 1
place xn2 sky130_fd_pr__nfet_01v8 [lindex $neut_a 1] $pair_y w 35 l 0.15 nf 4 guard 1

# loads: two rows of six strips, dummies at both ends, strings a0 b0 b1 a1 between
place xll sky130_fd_pr__res_high_po_5p73 0 $low_y l 9.5 nx 6
place xlh sky130_fd_pr__res_high_po_5p73 0 $high_y l 9.5 nx 6

# output short
place xshort sky130_fd_pr__pfet_01v8 $short_x $short_y w 8 l 0.15 nf $short_nf guard 1

# deep n-well under the pair, with its n-well ring and the wells between the islands
set inner [expr {$well - 0.4}]
rect dnwell -$inner [expr {$pair_y - $island_h - 1.23}] $inner [expr {$pair_y + $island_h + 1.23}]
rect nwell -$well [expr {$pair_y - $island_h - 1.63}] $well [expr {$pair_y - $island_h}]
rect nwell -$well [expr {$pair_y + $island_h}] $well [expr {$pair_y + $island_h + 1.63}]
rect nwell -$well [expr {$pair_y - $island_h}] -$island [expr {$pair_y + $island_h}]
rect nwell $island [expr {$pair_y - $island_h}] $well [expr {$pair_y + $island_h}]
rect nwell [expr {-$centre_half - 1.2}] [expr {$pair_y - $island_h}] -$centre_half [expr {$pair_y + $island_h}]
rect nwell $centre_half [expr {$pair_y - $island_h}] [expr {$centre_half + 1.2}] [expr {$pair_y + $island_h}]

# tails: vtail over the gate pads, sources to vss, drains to sp (xt1) and sn (xt2)
set top [expr {$tail_y + $tail_h + 0.16}]
rect metal1 [expr {[finger [lindex $tail_x 0] 6 $tail_pitch 0] - 0.48}] $top [expr {[finger [lindex $tail_x 3] 6 $tail_pitch 5] + 0.48}] [expr {$top + 0.23}]
rect metal2 -20.2 [expr {$tail_y + 11.75}] 20.2 [expr {$tail_y + 12.25}]
rect metal2 -20.2 [expr {$tail_y + 8.75}] 20.2 [expr {$tail_y + 9.25}]
rect metal2 -21.3 [expr {$tail_y - 12.25}] 21.3 [expr {$tail_y - 11.75}]
foreach x $tail_x net {sp sn sn sp} {
    vias $x 6 $tail_pitch [expr {$tail_y - 12}] {0 2 4 6}
    vias $x 6 $tail_pitch [expr {$tail_y + ($net eq "sp" ? 12 : 9)}] {1 3 5}
}

# substrate taps of the tails on one vss bar below them
set ring [expr {$tail_y - $tail_h - 0.785}]
rect metal1 -21.3 0.5 21.3 [expr {$tail_y - $tail_h - 0.55}]
foreach x $tail_x {
    for {set i -3} {$i <= 3} {incr i} {
        mcon [expr {$x + $i * 1.2}] $ring
    }
}
foreach x {-20.9 20.9} {
    rect metal2 [expr {$x - 0.25}] 1.2 [expr {$x + 0.25}] [expr {$tail_y - 11.75}]
    via1 $x 1.5
}

# degeneration ends
set rs_in [expr {$rs_l / 2.0 - 0.025}]
set rs_out [expr {$rs_l / 2.0 + 2.02}]
rect metal1 -5.95 [expr {$rs_y + $rs_in}] 5.95 [expr {$rs_y + $rs_out}]
rect metal1 -5.95 [expr {$rs_y - $rs_out}] 5.95 [expr {$rs_y - $rs_in}]

# pair gates: pads joined over the left guard ring, xm1 up to inp and xm2 down to inn
set up [expr {$pair_pitch / 2.0}]
foreach x $pair_a {
    set join [expr {$x - $pair_half + 0.125}]
    rect metal1 $join [expr {$pair_y - $pad_hi}] [expr {$join + 0.28}] [expr {$pair_y + $pad_hi}]
    rect metal1 $join [expr {$pair_y + $pad_lo}] [expr {$x + $up + 0.145}] [expr {$pair_y + $pad_hi}]
    rect metal1 $join [expr {$pair_y - $pad_hi}] [expr {$x - $up + 0.145}] [expr {$pair_y - $pad_lo}]
    rect metal1 [expr {$x + $up - 0.145}] [expr {$pair_y + $pad_lo}] [expr {$x + $up + 0.145}] [expr {$pair_y + 19.45}]
    via1 [expr {$x + $up}] [expr {$pair_y + 19.2}]
}
set join [expr {-$centre_half + 0.125}]
set down [finger 0 4 $pair_pitch 0]
rect metal1 $join [expr {$pair_y - $pad_hi}] [expr {$join + 0.28}] [expr {$pair_y + $pad_hi}]
rect metal1 $join [expr {$pair_y + $pad_lo}] [expr {[finger 0 4 $pair_pitch 3] + 0.145}] [expr {$pair_y + $pad_hi}]
rect metal1 $join [expr {$pair_y - $pad_hi}] [expr {[finger 0 4 $pair_pitch 2] + 0.145}] [expr {$pair_y - $pad_lo}]
rect metal1 [expr {$down - 0.145}] [expr {$pair_y - 19.45}] [expr {$down + 0.145}] [expr {$pair_y - $pad_lo}]
via1 $down [expr {$pair_y - 19.2}]

# pair drains and sources, each p-well tied to its source
foreach x $pair_a {
    set tie [expr {$x + $pair_half - 0.265}]
    via1 $x [expr {$pair_y + 3}]
    vias $x 2 $pair_pitch [expr {$pair_y - 1}] {0 2}
    mcon $tie [expr {$pair_y - 1}]
    via1 $tie [expr {$pair_y - 1}]
}
set tie [expr {$centre_half - 0.265}]
vias 0 4 $pair_pitch [expr {$pair_y + 1}] {1 3}
vias 0 4 $pair_pitch [expr {$pair_y - 3}] {0 2 4}
mcon $tie [expr {$pair_y - 3}]
via1 $tie [expr {$pair_y - 3}]

# neutralisation: gates joined over the left guard ring, every strip to its output
foreach x $neut_a {
    rect metal1 [expr {$x - 1.67}] [expr {$pair_y - 17.89}] [expr {$x - 1.39}] [expr {$pair_y + 17.89}]
    rect metal1 [expr {$x - 1.67}] [expr {$pair_y + 17.66}] [expr {$x + 0.865}] [expr {$pair_y + 17.89}]
    rect metal1 [expr {$x - 1.67}] [expr {$pair_y - 17.89}] [expr {$x + 0.385}] [expr {$pair_y - 17.66}]
}
set x [lindex $neut_a 0]
rect metal1 [expr {$x - 0.385}] [expr {$pair_y + 17.66}] [expr {$x - 0.095}] [expr {$pair_y + 19.45}]
via1 [expr {$x - 0.24}] [expr {$pair_y + 19.2}]
vias $x 4 $neut_pitch [expr {$pair_y + 1}] {0 1 2 3 4}
set x [lindex $neut_a 1]
rect metal1 [expr {$x - 0.865}] [expr {$pair_y - 19.45}] [expr {$x - 0.575}] [expr {$pair_y - 17.66}]
via1 [expr {$x - 0.72}] [expr {$pair_y - 19.2}]
vias $x 4 $neut_pitch [expr {$pair_y + 3}] {0 1 2 3 4}

# rails of the pair row
set edge [expr {$island + 0.035}]
rect metal2 [expr {-$neut_x - 0.6}] [expr {$pair_y + 18.95}] 5.0 [expr {$pair_y + 19.45}]
rect metal2 -1.1 [expr {$pair_y - 19.45}] [expr {$neut_x - 0.4}] [expr {$pair_y - 18.95}]
rect metal2 -4.8 [expr {$pair_y + 2.75}] [expr {$neut_x + 1.2}] [expr {$pair_y + 3.25}]
rect metal2 [expr {-$neut_x - 1.2}] [expr {$pair_y + 0.75}] 1.0 [expr {$pair_y + 1.25}]
rect metal2 -$edge [expr {$pair_y - 1.25}] $edge [expr {$pair_y - 0.75}]
rect metal2 -1.35 [expr {$pair_y - 3.25}] 2.8 [expr {$pair_y - 2.75}]

# sp and sn down to the degeneration and the tails
foreach x {-2.4 2.4} rail [list [expr {$pair_y - 1}] [expr {$pair_y - 3}]] \
        pad [list [expr {$rs_y + $rs_in + 1}] [expr {$rs_y - $rs_in - 1}]] tail [list [expr {$tail_y + 12}] [expr {$tail_y + 9}]] {
    rect metal3 [expr {$x - 0.2}] $tail [expr {$x + 0.2}] $rail
    via2 $x $rail
    via1 $x $pad
    via2 $x $pad
    via2 $x $tail
}

# loads: strings straight down from vdd, dummies shorted to vdd
for {set k 0} {$k < 6} {incr k} {
    set x [expr {($k - 2.5) * 6.21}]
    rect metal1 [expr {$x - 2.845}] [expr {$low_y + 4.725}] [expr {$x + 2.845}] [expr {$high_y - 4.725}]
    rect metal1 [expr {$x - 0.5}] [expr {$high_y + 4.725}] [expr {$x + 0.5}] [expr {$rail_vdd + 0.25}]
    via1 $x $rail_vdd
    if {$k == 1 || $k == 4} {
        rect metal1 [expr {$x - 0.5}] [expr {$rail_on - 0.25}] [expr {$x + 0.5}] [expr {$low_y - 4.725}]
        via1 $x $rail_on
    } elseif {$k == 2 || $k == 3} {
        rect metal1 [expr {$x - 0.5}] [expr {$rail_op - 0.25}] [expr {$x + 0.5}] [expr {$low_y - 4.725}]
        via1 $x $rail_op
    }
}
foreach side {-1 1} {
    set edge [expr {$side * 20.1}]
    rect metal1 [expr {min($edge, $side * 17.0)}] [expr {$low_y - 6.5}] [expr {max($edge, $side * 17.0)}] [expr {$low_y - 5.0}]
    rect metal1 [expr {$edge - 0.4}] [expr {$low_y - 6.5}] [expr {$edge + 0.4}] [expr {$rail_vdd + 0.25}]
    via1 $edge $rail_vdd
}
rect metal2 -20.6 [expr {$rail_vdd - 0.5}] 25.5 [expr {$rail_vdd + 0.5}]
rect metal2 -9.8 [expr {$rail_on - 0.25}] [expr {$short_x + $short_half + 0.26}] [expr {$rail_on + 0.25}]
rect metal2 -8.5 [expr {$rail_op - 0.25}] [expr {$short_x + $short_half + 0.26}] [expr {$rail_op + 0.25}]

# outputs from the pair row up to the load rails
rect metal3 8.0 [expr {$pair_y + 3}] 8.4 $rail_on
via2 8.2 [expr {$pair_y + 3}]
via2 8.2 $rail_on
rect metal3 -8.4 [expr {$pair_y + 1}] -8.0 $rail_op
via2 -8.2 [expr {$pair_y + 1}]
via2 -8.2 $rail_op

# output short: gates over the left guard ring, n-well ring to vdd
vias $short_x $short_nf 0.48 $rail_op {0 2 4 6}
vias $short_x $short_nf 0.48 $rail_on {1 3 5}
set gate_left [expr {$short_x - $short_half - 0.71}]
set ring_x [expr {$short_x + $short_half + 0.57}]
rect metal1 $gate_left [expr {$short_y - 4.435}] [expr {$gate_left + 0.28}] [expr {$short_y + 4.435}]
rect metal1 $gate_left [expr {$short_y + 4.205}] [expr {$short_x + $short_half - 0.095}] [expr {$short_y + 4.435}]
rect metal1 $gate_left [expr {$short_y - 4.435}] [expr {$short_x + $short_half - 0.575}] [expr {$short_y - 4.205}]
mcon $ring_x [expr {$short_y + 3}]
via1 $ring_x [expr {$short_y + 3}]
via2 $ring_x [expr {$short_y + 3}]
rect metal3 [expr {$ring_x - 0.2}] [expr {$short_y + 3}] [expr {$ring_x + 0.2}] $rail_vdd
via2 $ring_x $rail_vdd

# n-well ring of the deep n-well to vdd
set band [expr {$pair_y + $island_h + 0.7}]
rect nsubdiff -2.6 [expr {$band - 0.3}] 2.6 [expr {$band + 0.3}]
rect nsubdiffcont -2.4 [expr {$band - 0.085}] 2.4 [expr {$band + 0.085}]
rect locali -2.52 [expr {$band - 0.12}] 2.52 [expr {$band + 0.12}]
for {set x -2.0} {$x <= 2.0} {set x [expr {$x + 1.0}]} {
    mcon $x $band
}
rect metal1 -2.3 [expr {$band - 0.15}] 2.3 [expr {$band + 0.15}]
via1 0 $band
via2 0 $band
rect metal3 -0.2 $band 0.2 $rail_vdd
via2 0 $rail_vdd

# ports
proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin inp metal2 [expr {-$neut_x - 0.6}] [expr {$pair_y + 18.95}] [expr {-$neut_x + 0.4}] [expr {$pair_y + 19.45}]
pin inn metal2 [expr {$neut_x - 1.4}] [expr {$pair_y - 19.45}] [expr {$neut_x - 0.4}] [expr {$pair_y - 18.95}]
pin outp metal2 -2 [expr {$rail_op - 0.25}] -1 [expr {$rail_op + 0.25}]
pin outn metal2 -2 [expr {$rail_on - 0.25}] -1 [expr {$rail_on + 0.25}]
pin rstb metal1 $gate_left [expr {$short_y - 1}] [expr {$gate_left + 0.28}] [expr {$short_y + 1}]
pin vtail metal1 -1 $top 1 [expr {$top + 0.23}]
pin vdd metal2 -1 [expr {$rail_vdd - 0.5}] 1 [expr {$rail_vdd + 0.5}]
pin vss metal1 -1 0.5 1 1.5

gds write build/layout/amp_s1.gds
quit -noprompt

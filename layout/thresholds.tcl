# thresholds: threshold chain of a stage, from the kit's device generators

# The four taps are 8-finger snakes in one row at the generator's own finger pitch, in the
# order hp hn lp ln between 2-finger dummies. Swapping inp with inn and thhi with thlo
# mirrors the row, and each node has its inn tap just right of its inp tap, so a linear
# gradient moves both nodes' tap ratios alike. The two MIM arrays sit over the taps with
# their bottom plates on vss, and the two mirror devices sit below the row.

load thresholds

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
    rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# Resistor row. The extracted length of an 8-finger snake is 8 l - 3.25 um, so l = 48.66
# gives 386.03 um.
set pitch 0.83
set left -14.7
set fingers 8
set length 48.66

proc finger {index} {
    global left pitch
    return [expr {$left + $index * $pitch + 0.175}]
}

proc snake {name first count} {
    global left pitch length
    box [um [expr {$left + $first * $pitch}]] 0um [um [expr {$left + $first * $pitch}]] 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name \
        l $length nx $count snake 1 guard 0
}

# terminal at the foot of a finger, down on metal1 to a track at y
proc drop {x y} {
    mcon $x 1.0
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] 1.0
    via1 $x $y
}

# two neighbouring terminals joined on li
proc bridge {index} {
    rect li [expr {[finger $index] - 0.175}] 0.6 [expr {[finger [expr {$index + 1}]] + 0.175}] 1.4
}

snake xdummy_l 0 2
snake xtaphp 2 $fingers
snake xtaphn 10 $fingers
snake xtaplp 18 $fingers
snake xtapln 26 $fingers
snake xdummy_r 34 2

# tap tracks: inp, inn and vss on metal2 below the row
set yinp -1.2
set yinn -2.0
set yvss -2.8
set ynode -3.6

drop [finger 2] $yinp
drop [finger 18] $yinp
track $yinp [finger 2] [finger 18]
drop [finger 17] $yinn
drop [finger 33] $yinn
track $yinn [finger 17] [finger 33]

# threshold nodes, between the taps of each pair
set xhi [expr {([finger 9] + [finger 10]) / 2.0}]
set xlo [expr {([finger 25] + [finger 26]) / 2.0}]
bridge 9
bridge 25
drop $xhi $ynode
drop $xlo $ynode

# dummies on vss
bridge 0
bridge 34
set xdl [expr {([finger 0] + [finger 1]) / 2.0}]
set xdr [expr {([finger 34] + [finger 35]) / 2.0}]
drop $xdl $yvss
drop $xdr $yvss
track $yvss -15.0 15.0

# Decoupling. The generator joins each column of plates but not the columns. The bottom
# plates are joined row by row on metal3 across the gaps between columns, where no
# top-plate metal runs above them, and each array's top plates get a metal4 bar across its
# inner edge, clear of the bottom-plate columns that end there. thhi is the upper array
# and thlo the lower, both leaving on a side run. The generator puts an array's centre
# 9.93 um left of the box and 7.74 um below it.
set yupper 37.33
set ylower 11.33
box 9.93um [um [expr {$yupper + 7.74}]] 9.93um [um [expr {$yupper + 7.74}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xdechi w 3.16 l 3.16 nx 5 ny 5
box 9.93um [um [expr {$ylower + 7.74}]] 9.93um [um [expr {$ylower + 7.74}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xdeclo w 3.16 l 3.16 nx 5 ny 5
foreach y [list $ylower $yupper] {
    foreach row {-9.52 -4.76 0 4.76 9.52} {
        rect m3 -14.95 [expr {$y + $row - 1.78}] 14.95 [expr {$y + $row + 1.78}]
    }
}

set edgehi [expr {$yupper - 11.9}]
set edgelo [expr {$ylower + 11.9}]
foreach x {-13.17 -6.95 -0.73 5.49 11.71} {
    rect m4 [expr {$x - 0.26}] [expr {$edgehi - 0.35}] [expr {$x + 0.26}] $edgehi
    rect m4 [expr {$x - 0.26}] $edgelo [expr {$x + 0.26}] [expr {$edgelo + 0.35}]
}
rect m4 -15.8 [expr {$edgehi - 0.85}] 11.97 [expr {$edgehi - 0.35}]
rect m4 -13.43 [expr {$edgelo + 0.35}] 15.8 [expr {$edgelo + 0.85}]
rect m4 -15.8 [expr {$ynode - 0.25}] -15.3 [expr {$edgehi - 0.35}]
rect m4 15.3 [expr {$ynode - 0.25}] 15.8 [expr {$edgelo + 0.85}]
rect m4 -15.8 [expr {$ynode - 0.25}] $xhi [expr {$ynode + 0.25}]
rect m4 $xlo [expr {$ynode - 0.25}] 15.8 [expr {$ynode + 0.25}]
foreach x [list $xhi $xlo] {
    via2 $x $ynode
    via3 $x $ynode
    rect m3 [expr {$x - 0.25}] [expr {$ynode - 0.25}] [expr {$x + 0.25}] [expr {$ynode + 0.25}]
}

# bottom plates to each other and down to the vss track
foreach x {-14.7 14.7} {
    rect m3 [expr {$x - 0.25}] [expr {$yvss - 0.19}] [expr {$x + 0.25}] [expr {$ylower - 10.8}]
    rect m3 [expr {$x - 0.25}] [expr {$ylower + 10.8}] [expr {$x + 0.25}] [expr {$yupper - 10.8}]
    via2 $x $yvss
}

# Offset mirrors, source on the outer side and drain on the inner side. The generator puts
# the device's centre 6.715 um right of the box and 1.07 (pfet) or 0.995 (nfet) above it.
set ymos -5.8
set xmos 7.5
box [um [expr {-$xmos - 6.715}]] [um [expr {$ymos - 1.07}]] [um [expr {-$xmos - 6.715}]] [um [expr {$ymos - 1.07}]]
magic::gencell sky130::sky130_fd_pr__pfet_01v8 xsource w 0.48 l 12 nf 1 guard 1
box [um [expr {$xmos - 6.715}]] [um [expr {$ymos - 0.995}]] [um [expr {$xmos - 6.715}]] [um [expr {$ymos - 0.995}]]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xsink w 0.42 l 12 nf 1 guard 1

# sources to their rings
rect li [expr {-$xmos - 6.8}] [expr {$ymos - 0.26}] [expr {-$xmos - 6.06}] [expr {$ymos + 0.26}]
rect li [expr {$xmos + 6.06}] [expr {$ymos - 0.23}] [expr {$xmos + 6.8}] [expr {$ymos + 0.23}]

# drains up to the node tracks
foreach side {-1 1} node [list $xhi $xlo] {
    set drain [expr {$side * ($xmos - 6.145)}]
    via1 $drain $ymos
    rect m2 [expr {$drain - 0.1}] $ymos [expr {$drain + 0.1}] $ynode
    track $ynode $node $drain
}

# gates down to their pins
set ygate [expr {$ymos - 1.8}]
foreach side {-1 1} offset {0.56 0.485} {
    set x [expr {$side * $xmos}]
    via1 $x [expr {$ymos - $offset}]
    rect m2 [expr {$x - 0.14}] $ygate [expr {$x + 0.14}] [expr {$ymos - $offset}]
}

# rings: vdd down to its pin, vss up to the vss track
mcon -11.0 [expr {$ymos - 1.07}]
rect m1 -11.145 $ygate -10.855 [expr {$ymos - 1.07}]
mcon 11.0 [expr {$ymos + 0.995}]
rect m1 10.885 [expr {$ymos + 0.995}] 11.115 $yvss
via1 11.0 $yvss

# ports
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
pin inp metal2 -12.2 [expr {$yinp - 0.16}] -11.8 [expr {$yinp + 0.16}]
pin inn metal2 11.8 [expr {$yinn - 0.16}] 12.2 [expr {$yinn + 0.16}]
pin thhi metal4 -15.8 5.0 -15.3 5.4
pin thlo metal4 15.3 5.0 15.8 5.4
pin vchp metal2 -7.64 $ygate -7.36 [expr {$ygate + 0.4}]
pin vchn metal2 7.36 $ygate 7.64 [expr {$ygate + 0.4}]
pin vdd metal1 -11.145 $ygate -10.855 [expr {$ygate + 0.4}]
pin vss metal2 -15.0 [expr {$yvss - 0.16}] -14.6 [expr {$yvss + 0.16}]

gds write build/layout/thresholds.gds
quit -noprompt

* two-level netlist with five MOS reached from the top and one subcircuit never used
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
xc m vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends buf
.subckt unused a vss
xn a a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends unused
xb in out vdd 0 buf
xs s
+ s vdd 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end

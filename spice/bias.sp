* bias: constant-gm reference for the amplifier tails, with start-up and IBIAS diodes
.subckt bias ibias vtail vchp vchn vdd vss

* beta multiplier on the pairs' device type
* The reference runs at about three times the stage-1 pair's current per square, so the pairs'
* gm R rises a little as the poly resistance falls. The corners move res and cap together, and
* this lean of the gain then offsets part of the Cs/Ct spread; a res corner opposite to the cap
* corner would add the two instead.
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 50 uA; L=0.5 keeps the supply out of gm R
xm2 vbp vbn sr sr sky130_fd_pr__nfet_01v8 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ K = 4
xr0 sr r1 vss sky130_fd_pr__res_high_po w=5.73 l=15.426 $ strips of the load width, so gm R and the gain hold
xr1 r1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=15.426
xr2 r2 vss vss sky130_fd_pr__res_high_po w=5.73 l=15.426
xm3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 50 uA, long for matching and output resistance
xm4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* tail gate line, a diode at the tails' own length
* The line runs at six times the core's current because the tails hang tens of picofarads of
* gate on it. At 50 uA the first clock edges kicked it, and the stage-1 calibration points, taken
* in the first cycles, read low (point a 2.6% low at ss_cold, residue bench on the schematic).
xm5 vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58 $ 300 uA
xmt vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=199.8 l=1 as=57.942 ad=57.942 ps=400.18 pd=400.18 $ tails are 3.45, 2 and 1.33 times wider

* start-up: st is pulled up until the tail line carries current, and pulls vbp down
xs1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ about 1 uA pull-up
xs2 st vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ outruns the pull-up once vtail is up, st sits at 15 mV
xs3 vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ kick into the PMOS mirror

* IBIAS diodes for the threshold chains
xrin ibias vchn vss sky130_fd_pr__res_high_po w=1.41 l=1 $ joins the pin to the diode, 9 mV at 20 uA
xdn vchn vchn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ IBIAS diode
xcn vchp vchn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 20 uA copy
xdp vchp vchp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 20 uA PMOS diode
.ends bias

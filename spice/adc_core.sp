* adc_core: six stages, the flash, clocks, bias and the calibration line buffers
.subckt adc_core vinp vinn vrefp vrefn vtop vcal0 vcal1 vcal2 ibias clk s1_a s1_b s1_c s1_hold s2_a s2_b s2_c s2_hold
+ c1u c1d c2u c2d c3u c3d c4u c4d c5u c5d c6u c6d f1 f2 f3 vdd vss

xclock clk ph1 ph1_b ph1e ph1e_b ph1d ph2 ph2_b ph2e ph2e_b ph2d ck1 ck2 vdd vss clockgen
xlines s1_a s1_b s1_c s1_hold s2_a s2_b s2_c s2_hold ph1e ph2e sa1_n sb1_n sc1_n hold1_n sa2_n sb2_n sc2_n hold2_n
+ ck1h ck2h vdd vss logic_buffers
xbias ibias vtail vchp vchn vdd vss bias

* odd stages sample in phase 1, even stages in phase 2
xs1 vinp vinn o1p o1n vtop vcal0 vcal1 vcal2 sa1_n sb1_n sc1_n hold1_n ph1 ph1_b ph1e ph1e_b ph2 ph2_b ck1h ph2d
+ vrefp vrefn vtail vchp vchn c1u c1d vdd vss stage_s1
xs2 o1p o1n o2p o2n vtop vcal0 vcal1 vcal2 sa2_n sb2_n sc2_n hold2_n ph2 ph2_b ph2e ph2e_b ph1 ph1_b ck2h ph1d
+ vrefp vrefn vtail vchp vchn c2u c2d vdd vss stage_s2
xs3 o2p o2n o3p o3n vtop ph1 ph1_b ph1e ph1e_b ph2 ph2_b ck1 ph2d vrefp vrefn vtail vchp vchn c3u c3d vdd vss stage
xs4 o3p o3n o4p o4n vtop ph2 ph2_b ph2e ph2e_b ph1 ph1_b ck2 ph1d vrefp vrefn vtail vchp vchn c4u c4d vdd vss stage
xs5 o4p o4n o5p o5n vtop ph1 ph1_b ph1e ph1e_b ph2 ph2_b ck1 ph2d vrefp vrefn vtail vchp vchn c5u c5d vdd vss stage
xs6 o5p o5n o6p o6n vtop ph2 ph2_b ph2e ph2e_b ph1 ph1_b ck2 ph1d vrefp vrefn vtail vchp vchn c6u c6d vdd vss stage
xflash o6p o6n f1 f2 f3 ck1 vchp vchn vdd vss flash

* estimated wiring between stages, about 100 um of metal each
cw1p o1p vss 15f
cw1n o1n vss 15f
cw2p o2p vss 12f
cw2n o2n vss 12f
cw3p o3p vss 12f
cw3n o3n vss 12f
cw4p o4p vss 12f
cw4n o4n vss 12f
cw5p o5p vss 12f
cw5n o5n vss 12f
cw6p o6p vss 12f
cw6n o6n vss 12f
cwph1 ph1 vss 30f
cwph1b ph1_b vss 30f
cwph2 ph2 vss 30f
cwph2b ph2_b vss 30f
cwtail vtail vss 30f
.ends adc_core

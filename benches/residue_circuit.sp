* stage 1 loaded by stage 2, clocked and steered as in the converter
.include ../spice/stage_s1.sp
.include ../spice/stage_s2.sp

.param tclk = 8n

vsup vdd 0 {vdd}
vgnd vss 0 0

* input staircase, 25 ohm per side
rip sp inp 25
rin sn inn 25

* references, calibration levels and bias current
.include levels.sp

* clock, 50 ohm with 100 ps edges; rising edges at 17.05 ns + 8 ns m
vck cks 0 pulse(0 {vdd} 1n 100p 100p 3.9n {tclk})
rck cks clk 50

* steering lines as the logic drives them: a, b, c in cycles 0, 1, 2 with the hold
vsa sas 0 pwl(0 0 17.1n 0 17.2n {vdd} 25.1n {vdd} 25.2n 0)
vsb sbs 0 pwl(0 0 25.1n 0 25.2n {vdd} 33.1n {vdd} 33.2n 0)
vsc scs 0 pwl(0 0 33.1n 0 33.2n {vdd} 41.1n {vdd} 41.2n 0)
vsh shs 0 pwl(0 0 17.1n 0 17.2n {vdd} 41.1n {vdd} 41.2n 0)
rsa sas s1_a 50
rsb sbs s1_b 50
rsc scs s1_c 50
rsh shs s1_hold 50

xclock clk ph1 ph1_b ph1e ph1e_b ph1d ph2 ph2_b ph2e ph2e_b ph2d ck1 ck2 vdd vss clockgen
xlines s1_a s1_b s1_c s1_hold vss vss vss vss ph1e ph2e sa1_n sb1_n sc1_n hold1_n sa2_n sb2_n sc2_n hold2_n
+ ck1h ck2h vdd vss logic_buffers
xbias ibias vtail vchp vchn vdd vss bias

xs1 inp inn o1p o1n vtop vcal0 vcal1 vcal2 sa1_n sb1_n sc1_n hold1_n ph1 ph1_b ph1e ph1e_b ph2 ph2_b ck1h ph2d
+ vrefp vrefn vtail vchp vchn c1u c1d vdd vss stage_s1
xs2 o1p o1n o2p o2n vtop vcal0 vcal1 vcal2 sa2_n sb2_n sc2_n hold2_n ph2 ph2_b ph2e ph2e_b ph1 ph1_b ck2h ph1d
+ vrefp vrefn vtail vchp vchn c2u c2d vdd vss stage_s2

* wiring to stage 2 and the next stage's load on stage 2
cw1p o1p vss 15f
cw1n o1n vss 15f
cl2p o2p vss 200f
cl2n o2n vss 200f

* digit lines: route to the logic and a flop input, 20 fF each
cd1u c1u vss 20f
cd1d c1d vss 20f
cd2u c2u vss 20f
cd2d c2d vss 20f

* noise: input-referred noise estimate from .noise of stages 1 to 3 and their sampled kT/C
* Each amplifier sits in its amplify phase: top plates on the capdac, held at VTOP through
* 1 Tohm whose noise lies below the 10 kHz start of the sweep, Cs bottom plates driven by
* the test sources, output loaded by the next stage's capdac.

vsup vdd 0 {vdd}
vgnd vss 0 0
vrp vrefp 0 1.4
vrn vrefn 0 0.4
vtp vtop 0 1.0
iib 0 ibias 20u
xbias ibias vtail vchp vchn vdd vss bias

* stage 1, input common mode 0.9 V
vb1p b1p 0 dc 0.9 ac 0.5
vb1n b1n 0 dc 0.9 ac 0.5 180
xd1 t1p t1n b1p b1n vss vss vrefp vrefn vdd vss capdac_s1
rt1p t1p vtop 1e12
rt1n t1n vtop 1e12
xa1 t1n t1p o1p o1n vdd vtail vdd vss amp_s1
xl1 l1p l1n o1p o1n vss vss vrefp vrefn vdd vss capdac_s2
rl1p l1p vtop 1e12
rl1n l1n vtop 1e12

* stage 2, input at the amplifier output common mode
vb2p b2p 0 dc 1.25 ac 0.5
vb2n b2n 0 dc 1.25 ac 0.5 180
xd2 t2p t2n b2p b2n vss vss vrefp vrefn vdd vss capdac_s2
rt2p t2p vtop 1e12
rt2n t2n vtop 1e12
xa2 t2n t2p o2p o2n vdd vtail vdd vss amp_s2
xl2 l2p l2n o2p o2n vss vss vrefp vrefn vdd vss capdac
rl2p l2p vtop 1e12
rl2n l2n vtop 1e12

* stage 3
vb3p b3p 0 dc 1.25 ac 0.5
vb3n b3n 0 dc 1.25 ac 0.5 180
xd3 t3p t3n b3p b3n vss vss vrefp vrefn vdd vss capdac
rt3p t3p vtop 1e12
rt3n t3n vtop 1e12
xa3 t3n t3p o3p o3n vdd vtail vdd vss amp
xl3 l3p l3n o3p o3n vss vss vrefp vrefn vdd vss capdac
rl3p l3p vtop 1e12
rl3n l3n vtop 1e12

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let gain1 = mag(v(o1p,o1n))
let gain2 = mag(v(o2p,o2n))
let gain3 = mag(v(o3p,o3n))
let share1 = mag(v(t1n,t1p))
let share2 = mag(v(t2n,t2p))
let share3 = mag(v(t3n,t3p))
print gain1 gain2 gain3 share1 share2 share3
noise v(o1p,o1n) vb1p dec 20 10k 20g
let amp1_out_v = onoise_total
print amp1_out_v
noise v(o2p,o2n) vb1p dec 20 10k 20g
let amp2_out_v = onoise_total
print amp2_out_v
noise v(o3p,o3n) vb1p dec 20 10k 20g
let amp3_out_v = onoise_total
print amp3_out_v
.endc
.end

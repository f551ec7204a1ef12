* levels: references, calibration levels and bias current, 10 ohm with 100 pF decoupling
vrp vrp_s 0 1.4
rrp vrp_s vrefp 10
crp vrefp 0 100p
vrn vrn_s 0 0.4
rrn vrn_s vrefn 10
crn vrefn 0 100p
vtp vtp_s 0 1.0
rtp vtp_s vtop 10
ctp vtop 0 100p
vc0 vc0_s 0 0.300
rc0 vc0_s vcal0 10
cc0 vcal0 0 100p
vc1 vc1_s 0 0.425
rc1 vc1_s vcal1 10
cc1 vcal1 0 100p
vc2 vc2_s 0 0.550
rc2 vc2_s vcal2 10
cc2 vcal2 0 100p
iib 0 ibias 20u

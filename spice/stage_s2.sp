* stage_s2: second 1.5-bit stage, steered
.subckt stage_s2 vinp vinn outp outn vtop vcal0 vcal1 vcal2 sa_n sb_n sc_n hold_n ph ph_b phe phe_b sh sh_b ck rstb vrefp vrefn vtail vchp vchn u dn vdd vss
xsample vinp vinn botp botn topp topn vtop vcal0 vcal1 vcal2 sa_n sb_n sc_n hold_n ph ph_b phe phe_b sh sh_b vdd vss sampler_cal
xdac topp topn botp botn u dn vrefp vrefn vdd vss capdac_s2
xchain vinp vinn thhi thlo vchp vchn vdd vss thresholds
xup botp botn thhi thlo ck sh u up_n vdd vss comparator
xdown botp botn thlo thhi ck sh down_p dn vdd vss comparator
xamp topn topp outp outn rstb vtail vdd vss amp_s2

* estimated wiring
cwbp botp vss 10f
cwbn botn vss 10f
cwtp topp vss 5f
cwtn topn vss 5f
cwu u vss 5f
cwd dn vss 5f
.ends stage_s2

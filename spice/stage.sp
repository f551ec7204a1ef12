* stage: 1.5-bit stage of stages 3 to 6
.subckt stage vinp vinn outp outn vtop ph ph_b phe phe_b sh sh_b ck rstb vrefp vrefn vtail vchp vchn u dn vdd vss
xsample vinp vinn botp botn topp topn vtop ph ph_b phe phe_b sh sh_b vdd vss sampler
xdac topp topn botp botn u dn vrefp vrefn vdd vss capdac
xchain vinp vinn thhi thlo vchp vchn vdd vss thresholds
xup botp botn thhi thlo ck sh u up_n vdd vss comparator
xdown botp botn thlo thhi ck sh down_p dn vdd vss comparator
xamp topn topp outp outn rstb vtail vdd vss amp

* estimated wiring
cwbp botp vss 6f
cwbn botn vss 6f
cwtp topp vss 4f
cwtn topn vss 4f
cwu u vss 5f
cwd dn vss 5f
.ends stage

* flash_thresholds: 0 and +-Vref/4 about the input common mode
.subckt flash_thresholds inp inn thhi thmid thlo vchp vchn vdd vss

* common-mode taps, two to each threshold node
xtaphp inp thhi vss sky130_fd_pr__res_high_po w=0.35 l=773 $ 770k, three taps on an output load it by 0.55%
xtaphn inn thhi vss sky130_fd_pr__res_high_po w=0.35 l=773 $ 770k, three taps on an output load it by 0.55%
xtapmp inp thmid vss sky130_fd_pr__res_high_po w=0.35 l=773 $ 770k, three taps on an output load it by 0.55%
xtapmn inn thmid vss sky130_fd_pr__res_high_po w=0.35 l=773 $ 770k, three taps on an output load it by 0.55%
xtaplp inp thlo vss sky130_fd_pr__res_high_po w=0.35 l=773 $ 770k, three taps on an output load it by 0.55%
xtapln inn thlo vss sky130_fd_pr__res_high_po w=0.35 l=773 $ 770k, three taps on an output load it by 0.55%

* offset currents, the same mirrors as a stage's chain
xsource thhi vchp vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=12 as=0.14 ad=0.14 ps=1.54 pd=1.54 $ 0.3 uA, within 10% of the sink at every corner
xsink thlo vchn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ 0.3 uA, 125 mV across 385k

* kickback decoupling
xdechi thhi vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=25 $ 0.5 pF, as in a stage's chain
xdecmid thmid vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=25 $ 0.5 pF, as in a stage's chain
xdeclo thlo vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=25 $ 0.5 pF, as in a stage's chain
.ends flash_thresholds

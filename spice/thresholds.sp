* thresholds: +-Vref/8 about the input common mode, for a stage's comparators
.subckt thresholds inp inn thhi thlo vchp vchn vdd vss

* common-mode taps, two to each threshold node
* The offset currents return through the taps alone. A source-to-sink mismatch dI then
* moves the common mode by only dI x 100k, where a shared midpoint would see dI x 200k.
xtaphp inp thhi vss sky130_fd_pr__res_high_po w=0.35 l=386 $ 385k, both taps on an output load it by 0.7%
xtaphn inn thhi vss sky130_fd_pr__res_high_po w=0.35 l=386 $ 385k, both taps on an output load it by 0.7%
xtaplp inp thlo vss sky130_fd_pr__res_high_po w=0.35 l=386 $ 385k, both taps on an output load it by 0.7%
xtapln inn thlo vss sky130_fd_pr__res_high_po w=0.35 l=386 $ 385k, both taps on an output load it by 0.7%

* offset currents
* These mirrors are l=12 rather than l=2, to bring the current down to 0.3 uA so the
* taps can stay near 400k.
xsource thhi vchp vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=12 as=0.14 ad=0.14 ps=1.54 pd=1.54 $ 0.3 uA, within 10% of the sink at every corner
xsink thlo vchn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ 0.3 uA, 62 mV across 193k

* kickback decoupling
xdechi thhi vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=25 $ 0.5 pF, balances the kick on the Cs bottom plates
xdeclo thlo vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=25 $ 0.5 pF, balances the kick on the Cs bottom plates
.ends thresholds

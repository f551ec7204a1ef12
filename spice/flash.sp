* flash: 2-bit flash, thresholds -Vref/2, 0 and +Vref/2
.subckt flash inp inn f1 f2 f3 clk vchp vchn vdd vss
xchain inp inn thhi thmid thlo vchp vchn vdd vss flash_thresholds
* comparators; no bottom-plate short here, so the equaliser stays off
xlow inp inn thlo thhi clk vss f1 f1_n vdd vss comparator
xmid inp inn thmid thmid clk vss f2 f2_n vdd vss comparator
xhigh inp inn thhi thlo clk vss f3 f3_n vdd vss comparator

* estimated wiring
cwf1 f1 vss 5f
cwf2 f2 vss 5f
cwf3 f3 vss 5f
.ends flash

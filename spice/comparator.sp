* comparator: StrongARM latch with signal and threshold pairs
.subckt comparator inp inn thp thn clk eq outp outn vdd vss

* tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ strong, for a 65 ps aperture at 0.9 V

* signal and threshold pairs
* All four are alike, so the threshold is exactly thp - thn. Their area trades offset
* against the channel charge that kicks the Cs bottom plates and the threshold nodes.
xinp sump inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.6 um2, lvt for drive at 0.8 V
xthn sump thn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as the signal pair
xinn sumn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.6 um2, lvt for drive at 0.8 V
xthp sumn thp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as the signal pair

* summing-node equaliser
* The stage shorts its Cs bottom plates while a decision near a threshold is still
* regenerating, and the threshold pair then pushes against it with Vref/4. eq ties the
* summing nodes at that moment, so the latch finishes on what it has integrated.
xeq sump eq sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 0.6 kohm at ss_cold, ten times the input pairs' difference

* cross-coupled latch
xlatnp latchp latchn sump vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 0.9 um2, 2 to 3 mV sigma at the input
xlatnn latchn latchp sumn vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 0.9 um2, 2 to 3 mV sigma at the input
xlatpp latchp latchn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt: at ss_cold a standard pmos is off at the metastable point
xlatpn latchn latchp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt, as xlatpp

* reset
* The summing nodes are reset as well as the latch nodes. Left floating, they keep a
* charge coupled from the inputs through Cgd, which moved the threshold by 8 to 15 mV.
xreslp latchp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ back at vdd well within the 4 ns reset
xresln latchn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ back at vdd well within the 4 ns reset
xressp sump clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ back at vdd well within the 4 ns reset
xressn sumn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ back at vdd well within the 4 ns reset

* output inverters, one on each latch node so both carry the same load
xoutpp outp latchp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the DAC's 9 um of gate
xoutpn outp latchp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the output low in reset
xoutnp outn latchn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the DAC's 9 um of gate
xoutnn outn latchn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the output low in reset
.ends comparator

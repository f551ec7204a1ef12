Stage-1 amplifier offset, referred to the stage input
* amp_s1 behind capdac_s1 with its tails from the real bias. Three 16 ns
* cycles step the Cs bottom plates by 0, +s and -s (s = Vref/32); the settled
* output at zero step over the small-signal stage gain is the offset at the
* stage input. The top-plate switches mismatch too, as they will in the stage.

* supplies and references
vsupply vdd 0 {vdd}
vrefp_source vrefp_s 0 1.4
rrefp vrefp_s vrefp 10
crefp vrefp 0 100p
vrefn_source vrefn_s 0 0.4
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p
vtop_source vtop_s 0 1.0
rtop vtop_s vtop 10
ctop vtop 0 100p
ibias_source vdd ibias 20u

xbias ibias vtail vchp vchn vdd 0 bias

* clocks: top plates reset 0.2 to 3.7 ns, outputs released at 5.5 ns
vphe phe_s 0 pulse(0 {vdd} 0.1n 0.1n 0.1n 3.4n 16n)
rphe phe_s phe 50
vrstb rstb_s 0 pulse(0 {vdd} 5.4n 0.1n 0.1n 10.3n 16n)
rrstb rstb_s rstb 50

* bottom plates: sampled level until 4.1 ns, shorted level after
vbotp botp_s 0 pwl(0 0.9
+ 16n 0.9 16.1n 0.9078125 20.1n 0.9078125 20.2n 0.9
+ 32n 0.9 32.1n 0.8921875 36.1n 0.8921875 36.2n 0.9)
vbotn botn_s 0 pwl(0 0.9
+ 16n 0.9 16.1n 0.8921875 20.1n 0.8921875 20.2n 0.9
+ 32n 0.9 32.1n 0.9078125 36.1n 0.9078125 36.2n 0.9)
rbp botp_s bp 25
rbn botn_s bn 25

* stage 1 with the stage-2 load
xcap tp tn bp bn 0 0 vrefp vrefn vdd 0 capdac_s1
xtopp tp phe vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xtopn tn phe vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xamp tn tp op on rstb vtail vdd 0 amp_s1
xlsnp op vdd lp 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlspp op 0 lp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xlsnn on vdd ln 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlspn on 0 ln vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnext ltp ltn lp ln 0 0 vrefp vrefn vdd 0 capdac_s2
xltopp ltp vdd vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xltopn ltn vdd vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcmpp 0 op sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xcmpn 0 on sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87

.save v(op) v(on)

.control
set num_threads=1
tran 10p 48n

let out = v(op) - v(on)
let zero = -99
let plus = -99
let minus = -99
meas tran zero find out at=15.5n
meas tran plus find out at=31.5n
meas tran minus find out at=47.5n
if zero < -9
  echo "error: zero-step output not measured"
  quit 1
end
if plus < -9
  echo "error: positive-step output not measured"
  quit 1
end
if minus < -9
  echo "error: negative-step output not measured"
  quit 1
end

let gain = (plus - minus) / (2 * 0.015625)
let output_offset_mv = zero * 1000
let offset_mv = zero / gain * 1000
echo "gain = $&gain"
echo "output_offset_mv = $&output_offset_mv"
echo "offset_mv = $&offset_mv"
.endc
.end

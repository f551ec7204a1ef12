comparator decision time at 5 mV overdrive, both polarities, with the stage-1 DAC as load

.param cm=0.9 thresh=0.125 overdrive=0.005
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* reference diodes, a copy of the bias cell's
ibias vdd vchn 20u
xrefn vchn vchn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcopy vchp vchn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrefp vchp vchp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* references
vrefp refp 0 1.4
rrefp refp vrefp 10
crefp vrefp 0 100p
vrefn refn 0 0.4
rrefn refn vrefn 10
crefn vrefn 0 100p
vvtop vtop 0 1.0

* input: one differential step a cycle, set while the comparators are in reset
* cycle 1 upper above, 2 upper below, 3 lower above, 4 lower below
vsp sp 0 pwl(0 {cm}
+ 1n {cm} 1.1n {cm+(thresh+overdrive)/2}
+ 9n {cm+(thresh+overdrive)/2} 9.1n {cm+(thresh-overdrive)/2}
+ 17n {cm+(thresh-overdrive)/2} 17.1n {cm+(overdrive-thresh)/2}
+ 25n {cm+(overdrive-thresh)/2} 25.1n {cm-(thresh+overdrive)/2})
vsn sn 0 pwl(0 {cm}
+ 1n {cm} 1.1n {cm-(thresh+overdrive)/2}
+ 9n {cm-(thresh+overdrive)/2} 9.1n {cm-(thresh-overdrive)/2}
+ 17n {cm-(thresh-overdrive)/2} 17.1n {cm-(overdrive-thresh)/2}
+ 25n {cm-(overdrive-thresh)/2} 25.1n {cm+(thresh+overdrive)/2})
rsp sp vinp 25
rsn sn vinn 25

* stage input to the Cs bottom plates through the on input switch
rswp vinp botp 150
rswn vinn botn 150

* top plates held at VTOP through the top-plate switch
rtopp vtop topp 400
rtopn vtop topn 400

* clock, 100 ps edges through 50 ohm and a two-inverter driver
vclock clocksource 0 pulse(0 {vdd} 2.95n 100p 100p 3.9n 8n)
rclock clocksource clockin 50
xdrv1p clockbar clockin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrv1n clockbar clockin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdrv2p clk clockbar vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xdrv2n clk clockbar 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* summing-node equaliser, as the stage's bottom-plate short drives it, 0.5 ns after the clock
vequal equalsource 0 pulse(0 {vdd} 3.45n 100p 100p 3.4n 8n)
requal equalsource eq 50

* stage-1 comparators, threshold chain and DAC
xthr vinp vinn thhi thlo vchp vchn vdd 0 thresholds
xupper botp botn thhi thlo clk eq upper_outp upper_outn vdd 0 comparator
xlower botp botn thlo thhi clk eq lower_outp lower_outn vdd 0 comparator
xdac topp topn botp botn upper_outp lower_outn vrefp vrefn vdd 0 capdac_s1

* wire and capture loads
cwire1 upper_outp 0 5f
cwire2 upper_outn 0 5f
cwire3 lower_outp 0 5f
cwire4 lower_outn 0 5f
cwire5 clk 0 5f

* digit lines: route to the logic and a flop input, 20 fF each
cdigitu upper_outp 0 20f
cdigitd lower_outn 0 20f

.save v(clk) v(upper_outp) v(upper_outn) v(lower_outp) v(lower_outn) v(thhi) v(thlo)

.control
set num_threads=1
set worst = 0

foreach level 0.9 1.25 0.8 1.35
  alterparam cm = $level
  reset
  op
  let threshold = v(thhi) - v(thlo)
  alterparam thresh = $&threshold
  reset
  tran 5p 34n

  * each cycle: the output expected to rise, and the one that must stay low
  let index = 0
  foreach case upper_above upper_below lower_above lower_below
    if index = 0
      set rising = upper_outp
      set staying = upper_outn
    end
    if index = 1
      set rising = upper_outn
      set staying = upper_outp
    end
    if index = 2
      set rising = lower_outp
      set staying = lower_outn
    end
    if index = 3
      set rising = lower_outn
      set staying = lower_outp
    end
    let start = 2.5e-9 + 8e-9*index
    let sample = start + 3e-9
    let edge_delay = 99e-9
    meas tran edge_delay trig v(clk) val=$&half td=$&start rise=1 targ v($rising) val=$&half td=$&start rise=1
    meas tran rising_level find v($rising) at=$&sample
    meas tran staying_level find v($staying) at=$&sample

    * a wrong or missing decision fails the row
    if rising_level < half
      let edge_delay = 99e-9
    end
    if staying_level > half
      let edge_delay = 99e-9
    end
    let delay_ns = edge_delay*1e9
    let millivolts = $level*1000
    echo "{$case}_cm{$&millivolts}_ns = $&delay_ns"
    let worst = $worst
    if delay_ns > worst
      set worst = "$&delay_ns"
    end
    let index = index + 1
  end
end

echo "decision_ns = $worst"
.endc
.end

flash thresholds and thermometer code over a stepped input, loaded as in the converter

.param cm=1.25
.csparam half={vdd/2}

.include spice/flash.sp

vdd vdd 0 {vdd}

* reference diodes, a copy of the bias cell's
ibias vdd vchn 20u
xrefn vchn vchn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcopy vchp vchn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrefp vchp vchp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* stage-6 output: one differential level a cycle through the amplifier's load resistance
vsp sp 0 pwl(0 {cm}
+ 1n {cm} 1.1n {cm-0.18} 9n {cm-0.18} 9.1n {cm-0.12} 17n {cm-0.12} 17.1n {cm-0.01}
+ 25n {cm-0.01} 25.1n {cm+0.01} 33n {cm+0.01} 33.1n {cm+0.12} 41n {cm+0.12} 41.1n {cm+0.18})
vsn sn 0 pwl(0 {cm}
+ 1n {cm} 1.1n {cm+0.18} 9n {cm+0.18} 9.1n {cm+0.12} 17n {cm+0.12} 17.1n {cm+0.01}
+ 25n {cm+0.01} 25.1n {cm-0.01} 33n {cm-0.01} 33.1n {cm-0.12} 41n {cm-0.12} 41.1n {cm-0.18})
rsp sp inp 1.4k
rsn sn inn 1.4k
cinp inp 0 20f
cinn inn 0 20f

* clock, 100 ps edges through 50 ohm and a two-inverter driver
vclock clocksource 0 pulse(0 {vdd} 2.95n 100p 100p 3.9n 8n)
rclock clocksource clockin 50
xdrv1p clockbar clockin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrv1n clockbar clockin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdrv2p clk clockbar vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xdrv2n clk clockbar 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

xflash inp inn f1 f2 f3 clk vchp vchn vdd 0 flash

* digit lines: route to the logic and a flop input, 20 fF each
cdf1 f1 0 20f
cdf2 f2 0 20f
cdf3 f3 0 20f

.save v(f1) v(f2) v(f3) v(xflash.thhi) v(xflash.thmid) v(xflash.thlo) v(inp) v(inn)

.control
set num_threads=1
op
let span = (v(xflash.thhi) - v(xflash.thlo))*1000
let centre = ((v(xflash.thhi) + v(xflash.thlo))/2 - (v(inp) + v(inn))/2)*1000
let middle = (v(xflash.thmid) - (v(inp) + v(inn))/2)*1000
echo "threshold_span_mv = $&span"
echo "threshold_centre_mv = $&centre"
echo "threshold_middle_mv = $&middle"

* levels -360, -240, -20, +20, +240 and +360 mV, counted as ones of the thermometer code
tran 10p 48n
set expected = ( 0 1 1 2 2 3 )
let errors = 0
let index = 0
foreach count $expected
  let sample = 5.5e-9 + 8e-9*index
  meas tran one find v(f1) at=$&sample
  meas tran two find v(f2) at=$&sample
  meas tran three find v(f3) at=$&sample
  let ones = (one gt half) + (two gt half) + (three gt half)
  let bubble = (two gt half)*(one lt half) + (three gt half)*(two lt half)
  if ones ne $count
    let errors = errors + 1
  end
  if bubble > 0
    let errors = errors + 1
  end
  let index = index + 1
end
echo "code_errors = $&errors"
.endc
.end

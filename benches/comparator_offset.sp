comparator input offset by bisection, thresholds tied to the common mode

.param cm=0.9 vdiff=0

vdd vdd 0 {vdd}

* input behind the input switch, on a sampling capacitor
vsp sp 0 {cm+vdiff/2}
vsn sn 0 {cm-vdiff/2}
rsp sp inp 175
rsn sn inn 175
cinp inp 0 480f
cinn inn 0 480f

* both thresholds on one level
vthreshold thsource 0 {cm}
rthreshold thsource th 1k
cthreshold th 0 1p

* clock, 100 ps edges through 50 ohm and a two-inverter driver
vclock clocksource 0 pulse(0 {vdd} 0.95n 100p 100p 3.9n 8n)
rclock clocksource clockin 50
xdrv1p clockbar clockin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrv1n clockbar clockin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdrv2p clk clockbar vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xdrv2n clk clockbar 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* summing-node equaliser, as a stage's bottom-plate short drives it, 0.5 ns after the clock
vequal equalsource 0 pulse(0 {vdd} 1.45n 100p 100p 3.4n 8n)
requal equalsource eq 50

xdut inp inn th th clk eq outp outn vdd 0 comparator
cloadp outp 0 20f
cloadn outn 0 20f

.save v(outp) v(outn)

.control
set num_threads=1

* one decision a step, each from reset: the flip point is the offset
foreach level 0.9 1.25
  alterparam cm = $level
  setplot const
  let low = -0.06
  let high = 0.06
  let steps = 0
  let valid = 1
  let middle = 0
  let decision = 0

  * both ends must decide their own way, or the offset lies outside the search
  foreach end -0.06 0.06
    alterparam vdiff = $end
    reset
    tran 10p 4n
    let decision = v(outp)[length(time)-1] - v(outn)[length(time)-1]
    if decision * $end < 0
      let valid = 0
    end
  end

  while steps < 14
    let middle = (low + high)/2
    alterparam vdiff = $&middle
    reset
    tran 10p 4n
    let decision = v(outp)[length(time)-1] - v(outn)[length(time)-1]
    if decision > 0
      let high = middle
    else
      let low = middle
    end
    let steps = steps + 1
  end

  let offset = (low + high)/2*1000
  if valid = 0
    let offset = 999
  end
  if $level = 0.9
    echo "offset_mv = $&offset"
  else
    echo "offset_cm1250_mv = $&offset"
  end
end
.endc
.end

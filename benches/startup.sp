Constant-gm bias: start-up after a supply ramp from zero and from its off state
* Three copies of the bias, each feeding all six amplifiers. The first sees
* VDD ramp from zero and must start by itself. The second runs from a steady
* VDD and starts held in its zero-current state through .ic, which only the
* start-up circuit can leave. The third runs from a steady VDD and is forced
* into its conducting state, so its current is the settled value even if the
* start-up is broken. A reference that stays off reads a ratio near 0.

.param ramp_start=1u ramp_time=10u

* supplies and levels
vramp vdd_ramp 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} {vdd})
vsteady vdd_steady 0 {vdd}
vtop_source vtop 0 1.0

* ramped copy; stage-1 amplifier on its own supply branch for the tail current
iramp vdd_ramp ibias_r pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} 20u)
xramp ibias_r vtail_r vchp_r vchn_r vdd_ramp 0 bias
vsense_r vdd_ramp amp1_r 0
xa1r vtop vtop o1p_r o1n_r vdd_ramp vtail_r amp1_r 0 amp_s1
xa2r vtop vtop o2p_r o2n_r vdd_ramp vtail_r vdd_ramp 0 amp_s2
xa3r vtop vtop o3p_r o3n_r vdd_ramp vtail_r vdd_ramp 0 amp
xa4r vtop vtop o4p_r o4n_r vdd_ramp vtail_r vdd_ramp 0 amp
xa5r vtop vtop o5p_r o5n_r vdd_ramp vtail_r vdd_ramp 0 amp
xa6r vtop vtop o6p_r o6n_r vdd_ramp vtail_r vdd_ramp 0 amp

* copy held off at the start: PMOS gates at the supply, NMOS gates at ground
iheld vdd_steady ibias_h 20u
xheld ibias_h vtail_h vchp_h vchn_h vdd_steady 0 bias
vsense_h vdd_steady amp1_h 0
xa1h vtop vtop o1p_h o1n_h vdd_steady vtail_h amp1_h 0 amp_s1
xa2h vtop vtop o2p_h o2n_h vdd_steady vtail_h vdd_steady 0 amp_s2
xa3h vtop vtop o3p_h o3n_h vdd_steady vtail_h vdd_steady 0 amp
xa4h vtop vtop o4p_h o4n_h vdd_steady vtail_h vdd_steady 0 amp
xa5h vtop vtop o5p_h o5n_h vdd_steady vtail_h vdd_steady 0 amp
xa6h vtop vtop o6p_h o6n_h vdd_steady vtail_h vdd_steady 0 amp
.ic v(xheld.vbp)={vdd} v(xheld.vbn)=0 v(vtail_h)=0

* forced copy
isteady vdd_steady ibias_f 20u
xforced ibias_f vtail_f vchp_f vchn_f vdd_steady 0 bias
vsense_f vdd_steady amp1_f 0
xa1f vtop vtop o1p_f o1n_f vdd_steady vtail_f amp1_f 0 amp_s1
xa2f vtop vtop o2p_f o2n_f vdd_steady vtail_f vdd_steady 0 amp_s2
xa3f vtop vtop o3p_f o3n_f vdd_steady vtail_f vdd_steady 0 amp
xa4f vtop vtop o4p_f o4n_f vdd_steady vtail_f vdd_steady 0 amp
xa5f vtop vtop o5p_f o5n_f vdd_steady vtail_f vdd_steady 0 amp
xa6f vtop vtop o6p_f o6n_f vdd_steady vtail_f vdd_steady 0 amp
.ic v(xforced.vbp)={vdd - 0.8}

.save v(vdd_ramp) v(vtail_r) v(vtail_h) v(vtail_f) i(vsense_r) i(vsense_h) i(vsense_f)

.control
set num_threads=1
tran 20n 20u

* one stage-1 tail, half of its amplifier's supply current
let ramped = -1
let held = -1
let forced = -1
meas tran ramped avg i(vsense_r) from=18u to=20u
meas tran held avg i(vsense_h) from=18u to=20u
meas tran forced avg i(vsense_f) from=18u to=20u
if ramped < 0
  echo "error: ramped tail current not measured"
  quit 1
end
if held < 0
  echo "error: held tail current not measured"
  quit 1
end
if forced < 0
  echo "error: forced tail current not measured"
  quit 1
end
let ramped_ua = ramped / 2 * 1e6
let held_ua = held / 2 * 1e6
let forced_ua = forced / 2 * 1e6
let ramp_ratio = ramped / forced
let held_ratio = held / forced

* the figure is the case farther from its settled value
let current_ratio = ramp_ratio
if abs(held_ratio - 1) gt abs(ramp_ratio - 1)
  let current_ratio = held_ratio
end

* the forced state must be the conducting one: within 10% of the design tail
* current at this corner: 1.03 mA at tt, and 0.74 and 1.48 mA at ss_cold and
* ff_hot, where the constant-gm reference moves it on purpose (told apart by the supply)
let supply = v(vdd_ramp)
meas tran supply_level avg supply from=18u to=20u
let design_ua = 1030
if supply_level < 1.75
  let design_ua = 740
end
if supply_level > 1.85
  let design_ua = 1480
end
let forced_error = abs(forced_ua / design_ua - 1)
let forced_ok = 0
if forced_error < 0.1
  let forced_ok = 1
end

echo "ramped_ua = $&ramped_ua"
echo "held_ua = $&held_ua"
echo "ramp_ratio = $&ramp_ratio"
echo "held_ratio = $&held_ratio"
echo "forced_ua = $&forced_ua"
echo "design_ua = $&design_ua"
echo "forced_ok = $&forced_ok"
echo "current_ratio = $&current_ratio"
.endc
.end

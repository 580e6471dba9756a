* THABU switch block: output switch on-resistance at 0.6 V out in fast mode, and the order of the power-down chain on a slow en edge
.include cells/thabu_switch.spice

* en holds high through the operating point, then falls over 2 us from 1 us
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 {vdd} 1u {vdd} 3u 0)
Vfast fast 0 {vdd}
Vboost boost 0 0

* WORKING LEVELS
Vvbp vbp 0 {vdd-0.75}
Vfirst first 0 0.5
Vrmid rmid 0 0.5
Vtap tap 0 0.5
Vmirror mirror 0 0.4
Xdut vdd 0 en fast boost vbp bank stack first mirror rmid tap stage out thabu_switch

* TEST CURRENT
* 10 uA from stage to out for the operating point, with out held at 0.6 V beside the 2 pF
* load. The transient drives stage from 3 mV above out instead, through Rstage, since a
* current source would lift stage without bound once the switch opens.
Itest 0 stage 10u
Rstage stage drive 1e12
Vstage drive 0 0.603
Vout out 0 0.6
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
op
let drop = v(stage) - v(out)
if drop > 0
  let ron = drop / 10u / 1000
  echo "ron_kohm = $&ron"
else
  echo "no drop across the switch"
end

* ORDER
* The switch counts as open once its current is under 1 % of its on value, and a clamp as
* acting once its current passes 1 % of its final value.
alter itest dc = 0
alter rstage = 1m
save i(vout) i(vfirst) i(vvbp)
tran 0.1n 4u 0 1n
let switch_i = i(vout)
let clamp_i = -i(vfirst)
let bias_i = i(vvbp)
let switch_on = switch_i[0]
let clamp_end = clamp_i[length(clamp_i) - 1]
let bias_end = bias_i[length(bias_i) - 1]
let switch_level = 0.01 * switch_on
let clamp_level = 0.01 * clamp_end
let bias_level = 0.01 * bias_end
let t_open = -1
let t_clamp = -1
let t_bias = -1
meas tran t_open when switch_i=switch_level fall=1
meas tran t_clamp when clamp_i=clamp_level rise=1
meas tran t_bias when bias_i=bias_level rise=1
if t_open > 0 & t_clamp > 0 & t_bias > 0
  let lead = 1e12 * (min(t_clamp, t_bias) - t_open)
  let bias_after = 1e12 * (t_bias - t_clamp)
  echo "lead_ps = $&lead"
  echo "bias_after_ps = $&bias_after"
else
  echo "order measure failed"
end
.endc
.end

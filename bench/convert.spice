Bobrec conversion, calibration and power, both ranges
* ----------------------------------------------------------------------------
* convert.spice    calibration, full scale and power, both ranges
* ----------------------------------------------------------------------------
.include ../spice/tgate.spice
.include ../spice/rfc_ota.spice
.include ../spice/sc_cmfb.spice
.include ../spice/ota_core.spice
.include ../spice/bias.spice
.include ../spice/feedback.spice
.include ../spice/excitation.spice
.include ../spice/capdac.spice
.include ../spice/comparator.spice
.include ../spice/clockgen.spice
.include ../spice/frontend.spice
.include ../spice/bobrec.spice
.include board.inc
.include sensor.inc

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
Vdd     vdd       0 {vdd}
Vclk    clk_src   0 PULSE(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
Rclk    clk_src   clk 50
Vrst    rst_src   0 PWL(0 0 230n 0 231n {vdd})
Rrst    rst_src   rst_n 1k
Vrange  range_src 0 PWL(0 0 2975n 0 2976n {vdd})
Rrange  range_src range 1k

* sensor: 0.3 pF at rest, then rest +-0.5 pF and rest +-2 pF, one cycle each.
* Range 1 goes on with static and alternating full scale (negative three
* cycles, positive once after them and twice more, negative once) and ends
* at rest.
Vrest  ctl_rest 0 PWL(0 1 2775n 1 2776n 0 2975n 0 2976n 1 4375n 1 4376n 0 5175n 0 5176n 1)
Vpos0  ctl_pos0 0 PWL(0 0 2775n 0 2776n 1 2875n 1 2876n 0)
Vneg0  ctl_neg0 0 PWL(0 0 2875n 0 2876n 1 2975n 1 2976n 0)
Vpos1  ctl_pos1 0 PWL(0 0 4375n 0 4376n 1 4475n 1 4476n 0 4775n 0 4776n 1 5075n 1 5076n 0)
Vneg1  ctl_neg1 0 PWL(0 0 4475n 0 4476n 1 4775n 1 4776n 0 5075n 0 5076n 1 5175n 1 5176n 0)
Xrest  rot inp inn ctl_rest sensor_state cp=1.65p cn=1.35p
Xpos0  rot inp inn ctl_pos0 sensor_state cp=1.9p  cn=1.1p
Xneg0  rot inp inn ctl_neg0 sensor_state cp=1.4p  cn=1.6p
Xpos1  rot inp inn ctl_pos1 sensor_state cp=2.65p cn=0.35p
Xneg1  rot inp inn ctl_neg1 sensor_state cp=0.65p cn=2.35p

* The sparse solver's operating point fails at the fast corner, where KLU
* converges at once. KLU is kept out of the .noise deck, where it is wrong.
.option klu

.control
save v(vdd) v(outp) v(outn) v(ready) i(vdd) i(vexc_src) v(inp) v(inn) v(xdut.xfe.vcmi)
tran 0.2n 5255n 0 0.2n

* ----------------------------------------------------------------------------
* Calibration sequence
* ----------------------------------------------------------------------------
* READY must be high before the points are taken, and low at some time
* between the range change and the second calibration's end.
meas tran ready_first  find v(ready) at=2650n
meas tran ready_low    min  v(ready) from=3100n to=4000n
meas tran ready_second find v(ready) at=4350n
let vhalf = 0.5*v(vdd)[0]
if (ready_first > vhalf) & (ready_low < vhalf) & (ready_second > vhalf)
  echo "calibration_sequence = 1"
else
  echo "calibration sequence failed: READY at 2.65 us, low window, 4.35 us ="
  print ready_first ready_low ready_second
  echo "calibration_sequence = 0"
end

* ----------------------------------------------------------------------------
* Output samples
* ----------------------------------------------------------------------------
* each taken 49 ns into the amplification phase
let vod = v(outp) - v(outn)
meas tran vrb find vod at=1149n
meas tran vr0 find vod at=2749n
meas tran vp0 find vod at=2849n
meas tran vn0 find vod at=2949n
meas tran vp1 find vod at=4449n
meas tran vn1 find vod at=4549n
meas tran vns1 find vod at=4749n
meas tran vpa1 find vod at=4849n
meas tran vps1 find vod at=5049n
meas tran vna1 find vod at=5149n
if (ready_first > vhalf) & (ready_low < vhalf) & (ready_second > vhalf)
  echo "vrest_before_v = $&vrb"
  echo "vrest_r0_v = $&vr0"
  echo "vpos_r0_v = $&vp0"
  echo "vneg_r0_v = $&vn0"
  echo "vpos_r1_v = $&vp1"
  echo "vneg_r1_v = $&vn1"
  echo "vneg_static_r1_v = $&vns1"
  echo "vpos_alternate_r1_v = $&vpa1"
  echo "vpos_static_r1_v = $&vps1"
  echo "vneg_alternate_r1_v = $&vna1"
end

* ----------------------------------------------------------------------------
* Input common mode
* ----------------------------------------------------------------------------
* shift of the summing nodes' common mode from VCMI late in phi2: at rest
* before each range's full-scale points, in the first phi2 after each READY,
* and at rest after the last full-scale point
let vicm = 0.5*(v(inp) + v(inn)) - v(xdut.xfe.vcmi)
meas tran shift0 find vicm at=2749n
meas tran shift1 find vicm at=4349n
meas tran shift_end find vicm at=5249n
meas tran t_ready0 when v(ready)=$&vhalf rise=1
meas tran t_ready1 when v(ready)=$&vhalf rise=2
let t_first0 = 100e-9*(floor(t_ready0/100e-9) + 1) + 49e-9
let t_first1 = 100e-9*(floor(t_ready1/100e-9) + 1) + 49e-9
meas tran shift_ready0 find vicm at=$&t_first0
meas tran shift_ready1 find vicm at=$&t_first1
let input_cm_shift_r0_mv = 1e3*shift0
let input_cm_shift_r1_mv = 1e3*shift1
let input_cm_ready_r0_mv = 1e3*shift_ready0
let input_cm_ready_r1_mv = 1e3*shift_ready1
let input_cm_end_mv = 1e3*shift_end
echo "input_cm_shift_r0_mv = $&input_cm_shift_r0_mv"
echo "input_cm_shift_r1_mv = $&input_cm_shift_r1_mv"
echo "input_cm_ready_r0_mv = $&input_cm_ready_r0_mv"
echo "input_cm_ready_r1_mv = $&input_cm_ready_r1_mv"
echo "input_cm_end_mv = $&input_cm_end_mv"

* ----------------------------------------------------------------------------
* Supply power
* ----------------------------------------------------------------------------
* three cycles of normal operation after the first calibration; the
* reference current is counted as drawn from VDD
meas tran idd  avg i(vdd)      from=2600n to=2900n
meas tran iexc avg i(vexc_src) from=2600n to=2900n
let power = 1e3*(-idd*v(vdd)[0] - iexc*0.6 + 20e-6*v(vdd)[0])
echo "power_mw = $&power"
.endc
.end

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
Vrst    rst_src   0 PWL(0 0 130n 0 131n {vdd})
Rrst    rst_src   rst_n 1k
Vrange  range_src 0 PWL(0 0 2875n 0 2876n {vdd})
Rrange  range_src range 1k

* sensor: 0.3 pF at rest, then rest +-0.5 pF and rest +-2 pF, one cycle each.
* Each calibration ends about one cycle before the first point after it,
* which leaves room for a search one decision longer.
Vrest  ctl_rest 0 PWL(0 1 2675n 1 2676n 0 2875n 0 2876n 1 4075n 1 4076n 0)
Vpos0  ctl_pos0 0 PWL(0 0 2675n 0 2676n 1 2775n 1 2776n 0)
Vneg0  ctl_neg0 0 PWL(0 0 2775n 0 2776n 1 2875n 1 2876n 0)
Vpos1  ctl_pos1 0 PWL(0 0 4075n 0 4076n 1 4175n 1 4176n 0)
Vneg1  ctl_neg1 0 PWL(0 0 4175n 0 4176n 1)
Xrest  rot inp inn ctl_rest sensor_state cp=1.65p cn=1.35p
Xpos0  rot inp inn ctl_pos0 sensor_state cp=1.9p  cn=1.1p
Xneg0  rot inp inn ctl_neg0 sensor_state cp=1.4p  cn=1.6p
Xpos1  rot inp inn ctl_pos1 sensor_state cp=2.65p cn=0.35p
Xneg1  rot inp inn ctl_neg1 sensor_state cp=0.65p cn=2.35p

* The sparse solver's operating point fails at the fast corner, where KLU
* converges at once. KLU is kept out of the .noise deck, where it is wrong.
.option klu

* The samples are read where the output has settled, so the default
* relative tolerance and a 0.5 ns step limit give the same figures within
* 10 uV at half the CPU time (the note on the CI time).
.option reltol=1e-3

.control
save v(vdd) v(outp) v(outn) v(ready) i(vdd) i(vexc_src) v(inp) v(inn)
tran 0.2n 4255n 0 0.5n

* ----------------------------------------------------------------------------
* Calibration sequence
* ----------------------------------------------------------------------------
* READY must be high before the points are taken, and low at some time
* between the range change and the second calibration's end.
meas tran ready_first  find v(ready) at=2650n
meas tran ready_low    min  v(ready) from=2950n to=3700n
meas tran ready_second find v(ready) at=4050n
let vhalf = 0.5*v(vdd)[0]
if (ready_first > vhalf) & (ready_low < vhalf) & (ready_second > vhalf)
  echo "calibration_sequence = 1"
else
  echo "calibration sequence failed: READY at 2.65 us, low window, 4.05 us ="
  print ready_first ready_low ready_second
  echo "calibration_sequence = 0"
end

* ----------------------------------------------------------------------------
* Output samples
* ----------------------------------------------------------------------------
* each taken 49 ns into the amplification phase
let vod = v(outp) - v(outn)
meas tran vrb find vod at=1049n
meas tran vr0 find vod at=2649n
meas tran vp0 find vod at=2749n
meas tran vn0 find vod at=2849n
meas tran vp1 find vod at=4149n
meas tran vn1 find vod at=4249n
if (ready_first > vhalf) & (ready_low < vhalf) & (ready_second > vhalf)
  echo "vrest_before_v = $&vrb"
  echo "vrest_r0_v = $&vr0"
  echo "vpos_r0_v = $&vp0"
  echo "vneg_r0_v = $&vn0"
  echo "vpos_r1_v = $&vp1"
  echo "vneg_r1_v = $&vn1"
end

* ----------------------------------------------------------------------------
* Input common mode
* ----------------------------------------------------------------------------
* change of the summing nodes' common mode from the end of phi1, where they
* leave their reset level, to 49 ns into the amplification phase: at rest
* before each range's full-scale points and at each range's first
* full-scale point
let vicm = 0.5*(v(inp) + v(inn))
meas tran reset0 find vicm at=2599.5n
meas tran late0  find vicm at=2649n
meas tran reset0f find vicm at=2699.5n
meas tran late0f  find vicm at=2749n
meas tran reset1 find vicm at=3999.5n
meas tran late1  find vicm at=4049n
meas tran reset1f find vicm at=4099.5n
meas tran late1f  find vicm at=4149n
let input_cm_rest_r0_mv = 1e3*(late0 - reset0)
let input_cm_full_r0_mv = 1e3*(late0f - reset0f)
let input_cm_rest_r1_mv = 1e3*(late1 - reset1)
let input_cm_full_r1_mv = 1e3*(late1f - reset1f)
echo "input_cm_rest_r0_mv = $&input_cm_rest_r0_mv"
echo "input_cm_full_r0_mv = $&input_cm_full_r0_mv"
echo "input_cm_rest_r1_mv = $&input_cm_rest_r1_mv"
echo "input_cm_full_r1_mv = $&input_cm_full_r1_mv"

* ----------------------------------------------------------------------------
* Supply power
* ----------------------------------------------------------------------------
* three cycles of normal operation after the first calibration; the
* reference current is counted as drawn from VDD
meas tran idd  avg i(vdd)      from=2500n to=2800n
meas tran iexc avg i(vexc_src) from=2500n to=2800n
let power = 1e3*(-idd*v(vdd)[0] - iexc*0.6 + 20e-6*v(vdd)[0])
echo "power_mw = $&power"
.endc
.end

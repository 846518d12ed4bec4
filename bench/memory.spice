Bobrec memory of earlier samples, both ranges
* ----------------------------------------------------------------------------
* memory.spice    dependence of a sample on the ones before it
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
* Range 0 is calibrated from reset at 0.3 pF of rest, range 1 after a range
* change. After each READY the sensor goes through the same sequence, one
* state a cycle: full scale positive (the first sample after READY), negative
* three times, positive three times, negative once, rest for 24 cycles, then
* positive three times, the first of them 32 cycles after the first sample.
Vdd     vdd       0 {vdd}
Vclk    clk_src   0 PULSE(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
Rclk    clk_src   clk 50
Vrst    rst_src   0 PWL(0 0 130n 0 131n {vdd})
Rrst    rst_src   rst_n 1k
Vrange  range_src 0 PWL(0 0 6075n 0 6076n {vdd})
Rrange  range_src range 1k

Vrest  ctl_rest 0 PWL(0 1 2575n 1 2576n 0 3375n 0 3376n 1 5775n 1 5776n 0 6075n 0 6076n 1
+                     7275n 1 7276n 0 8075n 0 8076n 1 10475n 1 10476n 0)
Vpos0  ctl_pos0 0 PWL(0 0 2575n 0 2576n 1 2675n 1 2676n 0 2975n 0 2976n 1 3275n 1 3276n 0
+                     5775n 0 5776n 1 6075n 1 6076n 0)
Vneg0  ctl_neg0 0 PWL(0 0 2675n 0 2676n 1 2975n 1 2976n 0 3275n 0 3276n 1 3375n 1 3376n 0)
Vpos1  ctl_pos1 0 PWL(0 0 7275n 0 7276n 1 7375n 1 7376n 0 7675n 0 7676n 1 7975n 1 7976n 0
+                     10475n 0 10476n 1)
Vneg1  ctl_neg1 0 PWL(0 0 7375n 0 7376n 1 7675n 1 7676n 0 7975n 0 7976n 1 8075n 1 8076n 0)
Xrest  rot inp inn ctl_rest sensor_state cp=1.65p cn=1.35p
Xpos0  rot inp inn ctl_pos0 sensor_state cp=1.9p  cn=1.1p
Xneg0  rot inp inn ctl_neg0 sensor_state cp=1.4p  cn=1.6p
Xpos1  rot inp inn ctl_pos1 sensor_state cp=2.65p cn=0.35p
Xneg1  rot inp inn ctl_neg1 sensor_state cp=0.65p cn=2.35p

* The sparse solver's operating point fails at the fast corner, where KLU
* converges at once.
.option klu

* The samples are read where the output has settled, so the default
* relative tolerance and a 0.5 ns step limit give the same figures within
* 10 uV at half the CPU time (the note on the CI time).
.option reltol=1e-3

.control
save v(vdd) v(outp) v(outn) v(ready) v(inp) v(inn)
tran 0.2n 10755n 0 0.5n

* ----------------------------------------------------------------------------
* Calibration sequence
* ----------------------------------------------------------------------------
meas tran ready_first  find v(ready) at=2590n
meas tran ready_low    min  v(ready) from=6150n to=7000n
meas tran ready_second find v(ready) at=7290n
let vhalf = 0.5*v(vdd)[0]
if (ready_first > vhalf) & (ready_low < vhalf) & (ready_second > vhalf)
  echo "calibration_sequence = 1"
else
  echo "calibration sequence failed: READY at 2.59 us, low window, 7.29 us ="
  print ready_first ready_low ready_second
  echo "calibration_sequence = 0"
end

* ----------------------------------------------------------------------------
* Output samples
* ----------------------------------------------------------------------------
* each taken 49 ns into the amplification phase
let vod = v(outp) - v(outn)
meas tran first0     find vod at=2649n
meas tran neg_static0 find vod at=2949n
meas tran pos_alt0   find vod at=3049n
meas tran pos_static0 find vod at=3249n
meas tran neg_alt0   find vod at=3349n
meas tran later0     find vod at=5849n
meas tran later_static0 find vod at=6049n
meas tran first1     find vod at=7349n
meas tran neg_static1 find vod at=7649n
meas tran pos_alt1   find vod at=7749n
meas tran pos_static1 find vod at=7949n
meas tran neg_alt1   find vod at=8049n
meas tran later1     find vod at=10549n
meas tran later_static1 find vod at=10749n
if (ready_first > vhalf) & (ready_low < vhalf) & (ready_second > vhalf)
  echo "first_r0_v = $&first0"
  echo "neg_static_r0_v = $&neg_static0"
  echo "pos_alternate_r0_v = $&pos_alt0"
  echo "pos_static_r0_v = $&pos_static0"
  echo "neg_alternate_r0_v = $&neg_alt0"
  echo "later_r0_v = $&later0"
  echo "later_static_r0_v = $&later_static0"
  echo "first_r1_v = $&first1"
  echo "neg_static_r1_v = $&neg_static1"
  echo "pos_alternate_r1_v = $&pos_alt1"
  echo "pos_static_r1_v = $&pos_static1"
  echo "neg_alternate_r1_v = $&neg_alt1"
  echo "later_r1_v = $&later1"
  echo "later_static_r1_v = $&later_static1"
end

* ----------------------------------------------------------------------------
* Summing nodes' common mode against their reset level
* ----------------------------------------------------------------------------
* change from the end of phi1 to 40 ns into the amplification phase and to
* the strobe, in a cycle at rest (the 20th after READY) and at full scale
* (the 35th)
let vicm = 0.5*(v(inp) + v(inn))
meas tran rest_reset0 find vicm at=4499.5n
meas tran rest_late0  find vicm at=4540n
meas tran rest_strobe0 find vicm at=4549.5n
meas tran full_reset0 find vicm at=5999.5n
meas tran full_late0  find vicm at=6040n
meas tran full_strobe0 find vicm at=6049.5n
meas tran rest_reset1 find vicm at=9199.5n
meas tran rest_late1  find vicm at=9240n
meas tran rest_strobe1 find vicm at=9249.5n
meas tran full_reset1 find vicm at=10699.5n
meas tran full_late1  find vicm at=10740n
meas tran full_strobe1 find vicm at=10749.5n
let icm_rest_40ns_r0_mv = 1e3*(rest_late0 - rest_reset0)
let icm_rest_strobe_r0_mv = 1e3*(rest_strobe0 - rest_reset0)
let icm_full_40ns_r0_mv = 1e3*(full_late0 - full_reset0)
let icm_full_strobe_r0_mv = 1e3*(full_strobe0 - full_reset0)
let icm_rest_40ns_r1_mv = 1e3*(rest_late1 - rest_reset1)
let icm_rest_strobe_r1_mv = 1e3*(rest_strobe1 - rest_reset1)
let icm_full_40ns_r1_mv = 1e3*(full_late1 - full_reset1)
let icm_full_strobe_r1_mv = 1e3*(full_strobe1 - full_reset1)
echo "icm_rest_40ns_r0_mv = $&icm_rest_40ns_r0_mv"
echo "icm_rest_strobe_r0_mv = $&icm_rest_strobe_r0_mv"
echo "icm_full_40ns_r0_mv = $&icm_full_40ns_r0_mv"
echo "icm_full_strobe_r0_mv = $&icm_full_strobe_r0_mv"
echo "icm_rest_40ns_r1_mv = $&icm_rest_40ns_r1_mv"
echo "icm_rest_strobe_r1_mv = $&icm_rest_strobe_r1_mv"
echo "icm_full_40ns_r1_mv = $&icm_full_40ns_r1_mv"
echo "icm_full_strobe_r1_mv = $&icm_full_strobe_r1_mv"
.endc
.end

Bobrec start-up from a supply ramp to the first READY
* ----------------------------------------------------------------------------
* startup.spice    supply ramp, reset and first calibration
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
* The supply ramps in 1 us from zero with every capacitor discharged (uic).
* Clock and reset come from the board's logic, so they follow the supply.
Vdd    vdd       0 PWL(0 0 1u {vdd})
Vclkn  clkn      0 PULSE(0 1 100n 0.5n 0.5n 49.5n 100n)
Bclk   clk_src   0 V = v(vdd)*v(clkn)
Rclk   clk_src   clk 50
Vrstn  rstn      0 PWL(0 0 1.2u 0 1.201u 1)
Brst   rst_src   0 V = v(vdd)*v(rstn)
Rrst   rst_src   rst_n 1k
Vrange range_src 0 DC 0
Rrange range_src range 1k

* 0.3 pF at rest
Vrest ctl_rest 0 DC 1
Xrest rot inp inn ctl_rest sensor_state cp=1.65p cn=1.35p

* The sparse solver's operating point fails at the fast corner, where KLU
* converges at once. KLU is kept out of the .noise deck, where it is wrong.
.option klu

* The samples are read where the output has settled, so the default
* relative tolerance and a 0.5 ns step limit give the same figures within
* 10 uV at half the CPU time (the note on the CI time).
.option reltol=1e-3

.control
save v(vdd) v(ready) v(outp) v(outn) v(xdut.xfe.vcmo) v(inp) v(inn) v(xdut.xfe.vcmi)
tran 0.2n 4u 0 0.5n uic

* ----------------------------------------------------------------------------
* Time to READY
* ----------------------------------------------------------------------------
* from the supply passing its 1.14 V minimum; at a 1.14 V corner that is
* the end of the ramp, taken at 99.9 % so that the crossing exists
let vfinal = v(vdd)[length(v(vdd))-1]
let vready = 0.5*vfinal
let vmin = 1.14
if vfinal < 1.141
  let vmin = 0.999*vfinal
end
meas tran t_supply when v(vdd)=$&vmin rise=1
meas tran t_ready  when v(ready)=$&vready rise=1
let ready_us = 1e6*(t_ready - t_supply)
echo "ready_us = $&ready_us"

* ----------------------------------------------------------------------------
* Common mode and offset after the first calibration
* ----------------------------------------------------------------------------
meas tran vop find v(outp) at=$&t_ready
meas tran von find v(outn) at=$&t_ready
meas tran vcm find v(xdut.xfe.vcmo) at=$&t_ready
let vocm_error_mv = 1e3*abs(0.5*(vop + von) - vcm)
echo "vocm_error_mv = $&vocm_error_mv"

* 49 ns into the next amplification phase
let t_sample = 100e-9*(floor(t_ready/100e-9) + 1) + 49e-9
let vod = v(outp) - v(outn)
meas tran voff find vod at=$&t_sample
let first_offset_mv = 1e3*voff
echo "first_offset_mv = $&first_offset_mv"

* summing nodes against VCMI at the same instant
let vicm = 0.5*(v(inp) + v(inn)) - v(xdut.xfe.vcmi)
meas tran icm_first find vicm at=$&t_sample
let input_cm_ready_mv = 1e3*icm_first
echo "input_cm_ready_mv = $&input_cm_ready_mv"
.endc
.end

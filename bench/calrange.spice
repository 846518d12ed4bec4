Bobrec calibration at the ends of the DAC's range, CALSAT
* ----------------------------------------------------------------------------
* calrange.spice    calibration within and beyond the DAC span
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
* One case every 2.8 us, each calibrated in the 0.5 pF range from a reset
* released 231 ns into it. READY rises near 2.56 us, and the rest output is
* sampled 49 ns into the next two phi2. Reset and the next sensor state
* follow in that phi1.
Vdd     vdd       0 {vdd}
Vclk    clk_src   0 PULSE(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
Rclk    clk_src   clk 50
Vrst    rst_src   0 PWL(0 0 231n 0 232n {vdd} 2780n {vdd} 2781n 0 3031n 0 3032n {vdd}
+                       5580n {vdd} 5581n 0 5831n 0 5832n {vdd} 8380n {vdd} 8381n 0
+                       8631n 0 8632n {vdd})
Rrst    rst_src   rst_n 1k
Vrange  range_src 0 DC 0
Rrange  range_src range 1k

* sensor at rest: +0.45, -0.45, +0.60 and -0.60 pF
Vcase0  ctl0 0 PWL(0 1 2775n 1 2776n 0)
Vcase1  ctl1 0 PWL(0 0 2775n 0 2776n 1 5575n 1 5576n 0)
Vcase2  ctl2 0 PWL(0 0 5575n 0 5576n 1 8375n 1 8376n 0)
Vcase3  ctl3 0 PWL(0 0 8375n 0 8376n 1)
Xcase0  rot inp inn ctl0 sensor_state cp=1.725p cn=1.275p
Xcase1  rot inp inn ctl1 sensor_state cp=1.275p cn=1.725p
Xcase2  rot inp inn ctl2 sensor_state cp=1.8p   cn=1.2p
Xcase3  rot inp inn ctl3 sensor_state cp=1.2p   cn=1.8p

* one DAC unit alone, charged to 1 V, for the span at the corner
Vunit   unit      0 PWL(0 0 1n 1)
Xunit   unit      0 cap_cmim w=1.72u l=1.72u

* The sparse solver's operating point fails at the fast corner, where KLU
* converges at once.
.option klu

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(ready) v(calsat) i(vunit)
tran 0.2n 11150n 0 0.2n

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* Each case's residual is the mean of its two rest samples, and READY and
* CALSAT are read at the first.
let vod = v(outp) - v(outn)
let vhalf = 0.5*v(vdd)[0]

meas tran a0 find vod at=2649n
meas tran b0 find vod at=2749n
meas tran r0 find v(ready) at=2649n
meas tran s0 find v(calsat) at=2649n
meas tran a1 find vod at=5449n
meas tran b1 find vod at=5549n
meas tran r1 find v(ready) at=5449n
meas tran s1 find v(calsat) at=5449n
meas tran a2 find vod at=8249n
meas tran b2 find vod at=8349n
meas tran r2 find v(ready) at=8249n
meas tran s2 find v(calsat) at=8249n
meas tran a3 find vod at=11049n
meas tran b3 find vod at=11149n
meas tran r3 find v(ready) at=11049n
meas tran s3 find v(calsat) at=11049n

* READY must be low again between cases, so that each starts from reset.
meas tran l1 min v(ready) from=2800n to=3000n
meas tran l2 min v(ready) from=5600n to=5800n
meas tran l3 min v(ready) from=8400n to=8600n

let residual_pos045_mv = 500*(a0 + b0)
let residual_neg045_mv = 500*(a1 + b1)
let residual_pos060_mv = 500*(a2 + b2)
let residual_neg060_mv = 500*(a3 + b3)
let calsat_pos045 = s0 gt vhalf
let calsat_neg045 = s1 gt vhalf
let calsat_pos060 = s2 gt vhalf
let calsat_neg060 = s3 gt vhalf

* A case whose READY is not high, or did not fall before it, counts as an
* error, since its CALSAT means nothing.
let valid = (r0 gt vhalf) and (r1 gt vhalf) and (r2 gt vhalf) and (r3 gt vhalf)
let valid = valid and (l1 lt vhalf) and (l2 lt vhalf) and (l3 lt vhalf)
* ----------------------------------------------------------------------------
* Span at the corner
* ----------------------------------------------------------------------------
* The span is 126 units either way, 0.537 pF at the fast corner, where the
* first two cases lie inside it and the last two beyond it.
* The unit's current on its 1 V/ns ramp gives its capacitance.
meas tran unit_current avg i(vunit) from=0.3n to=0.7n
let span_pf = -126e12*unit_current*1e-9
let beyond045 = span_pf lt 0.45
let beyond060 = span_pf lt 0.60
let errors = (calsat_pos045 ne beyond045) + (calsat_neg045 ne beyond045)
let errors = errors + (calsat_pos060 ne beyond060) + (calsat_neg060 ne beyond060)
let calsat_errors = errors
if valid eq 0
  echo "calrange: READY was not high at a sample, or stayed high between cases"
  print r0 r1 r2 r3 l1 l2 l3
  let calsat_errors = 4
end

echo "span_pf = $&span_pf"
echo "residual_pos045_mv = $&residual_pos045_mv"
echo "residual_neg045_mv = $&residual_neg045_mv"
echo "residual_pos060_mv = $&residual_pos060_mv"
echo "residual_neg060_mv = $&residual_neg060_mv"
echo "calsat_pos045 = $&calsat_pos045"
echo "calsat_neg045 = $&calsat_neg045"
echo "calsat_pos060 = $&calsat_pos060"
echo "calsat_neg060 = $&calsat_neg060"
echo "calsat_errors = $&calsat_errors"
.endc
.end

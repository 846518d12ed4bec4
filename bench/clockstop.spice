Bobrec output after the clock stands still in either phase
* ----------------------------------------------------------------------------
* clockstop.spice    samples after a 2 us clock stop in each phase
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
* A calibration at rest in the 0.5 pF range from the reset at 231 ns, then
* full scale from 2775 ns. CLK rises every 100 ns from 100 ns to 6100 ns and
* is then held high until 8150 ns, 2 us longer than usual. It rises again
* every 100 ns from 8200 ns to 9000 ns and is then held low until 11100 ns,
* again 2 us longer than usual, and runs on to 11400 ns.
Vdd    vdd     0 {vdd}
Vclk   clk_src 0 PWL(0 0 100n 0 100.5n {vdd} 150n {vdd} 150.5n 0 200n 0 200.5n {vdd} 250n {vdd}
+      250.5n 0 300n 0 300.5n {vdd} 350n {vdd} 350.5n 0 400n 0 400.5n {vdd} 450n {vdd}
+      450.5n 0 500n 0 500.5n {vdd} 550n {vdd} 550.5n 0 600n 0 600.5n {vdd} 650n {vdd}
+      650.5n 0 700n 0 700.5n {vdd} 750n {vdd} 750.5n 0 800n 0 800.5n {vdd} 850n {vdd}
+      850.5n 0 900n 0 900.5n {vdd} 950n {vdd} 950.5n 0 1000n 0 1000.5n {vdd} 1050n {vdd}
+      1050.5n 0 1100n 0 1100.5n {vdd} 1150n {vdd} 1150.5n 0 1200n 0 1200.5n {vdd} 1250n {vdd}
+      1250.5n 0 1300n 0 1300.5n {vdd} 1350n {vdd} 1350.5n 0 1400n 0 1400.5n {vdd} 1450n {vdd}
+      1450.5n 0 1500n 0 1500.5n {vdd} 1550n {vdd} 1550.5n 0 1600n 0 1600.5n {vdd} 1650n {vdd}
+      1650.5n 0 1700n 0 1700.5n {vdd} 1750n {vdd} 1750.5n 0 1800n 0 1800.5n {vdd} 1850n {vdd}
+      1850.5n 0 1900n 0 1900.5n {vdd} 1950n {vdd} 1950.5n 0 2000n 0 2000.5n {vdd} 2050n {vdd}
+      2050.5n 0 2100n 0 2100.5n {vdd} 2150n {vdd} 2150.5n 0 2200n 0 2200.5n {vdd} 2250n {vdd}
+      2250.5n 0 2300n 0 2300.5n {vdd} 2350n {vdd} 2350.5n 0 2400n 0 2400.5n {vdd} 2450n {vdd}
+      2450.5n 0 2500n 0 2500.5n {vdd} 2550n {vdd} 2550.5n 0 2600n 0 2600.5n {vdd} 2650n {vdd}
+      2650.5n 0 2700n 0 2700.5n {vdd} 2750n {vdd} 2750.5n 0 2800n 0 2800.5n {vdd} 2850n {vdd}
+      2850.5n 0 2900n 0 2900.5n {vdd} 2950n {vdd} 2950.5n 0 3000n 0 3000.5n {vdd} 3050n {vdd}
+      3050.5n 0 3100n 0 3100.5n {vdd} 3150n {vdd} 3150.5n 0 3200n 0 3200.5n {vdd} 3250n {vdd}
+      3250.5n 0 3300n 0 3300.5n {vdd} 3350n {vdd} 3350.5n 0 3400n 0 3400.5n {vdd} 3450n {vdd}
+      3450.5n 0 3500n 0 3500.5n {vdd} 3550n {vdd} 3550.5n 0 3600n 0 3600.5n {vdd} 3650n {vdd}
+      3650.5n 0 3700n 0 3700.5n {vdd} 3750n {vdd} 3750.5n 0 3800n 0 3800.5n {vdd} 3850n {vdd}
+      3850.5n 0 3900n 0 3900.5n {vdd} 3950n {vdd} 3950.5n 0 4000n 0 4000.5n {vdd} 4050n {vdd}
+      4050.5n 0 4100n 0 4100.5n {vdd} 4150n {vdd} 4150.5n 0 4200n 0 4200.5n {vdd} 4250n {vdd}
+      4250.5n 0 4300n 0 4300.5n {vdd} 4350n {vdd} 4350.5n 0 4400n 0 4400.5n {vdd} 4450n {vdd}
+      4450.5n 0 4500n 0 4500.5n {vdd} 4550n {vdd} 4550.5n 0 4600n 0 4600.5n {vdd} 4650n {vdd}
+      4650.5n 0 4700n 0 4700.5n {vdd} 4750n {vdd} 4750.5n 0 4800n 0 4800.5n {vdd} 4850n {vdd}
+      4850.5n 0 4900n 0 4900.5n {vdd} 4950n {vdd} 4950.5n 0 5000n 0 5000.5n {vdd} 5050n {vdd}
+      5050.5n 0 5100n 0 5100.5n {vdd} 5150n {vdd} 5150.5n 0 5200n 0 5200.5n {vdd} 5250n {vdd}
+      5250.5n 0 5300n 0 5300.5n {vdd} 5350n {vdd} 5350.5n 0 5400n 0 5400.5n {vdd} 5450n {vdd}
+      5450.5n 0 5500n 0 5500.5n {vdd} 5550n {vdd} 5550.5n 0 5600n 0 5600.5n {vdd} 5650n {vdd}
+      5650.5n 0 5700n 0 5700.5n {vdd} 5750n {vdd} 5750.5n 0 5800n 0 5800.5n {vdd} 5850n {vdd}
+      5850.5n 0 5900n 0 5900.5n {vdd} 5950n {vdd} 5950.5n 0 6000n 0 6000.5n {vdd} 6050n {vdd}
+      6050.5n 0 6100n 0 6100.5n {vdd} 8150n {vdd} 8150.5n 0 8200n 0 8200.5n {vdd} 8250n {vdd}
+      8250.5n 0 8300n 0 8300.5n {vdd} 8350n {vdd} 8350.5n 0 8400n 0 8400.5n {vdd} 8450n {vdd}
+      8450.5n 0 8500n 0 8500.5n {vdd} 8550n {vdd} 8550.5n 0 8600n 0 8600.5n {vdd} 8650n {vdd}
+      8650.5n 0 8700n 0 8700.5n {vdd} 8750n {vdd} 8750.5n 0 8800n 0 8800.5n {vdd} 8850n {vdd}
+      8850.5n 0 8900n 0 8900.5n {vdd} 8950n {vdd} 8950.5n 0 9000n 0 9000.5n {vdd} 9050n {vdd}
+      9050.5n 0 11100n 0 11100.5n {vdd} 11150n {vdd} 11150.5n 0 11200n 0 11200.5n {vdd} 11250n {vdd}
+      11250.5n 0 11300n 0 11300.5n {vdd} 11350n {vdd} 11350.5n 0 11400n 0 11400.5n {vdd} 11450n {vdd}
+      11450.5n 0)
Rclk   clk_src clk 50
Vrst   rst_src 0 PWL(0 0 230n 0 231n {vdd})
Rrst   rst_src rst_n 1k
Vrange range_src 0 0
Rrange range_src range 1k

Vrest  ctl_rest 0 PWL(0 1 2775n 1 2776n 0)
Vfull  ctl_full 0 PWL(0 0 2775n 0 2776n 1)
Xrest  rot inp inn ctl_rest sensor_state cp=1.5p  cn=1.5p
Xfull  rot inp inn ctl_full sensor_state cp=1.75p cn=1.25p

* The sparse solver's operating point fails at the fast corner.
.option klu

.control
save v(vdd) v(outp) v(outn) v(ready)
tran 0.2n 11400n 0 1n

* ----------------------------------------------------------------------------
* Samples
* ----------------------------------------------------------------------------
* each 49 ns into the amplification phase
let vod = v(outp) - v(outn)
meas tran ready_full  find v(ready) at=2770n
meas tran first       find vod at=2849n
meas tran before2a    find vod at=5849n
meas tran before2b    find vod at=5949n
meas tran before2c    find vod at=6049n
meas tran after2a     find vod at=8249n
meas tran after2b     find vod at=8349n
meas tran after2c     find vod at=8449n
meas tran before1a    find vod at=8749n
meas tran before1b    find vod at=8849n
meas tran before1c    find vod at=8949n
meas tran after1a     find vod at=11149n
meas tran after1b     find vod at=11249n
meas tran after1c     find vod at=11349n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Each stop is judged against the mean of the three samples before it, and
* the first full-scale sample after READY against the one 32 cycles later.
let full_scale = 0.4
let ref2 = (before2a + before2b + before2c)/3
let ref1 = (before1a + before1b + before1c)/3
let e2a = 100*(after2a - ref2)/full_scale
let e2b = 100*(after2b - ref2)/full_scale
let e2c = 100*(after2c - ref2)/full_scale
let e1a = 100*(after1a - ref1)/full_scale
let e1b = 100*(after1b - ref1)/full_scale
let e1c = 100*(after1c - ref1)/full_scale
let phi2_error_pct = e2a
if abs(e2b) > abs(phi2_error_pct)
  let phi2_error_pct = e2b
end
if abs(e2c) > abs(phi2_error_pct)
  let phi2_error_pct = e2c
end
let phi1_error_pct = e1a
if abs(e1b) > abs(phi1_error_pct)
  let phi1_error_pct = e1b
end
if abs(e1c) > abs(phi1_error_pct)
  let phi1_error_pct = e1c
end
let after_ready_error_pct = 100*(first - before2c)/full_scale

if ready_full > 0.5*v(vdd)[0]
  echo "phi2_error_pct = $&phi2_error_pct"
  echo "phi1_error_pct = $&phi1_error_pct"
  echo "after_ready_error_pct = $&after_ready_error_pct"
  echo "phi2_first_pct = $&e2a"
  echo "phi2_second_pct = $&e2b"
  echo "phi2_third_pct = $&e2c"
  echo "phi1_first_pct = $&e1a"
  echo "phi1_second_pct = $&e1b"
  echo "phi1_third_pct = $&e1c"
else
  echo "READY still low at 2770 ns, full scale would start inside the calibration"
end
.endc
.end

Bobrec settling of a full-scale step, both ranges
* ----------------------------------------------------------------------------
* settle.spice    full-scale step settling, both ranges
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

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
* Six normal cycles, then one amplification phase stretched to 500 ns. The
* step falls in the post-reset wait, so the DAC code is its reset value.
Vdd    vdd     0 {vdd}
Vclk   clk_src 0 PWL(0 0 100n 0 100.5n {vdd} 150n {vdd} 150.5n 0
+                    200n 0 200.5n {vdd} 250n {vdd} 250.5n 0
+                    300n 0 300.5n {vdd} 350n {vdd} 350.5n 0
+                    400n 0 400.5n {vdd} 450n {vdd} 450.5n 0
+                    500n 0 500.5n {vdd} 550n {vdd} 550.5n 0
+                    600n 0 600.5n {vdd} 650n {vdd} 650.5n 0
+                    700n 0 700.5n {vdd} 1300n {vdd})
Rclk   clk_src clk 50
Vrst   rst_src 0 PWL(0 0 150n 0 151n {vdd})
Rrst   rst_src rst_n 1k
Vrange range_src 0 DC 0
Rrange range_src range 1k

* sensor: balanced, then the full-scale step, 0.5 pF or 2 pF
Vstep  step  0 PWL(0 0 675n 0 676n 1)
Vsel0  sel0  0 DC 1
Vsel1  sel1  0 DC 0
Bctl0  ctl0  0 V = 1 - v(step)
Bctl1  ctl1  0 V = v(step)*v(sel0)
Bctl2  ctl2  0 V = v(step)*v(sel1)
Xzero  rot inp inn ctl0 sensor_state cp=1.5p  cn=1.5p
Xfull0 rot inp inn ctl1 sensor_state cp=1.75p cn=1.25p
Xfull1 rot inp inn ctl2 sensor_state cp=2.5p  cn=0.5p

.control
save v(vdd) v(clk) v(outp) v(outn) v(xdut.xfe.rng)

* ----------------------------------------------------------------------------
* Range 0
* ----------------------------------------------------------------------------
tran 0.1n 1200n 0 0.1n
meas tran rng0 find v(xdut.xfe.rng) at=690n
let vsup = v(vdd)[0]
echo "range0_select_v = $&rng0"
wrdata settle_range0.txt v(clk) v(outp,outn)

* ----------------------------------------------------------------------------
* Range 1
* ----------------------------------------------------------------------------
* RANGE is held high through reset, as a board that strapped it would.
alter vrange dc = $&vsup
alter vsel0 dc = 0
alter vsel1 dc = 1
tran 0.1n 1200n 0 0.1n
meas tran rng1 find v(xdut.xfe.rng) at=690n
echo "range1_select_v = $&rng1"
wrdata settle_range1.txt v(clk) v(outp,outn)
.endc
.end

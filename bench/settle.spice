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

* full-scale imbalance: 0.5 pF in range 0 (dgain 1), 2 pF in range 1 (dgain 4)
Vdstep dstep 0 PWL(0 0 670n 0 680n 1)
Vdgain dgain 0 DC 1
Bdcs   dcs   0 V = v(dstep)*v(dgain)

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
alter vdgain dc = 4
tran 0.1n 1200n 0 0.1n
meas tran rng1 find v(xdut.xfe.rng) at=690n
echo "range1_select_v = $&rng1"
wrdata settle_range1.txt v(clk) v(outp,outn)
.endc
.end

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
.include sensor.inc

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
* Range 0 first: six normal cycles after reset, then a step whose
* amplification phase is stretched to 500 ns. A second reset with RANGE high
* starts range 1, which gets the same sequence. Both steps fall in the
* post-reset wait, so the DAC holds its reset code. One transient carries
* both, because d_cosim keeps the logic's state from an earlier analysis.
Vdd    vdd     0 {vdd}
Vclk   clk_src 0 PWL(0 0 100n 0 100.5n {vdd} 150n {vdd}
+                    150.5n 0 200n 0 200.5n {vdd} 250n {vdd}
+                    250.5n 0 300n 0 300.5n {vdd} 350n {vdd}
+                    350.5n 0 400n 0 400.5n {vdd} 450n {vdd}
+                    450.5n 0 500n 0 500.5n {vdd} 550n {vdd}
+                    550.5n 0 600n 0 600.5n {vdd} 650n {vdd}
+                    650.5n 0 700n 0 700.5n {vdd} 1200n {vdd}
+                    1200.5n 0 1300n 0 1300.5n {vdd} 1350n {vdd}
+                    1350.5n 0 1400n 0 1400.5n {vdd} 1450n {vdd}
+                    1450.5n 0 1500n 0 1500.5n {vdd} 1550n {vdd}
+                    1550.5n 0 1600n 0 1600.5n {vdd} 1650n {vdd}
+                    1650.5n 0 1700n 0 1700.5n {vdd} 1750n {vdd}
+                    1750.5n 0 1800n 0 1800.5n {vdd} 1850n {vdd}
+                    1850.5n 0 1900n 0 1900.5n {vdd} 1950n {vdd}
+                    1950.5n 0 2000n 0 2000.5n {vdd} 2600n {vdd})
Rclk   clk_src   clk 50
Vrst   rst_src   0 PWL(0 0 150n 0 151n {vdd} 1210n {vdd} 1211n 0 1330n 0 1331n {vdd})
Rrst   rst_src   rst_n 1k
Vrange range_src 0 PWL(0 0 1210n 0 1211n {vdd})
Rrange range_src range 1k

* sensor: balanced, the 0.5 pF step, balanced again, the 2 pF step
Vzero  ctl_zero  0 PWL(0 1 675n 1 676n 0 1250n 0 1251n 1 1975n 1 1976n 0)
Vfull0 ctl_full0 0 PWL(0 0 675n 0 676n 1 1250n 1 1251n 0)
Vfull1 ctl_full1 0 PWL(0 0 1975n 0 1976n 1)
Xzero  rot inp inn ctl_zero  sensor_state cp=1.5p  cn=1.5p
Xfull0 rot inp inn ctl_full0 sensor_state cp=1.75p cn=1.25p
Xfull1 rot inp inn ctl_full1 sensor_state cp=2.5p  cn=0.5p

* The sparse solver's operating point fails at the fast corner, where KLU
* converges at once. KLU is kept out of the .noise deck, where it is wrong.
.option klu

.control
save v(clk) v(outp) v(outn) v(inp) v(inn) v(xdut.xfe.rng)
tran 0.1n 2500n 0 0.1n

* range select at each step
meas tran range0_select_v find v(xdut.xfe.rng) at=690n
meas tran range1_select_v find v(xdut.xfe.rng) at=1990n

* output and summing-node common modes
let ocm = 0.5*(v(outp) + v(outn))
let icm = 0.5*(v(inp) + v(inn))
wrdata settle.txt v(clk) v(outp,outn) ocm icm
.endc
.end

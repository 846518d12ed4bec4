Bobrec held output against a supply step, both ranges and phases
* ----------------------------------------------------------------------------
* supply.spice    held output change for a 50 mV supply step
* ----------------------------------------------------------------------------
.include ../spice/tgate.spice
.include ../spice/rfc_ota.spice
.include ../spice/sc_cmfb.spice
.include ../spice/icmfb.spice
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
* Supply
* ----------------------------------------------------------------------------
* The step goes inward from the end corners (+50 mV at 1.14 V, -50 mV at
* 1.26 V) and up at the typical corner. Every step is followed by its
* return, a step of the other sign inside the supply range, which is
* measured the same way and gives the typical corner its negative step.
.param dv = {vdd > 1.23 ? -0.05 : 0.05}
Vdv    dv      0 {dv}
Vdd    vdd     0 PWL(0 {vdd} 560n {vdd} 561n {vdd+dv} 770n {vdd+dv} 771n {vdd}
+                    1240n {vdd} 1241n {vdd+dv} 1450n {vdd+dv} 1451n {vdd}
+                    1810n {vdd} 1811n {vdd+dv} 2020n {vdd+dv} 2021n {vdd}
+                    2490n {vdd} 2491n {vdd+dv} 2700n {vdd+dv} 2701n {vdd}
+                    3760n {vdd} 3761n {vdd+dv} 3970n {vdd+dv} 3971n {vdd}
+                    4440n {vdd} 4441n {vdd+dv} 4650n {vdd+dv} 4651n {vdd})

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
* Each range gets a reset and then its whole sequence inside the 16-cycle
* wait, so the DAC holds its reset code throughout. At full scale, after
* three normal cycles, come two amplification phases stretched to 160 ns,
* each with a supply edge 60 ns in. Three reset phases stretched the same
* way follow, the first without an edge and the next two with the step and
* its return. In the 0.5 pF range the sensor then turns balanced and, after
* one normal cycle, the same cases follow. The 2 pF range waits six normal
* cycles, because the logic moves the range select only about four cycles
* after the reset, and runs the full-scale cases alone.
Vclk   clk_src 0 PWL(0n 0 100n 0 100.5n {vdd} 150n {vdd} 150.5n 0 200n 0
+                    200.5n {vdd} 250n {vdd} 250.5n 0 300n 0 300.5n {vdd}
+                    350n {vdd} 350.5n 0 400n 0 400.5n {vdd} 450n {vdd}
+                    450.5n 0 500n 0 500.5n {vdd} 660n {vdd} 660.5n 0 710n 0
+                    710.5n {vdd} 870n {vdd} 870.5n 0 920n 0 920.5n {vdd}
+                    970n {vdd} 970.5n 0 1130n 0 1130.5n {vdd} 1180n {vdd}
+                    1180.5n 0 1340n 0 1340.5n {vdd} 1390n {vdd} 1390.5n 0
+                    1550n 0 1550.5n {vdd} 1600n {vdd} 1600.5n 0 1650n 0
+                    1650.5n {vdd} 1700n {vdd} 1700.5n 0 1750n 0 1750.5n {vdd}
+                    1910n {vdd} 1910.5n 0 1960n 0 1960.5n {vdd} 2120n {vdd}
+                    2120.5n 0 2170n 0 2170.5n {vdd} 2220n {vdd} 2220.5n 0
+                    2380n 0 2380.5n {vdd} 2430n {vdd} 2430.5n 0 2590n 0
+                    2590.5n {vdd} 2640n {vdd} 2640.5n 0 2800n 0 2800.5n {vdd}
+                    2850n {vdd} 2850.5n 0 3000n 0 3000.5n {vdd} 3050n {vdd}
+                    3050.5n 0 3100n 0 3100.5n {vdd} 3150n {vdd} 3150.5n 0
+                    3200n 0 3200.5n {vdd} 3250n {vdd} 3250.5n 0 3300n 0
+                    3300.5n {vdd} 3350n {vdd} 3350.5n 0 3400n 0 3400.5n {vdd}
+                    3450n {vdd} 3450.5n 0 3500n 0 3500.5n {vdd} 3550n {vdd}
+                    3550.5n 0 3600n 0 3600.5n {vdd} 3650n {vdd} 3650.5n 0
+                    3700n 0 3700.5n {vdd} 3860n {vdd} 3860.5n 0 3910n 0
+                    3910.5n {vdd} 4070n {vdd} 4070.5n 0 4120n 0 4120.5n {vdd}
+                    4170n {vdd} 4170.5n 0 4330n 0 4330.5n {vdd} 4380n {vdd}
+                    4380.5n 0 4540n 0 4540.5n {vdd} 4590n {vdd} 4590.5n 0
+                    4750n 0 4750.5n {vdd} 4800n {vdd} 4800.5n 0)
Rclk   clk_src   clk 50
Vrst   rst_src   0 PWL(0 0 150n 0 151n {vdd} 2900n {vdd} 2901n 0 3050n 0 3051n {vdd})
Rrst   rst_src   rst_n 1k
Vrange range_src 0 PWL(0 0 2910n 0 2911n {vdd})
Rrange range_src range 1k

* sensor: 0.5 pF full scale, balanced, 2 pF full scale
Vfull0 ctl_full0 0 PWL(0 1 1620n 1 1621n 0)
Vzero  ctl_zero  0 PWL(0 0 1620n 0 1621n 1 2910n 1 2911n 0)
Vfull1 ctl_full1 0 PWL(0 0 2910n 0 2911n 1)
Xfull0 rot inp inn ctl_full0 sensor_state cp=1.75p cn=1.25p
Xzero  rot inp inn ctl_zero  sensor_state cp=1.5p  cn=1.5p
Xfull1 rot inp inn ctl_full1 sensor_state cp=2.5p  cn=0.5p

* same solver as settle, whose operating point needs it at the fast corner
.option klu

.control
save v(dv) v(vdd) v(outp) v(outn) v(xdut.ldp5) v(xdut.ldp4) v(xdut.ldp3)
+ v(xdut.ldp2) v(xdut.ldp1) v(xdut.ldp0) v(xdut.ldn5) v(xdut.ldn4) v(xdut.ldn3)
+ v(xdut.ldn2) v(xdut.ldn1) v(xdut.ldn0)
tran 0.1n 4800n 0 0.5n
let vod = v(outp) - v(outn)

* ----------------------------------------------------------------------------
* DAC code held
* ----------------------------------------------------------------------------
* Every case assumes the code of the wait, so a bit that moves before the
* last sample of a range voids the run.
let codep = v(xdut.ldp5) + v(xdut.ldp4) + v(xdut.ldp3) + v(xdut.ldp2) + v(xdut.ldp1) + v(xdut.ldp0)
let coden = v(xdut.ldn5) + v(xdut.ldn4) + v(xdut.ldn3) + v(xdut.ldn2) + v(xdut.ldn1) + v(xdut.ldn0)
let code = codep + coden
meas tran code_min0 min code from=200n to=2850n
meas tran code_max0 max code from=200n to=2850n
meas tran code_min1 min code from=3100n to=4800n
meas tran code_max1 max code from=3100n to=4800n
let code_moved = (code_max0 - code_min0) + (code_max1 - code_min1)

* ----------------------------------------------------------------------------
* Held output before and after each edge
* ----------------------------------------------------------------------------
* In phi2 the output is read 2 ns before the edge and 98 ns after it. In
* phi1 it is read 45 ns into the amplification phases on either side, both
* of which follow a stretched reset phase, so the stretch itself cancels.
meas tran r0_fs_phi2_step_0 find vod at=558n
meas tran r0_fs_phi2_step_1 find vod at=658n
meas tran r0_fs_phi2_back_0 find vod at=768n
meas tran r0_fs_phi2_back_1 find vod at=868n
meas tran r0_fs_phi1_step_0 find vod at=1175n
meas tran r0_fs_phi1_step_1 find vod at=1385n
meas tran r0_fs_phi1_back_0 find vod at=1385n
meas tran r0_fs_phi1_back_1 find vod at=1595n
meas tran r0_rest_phi2_step_0 find vod at=1808n
meas tran r0_rest_phi2_step_1 find vod at=1908n
meas tran r0_rest_phi2_back_0 find vod at=2018n
meas tran r0_rest_phi2_back_1 find vod at=2118n
meas tran r0_rest_phi1_step_0 find vod at=2425n
meas tran r0_rest_phi1_step_1 find vod at=2635n
meas tran r0_rest_phi1_back_0 find vod at=2635n
meas tran r0_rest_phi1_back_1 find vod at=2845n
meas tran r1_fs_phi2_step_0 find vod at=3758n
meas tran r1_fs_phi2_step_1 find vod at=3858n
meas tran r1_fs_phi2_back_0 find vod at=3968n
meas tran r1_fs_phi2_back_1 find vod at=4068n
meas tran r1_fs_phi1_step_0 find vod at=4375n
meas tran r1_fs_phi1_step_1 find vod at=4585n
meas tran r1_fs_phi1_back_0 find vod at=4585n
meas tran r1_fs_phi1_back_1 find vod at=4795n

let step_mv = 1e3*v(dv)[0]
echo "step_mv = $&step_mv"
let r0_fs_phi2_step_mv = 1e3*(r0_fs_phi2_step_1 - r0_fs_phi2_step_0)
echo "r0_fs_phi2_step_mv = $&r0_fs_phi2_step_mv"
let r0_fs_phi2_back_mv = 1e3*(r0_fs_phi2_back_1 - r0_fs_phi2_back_0)
echo "r0_fs_phi2_back_mv = $&r0_fs_phi2_back_mv"
let r0_fs_phi1_step_mv = 1e3*(r0_fs_phi1_step_1 - r0_fs_phi1_step_0)
echo "r0_fs_phi1_step_mv = $&r0_fs_phi1_step_mv"
let r0_fs_phi1_back_mv = 1e3*(r0_fs_phi1_back_1 - r0_fs_phi1_back_0)
echo "r0_fs_phi1_back_mv = $&r0_fs_phi1_back_mv"
let r0_rest_phi2_step_mv = 1e3*(r0_rest_phi2_step_1 - r0_rest_phi2_step_0)
echo "r0_rest_phi2_step_mv = $&r0_rest_phi2_step_mv"
let r0_rest_phi2_back_mv = 1e3*(r0_rest_phi2_back_1 - r0_rest_phi2_back_0)
echo "r0_rest_phi2_back_mv = $&r0_rest_phi2_back_mv"
let r0_rest_phi1_step_mv = 1e3*(r0_rest_phi1_step_1 - r0_rest_phi1_step_0)
echo "r0_rest_phi1_step_mv = $&r0_rest_phi1_step_mv"
let r0_rest_phi1_back_mv = 1e3*(r0_rest_phi1_back_1 - r0_rest_phi1_back_0)
echo "r0_rest_phi1_back_mv = $&r0_rest_phi1_back_mv"
let r1_fs_phi2_step_mv = 1e3*(r1_fs_phi2_step_1 - r1_fs_phi2_step_0)
echo "r1_fs_phi2_step_mv = $&r1_fs_phi2_step_mv"
let r1_fs_phi2_back_mv = 1e3*(r1_fs_phi2_back_1 - r1_fs_phi2_back_0)
echo "r1_fs_phi2_back_mv = $&r1_fs_phi2_back_mv"
let r1_fs_phi1_step_mv = 1e3*(r1_fs_phi1_step_1 - r1_fs_phi1_step_0)
echo "r1_fs_phi1_step_mv = $&r1_fs_phi1_step_mv"
let r1_fs_phi1_back_mv = 1e3*(r1_fs_phi1_back_1 - r1_fs_phi1_back_0)
echo "r1_fs_phi1_back_mv = $&r1_fs_phi1_back_mv"

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let fs_move_mv = abs(r0_fs_phi2_step_mv)
if abs(r0_fs_phi2_back_mv) > fs_move_mv
  let fs_move_mv = abs(r0_fs_phi2_back_mv)
end
if abs(r0_fs_phi1_step_mv) > fs_move_mv
  let fs_move_mv = abs(r0_fs_phi1_step_mv)
end
if abs(r0_fs_phi1_back_mv) > fs_move_mv
  let fs_move_mv = abs(r0_fs_phi1_back_mv)
end
if abs(r1_fs_phi2_step_mv) > fs_move_mv
  let fs_move_mv = abs(r1_fs_phi2_step_mv)
end
if abs(r1_fs_phi2_back_mv) > fs_move_mv
  let fs_move_mv = abs(r1_fs_phi2_back_mv)
end
if abs(r1_fs_phi1_step_mv) > fs_move_mv
  let fs_move_mv = abs(r1_fs_phi1_step_mv)
end
if abs(r1_fs_phi1_back_mv) > fs_move_mv
  let fs_move_mv = abs(r1_fs_phi1_back_mv)
end
let rest_move_mv = abs(r0_rest_phi2_step_mv)
if abs(r0_rest_phi2_back_mv) > rest_move_mv
  let rest_move_mv = abs(r0_rest_phi2_back_mv)
end
if abs(r0_rest_phi1_step_mv) > rest_move_mv
  let rest_move_mv = abs(r0_rest_phi1_step_mv)
end
if abs(r0_rest_phi1_back_mv) > rest_move_mv
  let rest_move_mv = abs(r0_rest_phi1_back_mv)
end
if code_moved > 0.1
  echo "the DAC code moved during the cases, so no figure is printed"
else
  echo "fs_move_mv = $&fs_move_mv"
  echo "rest_move_mv = $&rest_move_mv"
end
.endc
.end

Common-mode step response, both ranges
* ----------------------------------------------------------------------------
* cmstep.spice    common-mode response to a full-scale step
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

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
* Reset ends at 150 ns. The 0.5 pF range gets seven cycles at rest with
* READY low, so the input correction learns fast as in a calibration, then
* five full-scale cycles and two at rest with READY high, and a full-scale
* step at 1600 ns whose amplification phase is stretched to 300 ns for the
* final value. The range changes in phi1 at 1930 ns and the 2 pF range gets
* the same sequence from 1950 ns, with its step at 3350 ns.
VDD      VDD       0  {vdd}
VSS      VSS       0  0
Vclk     CLKSRC    0  PWL(0n 0 100n 0 100.5n {vdd} 150n {vdd} 150.5n 0 
+                   200n 0 200.5n {vdd} 250n {vdd} 250.5n 0 300n 0 
+                   300.5n {vdd} 350n {vdd} 350.5n 0 400n 0 400.5n {vdd} 
+                   450n {vdd} 450.5n 0 500n 0 500.5n {vdd} 550n {vdd} 
+                   550.5n 0 600n 0 600.5n {vdd} 650n {vdd} 650.5n 0 700n 0 
+                   700.5n {vdd} 750n {vdd} 750.5n 0 800n 0 800.5n {vdd} 
+                   850n {vdd} 850.5n 0 900n 0 900.5n {vdd} 950n {vdd} 
+                   950.5n 0 1000n 0 1000.5n {vdd} 1050n {vdd} 1050.5n 0 
+                   1100n 0 1100.5n {vdd} 1150n {vdd} 1150.5n 0 1200n 0 
+                   1200.5n {vdd} 1250n {vdd} 1250.5n 0 1300n 0 
+                   1300.5n {vdd} 1350n {vdd} 1350.5n 0 1400n 0 
+                   1400.5n {vdd} 1450n {vdd} 1450.5n 0 1500n 0 
+                   1500.5n {vdd} 1550n {vdd} 1550.5n 0 1600n 0 
+                   1600.5n {vdd} 1900n {vdd} 1900.5n 0 1950n 0 
+                   1950.5n {vdd} 2000n {vdd} 2000.5n 0 2050n 0 
+                   2050.5n {vdd} 2100n {vdd} 2100.5n 0 2150n 0 
+                   2150.5n {vdd} 2200n {vdd} 2200.5n 0 2250n 0 
+                   2250.5n {vdd} 2300n {vdd} 2300.5n 0 2350n 0 
+                   2350.5n {vdd} 2400n {vdd} 2400.5n 0 2450n 0 
+                   2450.5n {vdd} 2500n {vdd} 2500.5n 0 2550n 0 
+                   2550.5n {vdd} 2600n {vdd} 2600.5n 0 2650n 0 
+                   2650.5n {vdd} 2700n {vdd} 2700.5n 0 2750n 0 
+                   2750.5n {vdd} 2800n {vdd} 2800.5n 0 2850n 0 
+                   2850.5n {vdd} 2900n {vdd} 2900.5n 0 2950n 0 
+                   2950.5n {vdd} 3000n {vdd} 3000.5n 0 3050n 0 
+                   3050.5n {vdd} 3100n {vdd} 3100.5n 0 3150n 0 
+                   3150.5n {vdd} 3200n {vdd} 3200.5n 0 3250n 0 
+                   3250.5n {vdd} 3300n {vdd} 3300.5n 0 3350n 0 
+                   3350.5n {vdd} 3650n {vdd} 3650.5n 0)
RCLK     CLKSRC    CLK       50
VRSTN    RSTSRC    0  PWL(0 0 150n 0 151n {vdd})
RRSTN    RSTSRC    RST_N     1k
VRDY     LREADY    0  PWL(0 0 780n 0 781n {vdd} 1930n {vdd} 1931n 0 2530n 0 2531n {vdd})
VRNG     RNG       0  PWL(0 0 1930n 0 1931n {vdd})
VRNGB    RNGB      0  PWL(0 {vdd} 1930n {vdd} 1931n 0)

VEXCS    VEXCS     0  0.6
REXC     VEXCS     VEXC      1
CEXC     VEXC      0  100n
IREF     0         IREF      20u
RIREF    IREF      0  1meg

* ----------------------------------------------------------------------------
* Reset receiver
* ----------------------------------------------------------------------------
XMR1N    RST   RST_N  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMR1P    RST   RST_N  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMR2N    RSTB  RST    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XMR2P    RSTB  RST    VDD  VDD  sg13_lv_pmos w=2u   l=0.13u

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* DAC at its reset code 100000, strobe enabled
Xbias    VDD VSS IREF VEXC VBP VBPC VBNC VBT VBCM VCMR VCMI VCMO VICR bias
Xcore    VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VBT VBCM VCMR VCMO VICR PH1 PH1B
+        PH2 PH2B PHS PHSB PHH PHHB RST RSTB LREADY ota_core
Xfb      VDD VSS INP INN OUTP OUTN VCMI VCMO PH1E PH1EB PH1 PH1B RNG RNGB
+        feedback
Xexc     VDD VSS VEXC ROT EXC EXCB INP INN PH1 PH1B PH2 PH2B excitation
Xdac     VDD VSS INP INN EXC EXCB VDD VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD
+        capdac
Xcmp     VDD VSS OUTP OUTN STRB CMPQ CMPQB comparator
Xclk     VDD VSS CLK VDD PH1E PH1EB PH1 PH1B PH2 PH2B PHS PHSB PHH PHHB STRB
+        clockgen

* ----------------------------------------------------------------------------
* Sensor and board loads
* ----------------------------------------------------------------------------
* Each sensor state is a capacitor pair joined to the stators in phi1 only.
.subckt sensor_state ROT INP INN CTL cp=1.5p cn=1.5p
Cp    ROT  XP   {cp}
Cn    ROT  XN   {cn}
Sp    INP  XP   CTL 0 sensor_switch
Sn    INN  XN   CTL 0 sensor_switch
.model sensor_switch sw (vt=0.5 vh=0.1 ron=1 roff=1e9)
.ends sensor_state

VREST    CTLREST   0  PWL(0 1 880n 1 881n 0 1380n 0 1381n 1 1580n 1 1581n 0
+                        1930n 0 1931n 1 2630n 1 2631n 0 3130n 0 3131n 1
+                        3330n 1 3331n 0)
VFULL0   CTLFULL0  0  PWL(0 0 880n 0 881n 1 1380n 1 1381n 0 1580n 0 1581n 1
+                        1930n 1 1931n 0)
VFULL1   CTLFULL1  0  PWL(0 0 2630n 0 2631n 1 3130n 1 3131n 0 3330n 0 3331n 1)
Xrest    ROT INP INN CTLREST  sensor_state cp=1.5p  cn=1.5p
Xfull0   ROT INP INN CTLFULL0 sensor_state cp=1.75p cn=1.25p
Xfull1   ROT INP INN CTLFULL1 sensor_state cp=2.5p  cn=0.5p

CPADP    INP   0     0.5p
CPADN    INN   0     0.5p
CPADR    ROT   0     1p
CLOADP   OUTP  0     0.5p
CLOADN   OUTN  0     0.5p

* same solver as the whole-circuit decks
.option klu

.control
save v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xcore.xicm.vl)
tran 0.1n 3700n 0 0.1n

let vod  = v(outp) - v(outn)
let vocm = 0.5*(v(outp) + v(outn))
let vsum = 0.5*(v(inp) + v(inn))
let vicm = vsum - v(vcmi)
let vl   = v(xcore.xicm.vl)

* ----------------------------------------------------------------------------
* Range 0
* ----------------------------------------------------------------------------
* rest figures from the first cycle with READY high, full-scale figures from
* the fifth full-scale cycle, the step from the stretched cycle
meas tran ocm_rp1_0  find vocm   at=799.9n
meas tran ocm_rp2_0  find vocm   at=849n
meas tran icm_rest0  find vicm   at=849n
meas tran ocm_fp1_0  find vocm   at=1299.9n
meas tran ocm_fp40_0 find vocm   at=1340n
meas tran ocm_fp2_0  find vocm   at=1349n
meas tran icm_fs0    find vicm   at=1349n
meas tran vl_0       find vl     at=1349n

meas tran vod_rest0  find vod    at=1549n
meas tran vod_fin0   find vod    at=1890n
meas tran vod_40_0   find vod    at=1640n
meas tran ocm_fin0   find vocm   at=1890n
meas tran sum_fin0   find vsum   at=1890n
meas tran ocm_6_0    find vocm   at=1606n
meas tran ocm_12_0   find vocm   at=1612n
meas tran ocm_40_0   find vocm   at=1640n
meas tran ocm_50_0   find vocm   at=1650n
meas tran ocm_150_0  find vocm   at=1750n
meas tran sum_40_0   find vsum   at=1640n

let err_40_r0_pct        = 100*(vod_40_0 - vod_fin0)/(vod_fin0 - vod_rest0)
let ocm_40_r0_mv         = 1e3*(ocm_40_0 - ocm_fin0)
let sum_40_r0_mv         = 1e3*(sum_40_0 - sum_fin0)
let ocm_phase_rest_r0_mv = 1e3*(ocm_rp2_0 - ocm_rp1_0)
let ocm_phase_fs_r0_mv   = 1e3*(ocm_fp2_0 - ocm_fp1_0)
let ocm_phase_swing_r0_mv = ocm_phase_fs_r0_mv - ocm_phase_rest_r0_mv
let ocm_fs_40_r0_mv      = 1e3*(ocm_fp40_0 - ocm_fp2_0)
let icm_rest_r0_mv       = 1e3*icm_rest0
let icm_fs_r0_mv         = 1e3*icm_fs0
let vl_r0_v              = vl_0
echo "err_40_r0_pct = $&err_40_r0_pct"
echo "ocm_40_r0_mv = $&ocm_40_r0_mv"
echo "sum_40_r0_mv = $&sum_40_r0_mv"
echo "ocm_phase_rest_r0_mv = $&ocm_phase_rest_r0_mv"
echo "ocm_phase_fs_r0_mv = $&ocm_phase_fs_r0_mv"
echo "ocm_phase_swing_r0_mv = $&ocm_phase_swing_r0_mv"
echo "ocm_fs_40_r0_mv = $&ocm_fs_40_r0_mv"
echo "icm_rest_r0_mv = $&icm_rest_r0_mv"
echo "icm_fs_r0_mv = $&icm_fs_r0_mv"
echo "vl_r0_v = $&vl_r0_v"

* fast recovery from the output common-mode error 6 ns and 12 ns after the
* edge, slow creep from 50 ns and 150 ns
let e6   = ocm_6_0   - ocm_fin0
let e12  = ocm_12_0  - ocm_fin0
let e50  = ocm_50_0  - ocm_fin0
let e150 = ocm_150_0 - ocm_fin0
let creep_50_r0_mv = 1e3*e50
echo "creep_50_r0_mv = $&creep_50_r0_mv"
if (e6*e12 > 0) & (abs(e6) > abs(e12))
  let fast_tau_r0_ns = 6/ln(e6/e12)
  echo "fast_tau_r0_ns = $&fast_tau_r0_ns"
else
  echo "range 0: the fast recovery is not a single decay between 6 ns and 12 ns"
end
if abs(e50) < 50e-6
  echo "range 0: no slow creep, under 0.05 mV at 50 ns"
else
  if (e50*e150 > 0) & (abs(e50) > abs(e150))
    let slow_tau_r0_ns = 100/ln(e50/e150)
    echo "slow_tau_r0_ns = $&slow_tau_r0_ns"
  else
    echo "range 0: the creep is not a single decay between 50 ns and 150 ns"
  end
end

* ----------------------------------------------------------------------------
* Range 1
* ----------------------------------------------------------------------------
* rest figures from the first cycle with READY high, full-scale figures from
* the fifth full-scale cycle, the step from the stretched cycle
meas tran ocm_rp1_1  find vocm   at=2549.9n
meas tran ocm_rp2_1  find vocm   at=2599n
meas tran icm_rest1  find vicm   at=2599n
meas tran ocm_fp1_1  find vocm   at=3049.9n
meas tran ocm_fp40_1 find vocm   at=3090n
meas tran ocm_fp2_1  find vocm   at=3099n
meas tran icm_fs1    find vicm   at=3099n
meas tran vl_1       find vl     at=3099n

meas tran vod_rest1  find vod    at=3299n
meas tran vod_fin1   find vod    at=3640n
meas tran vod_40_1   find vod    at=3390n
meas tran ocm_fin1   find vocm   at=3640n
meas tran sum_fin1   find vsum   at=3640n
meas tran ocm_6_1    find vocm   at=3356n
meas tran ocm_12_1   find vocm   at=3362n
meas tran ocm_40_1   find vocm   at=3390n
meas tran ocm_50_1   find vocm   at=3400n
meas tran ocm_150_1  find vocm   at=3500n
meas tran sum_40_1   find vsum   at=3390n

let err_40_r1_pct        = 100*(vod_40_1 - vod_fin1)/(vod_fin1 - vod_rest1)
let ocm_40_r1_mv         = 1e3*(ocm_40_1 - ocm_fin1)
let sum_40_r1_mv         = 1e3*(sum_40_1 - sum_fin1)
let ocm_phase_rest_r1_mv = 1e3*(ocm_rp2_1 - ocm_rp1_1)
let ocm_phase_fs_r1_mv   = 1e3*(ocm_fp2_1 - ocm_fp1_1)
let ocm_phase_swing_r1_mv = ocm_phase_fs_r1_mv - ocm_phase_rest_r1_mv
let ocm_fs_40_r1_mv      = 1e3*(ocm_fp40_1 - ocm_fp2_1)
let icm_rest_r1_mv       = 1e3*icm_rest1
let icm_fs_r1_mv         = 1e3*icm_fs1
let vl_r1_v              = vl_1
echo "err_40_r1_pct = $&err_40_r1_pct"
echo "ocm_40_r1_mv = $&ocm_40_r1_mv"
echo "sum_40_r1_mv = $&sum_40_r1_mv"
echo "ocm_phase_rest_r1_mv = $&ocm_phase_rest_r1_mv"
echo "ocm_phase_fs_r1_mv = $&ocm_phase_fs_r1_mv"
echo "ocm_phase_swing_r1_mv = $&ocm_phase_swing_r1_mv"
echo "ocm_fs_40_r1_mv = $&ocm_fs_40_r1_mv"
echo "icm_rest_r1_mv = $&icm_rest_r1_mv"
echo "icm_fs_r1_mv = $&icm_fs_r1_mv"
echo "vl_r1_v = $&vl_r1_v"

* fast recovery from the output common-mode error 6 ns and 12 ns after the
* edge, slow creep from 50 ns and 150 ns
let e6   = ocm_6_1   - ocm_fin1
let e12  = ocm_12_1  - ocm_fin1
let e50  = ocm_50_1  - ocm_fin1
let e150 = ocm_150_1 - ocm_fin1
let creep_50_r1_mv = 1e3*e50
echo "creep_50_r1_mv = $&creep_50_r1_mv"
if (e6*e12 > 0) & (abs(e6) > abs(e12))
  let fast_tau_r1_ns = 6/ln(e6/e12)
  echo "fast_tau_r1_ns = $&fast_tau_r1_ns"
else
  echo "range 1: the fast recovery is not a single decay between 6 ns and 12 ns"
end
if abs(e50) < 50e-6
  echo "range 1: no slow creep, under 0.05 mV at 50 ns"
else
  if (e50*e150 > 0) & (abs(e50) > abs(e150))
    let slow_tau_r1_ns = 100/ln(e50/e150)
    echo "slow_tau_r1_ns = $&slow_tau_r1_ns"
  else
    echo "range 1: the creep is not a single decay between 50 ns and 150 ns"
  end
end
.endc
.end

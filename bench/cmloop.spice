Common-mode loop gain through the SC CMFB, phi2 state
* ----------------------------------------------------------------------------
* cmloop.spice    common-mode loop gain through the SC CMFB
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

* ----------------------------------------------------------------------------
* Phi2 network of one range
* ----------------------------------------------------------------------------
* The loop is broken at the control node, which ota_core keeps inside, so the
* amplifier, the CMFB and the input correction are placed here as their own
* cells. CMFBS is the CMFB's side of the break and CMFBG the gates of M9 and
* M10. The DAC holds its reset code 100000 and the comparator is in reset.
* The input correction's sampling window is open, as late in phi2, so that
* its held nodes have a DC level.
.subckt phi2net VDD VSS CMFBS CMFBG RNG RNGB
IREF   VDD   IREF  20u
RIREF  VDD   IREF  1meg
VEXCS  VEXCS VSS   0.6
REXC   VEXCS VEXC  1
CEXC   VEXC  VSS   100n

Xbias  VDD VSS IREF VEXC VBP VBPC VBNC VBT VBCM VCMR VCMI VCMO VICR bias
Xota   VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VBT VCMR CMFBG rfc_ota
Xcmfb  VDD VSS OUTP OUTN VCMO VBCM CMFBS VSS VDD VDD VSS VSS VDD sc_cmfb
Xicm   VDD VSS INP INN VICR VBP VSS VDD VDD VSS VSS VDD VSS VDD icmfb
Xfb    VDD VSS INP INN OUTP OUTN VCMI VCMO VSS VDD VSS VDD RNG RNGB feedback
Xexc   VDD VSS VEXC ROT EXC EXCB INP INN VSS VDD VDD VSS excitation
Xdac   VDD VSS INP INN EXC EXCB VDD VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD
+ capdac
Xcmp   VDD VSS OUTP OUTN VSS CMPQ CMPQB comparator

* sensor, pins and next stage
CSENP  ROT   INP   1.5p
CSENN  ROT   INN   1.5p
CROT   ROT   VSS   1p
CPINP  INP   VSS   0.5p
CPINN  INN   VSS   0.5p
CLP    OUTP  VSS   0.5p
CLN    OUTN  VSS   0.5p

* DC levels of the floating nodes
LSP    INP   VCMI  1G
LSN    INN   VCMI  1G
ECM    SERVOC VSS VOL='V(VBCM) + (V(OUTP) + V(OUTN))/2 - V(VCMO)'
LCM    SERVOC CMFBG  1G
* The input correction's held nodes at their levels of the end of phi1,
* with its integrator closed on itself
LVR    Xicm.VR   VCMI           1G
LQ     Xicm.Q    VICR           1G
LVL    Xicm.X    Xicm.VL  1G
LVH    Xicm.VLH  Xicm.VL  1G
LRH    Xicm.VH   VICR           1G
.ends phi2net

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD    VDD   0     {vdd}
VSS    VSS   0     0

* ----------------------------------------------------------------------------
* Both ranges, broken at the control node
* ----------------------------------------------------------------------------
X0     VDD VSS CMS0 CMG0 VSS VDD phi2net
X1     VDD VSS CMS1 CMG1 VDD VSS phi2net

VIJ0   CMG0  CMS0  DC 0 AC 1
IIJ0   0     CMS0  DC 0 AC 0
VIJ1   CMG1  CMS1  DC 0 AC 1
IIJ1   0     CMS1  DC 0 AC 0

.control
save V(CMS0) V(CMG0) I(VIJ0) V(CMS1) V(CMG1) I(VIJ1)
+ V(X0.INP) V(X0.INN) V(X0.OUTP) V(X0.OUTN)
+ @n.x0.xota.xm3b.nsg13_lv_nmos[gm]
+ @n.x0.xota.xm3b.nsg13_lv_nmos[cgg]
+ @n.x0.xota.xm3b.nsg13_lv_nmos[cdd]
+ @n.x0.xota.xm3a1.nsg13_lv_nmos[cgg]
+ @n.x0.xota.xm2b.nsg13_lv_pmos[cdd]
op
let vcm_in  = (V(X0.INP) + V(X0.INN))/2
let vcm_out = (V(X0.OUTP) + V(X0.OUTN))/2
echo "vcm_in_v = $&vcm_in"
echo "vcm_out_v = $&vcm_out"

* The doublet is taken as the mirror pole gm3b / (2 pi C), with C the
* capacitance of the mirror gate node from the operating point: the four
* gates of M3b and the M3a units, the diode's drain and the drain of M2b.
* This network keeps the amplifier's schematic, so the figure leaves out
* the extracted wiring of the mirror node.
let cmir = @n.x0.xota.xm3b.nsg13_lv_nmos[cgg] + 3*@n.x0.xota.xm3a1.nsg13_lv_nmos[cgg] + @n.x0.xota.xm3b.nsg13_lv_nmos[cdd] + @n.x0.xota.xm2b.nsg13_lv_pmos[cdd]
let doublet = @n.x0.xota.xm3b.nsg13_lv_nmos[gm] / (2*pi*cmir)
echo "doublet_hz = $&doublet"

* voltage injection
ac dec 40 1k 10G
let va0 = V(CMS0)
let vb0 = V(CMG0)
let is0 = -I(VIJ0)
let va1 = V(CMS1)
let vb1 = V(CMG1)
let is1 = -I(VIJ1)

* current injection
alter VIJ0 acmag = 0
alter VIJ1 acmag = 0
alter IIJ0 acmag = 1
alter IIJ1 acmag = 1
ac dec 40 1k 10G
let vc0 = V(CMS0)
let ic0 = -I(VIJ0)
let vc1 = V(CMS1)
let ic1 = -I(VIJ1)

* Tian's loop gain from the two injections
let t0 = 1/(ac1.is0*vc0 + ac1.vb0 - ic0*ac1.va0) - 1
let t1 = 1/(ac1.is1*vc1 + ac1.vb1 - ic1*ac1.va1) - 1
let mag0 = db(t0)
let mag1 = db(t1)
let ph0 = 180/pi*cph(t0)
let ph1 = 180/pi*cph(t1)
meas ac cm_loop_gain_db find mag0 at=1e3
meas ac cm_crossover_range0_hz when mag0=0 fall=1
meas ac cm_crossover_range1_hz when mag1=0 fall=1
meas ac phase0 find ph0 when mag0=0 fall=1
meas ac phase1 find ph1 when mag1=0 fall=1
* the phase is wrapped into one turn before the margin is taken
let pm0 = 180 + phase0
let pm1 = 180 + phase1
if pm0 > 180
  let pm0 = pm0 - 360
end
if pm1 > 180
  let pm1 = pm1 - 360
end
let pm = pm0
if pm1 < pm0
  let pm = pm1
end
echo "cm_loop_gain_db = $&cm_loop_gain_db"
echo "cm_crossover_range0_hz = $&cm_crossover_range0_hz"
echo "cm_crossover_range1_hz = $&cm_crossover_range1_hz"
echo "pm_range0_deg = $&pm0"
echo "pm_range1_deg = $&pm1"
echo "pm_deg = $&pm"
.endc
.end

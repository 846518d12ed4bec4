Differential loop gain of both ranges, phi2 state
* ----------------------------------------------------------------------------
* loop.spice    differential loop gain, Tian double injection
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
* OAP and OAN are the amplifier's outputs, OUTP and OUTN the network's side
* of the break. The DAC holds its reset code 100000 and the comparator is in
* reset.
* The input correction's sampling window is open, as late in phi2, so that
* its held nodes have a DC level.
.subckt phi2net VDD VSS OAP OAN OUTP OUTN RNG RNGB
IREF   VDD   IREF  20u
RIREF  VDD   IREF  1meg
VEXCS  VEXCS VSS   0.6
REXC   VEXCS VEXC  1
CEXC   VEXC  VSS   100n

Xbias  VDD VSS IREF VEXC VBP VBPC VBNC VBT VBCM VCMR VCMI VCMO VICR bias
Xcore  VDD VSS INP INN OAP OAN VBP VBPC VBNC VBT VBCM VCMR VCMO VICR VSS VDD
+ VDD VSS VDD VSS VSS VDD VSS VDD VDD ota_core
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
ECM    SERVOC VSS VOL='V(VBCM) + (V(OAP) + V(OAN))/2 - V(VCMO)'
LCM    SERVOC Xcore.VCMFB  1G
* The input correction's held nodes at their levels of the end of phi1,
* with its integrator closed on itself
LVR    Xcore.Xicm.VR   VCMI           1G
LQ     Xcore.Xicm.Q    VICR           1G
LVL    Xcore.Xicm.X    Xcore.Xicm.VL  1G
LVH    Xcore.Xicm.VLH  Xcore.Xicm.VL  1G
LRH    Xcore.Xicm.VH   VICR           1G
.ends phi2net

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD    VDD   0     {vdd}
VSS    VSS   0     0

* ----------------------------------------------------------------------------
* Both ranges, broken at the amplifier outputs
* ----------------------------------------------------------------------------
X0     VDD VSS OAP0 OAN0 OUTP0 OUTN0 VSS VDD phi2net
X1     VDD VSS OAP1 OAN1 OUTP1 OUTN1 VDD VSS phi2net

VIP0   OUTP0  OAP0  DC 0 AC 0.5
VIN0   OUTN0  OAN0  DC 0 AC 0.5 180
IIP0   0      OAP0  DC 0 AC 0
IIN0   0      OAN0  DC 0 AC 0
VIP1   OUTP1  OAP1  DC 0 AC 0.5
VIN1   OUTN1  OAN1  DC 0 AC 0.5 180
IIP1   0      OAP1  DC 0 AC 0
IIN1   0      OAN1  DC 0 AC 0

.control
save V(OAP0) V(OAN0) V(OUTP0) V(OUTN0) I(VIP0) I(VIN0)
+ V(OAP1) V(OAN1) V(OUTP1) V(OUTN1) I(VIP1) I(VIN1)
+ V(X0.INP) V(X0.INN) V(X1.INP) V(X1.INN)
op
let vcm_in  = (V(X0.INP) + V(X0.INN))/2
let vcm_out = (V(OAP0) + V(OAN0))/2
let vdiff0  = V(OAP0) - V(OAN0)
let vdiff1  = V(OAP1) - V(OAN1)
echo "vcm_in_v = $&vcm_in"
echo "vcm_out_v = $&vcm_out"
echo "vout_diff0_v = $&vdiff0"
echo "vout_diff1_v = $&vdiff1"

* voltage injection
ac dec 40 1k 10G
let va0 = V(OAP0) - V(OAN0)
let vb0 = V(OUTP0) - V(OUTN0)
let is0 = (I(VIN0) - I(VIP0))/2
let va1 = V(OAP1) - V(OAN1)
let vb1 = V(OUTP1) - V(OUTN1)
let is1 = (I(VIN1) - I(VIP1))/2

* current injection
alter VIP0 acmag = 0
alter VIN0 acmag = 0
alter VIP1 acmag = 0
alter VIN1 acmag = 0
alter IIP0 acmag = 1
alter IIN0 acmag = 1
alter IIN0 acphase = 180
alter IIP1 acmag = 1
alter IIN1 acmag = 1
alter IIN1 acphase = 180
ac dec 40 1k 10G
let vc0 = V(OAP0) - V(OAN0)
let ic0 = (I(VIN0) - I(VIP0))/2
let vc1 = V(OAP1) - V(OAN1)
let ic1 = (I(VIN1) - I(VIP1))/2

* Tian's loop gain from the two injections
let t0 = 1/(ac1.is0*vc0 + ac1.vb0 - ic0*ac1.va0) - 1
let t1 = 1/(ac1.is1*vc1 + ac1.vb1 - ic1*ac1.va1) - 1
let mag0 = db(t0)
let mag1 = db(t1)
let ph0 = 180/pi*cph(t0)
let ph1 = 180/pi*cph(t1)
meas ac dc_loop0 find mag0 at=1e3
meas ac dc_loop1 find mag1 at=1e3
meas ac crossover_range0_hz when mag0=0 fall=1
meas ac crossover_range1_hz when mag1=0 fall=1
meas ac phase0 find ph0 when mag0=0 fall=1
meas ac phase1 find ph1 when mag1=0 fall=1
let pm0 = 180 + phase0
let pm1 = 180 + phase1
echo "loop_gain_range0_db = $&dc_loop0"
echo "loop_gain_range1_db = $&dc_loop1"
echo "crossover_range0_hz = $&crossover_range0_hz"
echo "crossover_range1_hz = $&crossover_range1_hz"
echo "pm_range0_deg = $&pm0"
echo "pm_range1_deg = $&pm1"
.endc
.end

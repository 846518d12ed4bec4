Differential output noise, 0.5 pF range, phi2 state
* ----------------------------------------------------------------------------
* noise.spice    differential output noise of the 0.5 pF range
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
* Supplies and range
* ----------------------------------------------------------------------------
* The sparse solver is kept, because KLU gives wrong .noise results. Nothing
* is saved by name, because .noise aborts with a save list in place.
VDD    VDD   0     {vdd}
VSS    VSS   0     0
VRNG   RNG   0     0
VRNGB  RNGB  0     {vdd}

* ----------------------------------------------------------------------------
* Phi2 network of the 0.5 pF range
* ----------------------------------------------------------------------------
* Inductors, which make no noise, hold the floating nodes at their DC levels.
* The DAC holds its reset code 100000 and the comparator is in reset.
* The input correction's sampling window is open, as late in phi2, so that
* its held nodes have a DC level.
IREF   VDD   IREF  20u
RIREF  VDD   IREF  1meg
VEXCS  VEXCS VSS   DC 0.6 AC 1
REXC   VEXCS VEXC  1
CEXC   VEXC  VSS   100n

Xbias  VDD VSS IREF VEXC VBP VBPC VBNC VBT VBCM VCMR VCMI VCMO VICR bias
Xcore  VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VBT VBCM VCMR VCMO VICR VSS VDD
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
ECM    SERVOC VSS VOL='V(VBCM) + (V(OUTP) + V(OUTN))/2 - V(VCMO)'
LCM    SERVOC Xcore.VCMFB  1G
* The input correction's held nodes at their levels of the end of phi1,
* with its integrator closed on itself
LVR    Xcore.Xicm.VR   VCMI           1G
LQ     Xcore.Xicm.Q    VICR           1G
LVL    Xcore.Xicm.X    Xcore.Xicm.VL  1G
LVH    Xcore.Xicm.VLH  Xcore.Xicm.VL  1G
LRH    Xcore.Xicm.VH   VICR           1G

.control
op
let vcm_in  = (V(INP) + V(INN))/2
let vcm_out = (V(OUTP) + V(OUTN))/2
echo "vcm_in_v = $&vcm_in"
echo "vcm_out_v = $&vcm_out"

noise v(OUTP,OUTN) VEXCS dec 20 1k 1G
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let total_uv = onoise_total*1e6
echo "onoise_total_uv = $&total_uv"
.endc
.end

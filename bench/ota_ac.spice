RFC OTA open-loop gain, phi2 state
* ----------------------------------------------------------------------------
* ota_ac.spice    open-loop gain of the OTA with its CMFB
* ----------------------------------------------------------------------------
.include ../spice/rfc_ota.spice
.include ../spice/sc_cmfb.spice
.include ../spice/icmfb.spice
.include ../spice/ota_core.spice
.include ../spice/bias.spice

* ----------------------------------------------------------------------------
* Supplies and reference current
* ----------------------------------------------------------------------------
VDD    VDD   0     {vdd}
VSS    VSS   0     0
IREF   VDD   IREF  20u
RIREF  VDD   IREF  1meg
VEXCS  VEXCS 0     0.6
REXC   VEXCS VEXC  1

* ----------------------------------------------------------------------------
* Phi2 state
* ----------------------------------------------------------------------------
* The sampling window is open, as late in phi2, so that the input
* correction's held nodes have a DC level.
VPH1   PH1   0     0
VPH1B  PH1B  0     {vdd}
VPH2   PH2   0     {vdd}
VPH2B  PH2B  0     0
VPHS   PHS   0     {vdd}
VPHSB  PHSB  0     0
VPHH   PHH   0     0
VPHHB  PHHB  0     {vdd}
VRST   RST   0     0
VRSTB  RSTB  0     {vdd}
VRDY   LREADY 0    {vdd}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xbias  VDD VSS IREF VEXC VBP VBPC VBNC VBT VBCM VCMR VCMI VCMO VICR bias
Xcore  VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VBT VBCM VCMR VCMO VICR PH1 PH1B
+ PH2 PH2B PHS PHSB PHU PHUB RST RSTB LREADY ota_core

* 0.5 pF next stage and about 30 fF of comparator gates
CLP    OUTP  0  0.53p
CLN    OUTN  0  0.53p

* ----------------------------------------------------------------------------
* DC servo
* ----------------------------------------------------------------------------
* Each input follows half the differential output with the opposite sign,
* shifted to VCMI, through 1 GH, so the inputs sit at VCMI. The control node, which has no DC path in phi2,
* follows VBCM plus the output common-mode error, as the refresh makes it do.
ESP    SERVOP  0  VOL='V(VCMI) + (V(OUTN) - V(OUTP))/2'
ESN    SERVON  0  VOL='V(VCMI) + (V(OUTP) - V(OUTN))/2'
LSP    SERVOP  INP  1G
LSN    SERVON  INN  1G
ECM    SERVOC  0  VOL='V(VBCM) + (V(OUTP) + V(OUTN))/2 - V(VCMO)'
LCM    SERVOC  Xcore.VCMFB  1G

* The input correction's held nodes at their levels of the end of phi1,
* with its integrator closed on itself
LVR    Xcore.Xicm.VR   VCMI           1G
LQ     Xcore.Xicm.Q    VICR           1G
LVL    Xcore.Xicm.X    Xcore.Xicm.VL  1G
LVH    Xcore.Xicm.VLH  Xcore.Xicm.VL  1G
LRH    Xcore.Xicm.VH   VICR           1G

* differential drive through 1 F
VIN    DRIVE   0  DC 0 AC 1
EIP    DRIVEP  0  VOL='V(DRIVE)/2'
EIN    DRIVEN  0  VOL='-V(DRIVE)/2'
CIP    DRIVEP  INP  1
CIN    DRIVEN  INN  1

.control
save V(OUTP) V(OUTN) V(INP) V(INN)
op
let vcm_in  = (V(INP) + V(INN))/2
let vcm_out = (V(OUTP) + V(OUTN))/2
echo "vcm_in_v = $&vcm_in"
echo "vcm_out_v = $&vcm_out"
ac dec 20 1 10G
let gain = vdb(OUTP, OUTN)
meas ac dc_gain find gain at=10
meas ac ugf_hz when gain=0 fall=1
echo "dc_gain_db = $&dc_gain"
echo "ugf_hz = $&ugf_hz"
.endc
.end

* ----------------------------------------------------------------------------
* sc_cmfb.spice    switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
* Every switch passes a mid-rail level, so its channels are 0.5 um or 1 um
* long for enough overdrive at the cold corner.
.subckt sc_cmfb VDD VSS OUTP OUTN VCMO VBCM VCMFB PH1 PH1B PH2 PH2B RST RSTB

* ----------------------------------------------------------------------------
* Sense capacitors
* ----------------------------------------------------------------------------
XCSP   VCMFB  OUTP   cap_cmim w=8.1u  l=8.1u     $ 0.1 pF, bottom plate on the output
XCSN   VCMFB  OUTN   cap_cmim w=8.1u  l=8.1u

* ----------------------------------------------------------------------------
* Refresh capacitors
* ----------------------------------------------------------------------------
* Both refresh capacitors share one top plate node, so the differential
* current of the settling output passes only the wide bottom switches. The
* top switches carry common-mode charge alone and stay narrow to keep their
* charge injection, which the refresh turns into an output common-mode
* offset, small.
XCRP   TOP    BOTP   cap_cmim w=11.5u l=11.5u    $ 0.2 pF, error down to a third a cycle
XCRN   TOP    BOTN   cap_cmim w=11.5u l=11.5u

* phi1, charge to VCMO and VBCM
XMR1NP  BOTP  PH1   VCMO   VSS  sg13_lv_nmos w=1u l=1u
XMR1PP  BOTP  PH1B  VCMO   VDD  sg13_lv_pmos w=1u l=1u
XMR1NN  BOTN  PH1   VCMO   VSS  sg13_lv_nmos w=1u l=1u
XMR1PN  BOTN  PH1B  VCMO   VDD  sg13_lv_pmos w=1u l=1u
XMR2N   TOP   PH1   VBCM   VSS  sg13_lv_nmos w=1u l=1u
XMR2P   TOP   PH1B  VBCM   VDD  sg13_lv_pmos w=1u l=1u

* phi2, in parallel with the sense capacitors
XMS1NP  BOTP  PH2   OUTP   VSS  sg13_lv_nmos w=4u l=0.5u     $ about 3 kohm at VCMO, cold corner
XMS1PP  BOTP  PH2B  OUTP   VDD  sg13_lv_pmos w=4u l=0.5u
XMS1NN  BOTN  PH2   OUTN   VSS  sg13_lv_nmos w=4u l=0.5u
XMS1PN  BOTN  PH2B  OUTN   VDD  sg13_lv_pmos w=4u l=0.5u
XMS2N   TOP   PH2   VCMFB  VSS  sg13_lv_nmos w=1u l=1u
XMS2P   TOP   PH2B  VCMFB  VDD  sg13_lv_pmos w=1u l=1u

* ----------------------------------------------------------------------------
* Reset hold
* ----------------------------------------------------------------------------
* While RST is high the control node sits on VBCM, so the amplifier starts
* biased whatever its capacitors held after a supply ramp. The outputs are
* left free, because holding them on VCMO pushed the amplifier's common-mode
* current into the VCMO divider and moved it by 0.4 V. They can therefore
* leave reset far from VCMO, and the refresh capacitors at twice the sense
* capacitors cut that error to a third each cycle.
XMH1N   VCMFB  RST   VBCM   VSS  sg13_lv_nmos w=1u l=1u
XMH1P   VCMFB  RSTB  VBCM   VDD  sg13_lv_pmos w=1u l=1u

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
Cwire_vcmfb  VCMFB  VSS  5f
.ends sc_cmfb

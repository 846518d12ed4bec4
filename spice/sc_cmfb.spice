* ----------------------------------------------------------------------------
* sc_cmfb.spice    double-sampled switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
* Two refresh banks take turns. Bank A is charged to VCMO and VBCM in phi1
* and senses in phi2, bank B the other way round, so the control node is
* driven through a freshly charged bank in both phases. A single bank left
* the control node floating on the sense capacitors in phi1, and the output
* common mode then differed between phases by several times the change of
* control voltage that the swing needs.
.subckt sc_cmfb VDD VSS OUTP OUTN VCMO VBCM VCMFB PH1 PH1B PH2 PH2B RST RSTB

* ----------------------------------------------------------------------------
* Sense capacitors
* ----------------------------------------------------------------------------
XCSP   VCMFB  OUTP   cap_cmim w=8.1u  l=8.1u     $ 0.1 pF, bottom plate on the output
XCSN   VCMFB  OUTN   cap_cmim w=8.1u  l=8.1u

* ----------------------------------------------------------------------------
* Bank A, refreshed in phi1
* ----------------------------------------------------------------------------
XCAP   TOPA   BOTAP  cap_cmim w=11.5u l=11.5u    $ 0.2 pF
XCAN   TOPA   BOTAN  cap_cmim w=11.5u l=11.5u

XRA1NP  BOTAP  PH1   VCMO   VSS  sg13_lv_nmos w=1u l=1u
XRA1PP  BOTAP  PH1B  VCMO   VDD  sg13_lv_pmos w=1u l=1u
XRA1NN  BOTAN  PH1   VCMO   VSS  sg13_lv_nmos w=1u l=1u
XRA1PN  BOTAN  PH1B  VCMO   VDD  sg13_lv_pmos w=1u l=1u
XRA2N   TOPA   PH1   VBCM   VSS  sg13_lv_nmos w=1u l=1u
XRA2P   TOPA   PH1B  VBCM   VDD  sg13_lv_pmos w=1u l=1u

* Five times more PMOS than NMOS width in the sense switches. At full swing
* each output is passed by one device type alone, and with equal widths the
* comparator's turn-on kick, just before PH2 falls, left the bank with a
* charge that moved the output common mode with the swing.
XSA1NP  BOTAP  PH2   OUTP   VSS  sg13_lv_nmos w=2u  l=0.5u
XSA1PP  BOTAP  PH2B  OUTP   VDD  sg13_lv_pmos w=10u l=0.5u ng=2
XSA1NN  BOTAN  PH2   OUTN   VSS  sg13_lv_nmos w=2u  l=0.5u
XSA1PN  BOTAN  PH2B  OUTN   VDD  sg13_lv_pmos w=10u l=0.5u ng=2
* The NMOS of each top switch is short, because its channel sits on the
* control node with its gate at VDD, and at 0.5 um it carried most of the
* charge that a supply step put on VCMFB.
XSA2N   TOPA   PH2   VCMFB  VSS  sg13_lv_nmos w=4u l=0.13u
XSA2P   TOPA   PH2B  VCMFB  VDD  sg13_lv_pmos w=4u l=0.5u

* ----------------------------------------------------------------------------
* Bank B, refreshed in phi2
* ----------------------------------------------------------------------------
XCBP   TOPB   BOTBP  cap_cmim w=11.5u l=11.5u
XCBN   TOPB   BOTBN  cap_cmim w=11.5u l=11.5u

XRB1NP  BOTBP  PH2   VCMO   VSS  sg13_lv_nmos w=1u l=1u
XRB1PP  BOTBP  PH2B  VCMO   VDD  sg13_lv_pmos w=1u l=1u
XRB1NN  BOTBN  PH2   VCMO   VSS  sg13_lv_nmos w=1u l=1u
XRB1PN  BOTBN  PH2B  VCMO   VDD  sg13_lv_pmos w=1u l=1u
XRB2N   TOPB   PH2   VBCM   VSS  sg13_lv_nmos w=1u l=1u
XRB2P   TOPB   PH2B  VBCM   VDD  sg13_lv_pmos w=1u l=1u

XSB1NP  BOTBP  PH1   OUTP   VSS  sg13_lv_nmos w=2u  l=0.5u
XSB1PP  BOTBP  PH1B  OUTP   VDD  sg13_lv_pmos w=10u l=0.5u ng=2
XSB1NN  BOTBN  PH1   OUTN   VSS  sg13_lv_nmos w=2u  l=0.5u
XSB1PN  BOTBN  PH1B  OUTN   VDD  sg13_lv_pmos w=10u l=0.5u ng=2
XSB2N   TOPB   PH1   VCMFB  VSS  sg13_lv_nmos w=4u l=0.13u
XSB2P   TOPB   PH1B  VCMFB  VDD  sg13_lv_pmos w=4u l=0.5u

* ----------------------------------------------------------------------------
* Reset hold
* ----------------------------------------------------------------------------
* While RST is high the control node sits on VBCM, so the amplifier starts
* biased whatever its capacitors held after a supply ramp. The outputs are
* left free, because holding them on VCMO pushed the amplifier's common-mode
* current into the VCMO divider.
XMH1N   VCMFB  RST   VBCM   VSS  sg13_lv_nmos w=1u l=1u
XMH1P   VCMFB  RSTB  VBCM   VDD  sg13_lv_pmos w=1u l=1u

.ends sc_cmfb

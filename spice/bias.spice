* ----------------------------------------------------------------------------
* bias.spice    reference mirror, cascode biases and common-mode levels
* ----------------------------------------------------------------------------
* The mirror branches carry the 20 uA of IREF. The cascode bias replicas are
* one ninth of the amplifier's branch devices (one eighteenth for the tail)
* and the CMFB control replica is one eighth of one amplifier half, so the
* gate voltages track the amplifier over the corners.
.subckt bias VDD VSS IREF VEXC VBP VBPC VBNC VBT VBCM VCMR VCMI VCMO VICR

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------
XMN0   IREF   IREF   VSS    VSS   sg13_lv_nmos w=4u  l=2u              $ long for matching
XMN1   VBP    IREF   VSS    VSS   sg13_lv_nmos w=4u  l=2u
XMN3   VBPC   IREF   VSS    VSS   sg13_lv_nmos w=4u  l=2u

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
XMPB   VBP    VBP    VDD    VDD   sg13_lv_pmos w=8u  l=0.5u  ng=2      $ tail / 18

* ----------------------------------------------------------------------------
* CMFB control replica
* ----------------------------------------------------------------------------
* One eighth of one amplifier half, inputs at VCMI, with its booster at one
* quarter. The M9 replica takes its gate from one eighth of the amplifier's
* common-mode control with both inputs on VCMR. RCM, the drain of the M5 and
* M7 replicas, sets the tails of that copy and of the amplifier's own
* control through VBT, so that a balanced pair carries the net folding
* current of the real 1:3 mirrors, whose output units sit about 0.1 V below
* their diode. A supply step changes that current in the amplifier and the
* replica alike, so VBT moves the tail within the phase and VCMFB stays on
* VBCM.
XMRT   RTAIL  VBP    VDD    VDD    sg13_lv_pmos w=9u    l=0.5u  ng=2   $ M0 / 16, one half
XMR1a  RFOLD  VCMI   RTAIL  RTAIL  sg13_lv_pmos w=8u    l=0.35u ng=2   $ M1a / 8
XMR1b  RMIR   VCMI   RTAIL  RTAIL  sg13_lv_pmos w=8u    l=0.35u ng=2   $ M1b / 8
XMR3b  RMIR   RMIR   VSS    VSS    sg13_lv_nmos w=2u    l=0.3u         $ M3b / 8
XMR3a1 RFOLD  RMIR   VSS    VSS    sg13_lv_nmos w=2u    l=0.3u
XMR3a2 RFOLD  RMIR   VSS    VSS    sg13_lv_nmos w=2u    l=0.3u
XMR3a3 RFOLD  RMIR   VSS    VSS    sg13_lv_nmos w=2u    l=0.3u
XMR5   RCM    RBOOST RFOLD  VSS    sg13_lv_nmos w=4.5u  l=0.7u         $ M5 / 8
XMR7   RCM    VBPC   RUP    VDD    sg13_lv_pmos w=18u   l=1u    ng=4   $ M7 / 8
XMR9   RUP    RG     VDD    VDD    sg13_lv_pmos w=5u    l=0.35u ng=2   $ M9 / 8

* common-mode control, one eighth
XMRD   RG     RG     VDD    VDD    sg13_lv_pmos w=0.625u l=0.35u       $ MCD / 8
XMRP   RG     VCMR   RCTAIL VSS    sg13_lv_nmos w=1u    l=0.5u         $ MCR / 8
XMRQ   VDD    VCMR   RCTAIL VSS    sg13_lv_nmos w=1u    l=0.5u         $ MCC / 8
XMRCT  RCTAIL VBT    VSS    VSS    sg13_lv_nmos w=2u    l=1u           $ MCT / 8

* tail control, RCM rising lowers the tails
XMRX   VBT    RCM    VDD    VDD    sg13_lv_pmos w=4u    l=1u
XMRN   VBT    VBT    VSS    VSS    sg13_lv_nmos w=2u    l=1u           $ MCT / 8

* booster, holds RFOLD where the amplifier holds its folding nodes
XMRB   RCAS   RFOLD  VSS    VSS    sg13_lv_nmos w=12u   l=0.5u  ng=3   $ MB5 / 4
XMRC   RBOOST VBNC   RCAS   VSS    sg13_lv_nmos w=1u    l=0.5u         $ MC5 / 4
XMRL   RBOOST VBP    VDD    VDD    sg13_lv_pmos w=2u    l=0.5u         $ ML5 / 4

* ----------------------------------------------------------------------------
* PMOS cascode bias
* ----------------------------------------------------------------------------
* The upper device runs in triode with the cascode's gate voltage and sets
* the drain voltage of M9.
XMPC9  PCX    VBPC   VDD    VDD   sg13_lv_pmos w=4u   l=1u                $ triode, sets VSD of M9
XMPC7  VBPC   VBPC   PCX    VDD   sg13_lv_pmos w=16u l=1u    ng=4      $ M7 / 9

* ----------------------------------------------------------------------------
* NMOS cascode bias
* ----------------------------------------------------------------------------
XMPN   VBNC   VBP    VDD    VDD   sg13_lv_pmos w=8u  l=0.5u  ng=2      $ 20 uA from the tail bias
XMNC5  VBNC   VBNC   NCX    VSS   sg13_lv_nmos w=4u  l=0.7u            $ M5 / 9
XMNC3  NCX    VBNC   VSS    VSS   sg13_lv_nmos w=1u  l=2u              $ triode, booster cascode headroom

* ----------------------------------------------------------------------------
* Common-mode levels
* ----------------------------------------------------------------------------
* Every level comes from VEXC, the sensor's own reference, or from the FOLD
* replica, so a supply step moves none of them. VCMI and VICR are VEXC / 2
* from two equal units of about 29 kohm. VICR, the phi1 level of the input
* correction's follower, has a divider of its own, because the follower's
* gate capacitance kicks its reference every time VIC steps, and on VCMI that
* kick moved the level the summing nodes reset to.
XRI1   VEXC   VCMI   VSS   rppd w=0.5u l=57u b=0
XRI2   VCMI   VSS    VSS   rppd w=0.5u l=57u b=0
XRV1   VEXC   VICR   VSS   rppd w=0.5u l=57u b=0
XRV2   VICR   VSS    VSS   rppd w=0.5u l=57u b=0

* VCMR, the reference side of the common-mode control, and VBCM, the level
* that the CMFB refresh gives the control node, are both VEXC. Each has its
* own filter, so the refresh's kicks on VBCM stay off the pair.
XRR    VEXC   VCMR   VSS   rppd w=0.5u l=57u b=0
XRM    VEXC   VBCM   VSS   rppd w=0.5u l=57u b=0

* VCMO follows the folding nodes with a slope near 0.31, which shares the
* full-scale swing between M5 and M6 over the folding nodes and the PMOS
* stack at 1.14 V and -40 C. A mix of VEXC and one diode cannot reach 0.6 V,
* so the mix takes two stacked diodes at the current density of the booster
* inputs (FOLD2, about twice the folding-node level) at half the weight.
XMPF   FOLD2  VBP    VDD    VDD   sg13_lv_pmos w=4u  l=0.5u            $ 10 uA, tail / 36
XMNF2  FOLD2  FOLD2  FOLD   VSS   sg13_lv_nmos w=24u l=0.5u  ng=6      $ MB5 / 2
XMNF   FOLD   FOLD   VSS    VSS   sg13_lv_nmos w=24u l=0.5u  ng=6
XRO1   VEXC   VCMO   VSS   rppd w=0.5u l=47.2u  b=0
XRO2   VCMO   FOLD2  VSS   rppd w=0.5u l=311.4u b=0
XRO3   VCMO   FOLD   VSS   rppd w=0.5u l=917.9u b=0

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
XCDI   VCMI   VSS    cap_cmim w=50u l=50u                              $ 3.8 pF
XCDO   VCMO   VSS    cap_cmim w=50u l=50u
XCDV   VICR   VSS    cap_cmim w=36.5u l=36.5u                          $ 2 pF
XCDP   VBP    VDD    cap_cmim w=20u l=20u                              $ 0.6 pF
XCDM   VBCM   VSS    cap_cmim w=20u l=20u
XCDT   RCM    VDD    cap_cmim w=50u l=50u                              $ replica loop pole
XCDR   VCMR   VSS    cap_cmim w=36.5u l=36.5u
XCDC   VBPC   VDD    cap_cmim w=20u l=20u
XCDN   VBNC   VSS    cap_cmim w=20u l=20u
.ends bias

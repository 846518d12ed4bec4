* ----------------------------------------------------------------------------
* bias.spice    reference mirror, cascode biases and common-mode dividers
* ----------------------------------------------------------------------------
* The mirror branches carry the 20 uA of IREF. The cascode bias replicas are
* one ninth of the amplifier's branch devices (one eighteenth for the tail)
* and the CMFB control replica is one eighth of one amplifier half, so the
* gate voltages track the amplifier over the corners.
.subckt bias VDD VSS IREF VBP VBPC VBNC VBCM VCMI VCMO VICR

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
* quarter. VBCM is the drain of the M5 and M7 replicas tied to the gate of
* the M9 replica, so it carries the net folding current of the real 1:3
* mirrors, whose output units sit about 0.1 V below their diode.
XMRT   RTAIL  VBP    VDD    VDD    sg13_lv_pmos w=9u    l=0.5u  ng=2   $ M0 / 16, one half
XMR1a  RFOLD  VCMI   RTAIL  RTAIL  sg13_lv_pmos w=8u    l=0.35u ng=2   $ M1a / 8
XMR1b  RMIR   VCMI   RTAIL  RTAIL  sg13_lv_pmos w=8u    l=0.35u ng=2   $ M1b / 8
XMR3b  RMIR   RMIR   VSS    VSS    sg13_lv_nmos w=2u    l=0.3u         $ M3b / 8
XMR3a1 RFOLD  RMIR   VSS    VSS    sg13_lv_nmos w=2u    l=0.3u
XMR3a2 RFOLD  RMIR   VSS    VSS    sg13_lv_nmos w=2u    l=0.3u
XMR3a3 RFOLD  RMIR   VSS    VSS    sg13_lv_nmos w=2u    l=0.3u
XMR5   VBCM   RBOOST RFOLD  VSS    sg13_lv_nmos w=4.5u  l=0.7u         $ M5 / 8
XMR7   VBCM   VBPC   RUP    VDD    sg13_lv_pmos w=18u   l=1u    ng=4   $ M7 / 8
XMR9   RUP    VBCM   VDD    VDD    sg13_lv_pmos w=5u    l=0.35u ng=2   $ M9 / 8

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
* Common-mode dividers
* ----------------------------------------------------------------------------
* VCMI and VICR are four equal units of about 30 kohm, about 10 uA each. VICR,
* the phi1 level of the input correction's follower, has a divider of its
* own, because the follower's gate capacitance kicks its reference every time
* VIC steps, and on VCMI that kick moved the level the summing nodes reset to.
XRI1   VDD    RI1    VSS   rppd w=0.5u l=57u b=0
XRI2   RI1    RI2    VSS   rppd w=0.5u l=57u b=0
XRI3   RI2    VCMI   VSS   rppd w=0.5u l=57u b=0
XRI4   VCMI   VSS    VSS   rppd w=0.5u l=57u b=0

* VCMO mixes 0.434 of VDD with 0.31 of FOLD, a diode at the current density
* of the booster inputs, so that it follows the folding nodes. At 1.14 V it
* sits 36 mV above VDD/2 at -40 C and within about 20 mV of it at 105 C,
* which shares the full-scale swing between M5 and M6 over the folding nodes
* and the PMOS stack.
XMPF   FOLD   VBP    VDD    VDD   sg13_lv_pmos w=4u  l=0.5u            $ 10 uA, tail / 36
XMNF   FOLD   FOLD   VSS    VSS   sg13_lv_nmos w=24u l=0.5u  ng=6      $ MB5 / 2
XRO1   VDD    RO1    VSS   rppd w=0.5u l=65.67u b=0
XRO2   RO1    VCMO   VSS   rppd w=0.5u l=65.67u b=0
XRO3   VCMO   RO3    VSS   rppd w=0.5u l=111.33u b=0
XRO4   RO3    VSS    VSS   rppd w=0.5u l=111.33u b=0
XRO5   VCMO   RO5    VSS   rppd w=0.5u l=91.94u b=0
XRO6   RO5    FOLD   VSS   rppd w=0.5u l=91.94u b=0

XRV1   VDD    RV1    VSS   rppd w=0.5u l=57u b=0
XRV2   RV1    RV2    VSS   rppd w=0.5u l=57u b=0
XRV3   RV2    VICR   VSS   rppd w=0.5u l=57u b=0
XRV4   VICR   VSS    VSS   rppd w=0.5u l=57u b=0

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
XCDI   VCMI   VSS    cap_cmim w=50u l=50u                              $ 3.8 pF
XCDO   VCMO   VSS    cap_cmim w=50u l=50u
XCDV   VICR   VSS    cap_cmim w=36.5u l=36.5u                          $ 2 pF
XCDP   VBP    VDD    cap_cmim w=20u l=20u                              $ 0.6 pF
XCDM   VBCM   VDD    cap_cmim w=20u l=20u
XCDC   VBPC   VDD    cap_cmim w=20u l=20u
XCDN   VBNC   VSS    cap_cmim w=20u l=20u
.ends bias

* ----------------------------------------------------------------------------
* icmfb.spice    learned common-mode correction of the summing nodes
* ----------------------------------------------------------------------------
.subckt icmfb VDD VSS INP INN VCMI VICR VBP PH1 PH1B PHS PHSB PHH PHHB LREADY

* ----------------------------------------------------------------------------
* Correction capacitors
* ----------------------------------------------------------------------------
XCICP  INP    VIC    cap_cmim w=16.28u l=16.28u    $ 0.4 pF, bottom plate on VIC
XCICN  INN    VIC    cap_cmim w=16.28u l=16.28u

* ----------------------------------------------------------------------------
* VIC driver
* ----------------------------------------------------------------------------
* Two matched PMOS followers share one current source at VF. MFR holds VF at
* VICR plus its gate-source voltage in phi1, MFL at VL plus the same voltage
* outside phi1, so the step is VL - VICR at every corner. Their gates never
* switch, so no charge is taken from VL.
XMFI   VF     VBP    VDD    VDD   sg13_lv_pmos w=16u l=0.5u ng=4       $ 40 uA, twice the bias diode
XMFR   DR     VICR   VF     VF    sg13_lv_pmos w=24u l=0.5u ng=6
XMFL   DL     VL     VF     VF    sg13_lv_pmos w=24u l=0.5u ng=6
XMSR   DR     PH1    VSS    VSS   sg13_lv_nmos w=2u  l=0.13u
XMSL   DL     PH1B   VSS    VSS   sg13_lv_nmos w=2u  l=0.13u

* VIC is cut from VF while PHH is high, from the window until phi1, so an
* update of VL never reaches the summing nodes within the phase that it was
* learned in. The half-size dummy takes back most of the switch's channel
* charge.
XMFH   VF     PHH    VIC    VDD   sg13_lv_pmos w=8u  l=0.13u ng=2
XMFD   VIC    PHHB   VIC    VDD   sg13_lv_pmos w=4u  l=0.13u

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
* While PHS is high the summing nodes' common mode is compared with VCMI and
* the difference current charges VL. Outside the window the tail current
* flows through an identical dummy set whose drains go to VSS, so the pair's
* mirror carries nothing and VL holds. The summing nodes and VCMI always see
* one set with a channel, because switching the tail on and off alone kicked
* their common mode by about 1 mV when the window opened. The second tail
* source adds four times the current while READY is low.
XMTS   TAIL   VBP    VDD    VDD   sg13_lv_pmos w=2u   l=0.5u          $ 5 uA
XMTF   TAILF  VBP    VDD    VDD   sg13_lv_pmos w=7.5u l=0.5u          $ 19 uA
XMTE   TAIL   LREADY TAILF  VDD   sg13_lv_pmos w=2u   l=0.13u
XMWI   SRC    PHSB   TAIL   VDD   sg13_lv_pmos w=2u   l=0.13u
XMWD   SRCD   PHS    TAIL   VDD   sg13_lv_pmos w=2u   l=0.13u

XMSP   VL     INP    SRC    SRC   sg13_lv_pmos w=1u   l=1u
XMSN   VL     INN    SRC    SRC   sg13_lv_pmos w=1u   l=1u
XMRP   DIO    VCMI   SRC    SRC   sg13_lv_pmos w=1u   l=1u
XMRN   DIO    VCMI   SRC    SRC   sg13_lv_pmos w=1u   l=1u
XMLD   DIO    DIO    VSS    VSS   sg13_lv_nmos w=8u   l=2u
XMLO   VL     DIO    VSS    VSS   sg13_lv_nmos w=8u   l=2u

XMDSP  VSS    INP    SRCD   SRCD  sg13_lv_pmos w=1u   l=1u
XMDSN  VSS    INN    SRCD   SRCD  sg13_lv_pmos w=1u   l=1u
XMDRP  VSS    VCMI   SRCD   SRCD  sg13_lv_pmos w=1u   l=1u
XMDRN  VSS    VCMI   SRCD   SRCD  sg13_lv_pmos w=1u   l=1u

* ----------------------------------------------------------------------------
* Learned voltage
* ----------------------------------------------------------------------------
XCH    VL     VSS    cap_cmim w=11.4u l=11.4u                           $ 0.2 pF

.ends icmfb

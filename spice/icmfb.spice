* ----------------------------------------------------------------------------
* icmfb.spice    learned common-mode correction of the summing nodes
* ----------------------------------------------------------------------------
.subckt icmfb VDD VSS INP INN VCMI VICR VBP PH1 PH1B PHS PHSB PHH PHHB LREADY

* ----------------------------------------------------------------------------
* Correction capacitors
* ----------------------------------------------------------------------------
* VIC takes the top plates. The other way round the whole circuit's
* operating point failed at the fast corner.
XCICP  VIC    INP    cap_cmim w=18.2u l=18.2u      $ 0.5 pF
XCICN  VIC    INN    cap_cmim w=18.2u l=18.2u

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
* Preamplifier
* ----------------------------------------------------------------------------
* Always on, so the summing nodes never see a switched channel. Its gain of
* about seven divides the integrator's offset, which follows VL through the
* integrator's low output resistance.
XMPT   PT     VBP    VDD    VDD   sg13_lv_pmos w=2u   l=0.5u          $ 5 uA
XMPSP  PAS    INP    PT     PT    sg13_lv_pmos w=8u   l=1u    ng=2
XMPSN  PAS    INN    PT     PT    sg13_lv_pmos w=8u   l=1u    ng=2
XMPRP  PAR    VCMI   PT     PT    sg13_lv_pmos w=8u   l=1u    ng=2
XMPRN  PAR    VCMI   PT     PT    sg13_lv_pmos w=8u   l=1u    ng=2
XRAS1  PAS    AS1    VSS   rppd w=0.5u l=57u b=0                      $ 150 kohm a side
XRAS2  AS1    AS2    VSS   rppd w=0.5u l=57u b=0
XRAS3  AS2    AS3    VSS   rppd w=0.5u l=57u b=0
XRAS4  AS3    AS4    VSS   rppd w=0.5u l=57u b=0
XRAS5  AS4    VSS    VSS   rppd w=0.5u l=57u b=0
XRAR1  PAR    AR1    VSS   rppd w=0.5u l=57u b=0
XRAR2  AR1    AR2    VSS   rppd w=0.5u l=57u b=0
XRAR3  AR2    AR3    VSS   rppd w=0.5u l=57u b=0
XRAR4  AR3    AR4    VSS   rppd w=0.5u l=57u b=0
XRAR5  AR4    VSS    VSS   rppd w=0.5u l=57u b=0

* ----------------------------------------------------------------------------
* Sample and hold
* ----------------------------------------------------------------------------
* The preamplifier is tracked in the window PHS, late in phi2 and before the
* comparator's strobe, and held for the rest of the cycle. The held nodes
* take the bottom plates, since the other way round the whole circuit's
* operating point failed at the fast corner.
XMHS   PAR    PHS    HS     VSS   sg13_lv_nmos w=0.5u l=0.13u
XMHR   PAS    PHS    HR     VSS   sg13_lv_nmos w=0.5u l=0.13u
XMDS   HS     PHSB   HS     VSS   sg13_lv_nmos w=0.25u l=0.13u         $ half-size dummies
XMDR   HR     PHSB   HR     VSS   sg13_lv_nmos w=0.25u l=0.13u
XCHS   VSS    HS     cap_cmim w=4u l=4u                                 $ 25 fF
XCHR   VSS    HR     cap_cmim w=4u l=4u

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
* Always biased, so no node of it switches. The second tail source doubles
* the current while READY is low.
XMTS   TAIL   VBP    VDD    VDD   sg13_lv_pmos w=0.15u l=2u           $ 0.1 uA
XMTF   TAILF  VBP    VDD    VDD   sg13_lv_pmos w=0.15u l=2u           $ 0.1 uA
XMTE   TAIL   LREADY TAILF  VDD   sg13_lv_pmos w=0.5u  l=0.13u

XMSP   VL     HS     TAIL   TAIL  sg13_lv_pmos w=1u   l=1u
XMSN   VL     HS     TAIL   TAIL  sg13_lv_pmos w=1u   l=1u
XMRP   DIO    HR     TAIL   TAIL  sg13_lv_pmos w=1u   l=1u
XMRN   DIO    HR     TAIL   TAIL  sg13_lv_pmos w=1u   l=1u
XMLD   DIO    DIO    VSS    VSS   sg13_lv_nmos w=0.5u l=8u
XMLO   VL     DIO    VSS    VSS   sg13_lv_nmos w=0.5u l=8u

* ----------------------------------------------------------------------------
* Learned voltage
* ----------------------------------------------------------------------------
XCH    VL     VSS    cap_cmim w=11.4u l=11.4u                           $ 0.2 pF

.ends icmfb

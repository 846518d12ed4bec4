* ----------------------------------------------------------------------------
* icmfb.spice    learned common-mode correction of the summing nodes
* ----------------------------------------------------------------------------
.subckt icmfb VDD VSS INP INN VICR VBP PH1 PH1B PHS PHSB PHU PHUB RST LREADY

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
* Two matched PMOS followers share one current source. MFR holds VIC at VH
* plus its gate-source voltage in phi1, MFL at VLH plus the same voltage
* outside phi1, so the step is VLH - VH at every corner.
XMFI   VIC    VBP    VDD    VDD   sg13_lv_pmos w=16u l=0.5u ng=4       $ 40 uA, twice the bias diode
XMFR   DR     VH     VIC    VIC   sg13_lv_pmos w=24u l=0.5u ng=6
XMFL   DL     VLH    VIC    VIC   sg13_lv_pmos w=24u l=0.5u ng=6
XMSR   DR     PH1    VSS    VSS   sg13_lv_nmos w=2u  l=0.13u
XMSL   DL     PH1B   VSS    VSS   sg13_lv_nmos w=2u  l=0.13u

* The follower gates carry about 15 fC more or less at every phase edge. On
* VICR that kick recovered through the divider, so the phi1 level depended on
* how long the phases lasted, and on VL the integrator restored it well into
* phi2. Each gate therefore sits on a capacitor of its own, joined to its
* source in phi1 after the transfer pulse, once MFR is on and MFL is off,
* and floating from the end of phi1. The charge then leaves and returns on
* the held node alone, and VIC is still through phi2.
XMHA   VICR   PH1    HM     VSS   sg13_lv_nmos w=0.5u l=0.13u
XMHB   HM     PHUB   VH     VSS   sg13_lv_nmos w=0.5u l=0.13u
XCVH   VH     VSS    cap_cmim w=25.8u l=25.8u                           $ 1 pF
XMLA   VL     PH1    LM     VSS   sg13_lv_nmos w=0.5u l=0.13u
XMLB   LM     PHUB   VLH    VSS   sg13_lv_nmos w=0.5u l=0.13u
XCVL   VLH    VSS    cap_cmim w=25.8u l=25.8u                           $ 1 pF

* ----------------------------------------------------------------------------
* Reset level
* ----------------------------------------------------------------------------
* VR joins both summing nodes in phi1, where VCMI holds them together, and
* keeps their common mode from their release on.
XMRP   INP    PH1    VR     VSS   sg13_lv_nmos w=0.5u l=0.13u
XMRN   INN    PH1    VR     VSS   sg13_lv_nmos w=0.5u l=0.13u
XMRD   VR     PH1B   VR     VSS   sg13_lv_nmos w=0.5u l=0.13u         $ dummy, half of the two switches
XCR    VR     VSS    cap_cmim w=18.2u l=18.2u                           $ 0.5 pF

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* Always on, so no channel on the summing nodes switches in phi2. PA is the
* reference side, which rises with the summing nodes, and the summing-node
* side drains straight to VSS. PA settles within about 5 ns, so the sample
* in phi2 does not depend on how long the phase lasted.
XMPT   PT     VBP    VDD    VDD   sg13_lv_pmos w=6u   l=0.5u  ng=2    $ 15 uA
XMPSP  VSS    INP    PT     PT    sg13_lv_pmos w=8u   l=1u    ng=2
XMPSN  VSS    INN    PT     PT    sg13_lv_pmos w=8u   l=1u    ng=2
XMPRP  PA     VR     PT     PT    sg13_lv_pmos w=8u   l=1u    ng=2
XMPRN  PA     VR     PT     PT    sg13_lv_pmos w=8u   l=1u    ng=2
XRA1   PA     RA1    VSS   rppd w=0.5u l=71.5u b=0                    $ 75 kohm
XRA2   RA1    VSS    VSS   rppd w=0.5u l=71.5u b=0

* ----------------------------------------------------------------------------
* Correlated double sampling
* ----------------------------------------------------------------------------
* Q is held at VICR through phi1 and released at its end, so from then on it
* carries the change of PA since the reset level, which removes the
* preamplifier's offset. CS follows Q in phi2 and is cut before the strobe
* rises.
XCC    Q      PA     cap_cmim w=8.1u l=8.1u                             $ 0.1 pF
XMSQ   Q      PH1    VICR   VSS   sg13_lv_nmos w=0.5u l=0.13u
XMST   Q      PHS    CS     VSS   sg13_lv_nmos w=0.5u l=0.13u
XMDT   CS     PHSB   CS     VSS   sg13_lv_nmos w=0.25u l=0.13u        $ half-size dummy
XCSS   CS     VSS    cap_cmim w=8.1u l=8.1u                             $ 0.1 pF

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
* A charge transfer from CS into the virtual ground X once a cycle, on the
* one-shot PHU early in phi1. The amplifier stays biased and no charge
* reaches X between pulses, so VL moves by what the sample holds and never
* by how long a phase lasts.
XMSU   CS     PHU    X      VSS   sg13_lv_nmos w=0.5u l=0.13u
XMDU   X      PHUB   X      VSS   sg13_lv_nmos w=0.25u l=0.13u        $ half-size dummy

XMOT   OT     VBP    VDD    VDD   sg13_lv_pmos w=1.6u l=0.5u          $ 4 uA
* Long channels, because the integrator's offset is the correction's error: Q
* and CS rest at VICR while X rests at VICR plus the offset, and the output
* swings well away from the diode's drain voltage.
XMOR   DO     VICR   OT     OT    sg13_lv_pmos w=2u   l=4u
XMOX   VL     X      OT     OT    sg13_lv_pmos w=2u   l=4u
XMOD   DO     DO     VSS    VSS   sg13_lv_nmos w=4u   l=4u
XMOL   VL     DO     VSS    VSS   sg13_lv_nmos w=4u   l=4u

* The rate changes with the integrating capacitor alone, so the learned
* level is the same at both rates. While READY is low CHB waits on VICR
* with VL on its other plate, so it joins X with almost the charge it needs.
XCHA   X      VL     cap_cmim w=5.7u l=5.7u                             $ 50 fF
XCHB   XB     VL     cap_cmim w=14u  l=14u                              $ 0.3 pF
XMFN   FAST   LREADY VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u
XMFP   FAST   LREADY VDD    VDD   sg13_lv_pmos w=1u   l=0.13u
XMBX   XB     LREADY X      VSS   sg13_lv_nmos w=0.5u l=0.13u
XMBR   XB     FAST   VICR   VSS   sg13_lv_nmos w=0.5u l=0.13u

* reset to zero correction, VL = VICR
XMSZ   X      RST    VL     VSS   sg13_lv_nmos w=0.5u l=0.13u
.ends icmfb

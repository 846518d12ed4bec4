* ----------------------------------------------------------------------------
* rfc_ota.spice    recycling folded-cascode OTA, split PMOS inputs
* ----------------------------------------------------------------------------
* M1a and M2a feed the folding nodes directly, while M1b and M2b feed the
* diodes of the 1:3 mirrors, whose outputs sink from the opposite folding node.
* The input wells are tied to the common source to lower |Vt| at the cold
* corner, where VCMI leaves the tail little headroom.
.subckt rfc_ota VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VCMFB

* ----------------------------------------------------------------------------
* Tail and input halves
* ----------------------------------------------------------------------------
XM0    TAIL   VBP    VDD    VDD   sg13_lv_pmos w=144u l=0.5u  ng=36   $ 4 IB, 18x the bias diode
XM1a   FOLDN  INP    TAIL   TAIL  sg13_lv_pmos w=64u  l=0.35u ng=16   $ gm/ID near 14 at IB/2
XM1b   MIRB   INP    TAIL   TAIL  sg13_lv_pmos w=64u  l=0.35u ng=16
XM2a   FOLDP  INN    TAIL   TAIL  sg13_lv_pmos w=64u  l=0.35u ng=16
XM2b   MIRA   INN    TAIL   TAIL  sg13_lv_pmos w=64u  l=0.35u ng=16

* ----------------------------------------------------------------------------
* 1:3 mirrors
* ----------------------------------------------------------------------------
* Short channels keep the doublet gm3b/(4 Cgs3b) above 1 GHz.
XM3b   MIRA   MIRA   VSS    VSS   sg13_lv_nmos w=16u  l=0.3u  ng=4
XM3a1  FOLDN  MIRA   VSS    VSS   sg13_lv_nmos w=16u  l=0.3u  ng=4
XM3a2  FOLDN  MIRA   VSS    VSS   sg13_lv_nmos w=16u  l=0.3u  ng=4
XM3a3  FOLDN  MIRA   VSS    VSS   sg13_lv_nmos w=16u  l=0.3u  ng=4

XM4b   MIRB   MIRB   VSS    VSS   sg13_lv_nmos w=16u  l=0.3u  ng=4
XM4a1  FOLDP  MIRB   VSS    VSS   sg13_lv_nmos w=16u  l=0.3u  ng=4
XM4a2  FOLDP  MIRB   VSS    VSS   sg13_lv_nmos w=16u  l=0.3u  ng=4
XM4a3  FOLDP  MIRB   VSS    VSS   sg13_lv_nmos w=16u  l=0.3u  ng=4

* ----------------------------------------------------------------------------
* Cascodes and PMOS sources
* ----------------------------------------------------------------------------
XM5    OUTN   BOOSTN FOLDN  VSS   sg13_lv_nmos w=36u  l=0.7u  ng=9
XM6    OUTP   BOOSTP FOLDP  VSS   sg13_lv_nmos w=36u  l=0.7u  ng=9
XM7    OUTN   VBPC   UPN    VDD   sg13_lv_pmos w=144u l=1u    ng=36   $ 9x the bias replica
XM8    OUTP   VBPC   UPP    VDD   sg13_lv_pmos w=144u l=1u    ng=36
XM9    UPN    VCMFB  VDD    VDD   sg13_lv_pmos w=40u  l=0.35u ng=20   $ 8x the bias replica
XM10   UPP    VCMFB  VDD    VDD   sg13_lv_pmos w=40u  l=0.35u ng=20

* ----------------------------------------------------------------------------
* Gain boosting of M5 and M6
* ----------------------------------------------------------------------------
* The mirror outputs leave only a few kohm at the folding nodes, which the
* NMOS cascodes alone cannot lift to the gain target. A cascoded
* common-source booster holds each folding node at the gate voltage of its
* input device. That device is wide, so the folding node sits low
* enough for M5 and M6 to stay out of triode at full swing on 1.14 V.
XMB5   CASN   FOLDN  VSS    VSS   sg13_lv_nmos w=48u  l=0.5u  ng=12
XMC5   BOOSTN VBNC   CASN   VSS   sg13_lv_nmos w=4u   l=0.5u
XML5   BOOSTN VBP    VDD    VDD   sg13_lv_pmos w=8u   l=0.5u  ng=2    $ 20 uA, tail / 18
XMB6   CASP   FOLDP  VSS    VSS   sg13_lv_nmos w=48u  l=0.5u  ng=12
XMC6   BOOSTP VBNC   CASP   VSS   sg13_lv_nmos w=4u   l=0.5u
XML6   BOOSTP VBP    VDD    VDD   sg13_lv_pmos w=8u   l=0.5u  ng=2

.ends rfc_ota

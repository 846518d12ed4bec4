* ----------------------------------------------------------------------------
* rfc_ota.spice    recycling folded-cascode OTA, split PMOS inputs
* ----------------------------------------------------------------------------
* M1a and M2a feed the folding nodes directly, while M1b and M2b feed the
* diodes of the 1:3 mirrors, whose outputs sink from the opposite folding node.
* The input wells are tied to the common source to lower |Vt| at the cold
* corner, where VCMI leaves the tail little headroom.
.subckt rfc_ota VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VBT VCMR VCMFB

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
XM9    UPN    VG     VDD    VDD   sg13_lv_pmos w=40u  l=0.35u ng=16   $ 8x the bias replica, same fingers
XM10   UPP    VG     VDD    VDD   sg13_lv_pmos w=40u  l=0.35u ng=16

* ----------------------------------------------------------------------------
* Common-mode control
* ----------------------------------------------------------------------------
* VCMFB steers a tail referenced to VSS against VCMR, and the VCMR side's
* current is mirrored 1:8 into M9 and M10. A supply step then moves only the
* diode's gate, which follows VDD. With M9 and M10 on VCMFB itself the
* floating node had to move by the whole step, and the output common mode
* with it. A rising VCMFB takes current from the diode, so the loop keeps its
* sign. VBT comes from the replica in bias, which sets the tail so that the
* pair balances where M9 and M10 carry what the folding nodes need. When a
* supply step changes that need through the output resistance of M0 and the
* pair, VBT takes it up and VCMFB stays on VBCM. Noise of the pair, tail and
* diode is common to M9 and M10 and stays out of the differential output.
XMCD   VG     VG     VDD    VDD   sg13_lv_pmos w=5u   l=0.35u ng=8    $ M9 / 8
XMCR   VG     VCMR   CTAIL  VSS   sg13_lv_nmos w=8u   l=0.5u  ng=8
XMCC   VDD    VCMFB  CTAIL  VSS   sg13_lv_nmos w=8u   l=0.5u  ng=8
XMCT   CTAIL  VBT    VSS    VSS   sg13_lv_nmos w=16u  l=1u    ng=8    $ 8x the bias replica

* The mirror pole at VG lies near 150 MHz, too close to the loop's
* crossover. XCC behind XRZ lowers the loop gain at low frequency and
* returns it above about 30 MHz, which leads the phase by some 15 degrees
* and keeps the crossover of the 2 pF range above 25 MHz.
XCC    CZ     VSS    cap_cmim w=16.3u l=16.3u                         $ 0.4 pF
XRZ    VCMFB  CZ     VSS   rppd w=0.5u l=23.4u b=0                    $ 12 kohm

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

* ----------------------------------------------------------------------------
* frontend.spice    Bobrec analog top, blocks and logic receivers
* ----------------------------------------------------------------------------
* The L* pins face the logic: LCLK, LRSTN, LRANGE and LCMP go to it, the
* others come from it. LDP5 to LDP0 carry the INP side's DAC code and LDN5 to
* LDN0 the INN side's. The top cell bobrec joins them to the SAR.

.subckt frontend VDD VSS CLK RST_N RANGE IREF VEXC ROT INP INN OUTP OUTN READY
+ CALSAT LCLK LRSTN LRANGE LCMP LDP5 LDP4 LDP3 LDP2 LDP1 LDP0 LDN5 LDN4 LDN3
+ LDN2 LDN1 LDN0 LREADY LCALSAT LRSEL LSEN

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Xbias VDD VSS IREF VEXC VBP VBPC VBNC VBT VBCM VCMR VCMI VCMO VICR bias
Xcore VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VBT VBCM VCMR VCMO VICR
+     PH1 PH1B PH2 PH2B PHS PHSB PHU PHUB RST LRSTN LREADY ota_core
Xfb   VDD VSS INP INN OUTP OUTN VCMI VCMO PH1E PH1EB PH1 PH1B RNG RNGB feedback
Xexc  VDD VSS VEXC ROT EXC EXCB INP INN PH1 PH1B PH2 PH2B excitation
Xdac  VDD VSS INP INN EXC EXCB DP5 DP4 DP3 DP2 DP1 DP0 DP5B DP4B DP3B DP2B DP1B
+     DP0B DN5 DN4 DN3 DN2 DN1 DN0 DN5B DN4B DN3B DN2B DN1B DN0B capdac_split
Xcmp  VDD VSS OUTP OUTN STRB CMPQ CMPQB comparator
Xclk  VDD VSS CLK EN PH1E PH1EB PH1 PH1B PH2 PH2B PHS PHSB PHU PHUB STRB
+     clockgen

* ----------------------------------------------------------------------------
* Pin receivers
* ----------------------------------------------------------------------------
* reset: RST high while RST_N is low
XMrst1n RST   RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrst1p RST   RST_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMrst2n LRSTN RST   VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMrst2p LRSTN RST   VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
Cwire_rstb LRSTN VSS 5f

* range pin
XMrng1n RANGEB RANGE  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrng1p RANGEB RANGE  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMrng2n LRANGE RANGEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrng2p LRANGE RANGEB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

* logic clock from PH1, decision from the comparator latch
XMck1n PH1D  PH1   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMck1p PH1D  PH1   VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMck2n LCLK  PH1D  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMck2p LCLK  PH1D  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMcq1n CMPD  CMPQ  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcq1p CMPD  CMPQ  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMcq2n LCMP  CMPD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcq2p LCMP  CMPD  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Logic receivers
* ----------------------------------------------------------------------------
* DAC bits, each into the two plate switches of its side
XMdp5an DP5B  LDP5  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp5ap DP5B  LDP5  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdp5bn DP5   DP5B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp5bp DP5   DP5B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdp4an DP4B  LDP4  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp4ap DP4B  LDP4  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdp4bn DP4   DP4B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp4bp DP4   DP4B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdp3an DP3B  LDP3  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp3ap DP3B  LDP3  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdp3bn DP3   DP3B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp3bp DP3   DP3B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdp2an DP2B  LDP2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp2ap DP2B  LDP2  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdp2bn DP2   DP2B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp2bp DP2   DP2B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdp1an DP1B  LDP1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp1ap DP1B  LDP1  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdp1bn DP1   DP1B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp1bp DP1   DP1B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdp0an DP0B  LDP0  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp0ap DP0B  LDP0  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdp0bn DP0   DP0B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp0bp DP0   DP0B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdn5an DN5B  LDN5  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdn5ap DN5B  LDN5  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdn5bn DN5   DN5B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdn5bp DN5   DN5B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdn4an DN4B  LDN4  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdn4ap DN4B  LDN4  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdn4bn DN4   DN4B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdn4bp DN4   DN4B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdn3an DN3B  LDN3  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdn3ap DN3B  LDN3  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdn3bn DN3   DN3B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdn3bp DN3   DN3B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdn2an DN2B  LDN2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdn2ap DN2B  LDN2  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdn2bn DN2   DN2B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdn2bp DN2   DN2B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdn1an DN1B  LDN1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdn1ap DN1B  LDN1  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdn1bn DN1   DN1B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdn1bp DN1   DN1B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdn0an DN0B  LDN0  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdn0ap DN0B  LDN0  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMdn0bn DN0   DN0B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdn0bp DN0   DN0B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

* range select, about 1.4 pF of feedback switch gates; it moves only in phi1
XMrs1n RNGB LRSEL VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMrs1p RNGB LRSEL VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
XMrs2n RNG  RNGB  VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
XMrs2p RNG  RNGB  VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2

* strobe enable
XMen1n ENB LSEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMen1p ENB LSEN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMen2n EN  ENB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMen2p EN  ENB  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

* ready pin driver
XMrd1n READYB LREADY VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrd1p READYB LREADY VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMrd2n READY  READYB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
XMrd2p READY  READYB VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2

* calibration-at-rail pin driver, as READY's
XMcs1n CALSATB LCALSAT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcs1p CALSATB LCALSAT VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMcs2n CALSAT  CALSATB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
XMcs2p CALSAT  CALSATB VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2

* ----------------------------------------------------------------------------
* Wiring between blocks
* ----------------------------------------------------------------------------
Cwire_inp  INP  VSS 10f
Cwire_inn  INN  VSS 10f
Cwire_outp OUTP VSS 20f
Cwire_outn OUTN VSS 20f
Cwire_rng  RNG  VSS 10f
Cwire_rngb RNGB VSS 10f
.ends frontend

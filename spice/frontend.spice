* ----------------------------------------------------------------------------
* frontend.spice    Bobrec analog top, blocks and logic receivers
* ----------------------------------------------------------------------------
* The L* pins face the logic: LCLK, LRSTN, LRANGE and LCMP go to it, the
* others come from it. The top cell bobrec joins them to the SAR.

.subckt frontend VDD VSS CLK RST_N RANGE IREF VEXC ROT INP INN OUTP OUTN READY
+ LCLK LRSTN LRANGE LCMP LD5 LD4 LD3 LD2 LD1 LD0 LREADY LRSEL LSEN

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Xbias VDD VSS IREF VEXC VBP VBPC VBNC VBT VBCM VCMR VCMI VCMO VICR bias
Xcore VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VBT VBCM VCMR VCMO VCMI VICR
+     PH1 PH1B PH2 PH2B PHS PHSB PHH PHHB RST LRSTN LREADY ota_core
Xfb   VDD VSS INP INN OUTP OUTN VCMI VCMO PH1E PH1EB PH1 PH1B RNG RNGB feedback
Xexc  VDD VSS VEXC ROT EXC EXCB INP INN PH1 PH1B PH2 PH2B excitation
Xdac  VDD VSS INP INN EXC EXCB D5 D4 D3 D2 D1 D0 D5B D4B D3B D2B D1B D0B capdac
Xcmp  VDD VSS OUTP OUTN STRB CMPQ CMPQB comparator
Xclk  VDD VSS CLK EN PH1E PH1EB PH1 PH1B PH2 PH2B PHS PHSB PHH PHHB STRB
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
* DAC bits, each into four plate switches
XMd5an D5B LD5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd5ap D5B LD5 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMd5bn D5  D5B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd5bp D5  D5B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMd4an D4B LD4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd4ap D4B LD4 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMd4bn D4  D4B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd4bp D4  D4B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMd3an D3B LD3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd3ap D3B LD3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMd3bn D3  D3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd3bp D3  D3B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMd2an D2B LD2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd2ap D2B LD2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMd2bn D2  D2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd2bp D2  D2B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMd1an D1B LD1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd1ap D1B LD1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMd1bn D1  D1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd1bp D1  D1B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMd0an D0B LD0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd0ap D0B LD0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMd0bn D0  D0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd0bp D0  D0B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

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

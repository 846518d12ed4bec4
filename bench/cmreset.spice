Output common mode after a reset, 0.5 pF range
* ----------------------------------------------------------------------------
* cmreset.spice    output common-mode recovery after reset release
* ----------------------------------------------------------------------------
.include ../spice/tgate.spice
.include ../spice/rfc_ota.spice
.include ../spice/sc_cmfb.spice
.include ../spice/icmfb.spice
.include ../spice/ota_core.spice
.include ../spice/bias.spice
.include ../spice/feedback.spice
.include ../spice/excitation.spice
.include ../spice/capdac.spice
.include ../spice/comparator.spice
.include ../spice/clockgen.spice

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
* The clock rises every 100 ns from 100 ns and reset is released at 150 ns,
* so cycle k after release has its amplification phase from 100 (k + 1) ns.
VDD      VDD       0  {vdd}
VSS      VSS       0  0
VCLK     CLKSRC    0  PULSE(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
RCLK     CLKSRC    CLK       50
VRSTN    RSTSRC    0  PWL(0 0 150n 0 151n {vdd})
RRSTN    RSTSRC    RST_N     1k

VEXCS    VEXCS     0  0.6
REXC     VEXCS     VEXC      1
CEXC     VEXC      0  100n
IREF     0         IREF      20u
RIREF    IREF      0  1meg

* ----------------------------------------------------------------------------
* Reset receiver
* ----------------------------------------------------------------------------
XMR1N    RST   RST_N  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMR1P    RST   RST_N  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMR2N    RSTB  RST    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XMR2P    RSTB  RST    VDD  VDD  sg13_lv_pmos w=2u   l=0.13u

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* 0.5 pF range, DAC at its reset code 100000, strobe enabled, READY low
Xbias    VDD VSS IREF VEXC VBP VBPC VBNC VBT VBCM VCMR VCMI VCMO VICR bias
Xcore    VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VBT VBCM VCMR VCMO VICR PH1 PH1B PH2 PH2B
+        PHS PHSB PHH PHHB RST RSTB VSS ota_core
Xfb      VDD VSS INP INN OUTP OUTN VCMI VCMO PH1E PH1EB PH1 PH1B VSS VDD
+        feedback
Xexc     VDD VSS VEXC ROT EXC EXCB INP INN PH1 PH1B PH2 PH2B excitation
Xdac     VDD VSS INP INN EXC EXCB VDD VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD
+        capdac
Xcmp     VDD VSS OUTP OUTN STRB CMPQ CMPQB comparator
Xclk     VDD VSS CLK VDD PH1E PH1EB PH1 PH1B PH2 PH2B PHS PHSB PHH PHHB STRB
+        clockgen

* ----------------------------------------------------------------------------
* Sensor and board loads
* ----------------------------------------------------------------------------
CSENP    ROT   INP   1.5p
CSENN    ROT   INN   1.5p
CPADP    INP   0     0.5p
CPADN    INN   0     0.5p
CPADR    ROT   0     1p
CLOADP   OUTP  0     0.5p
CLOADN   OUTN  0     0.5p

* same solver as the whole-circuit decks
.option klu

.control
save v(outp) v(outn) v(vcmo) v(inp) v(inn)
tran 0.1n 2950n

* ----------------------------------------------------------------------------
* Common mode late in phi2
* ----------------------------------------------------------------------------
* Cycles 6 and 16 after release, and cycle 28 as the final value. Each
* figure starts out of range with opposite signs at cycles 6 and 28, so a
* measure that fails shows as a failure and never as zero.
let vocm = 0.5*(v(outp) + v(outn)) - v(vcmo)
let vicm = 0.5*(v(inp) + v(inn))
let error6   = 1
let error16  = 1
let error28  = -1
let vcm_in_v = -1
meas tran error6  find vocm at=748n
meas tran error16 find vocm at=1748n
meas tran error28 find vocm at=2948n
meas tran vcm_in_v find vicm at=2948n
let vocm_error_6_mv  = 1e3*abs(error6)
let vocm_error_16_mv = 1e3*abs(error16)
let vocm_error_mv    = 1e3*abs(error28)
let vocm_settle_6_mv = 1e3*abs(error6 - error28)
echo "vocm_error_6_mv = $&vocm_error_6_mv"
echo "vocm_error_16_mv = $&vocm_error_16_mv"
echo "vocm_error_mv = $&vocm_error_mv"
echo "vocm_settle_6_mv = $&vocm_settle_6_mv"
echo "vcm_in_v = $&vcm_in_v"
.endc
.end

* ----------------------------------------------------------------------------
* ota_core.spice    RFC amplifier with its output and input common-mode loops
* ----------------------------------------------------------------------------
.subckt ota_core VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VBT VBCM VCMR VCMO
+ VICR PH1 PH1B PH2 PH2B PHS PHSB PHU PHUB RST RSTB LREADY
Xota   VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VBT VCMR VCMFB rfc_ota
Xcmfb  VDD VSS OUTP OUTN VCMO VBCM VCMFB PH1 PH1B PH2 PH2B RST RSTB sc_cmfb
Xicm   VDD VSS INP INN VICR VBP PH1 PH1B PHS PHSB PHU PHUB RST LREADY
+      icmfb
.ends ota_core

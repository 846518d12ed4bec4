* ----------------------------------------------------------------------------
* ota_core.spice    RFC amplifier with its switched-capacitor CMFB
* ----------------------------------------------------------------------------
.subckt ota_core VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VBCM VCMO PH1 PH1B
+ PH2 PH2B RST RSTB
Xota   VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VCMFB rfc_ota
Xcmfb  VDD VSS OUTP OUTN VCMO VBCM VCMFB PH1 PH1B PH2 PH2B RST RSTB sc_cmfb
.ends ota_core

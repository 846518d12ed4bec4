* ----------------------------------------------------------------------------
* capdac.spice    6-bit baseline-cancel capacitor DAC
* ----------------------------------------------------------------------------
* On the INP side a set bit puts its group's bottom plate on EXCB and a clear
* bit on EXC, and the INN side is the opposite. Every unit is its own
* instance, top plate (PLUS) on the summing node, bottom plate (MINUS) on the
* group's plate node.
.subckt capdac VDD VSS INP INN EXC EXCB D5 D4 D3 D2 D1 D0 D5B D4B D3B D2B D1B
+ D0B

* ----------------------------------------------------------------------------
* Plate switches
* ----------------------------------------------------------------------------
* Widths scale with the group so that every plate follows its driver alike.
XSPB5  PLATEP5  EXCB  D5   D5B  VDD  VSS  tgate wn=4u wp=2u lnmos=0.3u lpmos=0.3u
XSPA5  PLATEP5  EXC   D5B  D5   VDD  VSS  tgate wn=4u wp=2u lnmos=0.3u lpmos=0.3u
XSNA5  PLATEN5  EXC   D5   D5B  VDD  VSS  tgate wn=4u wp=2u lnmos=0.3u lpmos=0.3u
XSNB5  PLATEN5  EXCB  D5B  D5   VDD  VSS  tgate wn=4u wp=2u lnmos=0.3u lpmos=0.3u

XSPB4  PLATEP4  EXCB  D4   D4B  VDD  VSS  tgate wn=2u wp=1u lnmos=0.3u lpmos=0.3u
XSPA4  PLATEP4  EXC   D4B  D4   VDD  VSS  tgate wn=2u wp=1u lnmos=0.3u lpmos=0.3u
XSNA4  PLATEN4  EXC   D4   D4B  VDD  VSS  tgate wn=2u wp=1u lnmos=0.3u lpmos=0.3u
XSNB4  PLATEN4  EXCB  D4B  D4   VDD  VSS  tgate wn=2u wp=1u lnmos=0.3u lpmos=0.3u

XSPB3  PLATEP3  EXCB  D3   D3B  VDD  VSS  tgate wn=1u wp=0.5u lnmos=0.3u lpmos=0.3u
XSPA3  PLATEP3  EXC   D3B  D3   VDD  VSS  tgate wn=1u wp=0.5u lnmos=0.3u lpmos=0.3u
XSNA3  PLATEN3  EXC   D3   D3B  VDD  VSS  tgate wn=1u wp=0.5u lnmos=0.3u lpmos=0.3u
XSNB3  PLATEN3  EXCB  D3B  D3   VDD  VSS  tgate wn=1u wp=0.5u lnmos=0.3u lpmos=0.3u

XSPB2  PLATEP2  EXCB  D2   D2B  VDD  VSS  tgate wn=0.5u wp=0.5u lnmos=0.3u lpmos=0.3u
XSPA2  PLATEP2  EXC   D2B  D2   VDD  VSS  tgate wn=0.5u wp=0.5u lnmos=0.3u lpmos=0.3u
XSNA2  PLATEN2  EXC   D2   D2B  VDD  VSS  tgate wn=0.5u wp=0.5u lnmos=0.3u lpmos=0.3u
XSNB2  PLATEN2  EXCB  D2B  D2   VDD  VSS  tgate wn=0.5u wp=0.5u lnmos=0.3u lpmos=0.3u

XSPB1  PLATEP1  EXCB  D1   D1B  VDD  VSS  tgate wn=0.5u wp=0.5u lnmos=0.3u lpmos=0.3u
XSPA1  PLATEP1  EXC   D1B  D1   VDD  VSS  tgate wn=0.5u wp=0.5u lnmos=0.3u lpmos=0.3u
XSNA1  PLATEN1  EXC   D1   D1B  VDD  VSS  tgate wn=0.5u wp=0.5u lnmos=0.3u lpmos=0.3u
XSNB1  PLATEN1  EXCB  D1B  D1   VDD  VSS  tgate wn=0.5u wp=0.5u lnmos=0.3u lpmos=0.3u

XSPB0  PLATEP0  EXCB  D0   D0B  VDD  VSS  tgate wn=0.5u wp=0.5u lnmos=0.3u lpmos=0.3u
XSPA0  PLATEP0  EXC   D0B  D0   VDD  VSS  tgate wn=0.5u wp=0.5u lnmos=0.3u lpmos=0.3u
XSNA0  PLATEN0  EXC   D0   D0B  VDD  VSS  tgate wn=0.5u wp=0.5u lnmos=0.3u lpmos=0.3u
XSNB0  PLATEN0  EXCB  D0B  D0   VDD  VSS  tgate wn=0.5u wp=0.5u lnmos=0.3u lpmos=0.3u

* ----------------------------------------------------------------------------
* Units, INP side
* ----------------------------------------------------------------------------
* bit 5, 32 units
XCP5_01  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_02  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_03  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_04  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_05  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_06  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_07  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_08  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_09  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_10  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_11  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_12  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_13  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_14  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_15  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_16  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_17  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_18  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_19  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_20  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_21  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_22  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_23  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_24  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_25  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_26  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_27  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_28  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_29  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_30  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_31  INP  PLATEP5  cap_cmim w=1.72u l=1.72u
XCP5_32  INP  PLATEP5  cap_cmim w=1.72u l=1.72u

* bit 4, 16 units
XCP4_01  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_02  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_03  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_04  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_05  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_06  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_07  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_08  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_09  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_10  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_11  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_12  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_13  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_14  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_15  INP  PLATEP4  cap_cmim w=1.72u l=1.72u
XCP4_16  INP  PLATEP4  cap_cmim w=1.72u l=1.72u

* bit 3, 8 units
XCP3_01  INP  PLATEP3  cap_cmim w=1.72u l=1.72u
XCP3_02  INP  PLATEP3  cap_cmim w=1.72u l=1.72u
XCP3_03  INP  PLATEP3  cap_cmim w=1.72u l=1.72u
XCP3_04  INP  PLATEP3  cap_cmim w=1.72u l=1.72u
XCP3_05  INP  PLATEP3  cap_cmim w=1.72u l=1.72u
XCP3_06  INP  PLATEP3  cap_cmim w=1.72u l=1.72u
XCP3_07  INP  PLATEP3  cap_cmim w=1.72u l=1.72u
XCP3_08  INP  PLATEP3  cap_cmim w=1.72u l=1.72u

* bit 2, 4 units
XCP2_01  INP  PLATEP2  cap_cmim w=1.72u l=1.72u
XCP2_02  INP  PLATEP2  cap_cmim w=1.72u l=1.72u
XCP2_03  INP  PLATEP2  cap_cmim w=1.72u l=1.72u
XCP2_04  INP  PLATEP2  cap_cmim w=1.72u l=1.72u

* bit 1, 2 units
XCP1_01  INP  PLATEP1  cap_cmim w=1.72u l=1.72u
XCP1_02  INP  PLATEP1  cap_cmim w=1.72u l=1.72u

* bit 0, 1 units
XCP0_01  INP  PLATEP0  cap_cmim w=1.72u l=1.72u

* ----------------------------------------------------------------------------
* Units, INN side
* ----------------------------------------------------------------------------
* bit 5, 32 units
XCN5_01  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_02  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_03  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_04  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_05  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_06  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_07  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_08  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_09  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_10  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_11  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_12  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_13  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_14  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_15  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_16  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_17  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_18  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_19  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_20  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_21  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_22  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_23  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_24  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_25  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_26  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_27  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_28  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_29  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_30  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_31  INN  PLATEN5  cap_cmim w=1.72u l=1.72u
XCN5_32  INN  PLATEN5  cap_cmim w=1.72u l=1.72u

* bit 4, 16 units
XCN4_01  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_02  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_03  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_04  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_05  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_06  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_07  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_08  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_09  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_10  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_11  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_12  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_13  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_14  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_15  INN  PLATEN4  cap_cmim w=1.72u l=1.72u
XCN4_16  INN  PLATEN4  cap_cmim w=1.72u l=1.72u

* bit 3, 8 units
XCN3_01  INN  PLATEN3  cap_cmim w=1.72u l=1.72u
XCN3_02  INN  PLATEN3  cap_cmim w=1.72u l=1.72u
XCN3_03  INN  PLATEN3  cap_cmim w=1.72u l=1.72u
XCN3_04  INN  PLATEN3  cap_cmim w=1.72u l=1.72u
XCN3_05  INN  PLATEN3  cap_cmim w=1.72u l=1.72u
XCN3_06  INN  PLATEN3  cap_cmim w=1.72u l=1.72u
XCN3_07  INN  PLATEN3  cap_cmim w=1.72u l=1.72u
XCN3_08  INN  PLATEN3  cap_cmim w=1.72u l=1.72u

* bit 2, 4 units
XCN2_01  INN  PLATEN2  cap_cmim w=1.72u l=1.72u
XCN2_02  INN  PLATEN2  cap_cmim w=1.72u l=1.72u
XCN2_03  INN  PLATEN2  cap_cmim w=1.72u l=1.72u
XCN2_04  INN  PLATEN2  cap_cmim w=1.72u l=1.72u

* bit 1, 2 units
XCN1_01  INN  PLATEN1  cap_cmim w=1.72u l=1.72u
XCN1_02  INN  PLATEN1  cap_cmim w=1.72u l=1.72u

* bit 0, 1 units
XCN0_01  INN  PLATEN0  cap_cmim w=1.72u l=1.72u

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
Cwire_inp   INP   VSS  10f
Cwire_inn   INN   VSS  10f
Cwire_exc   EXC   VSS  10f
Cwire_excb  EXCB  VSS  10f
.ends capdac

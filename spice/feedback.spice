* ----------------------------------------------------------------------------
* feedback.spice    range-switched feedback capacitors and phi1 reset
* ----------------------------------------------------------------------------
* The units from INP go to OUTN and those from INN to OUTP. Each cap_cmim has
* its top plate (PLUS) on the summing-node side and its bottom plate (MINUS)
* on the output side.
.subckt feedback VDD VSS INP INN OUTP OUTN VCMI VCMO PH1E PH1EB PH1 PH1B
+ RNG RNGB

* ----------------------------------------------------------------------------
* Fixed units
* ----------------------------------------------------------------------------
XCFP0  INP  OUTN  cap_cmim w=22.31u l=22.31u    $ 0.75 pF with perimeter
XCFN0  INN  OUTP  cap_cmim w=22.31u l=22.31u

* ----------------------------------------------------------------------------
* Switched units, INP to OUTN
* ----------------------------------------------------------------------------
XCFP1  INNERP1  OUTERP1  cap_cmim w=22.31u l=22.31u
XCFP2  INNERP2  OUTERP2  cap_cmim w=22.31u l=22.31u
XCFP3  INNERP3  OUTERP3  cap_cmim w=22.31u l=22.31u

* series switches, inner plate at VCMI
XMSIP1  INP  RNG  INNERP1  VSS  sg13_lv_nmos w=8u l=0.13u ng=2   $ full drive at 0.3 V
XMSIP2  INP  RNG  INNERP2  VSS  sg13_lv_nmos w=8u l=0.13u ng=2
XMSIP3  INP  RNG  INNERP3  VSS  sg13_lv_nmos w=8u l=0.13u ng=2

* series switches, outer plate at VCMO
XSOP1  OUTERP1  OUTN  RNG  RNGB  VDD  VSS  tgate wn=56u wp=56u lnmos=0.3u lpmos=0.3u ng=8   $ under 150 ohm at VCMO, cold
XSOP2  OUTERP2  OUTN  RNG  RNGB  VDD  VSS  tgate wn=56u wp=56u lnmos=0.3u lpmos=0.3u ng=8
XSOP3  OUTERP3  OUTN  RNG  RNGB  VDD  VSS  tgate wn=56u wp=56u lnmos=0.3u lpmos=0.3u ng=8

* park switches
XMKIP1  INNERP1  RNGB  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u   $ holds a level only
XMKIP2  INNERP2  RNGB  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u
XMKIP3  INNERP3  RNGB  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u
XKOP1   OUTERP1  VCMO  RNGB  RNG  VDD  VSS  tgate wn=4u wp=4u lnmos=0.3u lpmos=0.3u   $ long enough for VCMO
XKOP2   OUTERP2  VCMO  RNGB  RNG  VDD  VSS  tgate wn=4u wp=4u lnmos=0.3u lpmos=0.3u
XKOP3   OUTERP3  VCMO  RNGB  RNG  VDD  VSS  tgate wn=4u wp=4u lnmos=0.3u lpmos=0.3u

* ----------------------------------------------------------------------------
* Switched units, INN to OUTP
* ----------------------------------------------------------------------------
XCFN1  INNERN1  OUTERN1  cap_cmim w=22.31u l=22.31u
XCFN2  INNERN2  OUTERN2  cap_cmim w=22.31u l=22.31u
XCFN3  INNERN3  OUTERN3  cap_cmim w=22.31u l=22.31u

XMSIN1  INN  RNG  INNERN1  VSS  sg13_lv_nmos w=8u l=0.13u ng=2
XMSIN2  INN  RNG  INNERN2  VSS  sg13_lv_nmos w=8u l=0.13u ng=2
XMSIN3  INN  RNG  INNERN3  VSS  sg13_lv_nmos w=8u l=0.13u ng=2

XSON1  OUTERN1  OUTP  RNG  RNGB  VDD  VSS  tgate wn=56u wp=56u lnmos=0.3u lpmos=0.3u ng=8
XSON2  OUTERN2  OUTP  RNG  RNGB  VDD  VSS  tgate wn=56u wp=56u lnmos=0.3u lpmos=0.3u ng=8
XSON3  OUTERN3  OUTP  RNG  RNGB  VDD  VSS  tgate wn=56u wp=56u lnmos=0.3u lpmos=0.3u ng=8

XMKIN1  INNERN1  RNGB  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u
XMKIN2  INNERN2  RNGB  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u
XMKIN3  INNERN3  RNGB  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u
XKON1   OUTERN1  VCMO  RNGB  RNG  VDD  VSS  tgate wn=4u wp=4u lnmos=0.3u lpmos=0.3u
XKON2   OUTERN2  VCMO  RNGB  RNG  VDD  VSS  tgate wn=4u wp=4u lnmos=0.3u lpmos=0.3u
XKON3   OUTERN3  VCMO  RNGB  RNG  VDD  VSS  tgate wn=4u wp=4u lnmos=0.3u lpmos=0.3u

* ----------------------------------------------------------------------------
* Phi1 reset
* ----------------------------------------------------------------------------
* The half-size dummies on PH1EB take back the channel charge that the reset
* switches leave on the summing nodes when PH1E falls.
XMRP   INP  PH1E   VCMI  VSS  sg13_lv_nmos w=4u l=0.13u   $ about 3 ns on the summing node
XMRN   INN  PH1E   VCMI  VSS  sg13_lv_nmos w=4u l=0.13u
XMDP   INP  PH1EB  INP   VSS  sg13_lv_nmos w=2u l=0.13u
XMDN   INN  PH1EB  INN   VSS  sg13_lv_nmos w=2u l=0.13u

* output short, long channels for VCMO at the cold corner
XSHORT  OUTP  OUTN  PH1  PH1B  VDD  VSS  tgate wn=24u wp=24u lnmos=0.5u lpmos=0.5u ng=6

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
Cwire_inp   INP   VSS  8f
Cwire_inn   INN   VSS  8f
Cwire_outp  OUTP  VSS  15f
Cwire_outn  OUTN  VSS  15f
.ends feedback

* ----------------------------------------------------------------------------
* excitation.spice    rotor and reference drivers, reference capacitors
* ----------------------------------------------------------------------------
* Each node is driven only while its phase is high and floats on its own
* capacitance between phases, so the step is held while the comparator
* decides and returns only once the summing nodes are held on PH1.
.subckt excitation VDD VSS VEXC ROT EXC EXCB INP INN PH1 PH1B PH2 PH2B

* ----------------------------------------------------------------------------
* ROT, 0 V on PH1 and VEXC on PH2
* ----------------------------------------------------------------------------
* 4 pF of pad and sensor, about 0.5 ns at the cold corner
XUROT  VEXC  ROT  PH2  PH2B  VDD  VSS  tgate wn=72u wp=36u lnmos=0.3u lpmos=0.3u ng=8
XMDROT ROT   PH1  VSS  VSS   sg13_lv_nmos w=8u l=0.13u ng=2          $ full drive at 0 V

* ----------------------------------------------------------------------------
* EXC, same waveform as ROT, DAC plates only
* ----------------------------------------------------------------------------
XUEXC  VEXC  EXC  PH2  PH2B  VDD  VSS  tgate wn=12u wp=6u lnmos=0.3u lpmos=0.3u ng=2   $ ROT scaled to 0.3 pF
XMDEXC EXC   PH1  VSS  VSS   sg13_lv_nmos w=2u l=0.13u

* ----------------------------------------------------------------------------
* EXCB, VEXC on PH1 and 0 V on PH2
* ----------------------------------------------------------------------------
* The pull-down matches the time constant of the ROT pull-up at the cold
* corner, on 3.3 pF of references and DAC.
XUEXCB  VEXC  EXCB  PH1  PH1B  VDD  VSS  tgate wn=16u wp=8u lnmos=0.3u lpmos=0.3u ng=2   $ settles early in phi1
XMDEXCB EXCB  PH2   VSS  VSS   sg13_lv_nmos w=7u l=0.13u ng=2

* ----------------------------------------------------------------------------
* Reference capacitors
* ----------------------------------------------------------------------------
XCREFP  INP  EXCB  cap_cmim w=31.57u l=31.57u    $ 1.5 pF with perimeter
XCREFN  INN  EXCB  cap_cmim w=31.57u l=31.57u

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
Cwire_rot   ROT   VSS  20f
Cwire_exc   EXC   VSS  20f
Cwire_excb  EXCB  VSS  20f
.ends excitation

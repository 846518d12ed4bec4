* ----------------------------------------------------------------------------
* clockgen.spice    non-overlapping phases and gated comparator strobe
* ----------------------------------------------------------------------------
* PH2 is gated by the PH1 output and the phi1 window by the PH2 output, so
* each phase starts only once the other has fallen at its driver. PH1E and
* PH1 fall straight from CK when the clock rises, and only their rising edges
* wait for the RC delay.
.subckt clockgen VDD VSS CLK EN PH1E PH1EB PH1 PH1B PH2 PH2B PHS PHSB PHU PHUB
+ STRB

* ----------------------------------------------------------------------------
* Clock and enable receivers
* ----------------------------------------------------------------------------
XMI1N  CKB   CLK   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
XMI1P  CKB   CLK   VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XMI2N  CK    CKB   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u
XMI2P  CK    CKB   VDD   VDD  sg13_lv_pmos w=4u   l=0.13u
XMI3N  ENB   EN    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMI3P  ENB   EN    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* Strobe, high while CLK is low and EN is high
* ----------------------------------------------------------------------------
XMS1N  STRBI  CK    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u
XMS2N  STRBI  ENB   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u
XMS1P  STRBS  ENB   VDD    VDD  sg13_lv_pmos w=2u   l=0.13u
XMS2P  STRBI  CK    STRBS  VDD  sg13_lv_pmos w=2u   l=0.13u
XMS3N  STRBN  STRBI VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u
XMS3P  STRBN  STRBI VDD    VDD  sg13_lv_pmos w=1u   l=0.13u
XMS4N  STRB   STRBN VSS    VSS  sg13_lv_nmos w=1u   l=0.13u
XMS4P  STRB   STRBN VDD    VDD  sg13_lv_pmos w=2u   l=0.13u

* ----------------------------------------------------------------------------
* PH2, high while CLK is high and PH1 is low
* ----------------------------------------------------------------------------
* Two slow stages on CKB hold PH2 until the strobe has risen.
XMD1N  CKD1  CKB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.8u
XMD1P  CKD1  CKB   VDD   VDD  sg13_lv_pmos w=1u   l=0.8u
XMD2N  CKD   CKD1  VSS   VSS  sg13_lv_nmos w=0.5u l=0.8u
XMD2P  CKD   CKD1  VDD   VDD  sg13_lv_pmos w=1u   l=0.8u

* PH1 is sensed two stages late, which keeps PH2 off until PH1 is well down
XMK1N  PH1X  PH1   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMK1P  PH1X  PH1   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XMK2N  PH1S  PH1X  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMK2P  PH1S  PH1X  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u

XMP1N  P2I   CKD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMP2N  P2I   PH1S  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMP1P  P2S   PH1S  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XMP2P  P2I   CKD   P2S   VDD  sg13_lv_pmos w=2u   l=0.13u
XMP3N  P2X   P2I   VSS   VSS  sg13_lv_nmos w=1.5u l=0.13u
XMP3P  P2X   P2I   VDD   VDD  sg13_lv_pmos w=3u   l=0.13u

* drivers, about 0.5 pF of switch gates on PH2
XMP4N  PH2   P2X   VSS   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2
XMP4P  PH2   P2X   VDD   VDD  sg13_lv_pmos w=12u  l=0.13u ng=4
XMP5N  PH2B  PH2   VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XMP5P  PH2B  PH2   VDD   VDD  sg13_lv_pmos w=8u   l=0.13u ng=2

* ----------------------------------------------------------------------------
* Phi1 window and delay
* ----------------------------------------------------------------------------
* The window opens when CLK and PH2 are both low.
XMW1N  WIN   CK    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMW2N  WIN   PH2   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMW1P  WINS  PH2   VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XMW2P  WIN   CK    WINS  VDD  sg13_lv_pmos w=2u   l=0.13u
XMW3N  WINB  WIN   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMW3P  WINB  WIN   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u

* RC delay of about 14 ns into a threshold inverter, reset through XMRCN
XMRCP  RCTOP WINB  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XRDLY  DLY   RCTOP VSS   rppd w=0.5u l=53u b=0                 $ 27 kohm
XMRCN  DLY   WINB  VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
XCDLY  DLY   VSS   cap_cmim w=18.2u l=18.2u                     $ 0.5 pF

XMT1N  DETB  DLY   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMT1P  DETB  DLY   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XMT2N  DET   DETB  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMT2P  DET   DETB  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XMT3N  DETS  DET   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMT3P  DETS  DET   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* PH1E and PH1
* ----------------------------------------------------------------------------
XME1N  P1EI  CK    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XME2N  P1EI  DETS  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XME1P  P1ES  DETS  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XME2P  P1EI  CK    P1ES  VDD  sg13_lv_pmos w=2u   l=0.13u
XME3N  PH1EB P1EI  VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
XME3P  PH1EB P1EI  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XME4N  PH1E  PH1EB VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
XME4P  PH1E  PH1EB VDD   VDD  sg13_lv_pmos w=2u   l=0.13u

* PH1 follows PH1E by two stages at both edges
XMH1N  P1X   PH1EB VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMH1P  P1X   PH1EB VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XMH2N  PH1B  P1X   VSS   VSS  sg13_lv_nmos w=3u   l=0.13u ng=2
XMH2P  PH1B  P1X   VDD   VDD  sg13_lv_pmos w=6u   l=0.13u ng=2
XMH3N  PH1   PH1B  VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XMH3P  PH1   PH1B  VDD   VDD  sg13_lv_pmos w=8u   l=0.13u ng=2

* ----------------------------------------------------------------------------
* Correction sample and transfer
* ----------------------------------------------------------------------------
* PHS is high while CK and PH2 are both high. It falls from CKB, three stages
* before the strobe rises, because the strobe's turn-on draws charge from the
* outputs.
XMQ1N  PHS   CKB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMQ2N  PHS   PH2B  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMQ1P  QS    PH2B  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XMQ2P  PHS   CKB   QS    VDD  sg13_lv_pmos w=2u   l=0.13u
XMQ3N  PHSB  PHS   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMQ3P  PHSB  PHS   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u

* PHU is a one-shot of about 5 ns from the rise of PH1E. Its RC, not the
* length of phi1, ends it, so a clock held low gives one transfer.
XMU1P  UTOP  PH1EB VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XRU    UD    UTOP  VSS   rppd w=0.5u l=53u b=0                  $ 27 kohm
XMU1N  UD    PH1EB VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
XCU    UD    VSS   cap_cmim w=13u l=13u                         $ 0.25 pF
XMU2N  UDB   UD    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMU2P  UDB   UD    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u

* EN latched while CLK is high and held through phi1. A search cycle tries
* its bit with the INN side one DAC code low, which moves the summing nodes'
* common mode by one unit, so the transfer after such a cycle is skipped.
* EN itself changes early in phi1, inside the pulse.
XML1P  LS1   EN    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XML2P  ENLB  CKB   LS1   VDD  sg13_lv_pmos w=1u   l=0.13u
XML2N  ENLB  CK    LS2   VSS  sg13_lv_nmos w=0.5u l=0.13u
XML1N  LS2   EN    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XML3N  ENL   ENLB  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XML3P  ENL   ENLB  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XML4P  LS3   ENL   VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u           $ keeper
XML5P  ENLB  CK    LS3   VDD  sg13_lv_pmos w=0.5u l=0.13u
XML5N  ENLB  CKB   LS4   VSS  sg13_lv_nmos w=0.5u l=0.13u
XML4N  LS4   ENL   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u

* PHUB = NAND(PH1E, UDB, ENLB)
XMU3N  UX    PH1E  VSS   VSS  sg13_lv_nmos w=1.5u l=0.13u
XMU6N  UY    ENLB  UX    VSS  sg13_lv_nmos w=1.5u l=0.13u
XMU4N  PHUB  UDB   UY    VSS  sg13_lv_nmos w=1.5u l=0.13u
XMU3P  PHUB  PH1E  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XMU4P  PHUB  UDB   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XMU6P  PHUB  ENLB  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XMU5N  PHU   PHUB  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMU5P  PHU   PHUB  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
Cwire_ck    CK    VSS  5f
Cwire_dly   DLY   VSS  3f
Cwire_ud    UD    VSS  3f
.ends clockgen

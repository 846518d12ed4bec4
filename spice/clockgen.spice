* ----------------------------------------------------------------------------
* clockgen.spice    non-overlapping phases and gated comparator strobe
* ----------------------------------------------------------------------------
* PH2 is gated by the PH1 output and the phi1 window by the PH2 output, so
* each phase starts only once the other has fallen at its driver. PH1E and
* PH1 fall straight from CK when the clock rises, and only their rising edges
* wait for the RC delay.
.subckt clockgen VDD VSS CLK EN PH1E PH1EB PH1 PH1B PH2 PH2B PHS PHSB PHH PHHB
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
* Correction window
* ----------------------------------------------------------------------------
* PHS is high from about 21 ns to about 32 ns after the clock rises, from two
* RC delays, and falls from CKB at the latest, three stages before the strobe
* rises, because the strobe's turn-on draws charge from the outputs. The
* second delay bounds the window when the amplification phase is stretched.
XMQ1P  QTOP  CKB   VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XRQ    DLQ   QTOP  VSS   rppd w=0.5u l=104u b=0                 $ 53 kohm
XMQ1N  DLQ   CKB   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
XCQ    DLQ   VSS   cap_cmim w=18.2u l=18.2u                     $ 0.5 pF
XMQ2N  DLQB  DLQ   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMQ2P  DLQB  DLQ   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u

XMU1P  UTOP  CKB   VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XRU    DLU   UTOP  VSS   rppd w=0.5u l=159u b=0                 $ 81 kohm
XMU1N  DLU   CKB   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
XCU    DLU   VSS   cap_cmim w=18.2u l=18.2u
XMU2N  DLUB  DLU   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMU2P  DLUB  DLU   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XMU3N  DLUD  DLUB  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMU3P  DLUD  DLUB  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u

* PHS = NOR(CKB, DLQB, DLUD)
XMQ3N  PHS   CKB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMQ4N  PHS   DLQB  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMQ6N  PHS   DLUD  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMQ6P  QS2   DLUD  VDD   VDD  sg13_lv_pmos w=3u   l=0.13u
XMQ3P  QS    DLQB  QS2   VDD  sg13_lv_pmos w=3u   l=0.13u
XMQ4P  PHS   CKB   QS    VDD  sg13_lv_pmos w=3u   l=0.13u
XMQ5N  PHSB  PHS   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMQ5P  PHSB  PHS   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u

* PHH holds the correction from the window to phi1, NAND(DLQB, HX) with
* HX = NAND(CKB, PH1EB). DLQ is reset about 3 ns after CKB rises, long after
* HX has fallen, so PHH has no gap at the clock's falling edge.
XMH4N  HXS   CKB   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
XMH5N  HX    PH1EB HXS   VSS  sg13_lv_nmos w=1u   l=0.13u
XMH4P  HX    CKB   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XMH5P  HX    PH1EB VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XMH6N  PHHS  DLQB  VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
XMH7N  PHH   HX    PHHS  VSS  sg13_lv_nmos w=1u   l=0.13u
XMH6P  PHH   DLQB  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XMH7P  PHH   HX    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XMH8N  PHHB  PHH   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMH8P  PHHB  PHH   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
Cwire_ck    CK    VSS  5f
Cwire_dly   DLY   VSS  3f
Cwire_dlq   DLQ   VSS  3f
Cwire_dlu   DLU   VSS  3f
.ends clockgen

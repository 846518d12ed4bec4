* ----------------------------------------------------------------------------
* board.inc    bench pin network and loads
* ----------------------------------------------------------------------------
* The deck drives vdd, clk, rst_n and range, and places the sensor states.

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------
Vexc_src vexc_src 0 0.6
Rexc     vexc_src vexc 1
Cexc     vexc     0    100n
Iref     0        iref 20u
Riref    iref     0    1Meg

* ----------------------------------------------------------------------------
* Pads and loads
* ----------------------------------------------------------------------------
Cpad_p   inp   0 0.5p
Cpad_n   inn   0 0.5p
Cpad_rot rot   0 1p
Cload_p  outp  0 0.5p
Cload_n  outn  0 0.5p
Cload_r  ready 0 0.2p
Cload_c  calsat 0 0.2p

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut vdd 0 clk rst_n range iref vexc rot inp inn outp outn ready calsat bobrec

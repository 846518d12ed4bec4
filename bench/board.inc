* ----------------------------------------------------------------------------
* board.inc    bench pin network, sensor and loads
* ----------------------------------------------------------------------------
* The deck drives vdd, clk, rst_n, range and the imbalance node dcs, which
* holds the sensor's imbalance in units of 0.5 pF.

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------
Vexc_src vexc_src 0 0.6
Rexc     vexc_src vexc 1
Cexc     vexc     0    100n
Iref     0        iref 20u
Riref    iref     0    1Meg

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------
* Cs(inp) = 1.5 pF + dC/2 and Cs(inn) = 1.5 pF - dC/2; the imbalance is a
* charge source so that dcs can move between cycles.
Csens_p rot inp 1.5p
Csens_n rot inn 1.5p
Bsens_p rot inp I = ddt( 0.25e-12*v(dcs)*(v(rot)-v(inp)))
Bsens_n rot inn I = ddt(-0.25e-12*v(dcs)*(v(rot)-v(inn)))

* ----------------------------------------------------------------------------
* Pads and loads
* ----------------------------------------------------------------------------
Cpad_p   inp   0 0.5p
Cpad_n   inn   0 0.5p
Cpad_rot rot   0 1p
Cload_p  outp  0 0.5p
Cload_n  outn  0 0.5p
Cload_r  ready 0 0.2p

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut vdd 0 clk rst_n range iref vexc rot inp inn outp outn ready bobrec

* ----------------------------------------------------------------------------
* board.inc    bench pin network, sensor and loads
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
* Sensor
* ----------------------------------------------------------------------------
* Each sensor state is a pair of bench capacitors from the rotor, joined to
* the stators while its control node is high. The deck instantiates one a
* state and moves between them in phi1 only, where the stators are held on
* VCMI and a disconnected plate has kept exactly that level. A time-varying
* capacitance written with ddt() in a B source was tried first and does not
* conserve charge in ngspice; it gave a gain 17 % high and sign-dependent.
.subckt sensor_state ROT INP INN CTL cp=1.5p cn=1.5p
Cp    ROT  XP   {cp}
Cn    ROT  XN   {cn}
Sp    INP  XP   CTL 0 sensor_switch
Sn    INN  XN   CTL 0 sensor_switch
.model sensor_switch sw (vt=0.5 vh=0.1 ron=1 roff=1e9)
.ends sensor_state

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

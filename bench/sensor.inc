* ----------------------------------------------------------------------------
* sensor.inc    sensor states of the benches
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

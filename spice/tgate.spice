* ----------------------------------------------------------------------------
* tgate.spice    transmission gate with sized devices
* ----------------------------------------------------------------------------
* The channel lengths are lnmos and lpmos, because ngspice reads a parameter
* named ln as its logarithm function.
.subckt tgate A B EN ENB VDD VSS wn=2u wp=2u lnmos=0.3u lpmos=0.3u ng=1
XMN  A EN  B VSS sg13_lv_nmos w={wn} l={lnmos} ng={ng}
XMP  A ENB B VDD sg13_lv_pmos w={wp} l={lpmos} ng={ng}
.ends tgate

Bobrec input correction range
* ----------------------------------------------------------------------------
* icmrange.spice    step range of the input correction's VIC driver
* ----------------------------------------------------------------------------
.include ../spice/bias.spice
.include ../spice/icmfb.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VDD    vdd   0     {vdd}
IREF   vdd   iref  20u
RIREF  vdd   iref  1meg
VEXCS  vexcs 0     0.6
REXC   vexcs vexc  1
CEXC   vexc  0     100n
Xbias  vdd 0 iref vexc vbp vbpc vbnc vbt vbcm vcmr vcmi vcmo vicr bias

* ----------------------------------------------------------------------------
* One copy in phi1, one in phi2
* ----------------------------------------------------------------------------
* VL is forced in the phi1 copy, whose switches pass it to VLH and VICR to
* VH. The phi2 copy takes those held levels, so its VIC minus the phi1
* copy's VIC is the step that the summing nodes receive. The summing nodes
* sit at VCMI.
* RST closes each integrator on itself, which gives its held nodes a DC path
* and leaves the forced VL alone.
Xa     vdd 0 vcmi vcmi vicr vbp vdd 0 0 vdd 0 vdd vdd vdd icmfb
Xb     vdd 0 vcmi vcmi vicr vbp 0 vdd vdd 0 0 vdd vdd vdd icmfb
VLF    xa.vl 0 0.3
EVLH   xb.vlh 0 xa.vlh 0 1
EVH    xb.vh  0 xa.vh  0 1
EVR    xb.vr  0 vcmi   0 1

.control
save v(vicr) v(xa.vl) v(xa.vlh) v(xa.vic) v(xb.vic)

* VL from VSS to 1 V; the step must follow VL - VICR within 5 %
dc VLF 0 1.0 0.005
let delta = v(xa.vl) - v(vicr)
let ratio = (v(xb.vic) - v(xa.vic))*delta/(delta*delta + 1e-12)
meas dc up_edge find delta when ratio=0.95 fall=last

* The lower edge lies below the sweep, down to VL = 0, when the step follows
* all the way, and the figure then gives the sweep's end and says so.
let down_edge = -v(vicr)[0]
let down_past_sweep = 1
if ratio[0] < 0.95
  meas dc low_edge find delta when ratio=0.95 rise=1
  let down_edge = low_edge
  let down_past_sweep = 0
end

if up_edge > 0
  let range_up_v = up_edge
  let range_down_v = -down_edge
  echo "range_up_v = $&range_up_v"
  echo "range_down_v = $&range_down_v"
  echo "range_down_past_sweep = $&down_past_sweep"
else
  echo "no upper edge of the range inside the sweep"
end
.endc
.end

Bobrec capacitor DAC, span and step from delivered charge
* ----------------------------------------------------------------------------
* capdac.spice    capacitor DAC span and step testbench
* ----------------------------------------------------------------------------
.include ../spice/tgate.spice
.include ../spice/capdac.spice

.param vcmi={vdd/4} vexc=0.6

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* EXC and EXCB step as in phi2, each through 50 ohm. The summing nodes are
* held at VCMI, so the source currents carry the delivered charge.
VDD    vdd   0  {vdd}
VEXC   excs  0  pulse(0 {vexc} 2n 0.5n 0.5n 30n 100n)
VEXCB  excbs 0  pulse({vexc} 0 2n 0.5n 0.5n 30n 100n)
REXC   excs  exc   50
REXCB  excbs excb  50
VINP   inp   0  {vcmi}
VINN   inn   0  {vcmi}

* bits and their complements
VD5  d5  0  0
VD4  d4  0  0
VD3  d3  0  0
VD2  d2  0  0
VD1  d1  0  0
VD0  d0  0  0
BD5  d5b 0  v = {vdd} - v(d5)
BD4  d4b 0  v = {vdd} - v(d4)
BD3  d3b 0  v = {vdd} - v(d3)
BD2  d2b 0  v = {vdd} - v(d2)
BD1  d1b 0  v = {vdd} - v(d1)
BD0  d0b 0  v = {vdd} - v(d0)

XDAC  vdd 0 inp inn exc excb d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b  capdac

* Split form at the reset code on both sides, and with the INN side one code
* below, as the search holds it while a bit is tried
VINPE  inpe  0  {vcmi}
VINNE  inne  0  {vcmi}
VINPH  inph  0  {vcmi}
VINNH  innh  0  {vcmi}
XEVEN  vdd 0 inpe inne exc excb vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd
+      vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd  capdac_split
XHALF  vdd 0 inph innh exc excb vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd
+      0 vdd vdd vdd vdd vdd vdd 0 0 0 0 0  capdac_split

.control
save i(vinp) i(vinn) i(vinpe) i(vinne) i(vinph) i(vinnh)
op
let vh = @vdd[dc]
set vhigh = $&vh

* code 000000
alter VD5 dc = 0
alter VD4 dc = 0
alter VD3 dc = 0
alter VD2 dc = 0
alter VD1 dc = 0
alter VD0 dc = 0
tran 0.02n 20n
meas tran qp integ i(vinp) from=0 to=20n
meas tran qn integ i(vinn) from=0 to=20n
let charge = (qp - qn)/0.6
set c_zeros = $&charge
meas tran qpe integ i(vinpe) from=0 to=20n
meas tran qne integ i(vinne) from=0 to=20n
meas tran qph integ i(vinph) from=0 to=20n
meas tran qnh integ i(vinnh) from=0 to=20n
let half = ((qph - qnh) - (qpe - qne))/0.6
set c_half = $&half

* code 111111
alter VD5 dc = $vhigh
alter VD4 dc = $vhigh
alter VD3 dc = $vhigh
alter VD2 dc = $vhigh
alter VD1 dc = $vhigh
alter VD0 dc = $vhigh
tran 0.02n 20n
meas tran qp integ i(vinp) from=0 to=20n
meas tran qn integ i(vinn) from=0 to=20n
let charge = (qp - qn)/0.6
set c_ones = $&charge

* code 000001
alter VD5 dc = 0
alter VD4 dc = 0
alter VD3 dc = 0
alter VD2 dc = 0
alter VD1 dc = 0
alter VD0 dc = $vhigh
tran 0.02n 20n
meas tran qp integ i(vinp) from=0 to=20n
meas tran qn integ i(vinn) from=0 to=20n
let charge = (qp - qn)/0.6
set c_one = $&charge

* code 011111
alter VD5 dc = 0
alter VD4 dc = $vhigh
alter VD3 dc = $vhigh
alter VD2 dc = $vhigh
alter VD1 dc = $vhigh
alter VD0 dc = $vhigh
tran 0.02n 20n
meas tran qp integ i(vinp) from=0 to=20n
meas tran qn integ i(vinn) from=0 to=20n
let charge = (qp - qn)/0.6
set c_below = $&charge

* code 100000
alter VD5 dc = $vhigh
alter VD4 dc = 0
alter VD3 dc = 0
alter VD2 dc = 0
alter VD1 dc = 0
alter VD0 dc = 0
tran 0.02n 20n
meas tran qp integ i(vinp) from=0 to=20n
meas tran qn integ i(vinn) from=0 to=20n
let charge = (qp - qn)/0.6
set c_reset = $&charge

let span_neg_pf = $c_ones*1e12
let span_pos_pf = $c_zeros*1e12
let step_ff = abs($c_one - $c_zeros)*1e15
let major_step_ff = abs($c_reset - $c_below)*1e15
let reset_code_ff = $c_reset*1e15
let half_step_ff = $c_half*1e15
if span_pos_pf < 0.5 | span_neg_pf > -0.5
  echo "capdac: span does not cover 0.5 pF either side"
end
echo "span_neg_pf = $&span_neg_pf"
echo "span_pos_pf = $&span_pos_pf"
echo "step_ff = $&step_ff"
echo "major_step_ff = $&major_step_ff"
echo "reset_code_ff = $&reset_code_ff"
echo "half_step_ff = $&half_step_ff"
.endc
.end

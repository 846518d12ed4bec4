Bobrec comparator, decision time and offset
* ----------------------------------------------------------------------------
* comparator.spice    comparator decision time and offset testbench
* ----------------------------------------------------------------------------
.include ../spice/comparator.spice

.param vcm={vdd/2} voff=0
.param tper=25n tfirst=20n
.param vspan=12m tramp0=10n tramp1=2410n

* ----------------------------------------------------------------------------
* Supply and strobe
* ----------------------------------------------------------------------------
VDD   vdd   0  {vdd}
VSTB  stbs  0  pulse(0 {vdd} {tfirst} 0.5n 0.5n {tper/2-0.5n} {tper})
RSTB  stbs  strb  200

* ----------------------------------------------------------------------------
* Differential input around VCMO
* ----------------------------------------------------------------------------
* The first run ramps the input slowly across the strobes, the second steps it
* by 1 mV either side of the offset that the first run found.
VRAMP  ramp  0  pwl(0 {-vspan} {tramp0} {-vspan} {tramp1} {vspan})
VSTEP  step  0  pulse({voff-1m} {voff+1m} 30n 1n 1n 24n 50n)
VSEL   sel   0  1
BDIFF  diff  0  v = v(sel) > 0.5 ? v(ramp) : v(step)
VCM    cm    0  {vcm}
EINP   inps  cm  diff  0  0.5
EINN   inns  cm  diff  0  -0.5

* OTA output: closed-loop source impedance and its load
VACP   inps  inpa  dc 0 ac 1
RINP   inpa  inp  300
RINN   inns  inn  300
CINP   inp   0    1p
CINN   inn   0    1p

XCMP   vdd  0  inp  inn  strb  q  qb  comparator
CQ     q    0  5f
CQB    qb   0  5f
.ic v(q)=0 v(qb)={vdd}

.control
let vhalf = 0.5*@vdd[dc]

* input capacitance in reset, the load on an OTA output during phi2
op
ac lin 1 1e6 1e6
let cin = mag(i(vacp))/(2*pi*frequency) - 1p
let cin_ff = cin*1e15
echo "cin_ff = $&cin_ff"

save v(q) v(qb) v(strb) v(diff)

* ramp for the offset
tran 0.05n 2450n uic
meas tran tflip when v(q)=vhalf rise=1
meas tran qend find v(q) at=2440n
if qend < vhalf
  echo "comparator: Q never set over the ramp"
  quit 1
end
let nstrobe = floor((tflip - 20n)/25n)
let tedge = 20n + nstrobe*25n + 0.25n
let vos = -12m + 24m*(tedge - 10n)/(2400n)
let offset_mv = vos*1000
echo "offset_mv = $&offset_mv"

* 1 mV either side of the offset
alterparam voff = $&vos
reset
alter VSEL dc = 0
tran 0.02n 100n uic
meas tran ts2 when v(strb)=vhalf rise=2
meas tran ts3 when v(strb)=vhalf rise=3
meas tran tq when v(q)=vhalf rise=1 from=40n
meas tran tqb when v(qb)=vhalf rise=1 from=65n
let dq = tq - ts2
let dqb = tqb - ts3
let decision = dq > dqb ? dq : dqb
if dq > 20n | dqb > 20n
  echo "comparator: no decision within the strobe"
  quit 1
end
let decision_ns = decision*1e9
echo "decision_ns = $&decision_ns"
.endc
.end

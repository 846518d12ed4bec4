Bobrec switches, on-resistance at each node voltage and drive timing
* ----------------------------------------------------------------------------
* switches.spice    switch on-resistance and excitation timing testbench
* ----------------------------------------------------------------------------
.include ../spice/tgate.spice
.include ../spice/feedback.spice
.include ../spice/excitation.spice
.include ../spice/capdac.spice

.param vcmi={vdd/4} vcmo={vdd/2} vexc=0.6 itest=10u

* ----------------------------------------------------------------------------
* Supplies and levels
* ----------------------------------------------------------------------------
VDD   vdd   0  {vdd}
VCMI  vcmi  0  {vcmi}
VCMO  vcmo  0  {vcmo}
VOHI  vohi  0  {vcmo+0.2}
VOLO  volo  0  {vcmo-0.2}
VEXC  vexc  0  {vexc}
VHI   hi    0  {vdd}
VLO   lo    0  0

* ----------------------------------------------------------------------------
* Feedback network
* ----------------------------------------------------------------------------
* Each switch is measured alone by a test current into the node it passes,
* with every other path from that node open at DC.
XFBA  vdd 0 vcmi vcmi vcmo vcmo vcmi vcmo lo hi lo hi hi lo  feedback
XFBB  vdd 0 vcmi vcmi vcmo vohi vcmi vcmo lo hi lo hi hi lo  feedback
XFBC  vdd 0 vcmi vcmi vcmo volo vcmi vcmo lo hi lo hi hi lo  feedback
XFBD  vdd 0 rsp  rsn  sho  vcmo vcmi vcmo hi lo hi lo lo hi  feedback
ISO   0  xfba.outerp1  {itest}
ISOH  0  xfbb.outerp1  {itest}
ISOL  0  xfbc.outerp1  {itest}
ISI   0  xfba.innerp1  {itest}
IKI   0  xfbd.innerp1  {itest}
IKO   0  xfbd.outerp1  {itest}
IRS   0  rsp           {itest}
IRSN  0  rsn           {itest}
ISH   0  sho           {itest}

* ----------------------------------------------------------------------------
* Excitation drivers, PH2 and PH1 states
* ----------------------------------------------------------------------------
XEXA  vdd 0 vexc rota exca excba vcmi vcmi lo hi hi lo  excitation
XEXB  vdd 0 vexc rotb excb excbb vcmi vcmi hi lo lo hi  excitation
IRA   0  rota   {itest}
IEA   0  exca   {itest}
IBA   0  excba  {itest}
IRB   0  rotb   {itest}
IEB   0  excb   {itest}
IBB   0  excbb  {itest}

* ----------------------------------------------------------------------------
* DAC plate switches at 0 V and VEXC
* ----------------------------------------------------------------------------
XDA  vdd 0 vcmi vcmi lo   lo   hi hi hi hi hi hi lo lo lo lo lo lo  capdac
XDB  vdd 0 vcmi vcmi vexc vexc hi hi hi hi hi hi lo lo lo lo lo lo  capdac
IDA5  0  xda.platep5  {itest}
IDA0  0  xda.platep0  {itest}
IDB5  0  xdb.platep5  {itest}
IDB0  0  xdb.platep0  {itest}

* ----------------------------------------------------------------------------
* Summing-node to output stray of the parked units
* ----------------------------------------------------------------------------
XFBS  vdd 0 sum  vcmi vcmo outs vcmi vcmo lo hi lo hi lo hi  feedback
VSUM  sum   vcmi  dc 0 ac 1
VOUTS outs  vcmo  dc 0
XCREF sumr  outr  cap_cmim w=22.31u l=22.31u
VSUMR sumr  0  dc 0 ac 1
VOUTR outr  0  dc 0

* ----------------------------------------------------------------------------
* Timing of the drivers and of the output short
* ----------------------------------------------------------------------------
* ROT carries the pad and both sensor halves, EXCB the references and the DAC
* at its reset code. The summing nodes are held at VCMI. The outputs start
* 0.4 V apart in the 2 pF range with their loads.
VPH2T  ph2t   0  pulse(0 {vdd} 2n 0.3n 0.3n 40n 100n)
VPH2BT ph2bt  0  pulse({vdd} 0 2n 0.3n 0.3n 40n 100n)
VPH1T  ph1t   0  pwl(0 {vdd} 1.5n {vdd} 1.8n 0)
VPH1BT ph1bt  0  pwl(0 0 1.5n 0 1.8n {vdd})
XEXT   vdd 0 vexc rott exct excbt vcmi vcmi ph1t ph1bt ph2t ph2bt excitation
XDAT   vdd 0 vcmi vcmi exct excbt hi lo lo lo lo lo lo hi hi hi hi hi  capdac
CPAD   rott  0     1p
XCSP   vcmi  rott  cap_cmim w=31.57u l=31.57u
XCSN   vcmi  rott  cap_cmim w=31.57u l=31.57u

XFBT   vdd 0 vcmi vcmi outpt outnt vcmi vcmo lo hi hi lo hi lo  feedback
COUTP  outpt  0  1.3p
COUTN  outnt  0  1.3p
.ic v(outpt)={vcmo+0.2} v(outnt)={vcmo-0.2}

.control
op
let i0 = 10u
let ron_short_ohm            = (v(sho) - v(vcmo))/i0
let ron_series_out_ohm       = (v(xfba.outerp1) - v(vcmo))/i0
let ron_series_out_hi_ohm    = (v(xfbb.outerp1) - v(vohi))/i0
let ron_series_out_lo_ohm    = (v(xfbc.outerp1) - v(volo))/i0
let ron_series_in_ohm        = (v(xfba.innerp1) - v(vcmi))/i0
let ron_park_in_ohm          = (v(xfbd.innerp1) - v(vcmi))/i0
let ron_park_out_ohm         = (v(xfbd.outerp1) - v(vcmo))/i0
let ron_reset_ohm            = (v(rsp) - v(vcmi))/i0
let ron_rot_up_ohm           = (v(rota) - v(vexc))/i0
let ron_exc_up_ohm           = (v(exca) - v(vexc))/i0
let ron_excb_down_ohm        = v(excba)/i0
let ron_rot_down_ohm         = v(rotb)/i0
let ron_exc_down_ohm         = v(excb)/i0
let ron_excb_up_ohm          = (v(excbb) - v(vexc))/i0
let ron_dac_msb_0v_ohm       = v(xda.platep5)/i0
let ron_dac_lsb_0v_ohm       = v(xda.platep0)/i0
let ron_dac_msb_0v6_ohm      = (v(xdb.platep5) - v(vexc))/i0
let ron_dac_lsb_0v6_ohm      = (v(xdb.platep0) - v(vexc))/i0
let reset_mismatch_ohm       = (v(rsp) - v(rsn))/i0
foreach name short series_out series_out_hi series_out_lo series_in park_in park_out reset rot_up rot_down exc_up exc_down excb_up excb_down dac_msb_0v dac_msb_0v6 dac_lsb_0v dac_lsb_0v6
  let value = ron_{$name}_ohm
  if value > 1e5 | value < 0
    echo "switches: $name is off"
  end
  echo "ron_{$name}_ohm = $&value"
end
echo "reset_mismatch_ohm = $&reset_mismatch_ohm"

* the reference unit's own current proves the measurement
ac dec 1 1e6 1e8
let cfix = mag(i(voutr))/(2*pi*frequency)*1e15
let cpark = (mag(i(vouts)) - mag(i(voutr)))/(2*pi*frequency)*1e15
let cfix_ff = cfix[0]
let stray_ff = cpark[0]
let stray_100mhz_ff = cpark[2]
if cfix_ff < 600 | cfix_ff > 900
  echo "switches: stray measurement has no reference current"
end
echo "cfix_ff = $&cfix_ff"
echo "stray_ff = $&stray_ff"
echo "stray_100mhz_ff = $&stray_100mhz_ff"

save v(rott) v(excbt) v(exct) v(outpt) v(outnt) v(ph2t)
tran 0.01n 40n
let vh = 0.5*@vdd[dc]
let vx = @vexc[dc]
meas tran tph2 when v(ph2t)=vh rise=1
meas tran trot when v(rott)='0.999*0.6' rise=1
meas tran texcb when v(excbt)='0.001*0.6' fall=1
meas tran texc when v(exct)='0.999*0.6' rise=1
meas tran rotend find v(rott) at=39n
meas tran excbend find v(excbt) at=39n
meas tran doutp find v(outpt) at=38n
meas tran doutn find v(outnt) at=38n
let rot_settle_ns = (trot - tph2)*1e9
let excb_settle_ns = (texcb - tph2)*1e9
let exc_settle_ns = (texc - tph2)*1e9
let short_residual_pct = abs(doutp - doutn)/0.4*100
echo "rot_settle_ns = $&rot_settle_ns"
echo "excb_settle_ns = $&excb_settle_ns"
echo "exc_settle_ns = $&exc_settle_ns"
echo "rot_final_v = $&rotend"
echo "excb_final_v = $&excbend"
echo "short_residual_pct = $&short_residual_pct"
.endc
.end

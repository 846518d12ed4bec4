Bobrec feedback capacitance of both ranges
* ----------------------------------------------------------------------------
* feedback.spice    feedback capacitance of each side and range
* ----------------------------------------------------------------------------
.include ../spice/tgate.spice
.include ../spice/feedback.spice

* ----------------------------------------------------------------------------
* Four copies in the amplification phase
* ----------------------------------------------------------------------------
* One copy for each range and driven side. The driven summing node carries
* 1 V of AC at VCMI and every output sits on a source at VCMO, so the current
* into the far output is the feedback capacitance times j omega, and that into
* the near output is the stray between them.
Vdd    vdd  0 {vdd}
Vcmi   vcmi 0 0.3
Vcmo   vcmo 0 0.6

Vip0p  inp0p  0 dc 0.3 ac 1
Vin0p  inn0p  0 dc 0.3
Vop0p  outp0p 0 dc 0.6
Von0p  outn0p 0 dc 0.6
X0p    vdd 0 inp0p inn0p outp0p outn0p vcmi vcmo 0 vdd 0 vdd 0 vdd feedback

Vip0n  inp0n  0 dc 0.3
Vin0n  inn0n  0 dc 0.3 ac 1
Vop0n  outp0n 0 dc 0.6
Von0n  outn0n 0 dc 0.6
X0n    vdd 0 inp0n inn0n outp0n outn0n vcmi vcmo 0 vdd 0 vdd 0 vdd feedback

Vip1p  inp1p  0 dc 0.3 ac 1
Vin1p  inn1p  0 dc 0.3
Vop1p  outp1p 0 dc 0.6
Von1p  outn1p 0 dc 0.6
X1p    vdd 0 inp1p inn1p outp1p outn1p vcmi vcmo 0 vdd 0 vdd vdd 0 feedback

Vip1n  inp1n  0 dc 0.3
Vin1n  inn1n  0 dc 0.3 ac 1
Vop1n  outp1n 0 dc 0.6
Von1n  outn1n 0 dc 0.6
X1n    vdd 0 inp1n inn1n outp1n outn1n vcmi vcmo 0 vdd 0 vdd vdd 0 feedback

.control
ac lin 1 1meg 1meg

* ----------------------------------------------------------------------------
* Capacitances in fF
* ----------------------------------------------------------------------------
let omega = 6.283185307e6
let range0_p_ff = 1e15*abs(imag(i(von0p)))/omega
let range0_n_ff = 1e15*abs(imag(i(vop0n)))/omega
let range1_p_ff = 1e15*abs(imag(i(von1p)))/omega
let range1_n_ff = 1e15*abs(imag(i(vop1n)))/omega
let stray0_p_ff = 1e15*abs(imag(i(vop0p)))/omega
let stray0_n_ff = 1e15*abs(imag(i(von0n)))/omega
echo "range0_p_ff = $&range0_p_ff"
echo "range0_n_ff = $&range0_n_ff"
echo "range1_p_ff = $&range1_p_ff"
echo "range1_n_ff = $&range1_n_ff"
echo "stray0_p_ff = $&stray0_p_ff"
echo "stray0_n_ff = $&stray0_n_ff"

* ----------------------------------------------------------------------------
* Balance of the sides and ratio of the ranges
* ----------------------------------------------------------------------------
let mismatch0 = 100*abs(range0_p_ff/range0_n_ff - 1)
let mismatch1 = 100*abs(range1_p_ff/range1_n_ff - 1)
let side_mismatch_pct = mismatch0
if mismatch1 > mismatch0
  let side_mismatch_pct = mismatch1
end
let ratio_error_pct = 100*abs((range1_p_ff + range1_n_ff)/(range0_p_ff + range0_n_ff)/4 - 1)
echo "side_mismatch_pct = $&side_mismatch_pct"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end

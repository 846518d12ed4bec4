Bobrec clock generator, phase timing under switch loads
* ----------------------------------------------------------------------------
* clockgen.spice    clock generator timing testbench
* ----------------------------------------------------------------------------
.include ../spice/clockgen.spice
.include ../spice/tgate.spice
.include ../spice/feedback.spice
.include ../spice/excitation.spice
.include ../spice/comparator.spice

* The operating point at the cold corner returns NaN on the default sparse
* solver without a shunt conductance on every node.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* CLK rises at 10, 110, 210 and 310 ns. EN falls during the second phi1, so
* the third strobe must stay low, and the transfer pulse comes only in the
* third phi1, after the first amplification phase with EN low.
VDD   vdd   0  {vdd}
VCLK  clks  0  pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
RCLK  clks  clk  50
VEN   ens   0  pwl(0 {vdd} 180n {vdd} 181n 0)
REN   ens   en   1k

XCG  vdd  0  clk  en  ph1e  ph1eb  ph1  ph1b  ph2  ph2b  phs  phsb  phu  phub  strb
+    clockgen

* ----------------------------------------------------------------------------
* Switch gate loads
* ----------------------------------------------------------------------------
* The feedback network, the excitation drivers and the comparator load their
* own phases, biased as in operation. The CMFB switches and the wiring are
* estimates.
VCMI   vcmi  0  {vdd/4}
VCMO   vcmo  0  {vdd/2}
VEXC   vexc  0  0.6
XFB    vdd 0 vcmi vcmi vcmo vcmo vcmi vcmo ph1e ph1eb ph1 ph1b vdd 0  feedback
XEX    vdd 0 vexc rot exc excb vcmi vcmi ph1 ph1b ph2 ph2b  excitation
CROT   rot   0  4p
CEXC   exc   0  0.3p
CEXCB  excb  0  0.3p
XCMP   vdd 0 vcmo vcmo strb q qb  comparator

CCMFB1   ph1   0  60f
CCMFB1B  ph1b  0  60f
CCMFB2   ph2   0  60f
CCMFB2B  ph2b  0  60f
CWPH1E   ph1e  0  20f
CWPH1EB  ph1eb 0  20f
CWPH1    ph1   0  50f
CWPH1B   ph1b  0  50f
CWPH2    ph2   0  50f
CWPH2B   ph2b  0  50f
CWSTRB   strb  0  20f
CWPHS    phs   0  15f
CWPHSB   phsb  0  10f
CWPHU    phu   0  15f
CWPHUB   phub  0  10f

.control
save v(clk) v(ph1e) v(ph1) v(ph1b) v(ph2) v(ph2b) v(strb) v(phs) v(phu)
tran 0.01n 320n
let vh = 0.5*@vdd[dc]
let vlo = 0.1*@vdd[dc]
let vhi = 0.9*@vdd[dc]

* second cycle, CLK rising
meas tran tcr   when v(clk)=vh  rise=2
meas tran tp1ef when v(ph1e)=vh fall=2
meas tran tp1f  when v(ph1)=vh  fall=2
meas tran tp2r  when v(ph2)=vh  rise=2
meas tran tp1lo when v(ph1)=vlo fall=2
meas tran tp1bh when v(ph1b)=vhi rise=2
meas tran tp2lo when v(ph2)=vlo rise=2
meas tran tp2bh when v(ph2b)=vhi fall=2
meas tran tsf   when v(strb)=vh fall=2

* second cycle, CLK falling
meas tran tcf   when v(clk)=vh  fall=2
meas tran tsr   when v(strb)=vh rise=2
meas tran tp2f  when v(ph2)=vh  fall=2
meas tran tp1er when v(ph1e)=vh rise=2
meas tran tp1r  when v(ph1)=vh  rise=2
meas tran tq2lo when v(ph2)=vlo fall=2
meas tran tq2bh when v(ph2b)=vhi rise=2
meas tran tq1lo when v(ph1e)=vlo rise=2
meas tran tq1bh when v(ph1b)=vhi fall=2

* edges
meas tran tr2a  when v(ph2)=vlo rise=2
meas tran tr2b  when v(ph2)=vhi rise=2
meas tran tr1a  when v(ph1)=vlo rise=2
meas tran tr1b  when v(ph1)=vhi rise=2
meas tran tf1a  when v(ph1)=vhi fall=2
meas tran tf1b  when v(ph1)=vlo fall=2

* correction sample and transfer, second cycle
meas tran tqr   when v(phs)=vh  rise=2
meas tran tqf   when v(phs)=vh  fall=2
meas tran tur   when v(phu)=vh  rise=1
meas tran tuf   when v(phu)=vh  fall=1
meas tran tp1er3 when v(ph1e)=vh rise=3
meas tran tsq   when v(phs)=vlo fall=2
meas tran tp1ea when v(ph1e)=vhi fall=4
meas tran tuhi  when v(phu)=vlo fall=1
meas tran tp2lo2 when v(ph2)=vlo rise=2
meas tran tqlo  when v(phs)=vlo rise=2

* third cycle, EN low
meas tran strbmax max v(strb) from=205n to=300n

* no transfer after the first two amplification phases, EN high
meas tran phumax max v(phu) from=0n to=205n

let ph1e_fall_ns   = (tp1ef - tcr)*1e9
let ph1_fall_ns    = (tp1f - tcr)*1e9
let ph2_rise_ns    = (tp2r - tcr)*1e9
let strb_fall_ns   = (tsf - tcr)*1e9
let gap_ph1e_ph1_ns = (tp1f - tp1ef)*1e9
let gap_ph1_ph2_ns = (tp2r - tp1f)*1e9
let strb_delay_ns  = (tsr - tcf)*1e9
let ph2_fall_ns    = (tp2f - tcf)*1e9
let gap_strb_ph2_ns = (tp2f - tsr)*1e9
let ph1e_delay_ns  = (tp1er - tcf)*1e9
let ph1_delay_ns   = (tp1r - tcf)*1e9
let gap_ph1e_rise_ph1_ns = (tp1r - tp1er)*1e9
let ovl_a = tp2lo - tp1lo
let ovl_b = tp2bh - tp1bh
let nonoverlap_rise_ns = 0.5*(ovl_a + ovl_b - abs(ovl_a - ovl_b))*1e9
let ovl_c = tq1lo - tq2lo
let ovl_d = tq1bh - tq2bh
let nonoverlap_fall_ns = 0.5*(ovl_c + ovl_d - abs(ovl_c - ovl_d))*1e9
let ph2_rise_edge_ns = (tr2b - tr2a)*1e9
let ph1_rise_edge_ns = (tr1b - tr1a)*1e9
let ph1_fall_edge_ns = (tf1b - tf1a)*1e9
let strb_gated_v = strbmax
let phu_gated_v = phumax
let phs_open_ns    = (tqr - tcr)*1e9
let phs_close_ns   = (tqf - tcr)*1e9
let phs_lead_ns    = (tsr - tqf)*1e9
let phs_after_ph2_ns = (tqlo - tp2lo2)*1e9
let phu_delay_ns   = (tur - tp1er3)*1e9
let phu_width_ns   = (tuf - tur)*1e9
let phu_lead_ph1e_ns = (tp1ea - tuhi)*1e9

echo "ph1_delay_ns = $&ph1_delay_ns"
echo "ph1e_delay_ns = $&ph1e_delay_ns"
echo "gap_ph1e_rise_ph1_ns = $&gap_ph1e_rise_ph1_ns"
echo "ph1e_fall_ns = $&ph1e_fall_ns"
echo "ph1_fall_ns = $&ph1_fall_ns"
echo "ph2_rise_ns = $&ph2_rise_ns"
echo "gap_ph1e_ph1_ns = $&gap_ph1e_ph1_ns"
echo "gap_ph1_ph2_ns = $&gap_ph1_ph2_ns"
echo "strb_delay_ns = $&strb_delay_ns"
echo "strb_fall_ns = $&strb_fall_ns"
echo "ph2_fall_ns = $&ph2_fall_ns"
echo "gap_strb_ph2_ns = $&gap_strb_ph2_ns"
echo "nonoverlap_rise_ns = $&nonoverlap_rise_ns"
echo "nonoverlap_fall_ns = $&nonoverlap_fall_ns"
echo "ph2_rise_edge_ns = $&ph2_rise_edge_ns"
echo "ph1_rise_edge_ns = $&ph1_rise_edge_ns"
echo "ph1_fall_edge_ns = $&ph1_fall_edge_ns"
echo "strb_gated_v = $&strb_gated_v"
echo "phu_gated_v = $&phu_gated_v"
echo "phs_open_ns = $&phs_open_ns"
echo "phs_close_ns = $&phs_close_ns"
echo "phs_lead_ns = $&phs_lead_ns"
echo "phs_after_ph2_ns = $&phs_after_ph2_ns"
echo "phu_delay_ns = $&phu_delay_ns"
echo "phu_width_ns = $&phu_width_ns"
echo "phu_lead_ph1e_ns = $&phu_lead_ph1e_ns"
.endc
.end

* ----------------------------------------------------------------------------
* comparator.spice    StrongARM comparator with set-reset latch
* ----------------------------------------------------------------------------
* The input pair is NMOS, because at VCMO on 1.14 V and -40 C a PMOS pair of
* W/L near 50 has almost no overdrive left. Its area sets the offset.
.subckt comparator VDD VSS INP INN CLK Q QB

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
XM0   TAIL  CLK  VSS   VSS  sg13_lv_nmos w=8u  l=0.13u ng=2   $ little drop under the pair
XM1   X1    INP  TAIL  VSS  sg13_lv_nmos w=35u l=0.7u  ng=7   $ 24.5 um2, W/L 50
XM2   X2    INN  TAIL  VSS  sg13_lv_nmos w=35u l=0.7u  ng=7

* ----------------------------------------------------------------------------
* Regenerative latch
* ----------------------------------------------------------------------------
XM3   O1    O2   X1    VSS  sg13_lv_nmos w=4u  l=0.5u   $ area for offset, speed to spare
XM4   O2    O1   X2    VSS  sg13_lv_nmos w=4u  l=0.5u
XM5   O1    O2   VDD   VDD  sg13_lv_pmos w=4u  l=0.5u
XM6   O2    O1   VDD   VDD  sg13_lv_pmos w=4u  l=0.5u

* reset to VDD while CLK is low
XMR1  O1    CLK  VDD   VDD  sg13_lv_pmos w=1u  l=0.13u
XMR2  O2    CLK  VDD   VDD  sg13_lv_pmos w=1u  l=0.13u
XMR3  X1    CLK  VDD   VDD  sg13_lv_pmos w=1u  l=0.13u
XMR4  X2    CLK  VDD   VDD  sg13_lv_pmos w=1u  l=0.13u

* ----------------------------------------------------------------------------
* Set-reset latch
* ----------------------------------------------------------------------------
* Equal inverters buffer O1 and O2, because a latch gate on an O node loads it
* by an amount that depends on the stored state and gave the comparator a few
* millivolts of hysteresis. SET rises when INP is above INN and sets Q. Both
* inverters sit low in reset, which holds the last decision.
XMI1N  SET    O1   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMI1P  SET    O1   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XMI2N  CLR    O2   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMI2P  CLR    O2   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u

XMQ1   Q      CLR  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMQ2   Q      QB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMQ3   QSTK   CLR  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XMQ4   Q      QB   QSTK  VDD  sg13_lv_pmos w=2u   l=0.13u
XMB1   QB     SET  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMB2   QB     Q    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMB3   QBSTK  SET  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XMB4   QB     Q    QBSTK VDD  sg13_lv_pmos w=2u   l=0.13u

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
Cwire_o1  O1  VSS  3f
Cwire_o2  O2  VSS  3f
Cwire_q   Q   VSS  3f
Cwire_qb  QB  VSS  3f
.ends comparator

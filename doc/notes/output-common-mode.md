# Output common mode between phases

## 1 Cause

In the first cut the output common mode at full scale differed between phi1 and phi2 by several millivolts, and the summing nodes followed it through Cf. The control node VCMFB floated in phi1 on the 0.2 pF of sense capacitance against about 2 pF of M9 and M10 gate. Charge conservation on that node then turns any change of control voltage that the swing needs into an output error (Cs + Cg) / Cs times larger.

The change of control voltage was measured in a DC deck of `rfc_ota` and `bias` alone, with a servo that holds the outputs at VCMO and a second one that holds OUTP - OUTN at 0 V or 0.4 V. The table gives VCMFB at 0.4 V minus VCMFB at 0 V.

| corner | first cut (mV) | as built (mV) |
|---|---|---|
| typical | -0.16 | -0.08 |
| slow | -0.43 | -0.29 |
| cold | +2.80 | +0.13 |
| fast | -0.04 | -0.05 |

The cold figure came from headroom. The folding nodes sat at 0.395 V at -40 C, so with OUTN at 0.37 V M5 was in triode and its booster output sat at the rail. At the slow corner the PMOS cascode M8 was near triode on the other side.

## 2 Fix

Four changes were made, each measured before the next.

| change | effect |
|---|---|
| two refresh banks, A charged in phi1 and sensing in phi2, B the other way round | the control node is driven through a freshly charged bank in both phases, so the multiplier falls from (Cs + Cg)/Cs to 1 + 2 Cg/(2 Cs + Cr) |
| M9 and M10 shortened from 108 um / 1 um to 40 um / 0.35 um at the same W/L | gate capacitance about a fifth, the common-mode crossover rises, DC gain falls about 2 dB |
| triode device XMPC9 in `bias` widened from 2 um to 4 um | the drain of M9 sits 0.1 V higher, M7 and M8 keep their saturation at full swing |
| booster input devices MB5 and MB6 from 16 um / 0.5 um to 48 um / 1 um | the folding nodes sit about 50 mV lower, M5 and M6 stay out of triode at 1.14 V |

The top switches of the refresh banks are now 4 um by 0.5 um. With the two banks the charge that a switch leaves when one bank leaves is taken back when the other joins, and the narrow 1 um switches had made a second, slower common-mode mode through their resistance.

A gain stage between the sense node and the gates was considered and dropped. The phase error of any first-order loop is the common-mode current change divided by the loop's transconductance at the sense node, so a flat gain only raises the crossover in proportion and leaves the error where it was. Low-frequency gain with a lag would have put a pole-zero doublet near 10 MHz, which is the creep that the budget forbids.

## 3 Results

See section 4 of the note on the input common-mode feedback for the figures of the `cmstep` testbench at every corner.

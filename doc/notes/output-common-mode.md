# Output common mode between phases

Sections 1 to 6 come from schematic runs on the circuits of commits 611236b to a0412c0, and section 7 from the core as drawn at commit a6410e3. The control has been referenced to VSS since (231f20a, note on supply steps), and the input correction and the core's layout have been redrawn (ddbb1dc, note on the core's layout); the present figures are in the budget table of the design review, section 5.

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

## 3 Swing part left at the strobe

With the two banks in place, `cmstep` still gave a phase difference that moved with swing by 1.39 mV in the 0.5 pF range and 1.45 mV in the 2 pF range at the typical corner, and by 2.66 mV and 2.32 mV at the cold corner. The budget of the architecture, section 5.3, is 1 mV and 0.4 mV.

Most of it, at least in the 0.5 pF range, comes from the comparator. The strobe rises 0.5 ns to 0.75 ns before PH2 falls (the design review, finding 18), and the turn-on of the input pair draws charge from both outputs while bank A is still joined to them. At full swing the high output is passed by the PMOS of its sense switch alone and the low output by the NMOS alone, so with equal widths the two sides of the bank take the kick through unequal switches, and the bank leaves with a charge that depends on the swing. The level-dependent channel charge of the switches is not the cause, because sense switches four times wider in bank A, with four times the channel charge, lowered the figure.

The sources were separated on copies of the `cmstep` deck, each change made in the copy only. The table gives the swing part at the typical corner, in millivolts, for the 0.5 pF range (r0) and the 2 pF range (r1). Rows with one figure were run to the end of the 0.5 pF range only.

| variant | r0 (mV) | r1 (mV) |
|---|---|---|
| before the change, sense switches 4 um / 4 um, l = 0.5 um | 1.39 | 1.45 |
| sense switches of both banks ideal (500 ohm, no charge) | -0.27 | 0.17 |
| sense switches of bank A ideal | -0.27 | |
| sense switches of bank B ideal | 1.38 | |
| comparator removed | 0.29 | |
| sense switches 16 um / 16 um in bank A | 1.16 | |
| sense switches 2 um / 2 um, l = 0.13 um | 0.73 | 0.85 |
| sense switches 1 um / 1 um, l = 0.15 um | 0.70 | 0.82 |
| bank A sense switches on a local two-inverter delay of PH2B, so that they open after the top switches (0.5 um / 1 um and 2 um / 4 um inverters) | 1.16, 1.13 | 1.17, 1.14 |
| bank A released 5 ns after PH2 falls (ideal delay, real switches) | -0.20 | 0.54 |
| NMOS / PMOS 4 um / 12 um in bank A | 0.40 | |
| NMOS / PMOS 2 um / 8 um | -0.06 | 0.53 |
| NMOS / PMOS 4 um / 16 um | 0.00 | 0.53 |
| NMOS / PMOS 2 um / 10 um (adopted) | -0.34 | 0.35 |
| NMOS / PMOS 2 um / 12 um | -0.62 | 0.14 |
| 2 um / 8 um with the sense capacitors doubled | -0.19 | 0.47 |
| 2 um / 8 um with sense and bank capacitors doubled | -0.04 | 0.85 |
| 2 um / 8 um, comparator removed | 0.00 | 0.74 |

The sense switches of both banks are now 2 um of NMOS and 10 um of PMOS at l = 0.5 um, which puts both ranges within the budget at the typical, fast and slow corners. The 12 um PMOS centred the 2 pF range better at the typical corner (0.14 mV) but left it at -0.47 mV at the fast corner and 0.84 mV at the cold corner. Bank B senses in phi1, when the outputs are shorted, and keeps the same switches so that the loop is the same in both phases.

## 4 Open items

The PMOS-to-NMOS ratio that balances the kick follows the corner, so no size tried holds the 2 pF range at the cold corner (section 6). Releasing bank A a few nanoseconds after PH2 falls, once the kick has settled, removed the kick part without any balance, but it needs a delayed copy of PH2 inside `sc_cmfb` (new devices, and a layout change), and it was only tried with an ideal delay.

With 2 um / 8 um switches the 2 pF range also keeps about 0.5 mV at the typical corner that does not come from the comparator (0.74 mV with it removed) and does not fall with larger sense capacitors. Its cause was not found. Note also that the rest reference of `cmstep` is read in the phi1 in which READY rises, 19 ns before the sample, and that the output common mode in that phi1 still moved by 0.7 mV to 0.8 mV over its last 10 ns in one variant. Read from the rest cycles after the full-scale cycles instead, the swing part of the 0.5 pF range changed by up to 0.75 mV in the variants above, so the figure carries an uncertainty of that order.

## 5 Failures

Each failure met on the output common mode is listed below with its cause and fix.

| failure | cause | fix |
|---|---|---|
| phase difference several times the control change that swing needs (first cut) | control node floating on 0.2 pF of sense capacitance against M9 and M10 gate in phi1 | two refresh banks taking turns (section 2) |
| slow common-mode creep | 1 um top switches of the banks | top switches 4 um / 0.5 um |
| swing part 1.39 mV and 1.45 mV at typical, 2.66 mV and 2.32 mV at cold | comparator kick just before PH2 falls, taken through unequal sense switches at full swing | sense switches 2 um NMOS, 10 um PMOS (section 3) |
| operating point not found in `cmstep` (timestep too small) with 1 um / 0.13 um sense switches, and with a local inverter delay of 1 um / 2 um | not found | variants dropped |
| a 0.5 ns clock pulse at 3400 ns in the stretched phi2 of the 2 pF range in `cmstep` | stray, non-increasing points in the clock's PWL list, which ngspice reads as a dip to 0 V | points removed; the final values of that range changed by under 0.001 % at typical |
| 2 pF range over budget at the cold corner | ratio that balances the kick moves with the corner, plus an unexplained part of about 0.5 mV | open (section 4) |

## 6 Results

The table gives the figures of `cmstep` on the schematic, nominal devices, with the sizes of section 3. Swing parts and the full-scale common mode 40 ns into phi2 against its end (40 ns) are in millivolts, the differential error 40 ns after the step in percent of the step. Before the change the swing parts were 1.39 mV and 1.45 mV at the typical corner and 2.66 mV and 2.32 mV at the cold corner.

| corner | swing r0 | swing r1 | 40 ns r0 | 40 ns r1 | error r0 (%) | error r1 (%) |
|---|---|---|---|---|---|---|
| typical | -0.34 | 0.35 | 0.03 | 0.10 | -0.011 | -0.013 |
| fast | 0.01 | -0.13 | -0.08 | -0.08 | 0.001 | 0.010 |
| slow | -0.64 | -0.23 | 0.28 | 0.22 | -0.024 | -0.023 |
| cold | 0.56 | 1.01 | 0.25 | 0.30 | -0.016 | -0.047 |

The 2 pF range is over its 0.4 mV at the cold corner. Its error at the cold corner rose from -0.040 % to -0.047 %, inside the 0.05 % budget. The common-mode phase margin is 70.5 degrees at typical and 72.1 degrees at fast (71.2 and 72.6 before), and the differential phase margins are 85.5 and 82.4 degrees at typical and 85.1 and 82.4 degrees at fast. In `convert` at typical the supply power is 1.134 mW, 0.6 uW more than before. The gain ratio error there rose from 0.015 % to 0.133 % and the full-scale error from 0.95 % to 1.10 %, both within their limits. This fits the two ranges no longer carrying nearly equal swing parts, which was not checked further.

## 7 On the extracted core

The drawn core changed the figures of section 6. The table gives `cmstep` on the extracted core with nominal devices and the final layout: the typical corner from the run in the note on the core's layout, the slow and fast corners from `signoff sim signoff/bobrec.toml cmstep --corner slow,fast --samples 0`, and the cold corner from the crossing run. The `sc_cmfb` sizes are those of section 3, and `icmfb` that of the same commit.

| corner | swing r0 | swing r1 | 40 ns r0 | 40 ns r1 | error r0 (%) | error r1 (%) |
|---|---|---|---|---|---|---|
| typical | 0.29 | 0.96 | -0.02 | -0.05 | | |
| slow | -0.09 | 0.51 | -0.19 | -0.06 | 0.000 | -0.011 |
| cold | 0.76 | 1.19 | -0.13 | -0.06 | -0.008 | -0.020 |
| fast | 1.17 | 1.24 | 0.01 | -0.02 | 0.009 | 0.009 |

The 2 pF range misses its 0.4 mV at every corner, and the 0.5 pF range its 1 mV at the fast corner. The sense switches were balanced against the strobe's kick on the schematic, and the extracted wiring of the outputs and the bank plates is the likely reason that the balance moved, which was not checked further. Three recorded attempts at this figure are the equal, scaled and ratioed sense switches of section 3 (1.39 mV and 1.45 mV at the typical corner with 4 um / 4 um, 0.73 mV and 0.85 mV with 2 um / 2 um, and -0.34 mV and 0.35 mV with 2 um / 10 um on the schematic), and the delayed release of bank A, which was tried with an ideal delay only. The release of bank A after the kick, with a delayed copy of PH2 inside `sc_cmfb`, is the fix that does not depend on a balance, and it is not built. The figure stands in the pending list, and its effect on the gain is what the gain ratio rows measure, which are met at the four corners.


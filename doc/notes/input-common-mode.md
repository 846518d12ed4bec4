# Input common-mode feedback

## 1 Design

`icmfb` cancels the static common-mode charge that reaches the summing nodes in phi2, mostly the MIM references against the bench sensor at the MIM corners. Two 0.5 pF capacitors Cic run from one node VIC to INP and INN. VIC sits at VICR plus a gate-source voltage in phi1 and at VL plus the same voltage from the end of phi1, so each summing node receives Cic x (VL - VICR). An integrator moves VL from the summing nodes' common mode against VCMI, sampled in a window PHS late in phi2 that closes before the comparator's strobe rises.

The parts are listed in the table below.

| part | devices | purpose |
|---|---|---|
| driver | MFI (40 uA from VBP), followers MFR (gate VICR) and MFL (gate VL), 24 um / 0.5 um, drain switches on PH1 and PH1B | steps VIC by VL - VICR whatever the follower's gate-source voltage |
| hold | PMOS switch MFH from the followers to VIC, opened by PHH from `clockgen`, with a half-size dummy | VIC keeps its value from the window to phi1 |
| preamplifier | PMOS pair of 8 um / 1 um devices on 5 uA, gates INP and INN against VCMI, 150 kohm rppd loads | a gain of about seven, always on, so no channel on the summing nodes is ever switched |
| sample and hold | NMOS switches on PHS with half-size dummies on PHSB, 25 fF MIMs | the integrator sees the window's value for the whole cycle |
| integrator | PMOS pair of 1 um / 1 um devices, NMOS mirror of 0.5 um / 8 um into VL, tail 0.1 uA plus 0.1 uA while READY is low | learns twice as fast while READY is low, and no node of it switches |
| hold capacitor | 0.2 pF MIM on VL, with the gate of MFL | the learned voltage |

The integrator's offset follows VL through its low output resistance, and the preamplifier divides it by seven. In a DC deck of the two alone (scratch, nominal devices, 0.1 uA) the offset referred to the summing nodes moved by 2 mV to 5 mV per volt of VL. The mirror is long and narrow, so that its diode, where that offset crosses zero, sits near the middle of the range of VL. A learned value that leakage moves is corrected again in the next cycle, and a range change keeps VL.

The ports of `ota_core` follow.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | analog | summing nodes |
| OUTP, OUTN | output | amplifier outputs |
| VBP, VBPC, VBNC | input | tail and cascode biases from `bias` |
| VBCM | input | CMFB reference and reset level from the replica in `bias` |
| VCMO | input | output common-mode reference |
| VCMI | input | input common-mode reference, the level the summing nodes reset to |
| VICR | input | phi1 gate level of the correction follower, its own divider in `bias` |
| PH1, PH1B, PH2, PH2B | input | phases from `clockgen` |
| PHS, PHSB | input | sampling window from `clockgen` |
| PHH, PHHB | input | hold of VIC from the window to phi1, from `clockgen` |
| RST, RSTB | input | reset hold of the CMFB control node |
| LREADY | input | READY from the logic; low selects the fast update |

## 2 Range

VIC must step by about +0.15 V at the slow and cold corners, where the references are 10 % large, and by about -0.2 V at the fast corner, where they are 10 % small with Cic. A PMOS follower reaches from about its gate-source voltage up to 0.15 V below VDD, and the integrator's output device needs about 0.1 V, so VL spans about 0.1 V to 0.5 V with VICR at a quarter of VDD. On the schematic at the four corners VL settles at 0.11 V (fast) to 0.44 V (slow), which is why Cic is 0.5 pF and not 0.33 pF.

## 3 Failures on the way

Each of these was seen in a whole-circuit transient (the `cmstep` and `settle` testbenches and scratch decks like them, schematic, nominal devices), and was fixed as the table says. The figures of each attempt at the offset are in section 5.

| failure | cause | fix |
|---|---|---|
| summing nodes settled to VCMI plus 10 mV at the typical corner, VL needed 0.3 V of range at the slow corner | the follower MFR had its gate on VCMI, and each step of VIC kicked VCMI through its gate capacitance | VICR from a divider of its own in `bias`, with 2 pF of decoupling |
| a 12 ns tail in the summing nodes' common mode, 0.18 % differential error 40 ns into phi2 at the slow corner | VIC rose at 20 uA and the current source was cut before MFL stopped, so MFL pulled VIC down at the start of the hold | 40 uA, and VIC is cut from the followers by a series switch |
| VIC fell 10 mV at the start of the hold | MFL's drain node, held at VSS, was charged from VIC through MFL once its switch opened | the hold switch is in series with VIC and the followers keep running |
| a 1 mV common-mode kick when the window opened, and a tail after it | the first integrator had its pair on the summing nodes and switched its tail into them | the summing nodes see only the always-on preamplifier |
| summing nodes 6 mV below VCMI at the typical corner and 3.6 mV above at the fast corner | the first integrator had a DC gain of about 15, and VL sits 0.1 V to 0.3 V away from its mirror diode | preamplifier ahead of the integrator |
| VL fell by about 25 mV after every window | a steered integrator's mirror diode (8 um / 4 um) kept sinking current from VL long after its tail had been steered away | the integrator is always biased and takes a sampled and held input |
| summing nodes 29 mV off at the slow corner | NMOS triode loads of the preamplifier ran out of current at 105 C | rppd loads |
| the whole circuit's operating point failed at the fast corner | depended on which plate of the correction and hold capacitors sat on the floating node | VIC on the top plates, the held nodes on the bottom plates |
| learning rang for five cycles while READY was low | the fast update's gain per cycle was above one at 0.3 uA | 0.2 uA while READY is low |
| the learning took 18 cycles at the slow corner with a two-stage preamplifier (gain about 50) | the integrator's current had to fall to 15 nA for the loop gain, and it then slewed at 22 mV of VL a cycle | one stage |

## 4 Results

The figures below come from `signoff sim signoff/bobrec.toml cmstep convert startup --schematic --samples 0` on the schematic with nominal devices, at the sizes of section 1 and before the output short and the sense switches of `sc_cmfb` took their final sizes. They give the summing nodes' common mode against VCMI at the end of phi2 in millivolts. The `cmstep` rest figure is taken in the first cycle after READY rises, the full-scale figure in the fifth full-scale cycle, and `convert` takes its figures with the sensor at rest late in the run (shift), when READY rises (ready) and after the full-scale points (end).

| corner | cmstep rest, 0.5 pF | cmstep full scale, 0.5 pF | cmstep rest, 2 pF | cmstep full scale, 2 pF | convert shift, 0.5 / 2 pF | convert ready, 0.5 / 2 pF | convert end | startup ready | VL (V) |
|---|---|---|---|---|---|---|---|---|---|
| typical | -1.22 | 0.06 | -0.53 | -0.76 | -0.11 / 0.01 | -0.99 / -0.47 | -0.60 | -1.00 | 0.29 |
| slow | 0.29 | -0.60 | -0.91 | -1.07 | -0.56 / -0.49 | -0.96 / -0.90 | -0.69 | -0.97 | 0.44 |
| cold | -1.38 | -0.13 | -0.43 | -0.45 | -0.08 / -0.03 | -0.70 / -0.37 | -0.53 | -0.67 | 0.44 |
| fast | -0.73 | -0.22 | -0.43 | -1.09 | -0.29 / 0.36 | -0.84 / -0.28 | -0.66 | -0.85 | 0.11 |

Six of the 36 figures lie between 1.0 mV and 1.4 mV. The two largest are `cmstep` rest figures in the 0.5 pF range, read in the first cycle after READY rises, while the update is still settling from the fast to the slow rate. The extracted core is covered in section 6.

## 5 Attempts at the 1 mV budget

Each attempt below was run with `cmstep` on the schematic with nominal devices. The figures are the summing nodes' common mode against VCMI at the end of phi2 in millivolts, at rest and at full scale in the 0.5 pF range, then in the 2 pF range.

| attempt | typical | slow | cold | fast |
|---|---|---|---|---|
| 1. integrator on the summing nodes, tail steered into a dummy set in the window | -6.09, -6.54, -5.57, -5.78 | | | |
| 2. preamplifier with NMOS triode loads ahead of the steered integrator | -1.82, -1.81, -2.53, -1.86 | | | |
| 3. preamplifier, sample and hold, always-biased integrator (0.1 uA, 0.2 uA while READY is low), mirror 2 um / 4 um, Cic 0.4 pF | -1.34, -0.41, -0.96, -1.12 | -1.50, -1.86, -2.03, -2.14 | -0.76, -0.45, -0.88, -0.72 | -0.70, -0.03, -0.21, -0.95 |
| 4. two-stage preamplifier (gain about 50), integrator 15 nA and 45 nA | -1.73, -1.87, -2.45, -0.61 | -17.0, -15.0, -1.71, -1.33 | | -3.55, -2.95 in the 0.5 pF range, with VL at 0.01 V |
| 5. two stages, with the first stage alone while READY is low, Cic 0.5 pF | -1.51, -1.71, -2.40, -0.37 | -3.51, -2.05, -1.98, -1.38 | -1.06, -0.67, -1.41, -0.05 | -3.23, -3.37, -2.66, 1.09 |
| 6. attempt 3 with Cic 0.5 pF | -0.75, -0.44, -1.07, -1.13 | -2.42, -1.66, -2.01, -2.01 | -0.43, -0.40, -0.99, -0.72 | -0.86, -0.18, -0.44, -1.11 |
| 7. attempt 6 with a 0.5 um / 8 um mirror, half-size dummies on the hold switches, 0.2 uA while READY is low (as built) | -1.22, 0.06, -0.53, -0.76 | 0.29, -0.60, -0.91, -1.07 | -1.38, -0.13, -0.43, -0.45 | -0.73, -0.22, -0.43, -1.09 |

A DC deck of the preamplifier and integrator alone puts the static offset of attempt 7 under 0.5 mV over the range of VL at the four corners, and that of two stages under 0.25 mV. What is left in the whole circuit is dynamic: the summing nodes and VCMI still move by a few tenths of a millivolt late in phi2, after the window; the update is disturbed when READY switches its rate; and the signal-dependent part of the common mode (output common mode through Cf, section 6 of the note on the output common mode) is followed by the update over a few cycles. Two stages did not help, because the loop gain a cycle then forced a current of 15 nA to 45 nA, which slewed too slowly to learn within the wait after reset.

## 6 On the extracted core

The first extraction of the drawn core moved the summing nodes' common mode by 2 mV to 6 mV at the typical corner, through unequal coupling of the sense pairs PAS/PAR and HS/HR to moving nets (VL, VF, DIO). The layout note gives the couplings and the rework that balanced them. On the final layout `cmstep` gives the figures below in millivolts (typical from the run in the layout note, slow and fast from `signoff sim signoff/bobrec.toml cmstep --corner slow,fast --samples 0`, cold from the crossing run), and `convert` in the CI run of commit cd0b353 keeps every figure of the summing nodes within 1.0 mV except the READY figure of the 2 pF range at the fast corner (-1.11 mV).

| corner | rest, 0.5 pF | full scale, 0.5 pF | rest, 2 pF | full scale, 2 pF | VL (V) |
|---|---|---|---|---|---|
| typical | 1.44 | 0.09 | -0.79 | -0.74 | |
| slow | 1.80 | -0.32 | -0.79 | -1.37 | 0.44 |
| cold | -0.80 | 0.64 | -0.43 | -0.55 | 0.45 |
| fast | -1.39 | -0.27 | -0.79 | -0.38 | 0.11 |

The rest figures of the 0.5 pF range are read in the first cycle after READY. The budget is missed there and at full scale in the 2 pF range at the slow corner, and the case stands in the pending list with the output common mode.


# Input common-mode feedback

Sections 1 to 6 describe the first correction, a continuous integrator driven from a window late in phi2 (commits 611236b to a6410e3). Section 7 describes the discrete update that replaced it (from ddbb1dc), which is the design as it now stands.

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


## 7 Discrete update

The design of sections 1 to 6 integrated a held sample continuously, so a clock held in phi2 ran VL down, its preamplifier compared the summing nodes with VCMI while VCMI recovered from its phi1 kick, and its sample and hold switches moved about 21 ns into phi2 (design review, findings 21, 22 and 31). The correction now changes once a cycle by a charge transfer, senses the change of the summing nodes' common mode since their own reset level, and has no switch on its path between the start of phi2 and the strobe.

### 7.1 Operation

VR joins both summing nodes through two switches in phi1, where VCMI holds them together, and keeps their common mode from the end of phi1. The preamplifier compares the summing nodes with VR, so its output PA moves with the change of the summing nodes since their release and not with VCMI. Q, the far plate of CC, is held at VICR in phi1 and released with the summing nodes, so from then on Q carries the change of PA, which removes the preamplifier's offset. CS follows Q through phi2 and is cut by PHS as the clock falls, three gate delays before the strobe rises. Early in phi1 the one-shot PHU joins CS to X, the virtual ground of an integrator built on a 4 uA amplifier, which moves VL by the charge that CS holds. The amplifier stays biased and no charge reaches X between pulses, so a stopped clock leaves VL alone.

The two followers of the VIC driver have their gates on held copies, VH of VICR and VLH of VL. Each is joined to its source in phi1 after PHU, once MFR is on and MFL is off, and floats from the end of phi1. The gate charge that a follower gains or loses at a phase edge, about 15 fC, then stays on its own capacitor. On VICR that charge recovered through the divider and made the phi1 level depend on how long phi1 lasted, and on VL the integrator restored it well into phi2.

The parts are listed in the table below.

| part | devices | purpose |
|---|---|---|
| VIC driver | MFI 40 uA, MFR and MFL 24 um / 0.5 um, drain switches on PH1 and PH1B | steps VIC by VLH - VH |
| gate holds | VH and VLH, 1 pF each, each joined to its source by two series switches on PH1 and PHUB | VIC does not depend on phase length and is still through phi2 |
| reset level | XMRP and XMRN on PH1 from INP and INN to VR, 0.5 pF | the summing nodes' own level at their release |
| preamplifier | 15 uA, PMOS pairs of 16 um / 1 um, summing-node side drained to VSS, 75 kohm rppd load on PA | gain about 4, PA settles in about 5 ns |
| double sampling | CC 0.1 pF from PA to Q, XMSQ on PH1 to VICR, XMST on PHS to CS 0.1 pF, half-size dummy | sample of the change since the reset level |
| integrator | XMSU on PHU with half-size dummy, 4 uA amplifier with VICR as its reference, CHA 50 fF, CHB 0.3 pF | VL moves once a cycle by the sampled charge |
| rate | CHB joins CHA while READY is high and waits on VICR while it is low | the update is about six times faster while READY is low, and the learned level is the same at both rates |
| reset | XMSZ across CHA on RST | VL = VICR, the level of zero correction |

The phases come from `clockgen` as in the table below, taken from the `clockgen` testbench on the schematic.

| phase | typical | slow | cold | fast |
|---|---|---|---|---|
| PHS rises after PH2 rises (ns) | 0.27 | 0.39 | 0.37 | 0.20 |
| PHS falls ahead of the strobe (ns) | 0.09 | 0.12 | 0.12 | 0.06 |
| PHU rises after PH1E rises (ns) | 0.19 | 0.27 | 0.26 | 0.14 |
| PHU width (ns) | 6.2 | 7.7 | 7.9 | 4.9 |
| phi1 delay after CLK falls (ns) | 12.6 | 16.0 | 15.6 | 10.0 |

The ports of `icmfb` follow. `ota_core` keeps its port list, with PHU and PHUB in the places of PHH and PHHB, and its VCMI port now reaches no device inside the core.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | analog | summing nodes |
| VICR | input | level of zero correction and the integrator's reference |
| VBP | input | tail bias |
| PH1, PH1B | input | phi1 and its complement |
| PHS, PHSB | input | sample window, PH2 and CLK both high |
| PHU, PHUB | input | transfer pulse early in phi1 |
| RST | input | high returns VL to VICR |
| LREADY | input | READY from the logic, low selects the fast update |

### 7.2 Failures on the way

Each of these was seen in the `clockstop` testbench at the typical corner on the schematic, with the correction's nodes saved, and was fixed as the table says.

| failure | cause | fix |
|---|---|---|
| the loop ran away from zero error | PA was taken on the summing-node side, which falls as the summing nodes rise | PA on the reference side |
| a phase-dependent error at the reset level | PA lagged VCMI's recovery in phi1 by its own time constant, about 0.13 mV/ns times 5 ns | the reference side samples the summing nodes themselves (VR), so PA is still in phi1 |
| the first sample after a phi1 stop 0.12 % of full scale off | MFR's gate charge kicked VICR by about 2.4 mV at every phase edge, and VICR recovered during the stop | MFR's gate on the held node VH |
| VIC still moving 30 ns into phi2, VL kicked by 117 mV at each phase edge | MFL's gate charge on VL, which the integrator then restored | MFL's gate on the held node VLH |
| the first full-scale sample after READY 0.32 % off the one 32 cycles later | the fast and slow rates came from two sample capacitors, whose switch charges set two different learned levels | one sample capacitor, the rate set by the integrating capacitor |
| the learned level about 0.9 mV off the reset level | charge of the two VR switches as they open | a dummy on PH1B |

### 7.3 Results

The figures below come from `signoff sim` on a schematic configuration (the core not extracted) at the first cut of the discrete update, before the search cycles were skipped (section 7.5) and before the integrator went to 4 um channels (section 7.7). The record of the benches outside CI and the CI run hold the present design on the extracted core. The `settle` figures were taken before the VR dummy was added, the others after it.

| figure | typical | slow | cold | fast | budget |
|---|---|---|---|---|---|
| settle.range0_ns | 21.7 | 27.8 | 21.5 | 17.5 | 40 |
| settle.range1_ns | 25.6 | 27.9 | 28.3 | 22.9 | 40 |
| settle.range0_kink_pct | 0 | 0 | 0 | 0 | 0.01 |
| settle.range1_kink_pct | 0 | 0 | 0 | 0 | 0.01 |
| settle.range0_error_40ns_pct | 0.012 | 0.002 | 0.010 | 0.014 | 0.05 |
| settle.range1_error_40ns_pct | 0.004 | -0.010 | 0.003 | 0.010 | 0.05 |
| settle.range0_icm_40ns_mv | -3.84 | -9.28 | -2.78 | 2.84 | |
| settle.range0_icm_strobe_mv | -3.72 | -9.17 | -2.66 | 2.97 | |
| settle.range1_icm_40ns_mv | -2.58 | -9.23 | -6.45 | 2.70 | |
| settle.range1_icm_strobe_mv | -2.50 | -9.20 | -6.35 | 2.81 | |
| clockstop.phi2_error_pct | 0.014 | | | | 0.05 |
| clockstop.phi1_error_pct | 0.084 | | | | 0.05 |
| clockstop.after_ready_error_pct | -0.078 | | | | 0.05 |
| convert.power_mw | 1.152 | | | | 1.3 |
| convert.ratio_error_pct | 0.24 | | | | 1 |
| convert.offset_after_mv | 6.2 | | | | 30 |
| noise.out_uv | 506 | | | | 540 |

The `settle` step falls six cycles after the reset, before the correction has learned, so its common-mode figures show the static charge that is still left at that point and not the learned error. Between 40 ns and the strobe the summing nodes move by at most 0.13 mV, which is what finding 22 asks for.

### 7.4 Open

The first sample after a 2 us stop in phi1 reads 0.084 % of full scale high at the typical corner, against 0.05 %. The correction itself does not move through the stop: VIC's step differs by 0.16 mV from the cycles before it, which is 0.02 mV at the summing nodes, while their common-mode change from the end of phi1 differs by 0.46 mV. VCMI and the reset level are 1.1 mV higher after the stop, the excitation nodes are settled in both cases, and the output common mode was not saved, so the cause lies outside `icmfb` but is not yet found. The output common-mode loop's walk in a long phi1 (design review, finding 32) is the first candidate.

The learned level in conversion still moves by about 0.5 mV at the summing nodes over the first 30 cycles after READY, since the slow rate is about 0.07 a cycle and the level at READY is left from the fast rate. That leaves `after_ready_error_pct` at -0.078 % against 0.05 %.

The clock-stop figures at the slow, cold and fast corners and the longest stop that keeps the first sample within 0.05 % at the slow corner were not run. The range of VIC was not checked by a forced run at 1.14 V and -40 C. A DC check of the follower alone at that corner gave its gate-source voltage as 0.55 V, with its current falling 15 % at VL = 0.45 V, which is VICR plus 0.16 V, so the upward half of the range is likely short of 0.2 V.

### 7.5 Search cycles and READY

The `memory` testbench at the typical corner on the schematic, with the new output common-mode loop not yet merged, gave the first full-scale sample after READY 0.21 % of full scale below the same sample 32 cycles later in the 0.5 pF range. VL, saved through the calibration, stood still through the last cycles of the wait and then rose by 14 mV over the six decisions. While a bit is tried the INN side of the DAC sits one code below the INP side, which moves the summing nodes' common mode by one unit (about 0.6 mV), and the fast rate learned it. PHU is now skipped after every amplification phase in which EN was high, through a latch of EN in `clockgen` that is transparent while the clock is high. VL then holds through the search, and the same figure reads 0.078 % (0.5 pF range) and 0.11 % (2 pF range).

What is left is a step of VL as READY rises. CHB waits on VICR while READY is low, and X, the integrator's virtual ground, sits at VICR plus the integrator's offset, 4.7 mV below it at the typical corner. When CHB joins X, VL moves by about 6/7 of that offset, 3 mV, and the slow rate takes some 30 cycles to learn it back. A wait level equal to X, or an integrator with a smaller offset, would remove the step. Neither is built, and the figure stands in the pending list.

### 7.6 Operating point of the AC benches

The AC benches hold the core in phi2, where VR, Q, CS, X, VH and VLH have no DC path. `ota_ac` and `noise` found their operating points with those nodes on the shunt conductance alone, but `loop`, which holds two copies of the network, did not. KLU found an operating point, but a wrong one, with the summing nodes at 0.39 V and the outputs at 0.96 V, and its phase margins looked plausible. Every AC bench and the model's step deck now set VR to VCMI, Q and VH to VICR, and X and VLH to VL through 1 GH inductors, which closes the integrator on itself, and `loop` runs on the sparse solver again with the summing nodes at 0.300 V and the outputs at 0.578 V.

### 7.7 The integrator's offset

The correction's loop settles where the sample on CS equals X, the
integrator's virtual ground, while Q and CS rest at VICR. The integrator's
offset therefore stands as the correction's error, divided by the
preamplifier's gain. Its output VL runs up to 0.4 V at the slow corner while
the drain of its diode sits near 0.2 V, and on 1 um channels that left X
14 mV below VICR and the summing nodes 8.3 mV from their reset level
(`convert` at the slow corner, CI run of commit 596abe5, extracted core). All
four devices of the integrator's amplifier went to 4 um channels. On the
schematic `convert` then read -2.6 mV at the slow corner and +0.07 mV and
-1.06 mV at the typical corner, and on the extracted core the CI run of
commit 04770d1 read -5.6 mV (slow) and -1.5 mV (typical). The rest of the
error comes from the extracted wiring of the held nodes and from the charge
of the switches on them, and stands in the pending list.

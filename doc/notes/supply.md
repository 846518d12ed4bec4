# Supply steps and the output common-mode loop

## 1 Design

The output common-mode loop controls a current referenced to VSS. The control node VCMFB drives one side (MCC) of an NMOS pair whose other side (MCR) sits on VCMR. The drain of MCR is the PMOS diode MCD, mirrored 1:8 into M9 and M10. When VDD steps, the diode's gate follows it and the current of M9 and M10 stays where the pair puts it, so VCMFB no longer has to move by the step and take the output common mode with it (design review, findings 23 and 26). A rising VCMFB takes current from the diode and lowers the pull-up current, so the loop keeps its sign. The pair, tail and diode reach M9 and M10 together, so their noise stays common mode.

A plain NMOS on VCMFB feeding a PMOS diode was not used, because with the sense capacitors from the outputs to VCMFB it makes the loop positive feedback.

The tail of the pair (MCT) is not a fixed copy of IREF. Its gate VBT comes from the one-eighth replica of one amplifier half in `bias`, which now holds a one-eighth copy of the pair, tail and diode with both pair inputs on VCMR. The drain of the M5 and M7 replicas (RCM) drives a PMOS (XMRX) into an NMOS diode (XMRN), which gives VBT, so the replica sets the tail where a balanced pair carries the net folding current of the real 1:3 mirrors. With the output common mode at VCMO, VCMFB then sits on VBCM, which is VEXC, and the reset hold of `sc_cmfb` (VCMFB on VBCM while RST is high) still starts the amplifier biased. A supply step changes the current that M9 and M10 must carry, mostly through the output resistance of the tail M0, and the replica sees the same change, so VBT takes it up within the phase and VCMFB stays put. With a fixed tail from IREF, VCMFB moved by 1.8 mV for a 50 mV step and the floating node turned that into 2.6 mV at the output common mode.

The mirror pole at VG lies near 150 MHz. XCC (0.4 pF) behind XRZ (12 kohm) lowers the loop gain at low frequency and returns it above about 30 MHz, which leads the phase by some 15 degrees.

The table below lists every device of the core that was added, removed or resized. Sizes are W / L.

| device | cell | nets | size | change |
|---|---|---|---|---|
| M9, M10 | `rfc_ota` | D UPN/UPP, G VG, S VDD, B VDD | 40 um / 0.35 um, 16 fingers | gate moved from VCMFB to VG, 20 to 16 fingers so that the replica's 2.5 um fingers match |
| MCD | `rfc_ota` | VG, VG, VDD, VDD | 5 um / 0.35 um, 8 fingers | new |
| MCR | `rfc_ota` | VG, VCMR, CTAIL, VSS | 8 um / 0.5 um, 8 fingers | new |
| MCC | `rfc_ota` | VDD, VCMFB, CTAIL, VSS | 8 um / 0.5 um, 8 fingers | new |
| MCT | `rfc_ota` | CTAIL, VBT, VSS, VSS | 16 um / 1 um, 8 fingers | new, 52 uA at the typical corner |
| XCC | `rfc_ota` | CZ, VSS | MIM 16.3 um x 16.3 um (0.4 pF) | new |
| XRZ | `rfc_ota` | VCMFB, CZ | rppd 0.5 um x 23.4 um (12 kohm) | new |
| XSA2N, XSB2N | `sc_cmfb` | TOPA/TOPB, PH2/PH1, VCMFB, VSS | 4 um / 0.13 um | length from 0.5 um |

The finger widths of the core's new devices equal the single fingers of their replicas. Replicas drawn as single narrow fingers against wide core fingers put VCMFB 27 mV away from VBCM through the narrow-width shift of the threshold. With matched fingers the output common mode sits 1.7 mV to 3.0 mV below VCMO in `ota_ac` at the four corners.

`rfc_ota` and `ota_core` have two new ports, VBT and VCMR, and `bias` has VEXC as an input and VBT and VCMR as outputs.

## 2 References

Every common-mode level now comes from VEXC or from the folding-node replica. The table below gives the levels of `bias` on the schematic.

| level | source | typical (V) | slow (V) | cold (V) | fast (V) |
|---|---|---|---|---|---|
| VCMI, VICR | VEXC / 2, two 57 um units each | 0.300 | 0.300 | 0.300 | 0.300 |
| VCMR, VBCM | VEXC, each through its own 57 um unit and MIM | 0.600 | 0.600 | 0.600 | 0.600 |
| VCMO | 0.83 VEXC, 0.13 FOLD2, 0.04 FOLD | 0.580 | 0.576 | 0.608 | 0.581 |
| VCMO before | 0.434 VDD, 0.31 FOLD | 0.605 | 0.575 | 0.607 | 0.632 |

VCMR and VBCM have separate filters, so the refresh's kicks on VBCM stay off the pair. VCMO must still follow the folding nodes with a slope near 0.31 for the headroom of the output stage at 1.14 V and -40 C (the note on the crossings, section 3). A mix of VEXC and one diode cannot reach 0.6 V, so a second diode (XMNF2) is stacked on the FOLD diode and the mix takes FOLD2 at about half the weight. The weights were fitted to the two 1.14 V corners, where VCMO keeps its former level within 1 mV. It is 25 mV lower at the typical corner and 51 mV lower at the fast corner, where VDD gives the PMOS stack more room. VCMO sees about 20 kohm, against 57 kohm before.

VBP, VBPC and VBNC needed no change. VBP and VBPC are PMOS gate levels fed by currents from the IREF mirror and decoupled to VDD, and VBNC is an NMOS diode level decoupled to VSS. VBCM is now decoupled to VSS and RCM to VDD.

## 3 Supply testbench

`supply` runs `bobrec` through the board and sensor files. The step is +50 mV at the 1.14 V corners, -50 mV at the 1.26 V corner and +50 mV at the typical corner, and each step is followed by its return, which gives the typical corner its negative step (from 1.25 V). Each range gets a reset and runs its cases inside the 16-cycle wait, and the deck checks that the DAC code does not move. In phi2 the step comes 60 ns into an amplification phase stretched to 160 ns, and the held output is read 2 ns before and 98 ns after it. In phi1 the step comes 60 ns into a reset phase stretched to 160 ns, and the output is read 45 ns into the amplification phases on either side, both of which follow a stretched reset phase. That matters, because with the present input correction a stretched phi1 alone moves the next sample by up to 0.8 mV. The 0.5 pF range has full-scale and balanced cases. The 2 pF range has full-scale cases only, because the logic moves the range select about four cycles after the reset and the wait leaves no room for both. The deck prints each case, `fs_move_mv` and `rest_move_mv`, and takes about 5 CPU minutes.

## 4 Results

Every figure below is from the schematic with nominal devices (`signoff sim build/schematic.toml BENCH --samples 0`, with `rfc_ota`, `sc_cmfb` and `icmfb` added to the cells of the sign-off configuration). They were taken on the common-mode loop alone (commit 0408e36), with the input correction of the design before, so the present design, with the new input correction and the drawn core, differs; its figures on the extracted core are in the record of the benches outside CI (0.56 mV to 0.76 mV at full scale). The table gives `supply` in millivolts, the largest magnitude over the step and its return. The first design moved the held output by 5.8 mV for a phi2 step in the 0.5 pF range at the typical corner.

| case | typical | slow | cold | fast | budget |
|---|---|---|---|---|---|
| full scale, phi2, 0.5 pF range | 0.17 | 0.52 | 0.20 | 0.18 | 0.4 |
| full scale, phi2, 2 pF range | 0.21 | 0.26 | 0.16 | 0.23 | 0.4 |
| full scale, phi1, 0.5 pF range | 1.26 | 0.69 | 2.02 | 1.98 | 0.4 |
| full scale, phi1, 2 pF range | 0.42 | 0.48 | 1.24 | 0.41 | 0.4 |
| balanced, 0.5 pF range | 0.0015 | 0.0033 | 0.0024 | 0.0015 | 0.1 |

The next table gives the figures of the other testbenches.

| figure | typical | slow | cold | fast | limit |
|---|---|---|---|---|---|
| `ota_ac` dc_gain_db | 72.75 | 70.18 | 70.31 | 73.81 | 60 |
| `cmloop` pm_deg | 59.5 | 64.2 | 62.5 | 56.5 | 45 |
| `loop` pm_range0_deg, pm_range1_deg | 85.7, 82.5 | 86.0, 82.2 | 87.2, 82.5 | 85.2, 82.6 | 55 |
| `noise` out_uv | 504.9 | 535.4 | 441.8 | 475.1 | 540 |
| `settle` range0_ns, range1_ns | 21.7, 27.9 | 26.6, 38.3 | 19.8, 31.1 | 18.5, 19.9 | 40 |
| `convert` ratio_error_pct | 0.232 | 0.377 | 0.265 | 0.260 | 1 |
| `convert` power_mw | 1.198 | 1.077 | 1.074 | 1.344 | 1.3 at typical |
| `startup` ready_us | 2.62 | 2.57 | 2.57 | 2.66 | 5 |
| `startup` vocm_error_mv | 1.42 | 5.71 | 4.11 | 5.96 | 50 |

The noise at the slow corner equals that of the tree before the change on the schematic (535.75 uV). The supply power at the typical corner is 1.198 mW, against 1.166 mW for the first cut of this work (fixed tail, plain 0.2 pF on VCMFB) and 1.151 mW for the drawn core before, which leaves 0.10 mW for the input correction. `cmstep` at the typical corner puts the move of the output common mode with full swing against phi1 at -0.58 mV in the 0.5 pF range and 0.03 mV in the 2 pF range (budgets 1 mV and 0.4 mV), and the error 40 ns into phi2 at 0.006 % and -0.013 %. `cmreset` at the typical corner leaves the output common mode 3.0 mV from VCMO and 0.80 mV from its final value at cycle 6, against 0.33 mV in the note on the CMFB reset, because XCC slows the refresh's convergence. The common-mode crossover is 58 MHz in the 0.5 pF range and 25 MHz in the 2 pF range at the typical corner, against 68 MHz and 31 MHz before.

## 5 Failures

| failure | cause | fix |
|---|---|---|
| V_need - VBCM of 27 mV | replica pair, tail and diode as single narrow fingers against the core's wide fingers | core devices split into fingers as wide as the replica's |
| output common mode -5.7 mV for a 50 mV step in phi2, held output 0.60 mV | tail current of the pair fixed from IREF while M0's current moved with VDD, and about 36 fF from VCMFB to VDD | tail steered from the replica (VBT), NMOS of the top switches at 0.13 um |
| common-mode phase margin 47.8 degrees | mirror pole at VG near 150 MHz, pair balanced at a higher gm | XCC behind XRZ |
| `settle` range1_ns 34.7 at the typical corner with a plain 0.2 pF capacitor and a 2 um pair | common-mode crossover of the 2 pF range at 16 MHz | XRZ in series, which keeps the crossover at 25 MHz |
| output noise +4.4 uV at the slow corner | M9, M10 and the diode at 0.25 um, tried for a higher mirror pole | back to 0.35 um |
| 38.7 mV in the 2 pF range's first case | range select still on the 0.5 pF range four cycles after the reset | six normal cycles before the 2 pF cases |

## 6 Open items

The phi1 cases miss the budget at every corner. In the 0.5 pF range at the typical corner, the level of VIC in the amplification phase after a phi1 step is 20 mV higher than before it, against 0.4 mV for a phi2 step, so the input correction's follower carries most of it. The input correction is being redrawn separately and was not changed here.

The phi2 case of the 0.5 pF range reads 0.52 mV at the slow corner. About 20 fF from VCMFB to VDD remains (junctions of the PMOS switches and the channel of the shorter NMOS top switch), which moves the output common mode by 1.5 mV at the typical corner and the summing nodes through Cf. The cause of the larger figure at 105 C was not separated.

`settle` range1_ns reads 38.3 ns at the slow corner on the schematic, against 30.97 ns on the extracted core before, so the 40 ns limit may not hold once the core is drawn. A larger XRZ raises the crossover of the 2 pF range at some cost in phase margin (20 kohm with 0.2 pF gave 29 MHz and 51 degrees at the typical corner).

Finding 32 of the design review is not fixed. With the clock stopped, the loop holds VCMFB where the currents balance, so leakage into VCMFB (170 pA at the slow corner in the phi2 operating point of `ota_ac`, mostly PMOS switch junctions) still walks the output common mode, at about 0.3 mV/us on the 0.6 pF of sense and bank capacitance. The clock-stop case itself was not run. A high-value path from VCMFB to VBCM does not bound that walk, because VCMFB stays where the currents balance and the path then carries the difference between VCMFB and VBCM instead, which in a long stop drives the output common mode towards a rail. Bounding the walk needs a DC reference for the output common mode itself, for example a slow continuous sense of the outputs against VCMO, which was not built.

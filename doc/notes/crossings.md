# Gain ratio and settling at the crossings

## 1 First cut

The first crossing run (`make crossings`, schematic, nominal devices) met every row at the four crossings except two, both in the common-mode path. The gain ratio read 2.30 % at fast_hot (ff, 1.14 V, 105 C, passives bcs) and 2.21 % at slow_bcs (ss, 1.14 V, -40 C, MIM and rppd bcs) against 1 %. At bcs the reference capacitors are 10 % small against the bench sensor, and the summing nodes' common mode rose by 22 mV in the 0.5 pF range and 18 mV in the 2 pF range. With the four full-scale imbalances of `convert` halved in a local copy of the bench the ratio fell to 1.18 % and 1.07 %, so about half of the error grew with the output swing. The 0.1 % settling of the 2 pF range took 65.4 ns at fast_hot and 44.2 ns at fast_wcs against 40 ns, the common-mode tail of finding 12 of the plan review. The 16 mismatch samples at the fast corner then put the gain ratio as high as 1.06 %.

## 2 After the common-mode work

The crossing record made before the change of section 3, of the design with `icmfb`, the double-sampled `sc_cmfb` and the drawn core, came from `make crossings` on the extracted core. Section 3.5 gives the record made after it. Settling now takes 14.7 ns to 33.1 ns at the four crossings, the gain ratio reads 0.33 % (cold), 0.61 % (fast_hot) and 0.44 % (fast_wcs), and the summing nodes end phi2 within 0.5 mV of VCMI in `convert` at cold, fast_hot and slow_bcs, with 1.9 mV (fast_hot) and 1.1 mV (slow_bcs) after the full-scale points, and within 1.0 mV to 1.6 mV at fast_wcs.

One row was missed. At slow_bcs the gain ratio read 1.22 %. The input correction holds the summing nodes within 0.3 mV there, but VL sits at 0.05 V, the bottom of its range, and the output common mode moves by 3.4 mV (0.5 pF range) and 4.6 mV (2 pF range) with full swing in `cmstep`, against 1.2 mV at the cold corner, whose devices are the same. The devices are those of the cold corner, so the passives make the difference. With MIM at bcs the full-scale output is 11 % larger, and headroom of the output stage at that swing on 1.14 V and -40 C is a likely cause, which was not checked. The case stands in the pending list. It is not a row of the sign-off configuration, because a row's `at` sets supply and temperature but not the passives, and a fifth corner would run every row there in CI.

`cmstep` prints a time constant only where the recovery is a single decay between its two sample points, and says so in its log otherwise. At cold, fast_hot and slow_bcs the fast recovery of the 0.5 pF range is not, so the record lists those figures as missing.

## 3 Attempts on the slow_bcs gain ratio

### 3.1 Cause

The DC transfer of the amplifier was swept in the ota_ac testbench with its servo moved, so that OUTP - OUTN sits between -0.5 V and 0.5 V, on the schematic core at the cold corner. The DC operating point at slow_bcs is that of the cold corner, because the passives there change the MIM capacitance and the rppd sheet resistance but not the ratio of any divider. The table below gives the voltage across each output device on the side that swings down, with its saturation voltage (vdss) at rest.

| OUTP - OUTN (V) | input needed (mV) | M6 VDS (mV) | M8 VSD (mV) | M10 VSD (mV) |
|---|---|---|---|---|
| 0 | 0 | 212 (vdss 135) | 387 (vdss 146) | 185 (vdss 166) |
| -0.36 | 0.17 | 34 | 565 | 186 |
| -0.44 | 1.04 | 15 | 602 | 187 |
| -0.5 | 2.19 | 12 | 628 | 189 |

The folding nodes sit at 0.357 V at -40 C on ss devices and the output common mode at VDD/2 (0.569 V), so the low output takes M5 or M6 into triode from about 0.15 V of differential output. The booster then drives the cascode gate up to 1.09 V, close to the rail, and the gain collapses. M8 and M10 on the PMOS side stay in saturation at the same swing. The static error of a range is about vid / (beta vod), so the two ranges (beta 0.16 and 0.43) differ by about 3.9 vid / vod. That gives 0.95 % at 0.44 V, the full scale of slow_bcs, and 0.19 % at 0.36 V, the full scale of the cold corner, against 1.22 % and 0.33 % from `convert`. The compression of the low output is therefore most of the error, and the figure 3.9 vid / vod at 0.44 V is used below to rank changes before a `convert` run.

### 3.2 Attempts

Three changes to `bias` were tried, each alone on the tree of section 2. The table below gives the predicted ratio from the DC sweep at the cold corner, the DC gain from `ota_ac` at the cold corner (schematic core), and the gain ratio from `signoff sim crossings/bobrec.toml convert --corner slow_bcs --samples 0` on the extracted core.

| attempt | change | predicted ratio at 0.44 V (%) | dc_gain at cold (dB) | convert at slow_bcs (%) | verdict |
|---|---|---|---|---|---|
| none | | 0.95 | 71.29 | 1.22 | |
| 1 | VCMO divider from 0.5 to 0.53 of VDD (units of 60.42 um below and 53.58 um above) | 0.26 | 70.39 | 0.41 | meets the row, costs the hot corners |
| 2 | triode device XMPC9 from 4 um to 6 um, so VBPC rises and M9 runs with 0.144 V instead of 0.185 V | 1.01 | 67.30 | 1.23 | no gain |
| 3 | VCMO from VDD and a replica of the folding nodes | 0.25 | 70.32 | 0.385 | kept |

Attempt 1 moved the output common mode up into the middle of the window that M5 and the PMOS stack leave. Fractions of 0.53, 0.555, 0.58 and 0.6 gave 0.26 %, 0.28 %, 0.44 % and 0.68 % predicted at the cold corner, so the best level is near 0.6 V. That is below the middle of the window, because the boosters keep M5 and M6 useful some way into triode by raising their gates. The hot corners want the opposite. The folding nodes fall to 0.236 V at the slow corner (ss, 105 C) and 0.143 V at fast_hot (ff, 105 C), where the hot PMOS stack is the limit. At the slow corner the predicted ratio at its 0.36 V full scale rose from 0.28 % to 0.39 % with the fraction at 0.53, and at fast_hot (0.44 V full scale) from 0.39 % to 0.63 %, against 0.61 % from `convert` there before. A fixed fraction therefore trades the cold corner against the hot ones.

Attempt 2 aimed at the PMOS stack. With XMPC9 at 6 um and 10 um, M9 and M10 ran with 0.144 V and 0.105 V against a saturation voltage near 0.17 V, and the DC gain at the cold corner fell to 67.30 dB and 62.16 dB, because the cascodes M7 and M8 now stand on devices in triode. The PMOS side was not the limit at -40 C, so the predicted ratio only grew (1.01 % and 1.16 %), and `convert` read 1.23 % at slow_bcs with 6 um. It was dropped.

Attempt 3 makes VCMO follow the folding nodes. A diode-connected NMOS at the current density of the booster inputs (24 um by 0.5 um in six fingers, 10 uA from a PMOS on VBP) gives a node FOLD at the level of the folding nodes, and VCMO is mixed from VDD, FOLD and ground by rppd resistors of about 69 kohm, 97 kohm and 117 kohm (0.434 of VDD and 0.31 of FOLD, 30 kohm seen from VCMO as before). The table below gives VCMO and the predicted ratio at each corner's full scale, from the same DC sweep.

| corner | VCMO before (V) | VCMO now (V) | full scale (V) | predicted before (%) | predicted now (%) |
|---|---|---|---|---|---|
| cold and slow_bcs | 0.569 | 0.606 | 0.36 and 0.44 | 0.19 and 0.95 | 0.16 and 0.25 |
| slow | 0.569 | 0.574 | 0.36 | 0.28 | 0.25 |
| fast_hot | 0.571 | 0.549 | 0.44 | 0.39 | 0.30 |
| typical | 0.599 | 0.605 | 0.44 | 0.14 | 0.15 |
| fast | 0.630 | 0.632 | 0.44 | 0.11 | 0.11 |

`convert` at slow_bcs read 0.385 % with it, and at fast_hot 0.433 % against 0.61 % before (`signoff sim crossings/bobrec.toml convert --corner fast_hot --samples 0`). The supply power at slow_bcs rose from 1.022 mW to 1.033 mW. `cmstep` at slow_bcs puts the move of the output common mode with full swing at -0.14 mV (0.5 pF range) and 0.87 mV (2 pF range) against 3.4 mV and 4.6 mV before, while VL still sits at 0.07 V, near the bottom of its range. The new branch and the divider draw about 18 uA, against 9.5 uA for the old divider. The DC gain at the cold corner fell by 1 dB, because M7 and M8 have 36 mV less across them at rest.

### 3.3 Checks of attempt 3

Attempt 3 was run at the four corners of the sign-off configuration on the extracted core, without mismatch samples, with `signoff sim signoff/bobrec.toml BENCH --corner typical,slow,cold,fast --samples 0 -j 1` for `ota_ac`, `loop`, `noise`, `settle`, `startup` and `convert`. The table below gives each row's figure, with the figure before the change in parentheses where one was run (the same benches on the tree before, and at the cold corner for `settle` and `convert` the crossing record, whose cold crossing is the locked corner).

| row | limit | typical | slow | cold | fast |
|---|---|---|---|---|---|
| dc_gain (dB) | >= 60 | 72.13 (72.27) | 70.18 (70.39) | 70.32 (71.29) | 72.81 (72.86) |
| phase_margin_range0 (deg) | >= 55 | 86.10 (86.09) | 86.44 (86.43) | 87.72 (87.63) | 85.70 (85.70) |
| phase_margin_range1 (deg) | >= 55 | 82.95 (82.95) | 82.66 (82.66) | 82.98 (83.10) | 82.98 (82.98) |
| output_noise (uV rms) | <= 600 | 498.0 (498.0) | 529.9 (529.9) | 436.2 (435.8) | 466.5 (466.5) |
| settling_range0 (ns) | <= 40 | 21.74 | 26.02 | 20.87 (31.46) | 17.89 |
| settling_range1 (ns) | <= 40 | 25.86 | 30.97 | 29.48 (33.07) | 21.88 |
| offset_after_calibration_corners (mV) | <= 30 | 6.94 | 1.48 | 1.46 (1.29) | 1.41 |
| gain_ratio_corners (%) | <= 1 | 0.211 | 0.335 | 0.227 (0.334) | 0.236 |
| power (mW) | <= 1.3 at typical | 1.151 | 1.036 | 1.028 (1.018) | 1.288 |
| conversion (%) | <= 15, <= 2 at typical | 0.216 | 9.17 | 9.14 (9.28) | 11.30 |
| startup_ready (us) | <= 5 | 2.62 | 2.57 | 2.57 | 2.66 |
| startup_common_mode (mV) | <= 50 | 3.36 | 0.39 | 3.47 | 8.80 |
| cm_phase_margin (deg) | >= 45 | 70.68 | 69.35 | 68.60 (68.57) | 72.27 |
| model_agreement (mV) | <= 2 | 0.35 | 0.30 | 0.14 | 0.99 |

`cmloop` and `model` were run the same way. The model's swing limit reads 0.458 V at the cold corner against 0.449 V before. Near full compression the fit of S tanh(A vin / S) through the points at 0.45 V returns nearly the swing of those points whatever the input they need, so it moves little although the input needed at 0.44 V fell from 1.04 mV to 0.28 mV. The rows with 16 mismatch samples at the typical corner were not run. The two new devices in `bias` come before the core in the netlist, so every sample is a new draw there.

### 3.4 The cold mismatch sample

The sample of the mismatch record that reads 1.42 % at the cold corner is sample 15, seed 15. It was run alone by taking the deck that `signoff sim signoff/bobrec.toml convert --corner cold --samples 2 -j 1` writes for its first sample, with its seed set to 15, and running it and `scripts/convert_post.py` in the same folder. The table below gives the results on the extracted core.

| tree | ratio_error_pct | from_rest_error_pct | input_cm_end_mv | offset_before_mv |
|---|---|---|---|---|
| before the change | 1.373 | 0.393 | -2.50 | 213.3 |
| attempt 1 (same draw, the divider keeps its four resistors) | 0.328 | 0.209 | -1.48 | 213.5 |
| attempt 3 (a new draw) | 0.234 | 0.182 | -1.18 | 220.4 |

On the tree before the change the memory from rest and the summing nodes match the mismatch record exactly, while the gain ratio reads 1.37 % against 1.42 %, which was not explained. With the output common mode raised the same draw reads 0.33 %, so that sample failed for the same lack of headroom. Attempt 3 draws the mismatch anew, so seed 15 there is another sample, and it reads 0.23 %. The mismatch record itself was not made again then (16 samples at about 8 CPU minutes each); it was made later at the fast and cold corners on the circuits of commit 2c9535c.

### 3.5 Crossing record made again

`make crossings` was run again on commit a32b39d, whose circuit is that of
attempt 3 (48 runs, 70.9 CPU minutes, extracted core). Every row of the
sign-off configuration is met at the four crossings. The gain ratio reads
0.227 % (cold), 0.433 % (fast_hot), 0.385 % (slow_bcs) and 0.332 %
(fast_wcs), and the 0.1 % settling takes 14.98 ns to 31.83 ns. The record
lists six missing figures of `cmstep`, the time constants of the 0.5 pF
range's recovery at cold, fast_hot and slow_bcs, which the bench prints only
for a single decay, and the stretch rows that are missed.

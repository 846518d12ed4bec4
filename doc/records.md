# Bobrec benches recorded outside CI

These benches run the whole circuit on cases that the rows of the
specification do not hold: a sample after other samples, a clock that stands
still, a supply step within a phase, a calibration at the edge of the
DAC's span and the range of the input correction. Each runs once at each
corner of the sign-off configuration.
Where a bench holds `ota_core`, it is the drawn cell extracted (capacitance
only); every other block is its schematic with estimated wire loads. Devices
are nominal.

## 1 Corners

The corners are the locked ones below.

| corner | devices | supply (V) | temperature (C) | rppd | MIM | hbt | chosen as |
|---|---|---|---|---|---|---|---|
| typical | tt | 1.20 | 27 | typ | typ | typ | typical devices, supply and temperature |
| slow | ss | 1.14 | 105 | wcs | wcs | wcs | slow devices hot on the low supply, every passive large |
| cold | ss | 1.14 | -40 | wcs | wcs | wcs | slow devices cold on the low supply, every passive large |
| fast | ff | 1.26 | -40 | bcs | bcs | bcs | fast devices cold on the high supply, every passive small |

## 2 Budgets

Each figure is held to its budget from the architecture, and a figure
outside it is marked in bold.

| figure | aim | unit | typical | slow | cold | fast |
|---|---|---|---|---|---|---|
| memory.alternating_error_pct | <= 0.05 | % of FS | **0.087 outside** | **0.1255 outside** | **0.1692 outside** | **0.0678 outside** |
| memory.from_rest_error_pct | <= 0.05 | % of FS | 0.007 | 0.0415 | 0.0135 | 0.0015 |
| memory.after_ready_error_pct | <= 0.05 | % of FS | 0.029 | **0.1062 outside** | **0.125 outside** | **0.0765 outside** |
| clockstop.phi2_error_pct | >= -0.05 and <= 0.05 | % of FS | -0.004983 | -0.004633 | 0.003658 | -0.0037 |
| clockstop.phi1_error_pct | >= -0.05 and <= 0.05 | % of FS | **0.08076 outside** | **0.07628 outside** | **0.09716 outside** | **0.1031 outside** |
| supply.fs_move_mv | <= 0.4 | mV | **0.6765 outside** | **0.5714 outside** | **0.5617 outside** | **0.7638 outside** |
| supply.rest_move_mv | <= 0.1 | mV | **0.1037 outside** | 0.09381 | 0.09358 | **0.1156 outside** |
| calrange.calsat_errors | <= 0 |  | 0 | 0 | 0 | 0 |
| icmrange.range_up_v | >= 0.2 | V | 0.2819 | **0.1568 outside** | **0.1496 outside** | 0.4083 |
| icmrange.range_down_v | >= 0.2 | V | 0.3 | 0.3 | 0.3 | 0.3 |

## 3 Failures and misses

The run ended with the following failures, missing figures and misses.

- OUTSIDE aim: memory.alternating_error_pct at typical = 0.087 % of FS (<= 0.05)
- OUTSIDE aim: memory.alternating_error_pct at slow = 0.1255 % of FS (<= 0.05)
- OUTSIDE aim: memory.alternating_error_pct at cold = 0.1692 % of FS (<= 0.05)
- OUTSIDE aim: memory.alternating_error_pct at fast = 0.0678 % of FS (<= 0.05)
- OUTSIDE aim: memory.after_ready_error_pct at slow = 0.1062 % of FS (<= 0.05)
- OUTSIDE aim: memory.after_ready_error_pct at cold = 0.125 % of FS (<= 0.05)
- OUTSIDE aim: memory.after_ready_error_pct at fast = 0.0765 % of FS (<= 0.05)
- OUTSIDE aim: clockstop.phi1_error_pct at typical = 0.08076 % of FS (>= -0.05 and <= 0.05)
- OUTSIDE aim: clockstop.phi1_error_pct at slow = 0.07628 % of FS (>= -0.05 and <= 0.05)
- OUTSIDE aim: clockstop.phi1_error_pct at cold = 0.09716 % of FS (>= -0.05 and <= 0.05)
- OUTSIDE aim: clockstop.phi1_error_pct at fast = 0.1031 % of FS (>= -0.05 and <= 0.05)
- OUTSIDE aim: supply.fs_move_mv at typical = 0.6765 mV (<= 0.4)
- OUTSIDE aim: supply.fs_move_mv at slow = 0.5714 mV (<= 0.4)
- OUTSIDE aim: supply.fs_move_mv at cold = 0.5617 mV (<= 0.4)
- OUTSIDE aim: supply.fs_move_mv at fast = 0.7638 mV (<= 0.4)
- OUTSIDE aim: supply.rest_move_mv at typical = 0.1037 mV (<= 0.1)
- OUTSIDE aim: supply.rest_move_mv at fast = 0.1156 mV (<= 0.1)
- OUTSIDE aim: icmrange.range_up_v at slow = 0.1568 V (>= 0.2)
- OUTSIDE aim: icmrange.range_up_v at cold = 0.1496 V (>= 0.2)

## 4 Every figure

Every figure that a bench printed is given below. A figure printed several
times with different values is shown as its range.

| bench | figure | typical | slow | cold | fast |
|---|---|---|---|---|---|
| memory | after_ready_error_pct | 0.029 | 0.1062 | 0.125 | 0.0765 |
| memory | after_ready_r0_pct | 0.029 | -0.0433 | -0.0802 | 0.0213 |
| memory | after_ready_r1_pct | 0.003 | -0.1062 | -0.125 | 0.0765 |
| memory | alternating_error_pct | 0.087 | 0.1255 | 0.1692 | 0.0678 |
| memory | alternating_r0_pct | 0.034 | 0.0543 | 0.052 | 0.0292 |
| memory | alternating_r1_pct | 0.087 | 0.1255 | 0.1692 | 0.0678 |
| memory | calibration_sequence | 1 | 1 | 1 | 1 |
| memory | first0 | 0.407 | 0.3682 | 0.3662 | 0.4413 |
| memory | first1 | 0.4023 | 0.3663 | 0.365 | 0.4425 |
| memory | first_r0_v | 0.407 | 0.3682 | 0.3662 | 0.4413 |
| memory | first_r1_v | 0.4023 | 0.3663 | 0.365 | 0.4425 |
| memory | from_rest_error_pct | 0.007 | 0.0415 | 0.0135 | 0.0015 |
| memory | from_rest_r0_pct | -0.002 | -0.0052 | 0.0135 | -0.0007 |
| memory | from_rest_r1_pct | -0.007 | -0.0415 | -0.0075 | 0.0015 |
| memory | full_late0 | 0.2993 | 0.295 | 0.2978 | 0.3037 |
| memory | full_late1 | 0.2997 | 0.2963 | 0.2989 | 0.3035 |
| memory | full_reset0 | 0.3007 | 0.3009 | 0.3009 | 0.3009 |
| memory | full_reset1 | 0.3011 | 0.3014 | 0.3013 | 0.3012 |
| memory | full_strobe0 | 0.2993 | 0.295 | 0.2979 | 0.3037 |
| memory | full_strobe1 | 0.2996 | 0.2961 | 0.2988 | 0.3035 |
| memory | icm_full_40ns_r0_mv | -1.475 | -5.967 | -3.08 | 2.806 |
| memory | icm_full_40ns_r1_mv | -1.388 | -5.083 | -2.441 | 2.345 |
| memory | icm_full_strobe_r0_mv | -1.469 | -5.946 | -3.068 | 2.805 |
| memory | icm_full_strobe_r1_mv | -1.451 | -5.259 | -2.482 | 2.33 |
| memory | icm_rest_40ns_r0_mv | -1.409 | -5.828 | -3.049 | 2.88 |
| memory | icm_rest_40ns_r1_mv | -1.31 | -4.873 | -2.322 | 2.392 |
| memory | icm_rest_strobe_r0_mv | -1.405 | -5.824 | -3.038 | 2.879 |
| memory | icm_rest_strobe_r1_mv | -1.299 | -4.868 | -2.316 | 2.381 |
| memory | later0 | 0.4069 | 0.3684 | 0.3665 | 0.4412 |
| memory | later1 | 0.4023 | 0.3667 | 0.3655 | 0.4422 |
| memory | later_r0_v | 0.4069 | 0.3684 | 0.3665 | 0.4412 |
| memory | later_r1_v | 0.4023 | 0.3667 | 0.3655 | 0.4422 |
| memory | later_static0 | 0.4069 | 0.3684 | 0.3665 | 0.4412 |
| memory | later_static1 | 0.4023 | 0.3669 | 0.3655 | 0.4422 |
| memory | later_static_r0_v | 0.4069 | 0.3684 | 0.3665 | 0.4412 |
| memory | later_static_r1_v | 0.4023 | 0.3669 | 0.3655 | 0.4422 |
| memory | neg_alt0 | -0.3932 | -0.3629 | -0.3627 | -0.4415 |
| memory | neg_alt1 | -0.3988 | -0.3654 | -0.3642 | -0.4423 |
| memory | neg_alternate_r0_v | -0.3932 | -0.3629 | -0.3627 | -0.4415 |
| memory | neg_alternate_r1_v | -0.3988 | -0.3654 | -0.3642 | -0.4423 |
| memory | neg_static0 | -0.3932 | -0.3628 | -0.3627 | -0.4414 |
| memory | neg_static1 | -0.3986 | -0.3651 | -0.3641 | -0.4421 |
| memory | neg_static_r0_v | -0.3932 | -0.3628 | -0.3627 | -0.4414 |
| memory | neg_static_r1_v | -0.3986 | -0.3651 | -0.3641 | -0.4421 |
| memory | pos_alt0 | 0.4067 | 0.3682 | 0.3661 | 0.441 |
| memory | pos_alt1 | 0.402 | 0.3662 | 0.3645 | 0.4422 |
| memory | pos_alternate_r0_v | 0.4067 | 0.3682 | 0.3661 | 0.441 |
| memory | pos_alternate_r1_v | 0.402 | 0.3662 | 0.3645 | 0.4422 |
| memory | pos_static0 | 0.4069 | 0.3684 | 0.3663 | 0.4411 |
| memory | pos_static1 | 0.4023 | 0.3667 | 0.3652 | 0.4424 |
| memory | pos_static_r0_v | 0.4069 | 0.3684 | 0.3663 | 0.4411 |
| memory | pos_static_r1_v | 0.4023 | 0.3667 | 0.3652 | 0.4424 |
| memory | ready_first | 1.2 | 1.14 | 1.14 | 1.26 |
| memory | ready_low | -6.255e-05 | -6.508e-05 | -6.741e-05 | -6.819e-05 |
| memory | ready_second | 1.2 | 1.14 | 1.14 | 1.26 |
| memory | rest_late0 | 0.2993 | 0.2952 | 0.2978 | 0.3038 |
| memory | rest_late1 | 0.2998 | 0.2964 | 0.2988 | 0.3037 |
| memory | rest_reset0 | 0.3008 | 0.301 | 0.3009 | 0.3009 |
| memory | rest_reset1 | 0.3012 | 0.3013 | 0.3012 | 0.3013 |
| memory | rest_strobe0 | 0.2994 | 0.2952 | 0.2979 | 0.3038 |
| memory | rest_strobe1 | 0.2999 | 0.2964 | 0.2988 | 0.3037 |
| calrange | a0 | 0.006573 | -0.007144 | 0.006107 | -0.003762 |
| calrange | a1 | -0.006621 | 0.006993 | -0.006084 | 0.003626 |
| calrange | a2 | 0.006234 | -0.002015 | -0.004436 | 0.05311 |
| calrange | a3 | -0.006319 | 0.001967 | 0.004369 | -0.0532 |
| calrange | b0 | 0.006513 | -0.007142 | 0.00613 | -0.003896 |
| calrange | b1 | -0.006561 | 0.007001 | -0.006101 | 0.003764 |
| calrange | b2 | 0.006156 | -0.002021 | -0.004413 | 0.05294 |
| calrange | b3 | -0.006238 | 0.001974 | 0.004348 | -0.05302 |
| calrange | calsat_errors | 0 | 0 | 0 | 0 |
| calrange | calsat_neg045 | 0 | 0 | 0 | 0 |
| calrange | calsat_neg060 | 1 | 0 | 0 | 1 |
| calrange | calsat_pos045 | 0 | 0 | 0 | 0 |
| calrange | calsat_pos060 | 1 | 0 | 0 | 1 |
| calrange | l1 | 6.772e-08 | 2.906e-07 | 1.518e-09 | 4.9e-08 |
| calrange | l2 | 6.772e-08 | 2.906e-07 | 1.518e-09 | 4.9e-08 |
| calrange | l3 | 6.772e-08 | 2.906e-07 | 1.518e-09 | 4.9e-08 |
| calrange | r0 | 1.2 | 1.14 | 1.14 | 1.26 |
| calrange | r1 | 1.2 | 1.14 | 1.14 | 1.26 |
| calrange | r2 | 1.2 | 1.14 | 1.14 | 1.26 |
| calrange | r3 | 1.2 | 1.14 | 1.14 | 1.26 |
| calrange | residual_neg045_mv | -6.591 | 6.997 | -6.093 | 3.695 |
| calrange | residual_neg060_mv | -6.278 | 1.971 | 4.359 | -53.11 |
| calrange | residual_pos045_mv | 6.543 | -7.143 | 6.119 | -3.829 |
| calrange | residual_pos060_mv | 6.195 | -2.018 | -4.424 | 53.02 |
| calrange | s0 | 6.772e-08 | 2.906e-07 | 1.518e-09 | 4.9e-08 |
| calrange | s1 | 6.772e-08 | 2.906e-07 | 1.518e-09 | 4.9e-08 |
| calrange | s2 | 1.2 | 2.906e-07 | 1.518e-09 | 1.26 |
| calrange | s3 | 1.2 | 2.906e-07 | 1.518e-09 | 1.26 |
| calrange | span_pf | 0.5938 | 0.6499 | 0.6496 | 0.5378 |
| calrange | unit_current | -4.713e-06 | -5.158e-06 | -5.155e-06 | -4.268e-06 |
| clockstop | after1a | 0.3929 | 0.3585 | 0.3575 | 0.4493 |
| clockstop | after1b | 0.3927 | 0.3584 | 0.3572 | 0.4491 |
| clockstop | after1c | 0.3926 | 0.3583 | 0.3572 | 0.449 |
| clockstop | after2a | 0.3925 | 0.3582 | 0.3571 | 0.4489 |
| clockstop | after2b | 0.3925 | 0.3583 | 0.3571 | 0.4489 |
| clockstop | after2c | 0.3925 | 0.3582 | 0.3571 | 0.4489 |
| clockstop | after_ready_error_pct | 0.01365 | 0.00765 | -0.08198 | 0.02407 |
| clockstop | before1a | 0.3926 | 0.3582 | 0.3572 | 0.4489 |
| clockstop | before1b | 0.3926 | 0.3582 | 0.3572 | 0.4489 |
| clockstop | before1c | 0.3926 | 0.3582 | 0.3572 | 0.4489 |
| clockstop | before2a | 0.3925 | 0.3582 | 0.3571 | 0.4489 |
| clockstop | before2b | 0.3925 | 0.3582 | 0.3571 | 0.4489 |
| clockstop | before2c | 0.3925 | 0.3582 | 0.3571 | 0.4489 |
| clockstop | first | 0.3926 | 0.3583 | 0.3568 | 0.449 |
| clockstop | phi1_error_pct | 0.08076 | 0.07628 | 0.09716 | 0.1031 |
| clockstop | phi1_first_pct | 0.08076 | 0.07628 | 0.09716 | 0.1031 |
| clockstop | phi1_second_pct | 0.02881 | 0.02806 | 0.01836 | 0.03229 |
| clockstop | phi1_third_pct | 0.01661 | 0.01751 | 0.01113 | 0.01619 |
| clockstop | phi2_error_pct | -0.004983 | -0.004633 | 0.003658 | -0.0037 |
| clockstop | phi2_first_pct | -0.004983 | -0.004633 | -0.003542 | -0.00355 |
| clockstop | phi2_second_pct | -0.002358 | 0.001092 | 0.002883 | -0.0037 |
| clockstop | phi2_third_pct | -0.001358 | -0.0004833 | 0.003658 | -0.001125 |
| clockstop | ready_full | 1.2 | 1.14 | 1.14 | 1.26 |
| supply | code_max0 | 2.4 | 2.28 | 2.28 | 2.52 |
| supply | code_max1 | 2.4 | 2.28 | 2.28 | 2.52 |
| supply | code_min0 | 2.4 | 2.28 | 2.28 | 2.52 |
| supply | code_min1 | 2.4 | 2.28 | 2.28 | 2.52 |
| supply | fs_move_mv | 0.6765 | 0.5714 | 0.5617 | 0.7638 |
| supply | r0_fs_phi1_back_0 | 0.3933 | 0.3593 | 0.3558 | 0.435 |
| supply | r0_fs_phi1_back_1 | 0.3936 | 0.3587 | 0.3559 | 0.4348 |
| supply | r0_fs_phi1_back_mv | 0.2586 | -0.5714 | 0.1291 | -0.2372 |
| supply | r0_fs_phi1_step_0 | 0.3931 | 0.3594 | 0.3563 | 0.4346 |
| supply | r0_fs_phi1_step_1 | 0.3933 | 0.3593 | 0.3558 | 0.435 |
| supply | r0_fs_phi1_step_mv | 0.1854 | -0.1448 | -0.5617 | 0.4607 |
| supply | r0_fs_phi2_back_0 | 0.3932 | 0.362 | 0.3588 | 0.4309 |
| supply | r0_fs_phi2_back_1 | 0.3933 | 0.3618 | 0.3589 | 0.4308 |
| supply | r0_fs_phi2_back_mv | 0.0483 | -0.2671 | 0.0735 | -0.0766 |
| supply | r0_fs_phi2_step_0 | 0.3926 | 0.3622 | 0.3598 | 0.4297 |
| supply | r0_fs_phi2_step_1 | 0.3925 | 0.3624 | 0.3597 | 0.4297 |
| supply | r0_fs_phi2_step_mv | -0.0766 | 0.1941 | -0.1056 | 0.0559 |
| supply | r0_rest_phi1_back_0 | -0.007524 | -0.007475 | -0.007465 | -0.007585 |
| supply | r0_rest_phi1_back_1 | -0.007525 | -0.007474 | -0.007466 | -0.007584 |
| supply | r0_rest_phi1_back_mv | -0.000641 | 0.000714 | -0.001073 | 0.001714 |
| supply | r0_rest_phi1_step_0 | -0.007523 | -0.007472 | -0.007462 | -0.007588 |
| supply | r0_rest_phi1_step_1 | -0.007524 | -0.007475 | -0.007465 | -0.007585 |
| supply | r0_rest_phi1_step_mv | -0.001094 | -0.002729 | -0.00295 | 0.002362 |
| supply | r0_rest_phi2_back_0 | -0.007527 | -0.007476 | -0.007462 | -0.007587 |
| supply | r0_rest_phi2_back_1 | -0.007423 | -0.007383 | -0.007368 | -0.007702 |
| supply | r0_rest_phi2_back_mv | 0.1037 | 0.09362 | 0.09358 | -0.1154 |
| supply | r0_rest_phi2_step_0 | -0.007525 | -0.007473 | -0.007459 | -0.00759 |
| supply | r0_rest_phi2_step_1 | -0.007628 | -0.007567 | -0.007553 | -0.007474 |
| supply | r0_rest_phi2_step_mv | -0.1035 | -0.09381 | -0.09352 | 0.1156 |
| supply | r1_fs_phi1_back_0 | 0.3985 | 0.3647 | 0.362 | 0.4407 |
| supply | r1_fs_phi1_back_1 | 0.3992 | 0.3648 | 0.3625 | 0.44 |
| supply | r1_fs_phi1_back_mv | 0.6765 | 0.095 | 0.463 | -0.7638 |
| supply | r1_fs_phi1_step_0 | 0.3985 | 0.3648 | 0.3622 | 0.4402 |
| supply | r1_fs_phi1_step_1 | 0.3985 | 0.3647 | 0.362 | 0.4407 |
| supply | r1_fs_phi1_step_mv | -0.0494 | -0.0349 | -0.2013 | 0.5108 |
| supply | r1_fs_phi2_back_0 | 0.3984 | 0.3658 | 0.3627 | 0.4383 |
| supply | r1_fs_phi2_back_1 | 0.3983 | 0.3657 | 0.3627 | 0.4384 |
| supply | r1_fs_phi2_back_mv | -0.125 | -0.1216 | -0.0316 | 0.1018 |
| supply | r1_fs_phi2_step_0 | 0.3981 | 0.3657 | 0.363 | 0.438 |
| supply | r1_fs_phi2_step_1 | 0.3981 | 0.3659 | 0.363 | 0.4378 |
| supply | r1_fs_phi2_step_mv | 0.0702 | 0.1704 | -0.0435 | -0.1675 |
| supply | rest_move_mv | 0.1037 | 0.09381 | 0.09358 | 0.1156 |
| supply | step_mv | 50 | 50 | 50 | -50 |
| icmrange | range_down_past_sweep | 1 | 1 | 1 | 1 |
| icmrange | range_down_v | 0.3 | 0.3 | 0.3 | 0.3 |
| icmrange | range_up_v | 0.2819 | 0.1568 | 0.1496 | 0.4083 |
| icmrange | up_edge | 0.2819 | 0.1568 | 0.1496 | 0.4083 |

## 5 Run

The tables were made by `make records`, which runs
`signoff sim records/bobrec.toml BENCH --corner CORNER --samples 0 -j 1`
once for each bench and corner, several at a time (the make variable
PARALLEL), and collects the figures with `scripts/collect_figures.py`. The
20 runs took 144.5 CPU minutes and 53.2 minutes of
wall time.

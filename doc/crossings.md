# Bobrec at the crossings of the ranges

The crossing run simulates each block's shortest bench once at every crossing
of the specification's ranges of process, supply, temperature and passives.
It is a record outside CI. The locked rows are still judged at the four
corners of the sign-off configuration, and the crossings add no row. Every
figure below comes from the schematic (transistors with estimated wire loads,
nominal devices).

## 1 Corners

The crossings are the corners below.

| corner | devices | supply (V) | temperature (C) | rppd | MIM | hbt | chosen as |
|---|---|---|---|---|---|---|---|
| cold | ss | 1.14 | -40 | wcs | wcs | wcs | slow and cold, exactly the locked corner of that name |
| fast_hot | ff | 1.14 | 105 | bcs | bcs | bcs | fast devices hot on the low supply, with every passive small |
| slow_bcs | ss | 1.14 | -40 | bcs | bcs | wcs | slow devices cold, where their thresholds leave the mid-rail switches, the comparator and the PMOS inputs the least overdrive |
| fast_wcs | ff | 1.14 | 105 | wcs | wcs | bcs | fast devices hot on the low supply, where the first cut had its longest common-mode tail, with 10 % more capacitance to settle |

## 2 Rows of the specification

Each row of the specification whose bench ran is given below at every
crossing, with signoff's verdict. A row that is not met is marked in bold. A
missed stretch row gates nothing, and a row that the specification sets at the
typical corner alone is printed without a verdict. The rows with mismatch
samples are left out, because the mismatch runs record them.

| row | figure | limit | unit | cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| dc_gain | ota_ac.dc_gain_db | >= 60 | dB | 76.3 | 70.42 | 76.3 | 70.42 |
| phase_margin_range0 | loop.pm_range0_deg | >= 55 | deg | 85.51 | 83.91 | 85.15 | 84.02 |
| phase_margin_range1 | loop.pm_range1_deg | >= 55 | deg | 81.03 | 80.47 | 80.77 | 80.59 |
| cm_phase_margin | cmloop.pm_deg | >= 45 | deg | 62.45 | 68.81 | 64.34 | 66.36 |
| settling_range0 | settle.range0_ns | <= 40 | ns | 25.06 | 31.32 | 23.25 | 33.34 |
| settling_range1 | settle.range1_ns | <= 40 | ns | 35.55 | **65.43 missed** | 32.72 | **44.18 missed** |
| settling_range0_stretch | settle.range0_ns | <= 25 (stretch) | ns | **25.06 missed** | **31.32 missed** | 23.25 | **33.34 missed** |
| settling_range1_stretch | settle.range1_ns | <= 25 (stretch) | ns | **35.55 missed** | **65.43 missed** | **32.72 missed** | **44.18 missed** |
| output_noise | noise.out_uv | <= 600 | uV rms | 400.7 | 535.2 | 439.4 | 486.5 |
| output_noise_stretch | noise.out_uv | <= 400 (stretch) | uV rms | **400.7 missed** | **535.2 missed** | **439.4 missed** | **486.5 missed** |
| offset_after_calibration_corners | convert.offset_after_mv | <= 30 | mV | 7.804 | 6.904 | 7.21 | 7.354 |
| gain_ratio_corners | convert.ratio_error_pct | <= 1 | % | 0.0378 | **2.298 missed** | **2.207 missed** | 0.193 |
| power | convert.power_mw | <= 1.3 at typical | mW | 0.9633 | 1.036 | 0.9588 | 1.038 |
| conversion_typical | convert.fs_error_pct | <= 2 at typical | % | 8.038 | 9.086 | 5.981 | 6.709 |
| conversion | convert.fs_error_pct | <= 15 | % | 8.038 | 9.086 | 5.981 | 6.709 |

## 3 Design aims

The design benches have no row in the specification. Their figures are held
to the aims below, and a figure outside its aim is marked in bold.

| figure | aim | unit | cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|
| comparator.decision_ns | <= 8 | ns | 1.085 | 1.076 | 1.085 | 1.076 |
| switches.ron_series_out_ohm | <= 150 | ohm | 125.7 | 65.99 | 125.7 | 65.99 |
| capdac.span_pos_pf | >= 0.5 | pF | 0.6496 | 0.538 | 0.5379 | 0.6498 |
| capdac.span_neg_pf | <= -0.5 | pF | -0.6496 | -0.538 | -0.5379 | -0.6498 |
| clockgen.ph1_delay_ns | >= 8 and <= 20 | ns | 15.57 | 10.77 | 11.46 | 15 |

## 4 Failures and misses

The run ended with the following failures, missing figures and misses.

- MISSED row: settling_range1 at fast_hot, settle.range1_ns = 65.43 ns (<= 40)
- MISSED row: settling_range1 at fast_wcs, settle.range1_ns = 44.18 ns (<= 40)
- MISSED stretch row: settling_range0_stretch at cold, settle.range0_ns = 25.06 ns (<= 25 (stretch))
- MISSED stretch row: settling_range0_stretch at fast_hot, settle.range0_ns = 31.32 ns (<= 25 (stretch))
- MISSED stretch row: settling_range0_stretch at fast_wcs, settle.range0_ns = 33.34 ns (<= 25 (stretch))
- MISSED stretch row: settling_range1_stretch at cold, settle.range1_ns = 35.55 ns (<= 25 (stretch))
- MISSED stretch row: settling_range1_stretch at fast_hot, settle.range1_ns = 65.43 ns (<= 25 (stretch))
- MISSED stretch row: settling_range1_stretch at slow_bcs, settle.range1_ns = 32.72 ns (<= 25 (stretch))
- MISSED stretch row: settling_range1_stretch at fast_wcs, settle.range1_ns = 44.18 ns (<= 25 (stretch))
- MISSED stretch row: output_noise_stretch at cold, noise.out_uv = 400.7 uV rms (<= 400 (stretch))
- MISSED stretch row: output_noise_stretch at fast_hot, noise.out_uv = 535.2 uV rms (<= 400 (stretch))
- MISSED stretch row: output_noise_stretch at slow_bcs, noise.out_uv = 439.4 uV rms (<= 400 (stretch))
- MISSED stretch row: output_noise_stretch at fast_wcs, noise.out_uv = 486.5 uV rms (<= 400 (stretch))
- MISSED row: gain_ratio_corners at fast_hot, convert.ratio_error_pct = 2.298 % (<= 1)
- MISSED row: gain_ratio_corners at slow_bcs, convert.ratio_error_pct = 2.207 % (<= 1)

## 5 Every figure

Every figure that a bench printed is given below. A figure printed several
times with different values is shown as its range.

| bench | figure | cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| convert | calibration_sequence | 1 | 1 | 1 | 1 |
| convert | fs_error_pct | 8.038 | 9.086 | 5.981 | 6.709 |
| convert | idd | -0.0007989 | -0.0008648 | -0.0007972 | -0.0008638 |
| convert | iexc | -4.948e-05 | -4.631e-05 | -4.522e-05 | -5.047e-05 |
| convert | input_cm_shift_r0_mv | -18.49 | 21.93 | 21.36 | -17.4 |
| convert | input_cm_shift_r1_mv | -14.18 | 17.91 | 15.91 | -11.93 |
| convert | offset_after_mv | 7.804 | 6.904 | 7.21 | 7.354 |
| convert | offset_before_mv | 217.5 | 249.1 | 249.3 | 217 |
| convert | power_mw | 0.9633 | 1.036 | 0.9588 | 1.038 |
| convert | ratio_error_pct | 0.0378 | 2.298 | 2.207 | 0.193 |
| convert | ready_first | 1.14 | 1.14 | 1.14 | 1.14 |
| convert | ready_low | -2.968e-06 | 9.021e-06 | -2.984e-06 | 9.526e-06 |
| convert | ready_second | 1.14 | 1.14 | 1.14 | 1.14 |
| convert | shift0 | -0.01849 | 0.02193 | 0.02136 | -0.0174 |
| convert | shift1 | -0.01418 | 0.01791 | 0.01591 | -0.01193 |
| convert | vn0 | -0.3609 | -0.4192 | -0.4081 | -0.3658 |
| convert | vn1 | -0.3649 | -0.4359 | -0.4208 | -0.3735 |
| convert | vneg_r0_v | -0.3609 | -0.4192 | -0.4081 | -0.3658 |
| convert | vneg_r1_v | -0.3649 | -0.4359 | -0.4208 | -0.3735 |
| convert | vp0 | 0.375 | 0.4335 | 0.421 | 0.3806 |
| convert | vp1 | 0.3708 | 0.4368 | 0.427 | 0.3743 |
| convert | vpos_r0_v | 0.375 | 0.4335 | 0.421 | 0.3806 |
| convert | vpos_r1_v | 0.3708 | 0.4368 | 0.427 | 0.3743 |
| convert | vr0 | 0.007804 | 0.006904 | 0.00721 | 0.007354 |
| convert | vrb | 0.2175 | 0.2491 | 0.2493 | 0.217 |
| convert | vrest_before_v | 0.2175 | 0.2491 | 0.2493 | 0.217 |
| convert | vrest_r0_v | 0.007804 | 0.006904 | 0.00721 | 0.007354 |
| settle | range0_ns | 25.06 | 31.32 | 23.25 | 33.34 |
| settle | range0_select_v | -8.857e-06 | 1.732e-05 | 4.347e-06 | -8.502e-07 |
| settle | range1_ns | 35.55 | 65.43 | 32.72 | 44.18 |
| settle | range1_select_v | 1.14 | 1.14 | 1.14 | 1.14 |
| cmreset | error16 | 0.001125 | 0.006596 | 0.002732 | 0.004855 |
| cmreset | error28 | 0.00117 | 0.006635 | 0.002757 | 0.004926 |
| cmreset | error6 | 0.001436 | 0.006835 | 0.002783 | 0.005542 |
| cmreset | vcm_in_v | 0.2662 | 0.3064 | 0.3059 | 0.2671 |
| cmreset | vocm_error_16_mv | 1.125 | 6.596 | 2.732 | 4.855 |
| cmreset | vocm_error_6_mv | 1.436 | 6.835 | 2.783 | 5.542 |
| cmreset | vocm_error_mv | 1.17 | 6.635 | 2.757 | 4.926 |
| cmreset | vocm_settle_6_mv | 0.2665 | 0.2002 | 0.02606 | 0.616 |
| clockgen | gap_ph1_ph2_ns | 0.4383 | 0.3439 | 0.4383 | 0.3438 |
| clockgen | gap_ph1e_ph1_ns | 0.36 | 0.2514 | 0.36 | 0.2514 |
| clockgen | gap_ph1e_rise_ph1_ns | 0.3482 | 0.2402 | 0.3483 | 0.2402 |
| clockgen | gap_strb_ph2_ns | 0.5319 | 0.6277 | 0.5319 | 0.6277 |
| clockgen | nonoverlap_fall_ns | 13.99 | 9.419 | 9.884 | 13.65 |
| clockgen | nonoverlap_rise_ns | 0.2581 | 0.1894 | 0.2581 | 0.1893 |
| clockgen | ph1_delay_ns | 15.57 | 10.77 | 11.46 | 15 |
| clockgen | ph1_fall_edge_ns | 0.1901 | 0.1633 | 0.1901 | 0.1633 |
| clockgen | ph1_fall_ns | 0.9581 | 0.6641 | 0.9581 | 0.6641 |
| clockgen | ph1_rise_edge_ns | 0.231 | 0.1927 | 0.2302 | 0.1934 |
| clockgen | ph1e_delay_ns | 15.22 | 10.53 | 11.11 | 14.76 |
| clockgen | ph1e_fall_ns | 0.5981 | 0.4127 | 0.5981 | 0.4127 |
| clockgen | ph2_fall_ns | 1.005 | 0.9426 | 1.005 | 0.9426 |
| clockgen | ph2_rise_edge_ns | 0.2221 | 0.1782 | 0.2221 | 0.1783 |
| clockgen | ph2_rise_ns | 1.396 | 1.008 | 1.396 | 1.008 |
| clockgen | strb_delay_ns | 0.4732 | 0.3149 | 0.4732 | 0.3149 |
| clockgen | strb_fall_ns | 0.4932 | 0.3466 | 0.4932 | 0.3466 |
| clockgen | strb_gated_v | 8.769e-05 | 9.791e-05 | 8.771e-05 | 9.791e-05 |
| clockgen | strbmax | 8.769e-05 | 9.791e-05 | 8.771e-05 | 9.791e-05 |
| clockgen | tcf | 1.603e-07 | 1.603e-07 | 1.603e-07 | 1.603e-07 |
| clockgen | tcr | 1.103e-07 | 1.103e-07 | 1.103e-07 | 1.103e-07 |
| clockgen | tf1a | 1.111e-07 | 1.108e-07 | 1.111e-07 | 1.108e-07 |
| clockgen | tf1b | 1.113e-07 | 1.11e-07 | 1.113e-07 | 1.11e-07 |
| clockgen | tp1bh | 1.111e-07 | 1.109e-07 | 1.111e-07 | 1.109e-07 |
| clockgen | tp1ef | 1.108e-07 | 1.107e-07 | 1.108e-07 | 1.107e-07 |
| clockgen | tp1er | 1.755e-07 | 1.708e-07 | 1.714e-07 | 1.75e-07 |
| clockgen | tp1f | 1.112e-07 | 1.109e-07 | 1.112e-07 | 1.109e-07 |
| clockgen | tp1lo | 1.113e-07 | 1.11e-07 | 1.113e-07 | 1.11e-07 |
| clockgen | tp1r | 1.758e-07 | 1.71e-07 | 1.717e-07 | 1.753e-07 |
| clockgen | tp2bh | 1.117e-07 | 1.113e-07 | 1.117e-07 | 1.113e-07 |
| clockgen | tp2f | 1.613e-07 | 1.612e-07 | 1.613e-07 | 1.612e-07 |
| clockgen | tp2lo | 1.116e-07 | 1.112e-07 | 1.116e-07 | 1.112e-07 |
| clockgen | tp2r | 1.116e-07 | 1.113e-07 | 1.116e-07 | 1.113e-07 |
| clockgen | tq1bh | 1.755e-07 | 1.708e-07 | 1.714e-07 | 1.751e-07 |
| clockgen | tq1lo | 1.754e-07 | 1.707e-07 | 1.713e-07 | 1.75e-07 |
| clockgen | tq2bh | 1.615e-07 | 1.614e-07 | 1.615e-07 | 1.614e-07 |
| clockgen | tq2lo | 1.613e-07 | 1.613e-07 | 1.613e-07 | 1.613e-07 |
| clockgen | tr1a | 1.757e-07 | 1.709e-07 | 1.716e-07 | 1.752e-07 |
| clockgen | tr1b | 1.759e-07 | 1.711e-07 | 1.718e-07 | 1.754e-07 |
| clockgen | tr2a | 1.116e-07 | 1.112e-07 | 1.116e-07 | 1.112e-07 |
| clockgen | tr2b | 1.118e-07 | 1.114e-07 | 1.118e-07 | 1.114e-07 |
| clockgen | tsf | 1.107e-07 | 1.106e-07 | 1.107e-07 | 1.106e-07 |
| clockgen | tsr | 1.607e-07 | 1.606e-07 | 1.607e-07 | 1.606e-07 |
| switches | cfix_ff | 824.6 | 675.7 | 675.4 | 825.1 |
| switches | doutn | 0.5721 | 0.5714 | 0.5723 | 0.5712 |
| switches | doutp | 0.5721 | 0.5714 | 0.5723 | 0.5712 |
| switches | exc_settle_ns | 4.152 | 1.756 | 3.557 | 2.039 |
| switches | excb_final_v | 1.567e-08 | 6.848e-05 | 1.567e-08 | 6.848e-05 |
| switches | excb_settle_ns | 3.118 | 2.799 | 2.592 | 3.372 |
| switches | excbend | 1.567e-08 | 6.848e-05 | 1.567e-08 | 6.848e-05 |
| switches | reset_mismatch_ohm | -7.322e-09 | 3.983e-05 | -7.322e-09 | 3.983e-05 |
| switches | ron_dac_lsb_0v6_ohm | 2.542e+04 | 9871 | 2.542e+04 | 9871 |
| switches | ron_dac_lsb_0v_ohm | 2104 | 3101 | 2104 | 3101 |
| switches | ron_dac_msb_0v6_ohm | 3782 | 1194 | 3782 | 1194 |
| switches | ron_dac_msb_0v_ohm | 228.5 | 363 | 228.5 | 363 |
| switches | ron_exc_down_ohm | 349.6 | 413.1 | 349.6 | 413.1 |
| switches | ron_exc_up_ohm | 919.9 | 376.6 | 919.9 | 376.6 |
| switches | ron_excb_down_ohm | 94.45 | 115.6 | 94.45 | 115.6 |
| switches | ron_excb_up_ohm | 612.3 | 272.7 | 612.3 | 272.7 |
| switches | ron_park_in_ohm | 946.9 | 684.2 | 946.9 | 684.2 |
| switches | ron_park_out_ohm | 2270 | 980.8 | 2270 | 980.8 |
| switches | ron_reset_ohm | 416.5 | 319.5 | 416.5 | 319.5 |
| switches | ron_rot_down_ohm | 81.64 | 113.1 | 81.64 | 113.1 |
| switches | ron_rot_up_ohm | 127.1 | 59.54 | 127.1 | 59.54 |
| switches | ron_series_in_ohm | 207.1 | 159.4 | 207.1 | 159.4 |
| switches | ron_series_out_hi_ohm | 220.4 | 114.1 | 220.4 | 114.1 |
| switches | ron_series_out_lo_ohm | 36.75 | 42.54 | 36.75 | 42.54 |
| switches | ron_series_out_ohm | 125.7 | 65.99 | 125.7 | 65.99 |
| switches | ron_short_ohm | 1030 | 693.4 | 1030 | 693.4 |
| switches | rot_final_v | 0.6 | 0.6 | 0.6 | 0.6 |
| switches | rot_settle_ns | 3.141 | 1.51 | 2.733 | 1.731 |
| switches | rotend | 0.6 | 0.6 | 0.6 | 0.6 |
| switches | short_residual_pct | 0.00035 | 0 | 7.5e-05 | 0 |
| switches | stray_100mhz_ff | 1.346e-11 | -1.631e-11 | 1.424e-11 | -1.708e-11 |
| switches | stray_ff | 0 | 4.044e-13 | 0 | 8.089e-13 |
| switches | texc | 6.302e-09 | 3.906e-09 | 5.707e-09 | 4.189e-09 |
| switches | texcb | 5.268e-09 | 4.949e-09 | 4.742e-09 | 5.522e-09 |
| switches | tph2 | 2.15e-09 | 2.15e-09 | 2.15e-09 | 2.15e-09 |
| switches | trot | 5.291e-09 | 3.659e-09 | 4.883e-09 | 3.881e-09 |
| comparator | cin_ff | 50.51 | 51.94 | 50.51 | 51.94 |
| comparator | decision_ns | 1.085 | 1.076 | 1.085 | 1.076 |
| comparator | offset_mv | 0.1025 | 0.1025 | 0.1025 | 0.1025 |
| comparator | qend | 1.14 | 1.14 | 1.14 | 1.14 |
| comparator | tflip | 1.222e-06 | 1.222e-06 | 1.222e-06 | 1.222e-06 |
| comparator | tq | 4.634e-08 | 4.633e-08 | 4.634e-08 | 4.633e-08 |
| comparator | tqb | 7.137e-08 | 7.136e-08 | 7.137e-08 | 7.136e-08 |
| comparator | ts2 | 4.525e-08 | 4.525e-08 | 4.525e-08 | 4.525e-08 |
| comparator | ts3 | 7.025e-08 | 7.025e-08 | 7.025e-08 | 7.025e-08 |
| loop | crossover_range0_hz | 6.736e+07 | 4.908e+07 | 6.668e+07 | 4.966e+07 |
| loop | crossover_range1_hz | 8.808e+07 | 6.346e+07 | 8.907e+07 | 6.302e+07 |
| loop | dc_loop0 | 59.91 | 53.27 | 59.02 | 54.14 |
| loop | dc_loop1 | 68.63 | 61.88 | 68 | 62.52 |
| loop | doublet_hz | 2.625e+09 | 1.964e+09 | 2.625e+09 | 1.964e+09 |
| loop | loop_gain_range0_db | 59.91 | 53.27 | 59.02 | 54.14 |
| loop | loop_gain_range1_db | 68.63 | 61.88 | 68 | 62.52 |
| loop | phase0 | -94.49 | -96.09 | -94.85 | -95.98 |
| loop | phase1 | -98.97 | -99.53 | -99.23 | -99.41 |
| loop | pm_range0_deg | 85.51 | 83.91 | 85.15 | 84.02 |
| loop | pm_range1_deg | 81.03 | 80.47 | 80.77 | 80.59 |
| loop | vcm_in_v | 0.285 | 0.285 | 0.285 | 0.285 |
| loop | vcm_out_v | 0.5687 | 0.5699 | 0.5687 | 0.5699 |
| loop | vout_diff0_v | 1.497e-11 | 1.661e-07 | 5.47e-10 | 1.669e-07 |
| loop | vout_diff1_v | 1.275e-11 | 1.621e-07 | 2.711e-10 | 1.618e-07 |
| cmloop | cm_crossover_range0_hz | 2.889e+07 | 2.207e+07 | 2.803e+07 | 2.293e+07 |
| cmloop | cm_crossover_range1_hz | 1.578e+07 | 1.114e+07 | 1.496e+07 | 1.19e+07 |
| cmloop | cm_loop_gain_db | 42.17 | 39.32 | 42.21 | 41.38 |
| cmloop | phase0 | -117.6 | -111.2 | -115.7 | -113.6 |
| cmloop | phase1 | -110.1 | -103.2 | -108.2 | 254.6 |
| cmloop | pm_deg | 62.45 | 68.81 | 64.34 | 66.36 |
| cmloop | pm_range0_deg | 62.45 | 68.81 | 64.34 | 66.36 |
| cmloop | pm_range1_deg | 69.88 | 76.82 | 71.81 | 434.6 |
| cmloop | vcm_in_v | 0.285 | 0.285 | 0.285 | 0.285 |
| cmloop | vcm_out_v | 0.5687 | 0.5699 | 0.5687 | 0.5699 |
| capdac | major_step_ff | 20.65 | 17.07 | 17.08 | 20.62 |
| capdac | qn | -1.944e-13..1.954e-13 | -1.612e-13..1.616e-13 | -1.609e-13..1.618e-13 | -1.947e-13..1.952e-13 |
| capdac | qp | -1.944e-13..1.954e-13 | -1.612e-13..1.616e-13 | -1.609e-13..1.618e-13 | -1.947e-13..1.952e-13 |
| capdac | reset_code_ff | -10.32 | -8.534 | -8.541 | -10.31 |
| capdac | span_neg_pf | -0.6496 | -0.538 | -0.5379 | -0.6498 |
| capdac | span_pos_pf | 0.6496 | 0.538 | 0.5379 | 0.6498 |
| capdac | step_ff | 20.63 | 17.08 | 17.08 | 20.63 |
| noise | onoise_total_uv | 400.1 | 534.4 | 438.7 | 485.7 |
| noise | out_uv | 400.7 | 535.2 | 439.4 | 486.5 |
| noise | vcm_in_v | 0.285 | 0.285 | 0.285 | 0.285 |
| noise | vcm_out_v | 0.5687 | 0.5699 | 0.5687 | 0.5699 |
| ota_ac | dc_gain | 76.3 | 70.42 | 76.3 | 70.42 |
| ota_ac | dc_gain_db | 76.3 | 70.42 | 76.3 | 70.42 |
| ota_ac | ugf_hz | 7.893e+08 | 5.189e+08 | 7.947e+08 | 5.132e+08 |
| ota_ac | vcm_in_v | 0.285 | 0.285 | 0.285 | 0.285 |
| ota_ac | vcm_out_v | 0.5687 | 0.5697 | 0.5687 | 0.5697 |

## 6 Run

The tables were made by `make crossings`, which runs
`signoff sim crossings/bobrec.toml BENCH --corner CORNER --samples 0 -j 1`
once for each bench and crossing, three at a time, and collects the figures
with `scripts/collect_figures.py`. The 44 runs took 44.8 CPU
minutes and 15.6 minutes of wall time.

# Bobrec at the crossings of the ranges

The crossing run simulates each block's shortest bench once at every crossing
of the specification's ranges of process, supply, temperature and passives.
It is a record outside CI. The locked rows are still judged at the four
corners of the sign-off configuration. Where a bench holds `ota_core`, it is
the drawn cell extracted (capacitance only); every other block is its
schematic with estimated wire loads. Devices are nominal.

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
| dc_gain | ota_ac.dc_gain_db | >= 60 | dB | 70.32 | 68.14 | 70.31 | 68.15 |
| phase_margin_range0 | loop.pm_range0_deg | >= 55 | deg | 87.72 | 84.39 | 87.24 | 84.58 |
| phase_margin_range1 | loop.pm_range1_deg | >= 55 | deg | 82.98 | 81.02 | 82.67 | 81.24 |
| cm_phase_margin | cmloop.pm_deg | >= 45 | deg | 68.6 | 71.17 | 68.98 | 70.73 |
| settling_range0 | settle.range0_ns | <= 40 | ns | 20.87 | 27.76 | 30.39 | 25.48 |
| settling_range1 | settle.range1_ns | <= 40 | ns | 29.48 | 14.98 | 31.83 | 28.67 |
| settling_range0_stretch | settle.range0_ns | <= 25 (stretch) | ns | 20.87 | **27.76 missed** | **30.39 missed** | **25.48 missed** |
| settling_range1_stretch | settle.range1_ns | <= 25 (stretch) | ns | **29.48 missed** | 14.98 | **31.83 missed** | **28.67 missed** |
| output_noise | noise.out_uv | <= 600 | uV rms | 436.2 | 549.2 | 474.7 | 501.9 |
| output_noise_stretch | noise.out_uv | <= 400 (stretch) | uV rms | **436.2 missed** | **549.2 missed** | **474.7 missed** | **501.9 missed** |
| offset_after_calibration_corners | convert.offset_after_mv | <= 30 | mV | 1.464 | 1.192 | 1.491 | 1.725 |
| gain_ratio_corners | convert.ratio_error_pct | <= 1 | % | 0.227 | 0.4332 | 0.3851 | 0.332 |
| power | convert.power_mw | <= 1.3 at typical | mW | 1.028 | 1.086 | 1.033 | 1.085 |
| conversion_typical | convert.fs_error_pct | <= 2 at typical | % | 9.138 | 11.05 | 11.13 | 9.115 |
| conversion | convert.fs_error_pct | <= 15 | % | 9.138 | 11.05 | 11.13 | 9.115 |

## 3 Design aims

The design benches have no row in the specification. Their figures are held
to the aims below, and a figure outside its aim is marked in bold.

| figure | aim | unit | cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|
| comparator.decision_ns | <= 8 | ns | 1.085 | 1.076 | 1.085 | 1.076 |
| switches.ron_series_out_ohm | <= 150 | ohm | 125.7 | 65.99 | 125.7 | 65.99 |
| capdac.span_pos_pf | >= 0.5 | pF | 0.6496 | 0.538 | 0.5379 | 0.6498 |
| capdac.span_neg_pf | <= -0.5 | pF | -0.6496 | -0.538 | -0.5379 | -0.6498 |
| clockgen.ph1_delay_ns | >= 8 and <= 20 | ns | 15.68 | 10.86 | 11.57 | 15.1 |

## 4 Failures and misses

The run ended with the following failures, missing figures and misses.

- MISSING figure: cmstep.fast_tau_r0_ns at cold
- MISSING figure: cmstep.slow_tau_r0_ns at cold
- MISSING figure: cmstep.fast_tau_r0_ns at fast_hot
- MISSING figure: cmstep.slow_tau_r0_ns at fast_hot
- MISSING figure: cmstep.fast_tau_r0_ns at slow_bcs
- MISSING figure: cmstep.slow_tau_r0_ns at slow_bcs
- MISSED stretch row: settling_range0_stretch at fast_hot, settle.range0_ns = 27.76 ns (<= 25 (stretch))
- MISSED stretch row: settling_range0_stretch at slow_bcs, settle.range0_ns = 30.39 ns (<= 25 (stretch))
- MISSED stretch row: settling_range0_stretch at fast_wcs, settle.range0_ns = 25.48 ns (<= 25 (stretch))
- MISSED stretch row: settling_range1_stretch at cold, settle.range1_ns = 29.48 ns (<= 25 (stretch))
- MISSED stretch row: settling_range1_stretch at slow_bcs, settle.range1_ns = 31.83 ns (<= 25 (stretch))
- MISSED stretch row: settling_range1_stretch at fast_wcs, settle.range1_ns = 28.67 ns (<= 25 (stretch))
- MISSED stretch row: output_noise_stretch at cold, noise.out_uv = 436.2 uV rms (<= 400 (stretch))
- MISSED stretch row: output_noise_stretch at fast_hot, noise.out_uv = 549.2 uV rms (<= 400 (stretch))
- MISSED stretch row: output_noise_stretch at slow_bcs, noise.out_uv = 474.7 uV rms (<= 400 (stretch))
- MISSED stretch row: output_noise_stretch at fast_wcs, noise.out_uv = 501.9 uV rms (<= 400 (stretch))

## 5 Every figure

Every figure that a bench printed is given below. A figure printed several
times with different values is shown as its range.

| bench | figure | cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| convert | alternating_error_pct | 0.077 | 0.0908 | 0.0093 | 0.019 |
| convert | calibration_sequence | 1 | 1 | 1 | 1 |
| convert | from_rest_error_pct | 0.0438 | 0.2903 | 0.073 | 0.058 |
| convert | fs_error_pct | 9.138 | 11.05 | 11.13 | 9.115 |
| convert | idd | -0.0008557 | -0.000908 | -0.0008625 | -0.0009049 |
| convert | iexc | -4.96e-05 | -4.644e-05 | -4.534e-05 | -5.059e-05 |
| convert | input_cm_end_mv | -0.265 | 1.696 | -0.2439 | -0.9506 |
| convert | input_cm_ready_r0_mv | -0.407 | 0.2134 | -0.3724 | -1.28 |
| convert | input_cm_ready_r1_mv | -0.4994 | -0.209 | -0.2888 | -1.597 |
| convert | input_cm_shift_r0_mv | -0.5073 | 0.1226 | -0.4933 | -1.435 |
| convert | input_cm_shift_r1_mv | -0.2624 | 0.1693 | -0.05313 | -1.329 |
| convert | offset_after_mv | 1.464 | 1.192 | 1.491 | 1.725 |
| convert | offset_before_mv | 211 | 257.4 | 258.5 | 210.6 |
| convert | power_mw | 1.028 | 1.086 | 1.033 | 1.085 |
| convert | ratio_error_pct | 0.227 | 0.4332 | 0.3851 | 0.332 |
| convert | ready_first | 1.14 | 1.14 | 1.14 | 1.14 |
| convert | ready_low | -3.185e-06 | 8.774e-06 | -3.061e-06 | 9.259e-06 |
| convert | ready_second | 1.14 | 1.14 | 1.14 | 1.14 |
| convert | shift0 | -0.0005073 | 0.0001226 | -0.0004933 | -0.001435 |
| convert | shift1 | -0.0002624 | 0.0001693 | -5.313e-05 | -0.001329 |
| convert | shift_end | -0.000265 | 0.001697 | -0.0002439 | -0.0009506 |
| convert | shift_ready0 | -0.000407 | 0.0002134 | -0.0003724 | -0.00128 |
| convert | shift_ready1 | -0.0004994 | -0.000209 | -0.0002888 | -0.001597 |
| convert | t_ready0 | 2.569e-06 | 2.564e-06 | 2.565e-06 | 2.568e-06 |
| convert | t_ready1 | 4.069e-06 | 4.064e-06 | 4.065e-06 | 4.068e-06 |
| convert | vn0 | -0.362 | -0.4411 | -0.4414 | -0.3618 |
| convert | vn1 | -0.3638 | -0.4439 | -0.4441 | -0.3643 |
| convert | vna1 | -0.3641 | -0.4431 | -0.4446 | -0.3642 |
| convert | vneg_alternate_r1_v | -0.3641 | -0.4431 | -0.4446 | -0.3642 |
| convert | vneg_r0_v | -0.362 | -0.4411 | -0.4414 | -0.3618 |
| convert | vneg_r1_v | -0.3638 | -0.4439 | -0.4441 | -0.3643 |
| convert | vneg_static_r1_v | -0.3642 | -0.4435 | -0.4445 | -0.3643 |
| convert | vns1 | -0.3642 | -0.4435 | -0.4445 | -0.3642 |
| convert | vp0 | 0.3649 | 0.4435 | 0.4442 | 0.3652 |
| convert | vp1 | 0.3648 | 0.4445 | 0.4449 | 0.3652 |
| convert | vpa1 | 0.3646 | 0.4437 | 0.4452 | 0.365 |
| convert | vpos_alternate_r1_v | 0.3646 | 0.4437 | 0.4452 | 0.365 |
| convert | vpos_r0_v | 0.3649 | 0.4435 | 0.4442 | 0.3652 |
| convert | vpos_r1_v | 0.3648 | 0.4446 | 0.4449 | 0.3652 |
| convert | vpos_static_r1_v | 0.3649 | 0.4434 | 0.4452 | 0.365 |
| convert | vps1 | 0.3649 | 0.4434 | 0.4452 | 0.365 |
| convert | vr0 | 0.001464 | 0.001192 | 0.001491 | 0.001725 |
| convert | vrb | 0.211 | 0.2574 | 0.2585 | 0.2106 |
| convert | vrest_before_v | 0.211 | 0.2574 | 0.2585 | 0.2106 |
| convert | vrest_r0_v | 0.001464 | 0.001192 | 0.001491 | 0.001725 |
| settle | range0_error_40ns_pct | 0.0065 | 0.0067 | -0 | 0.0114 |
| settle | range0_icm_40ns_mv | 2.304 | -0.3557 | -1.648 | 0.5335 |
| settle | range0_icm_end_mv | 6.138 | -2.932 | 1.233 | -2.992 |
| settle | range0_ns | 20.87 | 27.76 | 30.39 | 25.48 |
| settle | range0_ocm_40ns_mv | -0.1191 | 0.0179 | 0.0885 | -0.0375 |
| settle | range0_select_v | 1.058e-06 | 6.378e-06 | -1.532e-06 | 9.627e-06 |
| settle | range1_error_40ns_pct | 0.0163 | 0.0083 | -0.0306 | -0.0083 |
| settle | range1_icm_40ns_mv | -0.333 | 1.544 | 1.529 | -0.0685 |
| settle | range1_icm_end_mv | 0.1233 | 1.439 | 1.452 | -0.7819 |
| settle | range1_ns | 29.48 | 14.98 | 31.83 | 28.67 |
| settle | range1_ocm_40ns_mv | -0.1653 | 0.1727 | 0.2214 | 0.119 |
| settle | range1_select_v | 1.14 | 1.14 | 1.14 | 1.14 |
| cmreset | error16 | -0.009186 | -0.001916 | -0.01064 | -0.001499 |
| cmreset | error28 | -0.009172 | -0.001928 | -0.01064 | -0.001537 |
| cmreset | error6 | -0.00935 | -0.001697 | -0.0108 | -0.001258 |
| cmreset | vcm_in_v | 0.2852 | 0.2858 | 0.2852 | 0.284 |
| cmreset | vocm_error_16_mv | 9.186 | 1.916 | 10.64 | 1.499 |
| cmreset | vocm_error_6_mv | 9.35 | 1.697 | 10.8 | 1.258 |
| cmreset | vocm_error_mv | 9.172 | 1.928 | 10.64 | 1.537 |
| cmreset | vocm_settle_6_mv | 0.1781 | 0.2309 | 0.1647 | 0.2782 |
| cmstep | creep_50_r0_mv | 0.0255 | -0.0294 | -0.0027 | 0.0744 |
| cmstep | creep_50_r1_mv | -0.0359 | -0.0092 | 0.0414 | 0.049 |
| cmstep | err_40_r0_pct | 0.009548 | -0.005568 | -0.003815 | 0.002287 |
| cmstep | err_40_r1_pct | 0.01215 | 0.01409 | -0.03049 | -0.004908 |
| cmstep | fast_tau_r0_ns | MISSING | MISSING | MISSING | 2.766 |
| cmstep | icm_fs0 | 0.0006883 | 0.0002347 | 0.0001131 | -0.001081 |
| cmstep | icm_fs1 | -0.0004731 | 6.506e-05 | -0.0009954 | -0.001638 |
| cmstep | icm_fs_r0_mv | 0.6883 | 0.2347 | 0.1131 | -1.081 |
| cmstep | icm_fs_r1_mv | -0.4731 | 0.06506 | -0.9954 | -1.638 |
| cmstep | icm_rest0 | -0.0003852 | -0.0008157 | -6.259e-05 | -0.0007516 |
| cmstep | icm_rest1 | -0.0004445 | -0.0001213 | -0.0002501 | -0.001361 |
| cmstep | icm_rest_r0_mv | -0.3852 | -0.8157 | -0.06259 | -0.7516 |
| cmstep | icm_rest_r1_mv | -0.4445 | -0.1213 | -0.2501 | -1.361 |
| cmstep | ocm_12_0 | 0.5984 | 0.5458 | 0.5972 | 0.5498 |
| cmstep | ocm_12_1 | 0.6309 | 0.5583 | 0.6269 | 0.5633 |
| cmstep | ocm_150_0 | 0.5975 | 0.5484 | 0.5971 | 0.5494 |
| cmstep | ocm_150_1 | 0.5981 | 0.547 | 0.5968 | 0.548 |
| cmstep | ocm_40_0 | 0.5974 | 0.5482 | 0.5971 | 0.5492 |
| cmstep | ocm_40_1 | 0.5979 | 0.5469 | 0.597 | 0.5478 |
| cmstep | ocm_40_r0_mv | -0.1363 | -0.1617 | -0.022 | -0.1277 |
| cmstep | ocm_40_r1_mv | -0.2034 | -0.098 | 0.1567 | -0.0578 |
| cmstep | ocm_50_0 | 0.5975 | 0.5483 | 0.5971 | 0.5494 |
| cmstep | ocm_50_1 | 0.5981 | 0.547 | 0.5969 | 0.548 |
| cmstep | ocm_6_0 | 0.5962 | 0.5528 | 0.596 | 0.5532 |
| cmstep | ocm_6_1 | 0.5498 | 0.5166 | 0.5405 | 0.5233 |
| cmstep | ocm_fin0 | 0.5975 | 0.5484 | 0.5971 | 0.5493 |
| cmstep | ocm_fin1 | 0.5981 | 0.547 | 0.5968 | 0.5479 |
| cmstep | ocm_fp1_0 | 0.6022 | 0.5578 | 0.6036 | 0.5572 |
| cmstep | ocm_fp1_1 | 0.604 | 0.5543 | 0.6036 | 0.5535 |
| cmstep | ocm_fp2_0 | 0.5976 | 0.5488 | 0.5975 | 0.5503 |
| cmstep | ocm_fp2_1 | 0.599 | 0.5468 | 0.5977 | 0.5478 |
| cmstep | ocm_fp40_0 | 0.5975 | 0.5487 | 0.5975 | 0.5501 |
| cmstep | ocm_fp40_1 | 0.5988 | 0.5467 | 0.5978 | 0.5477 |
| cmstep | ocm_fs_40_r0_mv | -0.1581 | -0.1216 | -0.0188 | -0.1983 |
| cmstep | ocm_fs_40_r1_mv | -0.1617 | -0.0769 | 0.1063 | -0.1005 |
| cmstep | ocm_phase_fs_r0_mv | -4.56 | -9.049 | -6.125 | -6.982 |
| cmstep | ocm_phase_fs_r1_mv | -5.03 | -7.535 | -5.932 | -5.72 |
| cmstep | ocm_phase_rest_r0_mv | -4.625 | -9.735 | -5.985 | -7.841 |
| cmstep | ocm_phase_rest_r1_mv | -5.72 | -7.919 | -6.803 | -6.373 |
| cmstep | ocm_phase_swing_r0_mv | 0.0652 | 0.686 | -0.1407 | 0.8588 |
| cmstep | ocm_phase_swing_r1_mv | 0.6901 | 0.3835 | 0.8711 | 0.6531 |
| cmstep | ocm_rp1_0 | 0.5984 | 0.5603 | 0.6002 | 0.5602 |
| cmstep | ocm_rp1_1 | 0.6031 | 0.5548 | 0.6027 | 0.554 |
| cmstep | ocm_rp2_0 | 0.5937 | 0.5506 | 0.5942 | 0.5523 |
| cmstep | ocm_rp2_1 | 0.5974 | 0.5469 | 0.5959 | 0.5477 |
| cmstep | slow_tau_r0_ns | MISSING | MISSING | MISSING | 428.1 |
| cmstep | sum_40_0 | 0.2865 | 0.2847 | 0.2857 | 0.2822 |
| cmstep | sum_40_1 | 0.2844 | 0.2851 | 0.2842 | 0.2834 |
| cmstep | sum_40_r0_mv | -0.1127 | -0.1311 | -0.0858 | -0.1859 |
| cmstep | sum_40_r1_mv | -0.1604 | -0.138 | -0.0017 | -0.1561 |
| cmstep | sum_fin0 | 0.2866 | 0.2848 | 0.2858 | 0.2824 |
| cmstep | sum_fin1 | 0.2845 | 0.2852 | 0.2842 | 0.2835 |
| cmstep | vl_0 | 0.4496 | 0.09155 | 0.0742 | 0.4451 |
| cmstep | vl_1 | 0.4508 | 0.1027 | 0.07484 | 0.4378 |
| cmstep | vl_r0_v | 0.4496 | 0.09155 | 0.0742 | 0.4451 |
| cmstep | vl_r1_v | 0.4508 | 0.1027 | 0.07484 | 0.4378 |
| cmstep | vod_40_0 | 0.3562 | 0.4339 | 0.4351 | 0.3556 |
| cmstep | vod_40_1 | 0.3628 | 0.4423 | 0.443 | 0.3628 |
| cmstep | vod_fin0 | 0.3562 | 0.434 | 0.4351 | 0.3556 |
| cmstep | vod_fin1 | 0.3627 | 0.4422 | 0.4431 | 0.3629 |
| cmstep | vod_rest0 | -0.007257 | -0.007867 | -0.007912 | -0.007239 |
| cmstep | vod_rest1 | -0.001816 | -0.001966 | -0.00198 | -0.001816 |
| clockgen | gap_ph1_ph2_ns | 0.4443 | 0.3153 | 0.4444 | 0.3153 |
| clockgen | gap_ph1e_ph1_ns | 0.4149 | 0.3047 | 0.4148 | 0.3046 |
| clockgen | gap_ph1e_rise_ph1_ns | 0.3913 | 0.2724 | 0.3913 | 0.2725 |
| clockgen | gap_strb_ph2_ns | 0.5349 | 0.6306 | 0.5349 | 0.6308 |
| clockgen | nonoverlap_fall_ns | 14.01 | 9.433 | 9.903 | 13.67 |
| clockgen | nonoverlap_rise_ns | 0.2527 | 0.151 | 0.2527 | 0.151 |
| clockgen | ph1_delay_ns | 15.68 | 10.86 | 11.57 | 15.1 |
| clockgen | ph1_fall_edge_ns | 0.2127 | 0.1887 | 0.2127 | 0.1886 |
| clockgen | ph1_fall_ns | 1.08 | 0.7731 | 1.08 | 0.7731 |
| clockgen | ph1_rise_edge_ns | 0.263 | 0.235 | 0.2622 | 0.2357 |
| clockgen | ph1e_delay_ns | 15.29 | 10.59 | 11.18 | 14.82 |
| clockgen | ph1e_fall_ns | 0.6649 | 0.4684 | 0.6649 | 0.4685 |
| clockgen | ph2_fall_ns | 1.065 | 0.9934 | 1.065 | 0.9938 |
| clockgen | ph2_rise_edge_ns | 0.2222 | 0.178 | 0.2222 | 0.178 |
| clockgen | ph2_rise_ns | 1.524 | 1.088 | 1.524 | 1.088 |
| clockgen | phs_close_ns | 38.77 | 27.08 | 26.83 | 39.65 |
| clockgen | phs_lead_ns | 11.76 | 23.28 | 23.7 | 10.72 |
| clockgen | phs_open_ns | 27.09 | 18.02 | 19.05 | 26.18 |
| clockgen | strb_delay_ns | 0.5304 | 0.3628 | 0.5301 | 0.363 |
| clockgen | strb_fall_ns | 0.5512 | 0.3967 | 0.5512 | 0.3967 |
| clockgen | strb_gated_v | 7.132e-05 | 8.974e-05 | 7.173e-05 | 8.973e-05 |
| clockgen | strbmax | 7.132e-05 | 8.974e-05 | 7.173e-05 | 8.973e-05 |
| clockgen | tcf | 1.603e-07 | 1.603e-07 | 1.603e-07 | 1.603e-07 |
| clockgen | tcr | 1.103e-07 | 1.103e-07 | 1.103e-07 | 1.103e-07 |
| clockgen | tf1a | 1.112e-07 | 1.109e-07 | 1.112e-07 | 1.109e-07 |
| clockgen | tf1b | 1.114e-07 | 1.111e-07 | 1.114e-07 | 1.111e-07 |
| clockgen | tp1bh | 1.113e-07 | 1.11e-07 | 1.113e-07 | 1.11e-07 |
| clockgen | tp1ef | 1.109e-07 | 1.107e-07 | 1.109e-07 | 1.107e-07 |
| clockgen | tp1er | 1.755e-07 | 1.708e-07 | 1.714e-07 | 1.751e-07 |
| clockgen | tp1f | 1.113e-07 | 1.11e-07 | 1.113e-07 | 1.11e-07 |
| clockgen | tp1lo | 1.114e-07 | 1.111e-07 | 1.114e-07 | 1.111e-07 |
| clockgen | tp1r | 1.759e-07 | 1.711e-07 | 1.718e-07 | 1.753e-07 |
| clockgen | tp2bh | 1.119e-07 | 1.114e-07 | 1.119e-07 | 1.114e-07 |
| clockgen | tp2f | 1.613e-07 | 1.612e-07 | 1.613e-07 | 1.612e-07 |
| clockgen | tp2lo | 1.117e-07 | 1.113e-07 | 1.117e-07 | 1.113e-07 |
| clockgen | tp2r | 1.118e-07 | 1.113e-07 | 1.118e-07 | 1.113e-07 |
| clockgen | tq1bh | 1.756e-07 | 1.709e-07 | 1.715e-07 | 1.751e-07 |
| clockgen | tq1lo | 1.755e-07 | 1.708e-07 | 1.714e-07 | 1.75e-07 |
| clockgen | tq2bh | 1.616e-07 | 1.614e-07 | 1.616e-07 | 1.614e-07 |
| clockgen | tq2lo | 1.614e-07 | 1.613e-07 | 1.614e-07 | 1.613e-07 |
| clockgen | tqf | 1.49e-07 | 1.373e-07 | 1.371e-07 | 1.499e-07 |
| clockgen | tqr | 1.373e-07 | 1.283e-07 | 1.293e-07 | 1.364e-07 |
| clockgen | tr1a | 1.758e-07 | 1.71e-07 | 1.717e-07 | 1.753e-07 |
| clockgen | tr1b | 1.761e-07 | 1.713e-07 | 1.72e-07 | 1.755e-07 |
| clockgen | tr2a | 1.117e-07 | 1.113e-07 | 1.117e-07 | 1.113e-07 |
| clockgen | tr2b | 1.119e-07 | 1.114e-07 | 1.119e-07 | 1.114e-07 |
| clockgen | tsf | 1.108e-07 | 1.106e-07 | 1.108e-07 | 1.106e-07 |
| clockgen | tsr | 1.608e-07 | 1.606e-07 | 1.608e-07 | 1.606e-07 |
| switches | cfix_ff | 824.6 | 675.7 | 675.4 | 825.1 |
| switches | doutn | 0.5721 | 0.5715 | 0.5724 | 0.5714 |
| switches | doutp | 0.5721 | 0.5715 | 0.5724 | 0.5714 |
| switches | exc_settle_ns | 4.152 | 1.756 | 3.557 | 2.039 |
| switches | excb_final_v | 1.567e-08 | 6.848e-05 | 1.567e-08 | 6.848e-05 |
| switches | excb_settle_ns | 3.118 | 2.799 | 2.592 | 3.372 |
| switches | excbend | 1.567e-08 | 6.848e-05 | 1.567e-08 | 6.848e-05 |
| switches | reset_mismatch_ohm | 5.013e-09 | 3.983e-05 | 5.013e-09 | 3.983e-05 |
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
| switches | ron_short_ohm | 335.1 | 229.9 | 335.1 | 229.9 |
| switches | rot_final_v | 0.6 | 0.6 | 0.6 | 0.6 |
| switches | rot_settle_ns | 3.141 | 1.51 | 2.733 | 1.731 |
| switches | rotend | 0.6 | 0.6 | 0.6 | 0.6 |
| switches | short_residual_pct | 0 | 0 | 0 | 0 |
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
| loop | crossover_range0_hz | 5.789e+07 | 4.097e+07 | 5.759e+07 | 4.105e+07 |
| loop | crossover_range1_hz | 7.755e+07 | 5.406e+07 | 7.886e+07 | 5.319e+07 |
| loop | dc_loop0 | 53.3 | 50.23 | 52.5 | 51.03 |
| loop | dc_loop1 | 62.21 | 59.08 | 61.62 | 59.69 |
| loop | loop_gain_range0_db | 53.3 | 50.23 | 52.5 | 51.03 |
| loop | loop_gain_range1_db | 62.21 | 59.08 | 61.62 | 59.69 |
| loop | phase0 | -92.28 | -95.61 | -92.76 | -95.42 |
| loop | phase1 | -97.02 | -98.98 | -97.33 | -98.76 |
| loop | pm_range0_deg | 87.72 | 84.39 | 87.24 | 84.58 |
| loop | pm_range1_deg | 82.98 | 81.02 | 82.67 | 81.24 |
| loop | vcm_in_v | 0.285 | 0.285 | 0.285 | 0.285 |
| loop | vcm_out_v | 0.6056 | 0.549 | 0.6059 | 0.5484 |
| loop | vout_diff0_v | -2.289e-10 | 1.352e-07 | 9.048e-12 | 1.356e-07 |
| loop | vout_diff1_v | 1.239e-10 | 1.322e-07 | -2.63e-10 | 1.319e-07 |
| cmloop | cm_crossover_range0_hz | 7.259e+07 | 5.917e+07 | 7.226e+07 | 5.962e+07 |
| cmloop | cm_crossover_range1_hz | 3.467e+07 | 2.673e+07 | 3.446e+07 | 2.697e+07 |
| cmloop | cm_loop_gain_db | 52.81 | 48.9 | 51.9 | 50.11 |
| cmloop | doublet_hz | 2.615e+09 | 1.886e+09 | 2.615e+09 | 1.886e+09 |
| cmloop | phase0 | -111.4 | -108.8 | -111 | -109.3 |
| cmloop | phase1 | -101 | -99.55 | -101.4 | -99.29 |
| cmloop | pm_deg | 68.6 | 71.17 | 68.98 | 70.73 |
| cmloop | pm_range0_deg | 68.6 | 71.17 | 68.98 | 70.73 |
| cmloop | pm_range1_deg | 79.03 | 80.45 | 78.63 | 80.71 |
| cmloop | vcm_in_v | 0.285 | 0.285 | 0.285 | 0.285 |
| cmloop | vcm_out_v | 0.6056 | 0.549 | 0.6059 | 0.5484 |
| capdac | major_step_ff | 20.65 | 17.07 | 17.08 | 20.62 |
| capdac | qn | -1.944e-13..1.954e-13 | -1.612e-13..1.616e-13 | -1.609e-13..1.618e-13 | -1.947e-13..1.952e-13 |
| capdac | qp | -1.944e-13..1.954e-13 | -1.612e-13..1.616e-13 | -1.609e-13..1.618e-13 | -1.947e-13..1.952e-13 |
| capdac | reset_code_ff | -10.32 | -8.534 | -8.541 | -10.31 |
| capdac | span_neg_pf | -0.6496 | -0.538 | -0.5379 | -0.6498 |
| capdac | span_pos_pf | 0.6496 | 0.538 | 0.5379 | 0.6498 |
| capdac | step_ff | 20.63 | 17.08 | 17.08 | 20.63 |
| noise | onoise_total_uv | 435.1 | 548.3 | 473.5 | 501.1 |
| noise | out_uv | 436.2 | 549.2 | 474.7 | 501.9 |
| noise | vcm_in_v | 0.285 | 0.285 | 0.285 | 0.285 |
| noise | vcm_out_v | 0.6056 | 0.549 | 0.6059 | 0.5484 |
| ota_ac | dc_gain | 70.32 | 68.14 | 70.31 | 68.15 |
| ota_ac | dc_gain_db | 70.32 | 68.14 | 70.31 | 68.15 |
| ota_ac | ugf_hz | 7.894e+08 | 4.74e+08 | 7.922e+08 | 4.703e+08 |
| ota_ac | vcm_in_v | 0.285 | 0.285 | 0.285 | 0.285 |
| ota_ac | vcm_out_v | 0.6056 | 0.5488 | 0.6059 | 0.5481 |

## 6 Run

The tables were made by `make crossings`, which runs
`signoff sim crossings/bobrec.toml BENCH --corner CORNER --samples 0 -j 1`
once for each bench and crossing, three at a time, and collects the figures
with `scripts/collect_figures.py`. The 48 runs took 70.9 CPU
minutes and 25.8 minutes of wall time.

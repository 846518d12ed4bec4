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
| dc_gain | ota_ac.dc_gain_db | >= 60 | dB | 70.34 | 68.15 | 70.34 | 68.15 |
| phase_margin_range0 | loop.pm_range0_deg | >= 55 | deg | 87.72 | 84.42 | 87.25 | 84.61 |
| phase_margin_range1 | loop.pm_range1_deg | >= 55 | deg | 82.91 | 81.03 | 82.62 | 81.24 |
| cm_phase_margin | cmloop.pm_deg | >= 45 | deg | 62.52 | 64.62 | 60.54 | 63.79 |
| settling_range0 | settle.range0_ns | <= 40 | ns | 21.52 | 28.16 | 24.77 | 27.18 |
| settling_range1 | settle.range1_ns | <= 40 | ns | 30.82 | 23.06 | 33.21 | 16.2 |
| settling_range0_stretch | settle.range0_ns | <= 25 (stretch) | ns | 21.52 | **28.16 missed** | 24.77 | **27.18 missed** |
| settling_range1_stretch | settle.range1_ns | <= 25 (stretch) | ns | **30.82 missed** | 23.06 | **33.21 missed** | 16.2 |
| output_noise | noise.out_uv | <= 600 | uV rms | 435.9 | 548.8 | 474.4 | 501.4 |
| output_noise_stretch | noise.out_uv | <= 400 (stretch) | uV rms | **435.9 missed** | **548.8 missed** | **474.4 missed** | **501.4 missed** |
| offset_after_calibration_corners | convert.offset_after_mv | <= 30 | mV | 1.752 | 0.3026 | 0.6851 | 4.898 |
| gain_ratio_corners | convert.ratio_error_pct | <= 1 | % | 0.0075 | 0.6494 | 0.253 | 0.1613 |
| power | convert.power_mw | <= 1.3 at typical | mW | 1.087 | 1.131 | 1.087 | 1.133 |
| conversion_typical | convert.fs_error_pct | <= 2 at typical | % | 8.889 | 10.54 | 10.07 | 7.835 |
| conversion | convert.fs_error_pct | <= 15 | % | 8.889 | 10.54 | 10.07 | 7.835 |

## 3 Design aims

The design benches have no row in the specification. Their figures are held
to the aims below, and a figure outside its aim is marked in bold.

| figure | aim | unit | cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|
| comparator.decision_ns | <= 8 | ns | 1.085 | 1.076 | 1.085 | 1.076 |
| switches.ron_series_out_ohm | <= 150 | ohm | 125.7 | 65.99 | 125.7 | 65.99 |
| capdac.span_pos_pf | >= 0.5 | pF | 0.6496 | 0.5379 | 0.5378 | 0.6497 |
| capdac.span_neg_pf | <= -0.5 | pF | -0.6496 | -0.5379 | -0.5378 | -0.6497 |
| clockgen.ph1_delay_ns | >= 8 and <= 20 | ns | 15.64 | 10.83 | 11.53 | 15.06 |

## 4 Failures and misses

The run ended with the following failures, missing figures and misses.

- MISSING figure: cmstep.slow_tau_r0_ns at cold
- MISSING figure: cmstep.fast_tau_r0_ns at fast_hot
- MISSING figure: cmstep.fast_tau_r0_ns at slow_bcs
- MISSING figure: cmstep.fast_tau_r0_ns at fast_wcs
- MISSED stretch row: settling_range0_stretch at fast_hot, settle.range0_ns = 28.16 ns (<= 25 (stretch))
- MISSED stretch row: settling_range0_stretch at fast_wcs, settle.range0_ns = 27.18 ns (<= 25 (stretch))
- MISSED stretch row: settling_range1_stretch at cold, settle.range1_ns = 30.82 ns (<= 25 (stretch))
- MISSED stretch row: settling_range1_stretch at slow_bcs, settle.range1_ns = 33.21 ns (<= 25 (stretch))
- MISSED stretch row: output_noise_stretch at cold, noise.out_uv = 435.9 uV rms (<= 400 (stretch))
- MISSED stretch row: output_noise_stretch at fast_hot, noise.out_uv = 548.8 uV rms (<= 400 (stretch))
- MISSED stretch row: output_noise_stretch at slow_bcs, noise.out_uv = 474.4 uV rms (<= 400 (stretch))
- MISSED stretch row: output_noise_stretch at fast_wcs, noise.out_uv = 501.4 uV rms (<= 400 (stretch))

## 5 Every figure

Every figure that a bench printed is given below. A figure printed several
times with different values is shown as its range.

| bench | figure | cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| convert | calibration_sequence | 1 | 1 | 1 | 1 |
| convert | fs_error_pct | 8.889 | 10.54 | 10.07 | 7.835 |
| convert | idd | -0.0008976 | -0.0009347 | -0.0008979 | -0.0009368 |
| convert | iexc | -6.817e-05 | -7.117e-05 | -6.801e-05 | -7.082e-05 |
| convert | input_cm_full_r0_mv | -2.821 | 2.956 | 4.12 | -11.76 |
| convert | input_cm_full_r1_mv | -1.885 | 1.153 | 4.185 | -9.265 |
| convert | input_cm_rest_r0_mv | -2.752 | 3.002 | 4.034 | -11.68 |
| convert | input_cm_rest_r1_mv | -1.782 | 0.7442 | 4.172 | -9.8 |
| convert | late0 | 0.2981 | 0.3038 | 0.305 | 0.2891 |
| convert | late0f | 0.2978 | 0.3036 | 0.3048 | 0.2888 |
| convert | late1 | 0.2997 | 0.3028 | 0.3056 | 0.2922 |
| convert | late1f | 0.2992 | 0.3024 | 0.3051 | 0.2919 |
| convert | offset_after_mv | 1.752 | 0.3026 | 0.6851 | 4.898 |
| convert | offset_before_mv | 211 | 255.1 | 253.2 | 215.8 |
| convert | power_mw | 1.087 | 1.131 | 1.087 | 1.133 |
| convert | ratio_error_pct | 0.0075 | 0.6494 | 0.253 | 0.1613 |
| convert | ready_first | 1.14 | 1.14 | 1.14 | 1.14 |
| convert | ready_low | -6.847e-05 | -5.728e-05 | -6.881e-05 | -5.143e-05 |
| convert | ready_second | 1.14 | 1.14 | 1.14 | 1.14 |
| convert | reset0 | 0.3009 | 0.3008 | 0.3009 | 0.3008 |
| convert | reset0f | 0.3006 | 0.3006 | 0.3007 | 0.3006 |
| convert | reset1 | 0.3014 | 0.3021 | 0.3014 | 0.302 |
| convert | reset1f | 0.3011 | 0.3012 | 0.301 | 0.3011 |
| convert | vn0 | -0.3627 | -0.4396 | -0.4399 | -0.3644 |
| convert | vn1 | -0.364 | -0.442 | -0.4404 | -0.3677 |
| convert | vneg_r0_v | -0.3627 | -0.4396 | -0.4399 | -0.3644 |
| convert | vneg_r1_v | -0.364 | -0.442 | -0.4404 | -0.3677 |
| convert | vp0 | 0.3662 | 0.439 | 0.4385 | 0.3741 |
| convert | vp1 | 0.3649 | 0.4423 | 0.4402 | 0.3696 |
| convert | vpos_r0_v | 0.3663 | 0.439 | 0.4385 | 0.3741 |
| convert | vpos_r1_v | 0.3649 | 0.4423 | 0.4402 | 0.3696 |
| convert | vr0 | 0.001752 | -0.0003026 | -0.0006851 | 0.004898 |
| convert | vrb | 0.211 | 0.2551 | 0.2532 | 0.2158 |
| convert | vrest_before_v | 0.211 | 0.2551 | 0.2532 | 0.2158 |
| convert | vrest_r0_v | 0.001752 | -0.0003026 | -0.0006851 | 0.004898 |
| settle | range0_error_40ns_pct | 0.0189 | -0.0051 | 0.0168 | 0.0034 |
| settle | range0_icm_40ns_mv | -4.066 | 9.403 | 17.14 | -17.67 |
| settle | range0_icm_strobe_mv | -3.903 | 9.518 | 17.29 | -17.56 |
| settle | range0_kink_pct | 0 | 0 | 0 | 0 |
| settle | range0_ns | 21.52 | 28.16 | 24.77 | 27.18 |
| settle | range0_ocm_40ns_mv | -0.3085 | 0.1779 | -0.2127 | 0.1818 |
| settle | range0_select_v | -4.688e-07 | 8.93e-06 | -1.656e-06 | 9.28e-06 |
| settle | range1_error_40ns_pct | -0.0025 | -0.0158 | -0.0163 | -0.0074 |
| settle | range1_icm_40ns_mv | -7.854 | 7.809 | 8.4 | -11.82 |
| settle | range1_icm_strobe_mv | -7.747 | 7.809 | 8.498 | -11.8 |
| settle | range1_kink_pct | 0 | 0.0005 | 0.0001 | 0.0003 |
| settle | range1_ns | 30.82 | 23.06 | 33.21 | 16.2 |
| settle | range1_ocm_40ns_mv | -0.05 | 0.3584 | -0.0063 | 0.2626 |
| settle | range1_select_v | 1.14 | 1.14 | 1.14 | 1.14 |
| cmreset | error16 | -0.001108 | -0.001542 | 0.0003188 | -0.002179 |
| cmreset | error28 | -0.001014 | -0.001522 | 0.0003349 | -0.00208 |
| cmreset | error6 | -0.003043 | -0.002412 | -0.0004886 | -0.004268 |
| cmreset | vcm_in_v | 0.2855 | 0.318 | 0.32 | 0.2836 |
| cmreset | vocm_error_16_mv | 1.108 | 1.542 | 0.3188 | 2.179 |
| cmreset | vocm_error_6_mv | 3.043 | 2.412 | 0.4886 | 4.268 |
| cmreset | vocm_error_mv | 1.014 | 1.522 | 0.3349 | 2.08 |
| cmreset | vocm_settle_6_mv | 2.029 | 0.8898 | 0.8235 | 2.188 |
| cmstep | creep_50_r0_mv | 0.0165 | 0.0668 | -0.0737 | 0.1931 |
| cmstep | creep_50_r1_mv | -0.0988 | 0.1235 | -0.2523 | 0.266 |
| cmstep | err_40_r0_pct | 0.002231 | -0.01016 | 0.01002 | -0.007939 |
| cmstep | err_40_r1_pct | -0.01142 | -0.03443 | -0.001063 | -0.04477 |
| cmstep | fast_tau_r0_ns | 1.341 | MISSING | MISSING | MISSING |
| cmstep | icm_fs0 | -0.01385 | 0.0182 | 0.02073 | -0.01609 |
| cmstep | icm_fs1 | -0.008444 | 0.01218 | 0.01616 | -0.01212 |
| cmstep | icm_fs_r0_mv | -13.85 | 18.2 | 20.73 | -16.09 |
| cmstep | icm_fs_r1_mv | -8.444 | 12.18 | 16.16 | -12.12 |
| cmstep | icm_rest0 | -0.01306 | 0.02017 | 0.02143 | -0.01398 |
| cmstep | icm_rest1 | -0.00838 | 0.01305 | 0.01618 | -0.01121 |
| cmstep | icm_rest_r0_mv | -13.06 | 20.17 | 21.43 | -13.98 |
| cmstep | icm_rest_r1_mv | -8.38 | 13.05 | 16.18 | -11.21 |
| cmstep | ocm_12_0 | 0.6073 | 0.5479 | 0.608 | 0.5477 |
| cmstep | ocm_12_1 | 0.6426 | 0.565 | 0.6478 | 0.5601 |
| cmstep | ocm_150_0 | 0.6073 | 0.5488 | 0.6085 | 0.5478 |
| cmstep | ocm_150_1 | 0.6079 | 0.5478 | 0.6083 | 0.5477 |
| cmstep | ocm_40_0 | 0.6074 | 0.5487 | 0.6084 | 0.548 |
| cmstep | ocm_40_1 | 0.608 | 0.5481 | 0.6081 | 0.5483 |
| cmstep | ocm_40_r0_mv | 0.0283 | -0.0912 | -0.1485 | 0.163 |
| cmstep | ocm_40_r1_mv | 0.0156 | 0.3961 | -0.2278 | 0.5618 |
| cmstep | ocm_50_0 | 0.6074 | 0.5489 | 0.6085 | 0.548 |
| cmstep | ocm_50_1 | 0.6079 | 0.5479 | 0.6081 | 0.548 |
| cmstep | ocm_6_0 | 0.6011 | 0.564 | 0.612 | 0.551 |
| cmstep | ocm_6_1 | 0.5413 | 0.5232 | 0.5464 | 0.5146 |
| cmstep | ocm_fin0 | 0.6074 | 0.5488 | 0.6086 | 0.5478 |
| cmstep | ocm_fin1 | 0.608 | 0.5477 | 0.6083 | 0.5477 |
| cmstep | ocm_fp1_0 | 0.6063 | 0.554 | 0.6067 | 0.5509 |
| cmstep | ocm_fp1_1 | 0.6082 | 0.5534 | 0.6076 | 0.5526 |
| cmstep | ocm_fp2_0 | 0.6073 | 0.5484 | 0.609 | 0.5467 |
| cmstep | ocm_fp2_1 | 0.6085 | 0.5476 | 0.6088 | 0.5476 |
| cmstep | ocm_fp40_0 | 0.6073 | 0.5482 | 0.6089 | 0.5467 |
| cmstep | ocm_fp40_1 | 0.6086 | 0.5479 | 0.6088 | 0.5479 |
| cmstep | ocm_fs_40_r0_mv | 0.0065 | -0.1616 | -0.0742 | -0.0349 |
| cmstep | ocm_fs_40_r1_mv | 0.1095 | 0.2419 | 0.0239 | 0.2714 |
| cmstep | ocm_phase_fs_r0_mv | 0.9943 | -5.56 | 2.231 | -4.201 |
| cmstep | ocm_phase_fs_r1_mv | 0.3457 | -5.748 | 1.214 | -4.978 |
| cmstep | ocm_phase_rest_r0_mv | 1.838 | -3.833 | 2.982 | -2.278 |
| cmstep | ocm_phase_rest_r1_mv | 0.5522 | -4.832 | 1.457 | -4.074 |
| cmstep | ocm_phase_swing_r0_mv | -0.8439 | -1.727 | -0.7502 | -1.923 |
| cmstep | ocm_phase_swing_r1_mv | -0.2065 | -0.9161 | -0.2436 | -0.9038 |
| cmstep | ocm_rp1_0 | 0.6013 | 0.5503 | 0.6035 | 0.5448 |
| cmstep | ocm_rp1_1 | 0.6073 | 0.5531 | 0.6068 | 0.5523 |
| cmstep | ocm_rp2_0 | 0.6031 | 0.5465 | 0.6065 | 0.5426 |
| cmstep | ocm_rp2_1 | 0.6078 | 0.5483 | 0.6083 | 0.5482 |
| cmstep | slow_tau_r0_ns | MISSING | 68.76 | 119.4 | 32.02 |
| cmstep | slow_tau_r1_ns | 104.1 | 48.18 | 49.89 | 26.6 |
| cmstep | sum_40_0 | 0.2867 | 0.3181 | 0.3205 | 0.2848 |
| cmstep | sum_40_1 | 0.2914 | 0.3125 | 0.3158 | 0.2882 |
| cmstep | sum_40_r0_mv | -0.064 | -0.0943 | -0.0928 | -0.0523 |
| cmstep | sum_40_r1_mv | -0.0458 | 0.0701 | -0.1456 | 0.1525 |
| cmstep | sum_fin0 | 0.2868 | 0.3182 | 0.3206 | 0.2849 |
| cmstep | sum_fin1 | 0.2914 | 0.3124 | 0.316 | 0.2881 |
| cmstep | vl_0 | 0.3194 | 0.3066 | 0.3212 | 0.3043 |
| cmstep | vl_1 | 0.3264 | 0.3075 | 0.3295 | 0.304 |
| cmstep | vl_r0_v | 0.3194 | 0.3066 | 0.3212 | 0.3043 |
| cmstep | vl_r1_v | 0.3264 | 0.3075 | 0.3295 | 0.304 |
| cmstep | vod_40_0 | 0.3645 | 0.4216 | 0.4206 | 0.3653 |
| cmstep | vod_40_1 | 0.3676 | 0.4333 | 0.4309 | 0.3691 |
| cmstep | vod_fin0 | 0.3645 | 0.4216 | 0.4205 | 0.3653 |
| cmstep | vod_fin1 | 0.3676 | 0.4334 | 0.4309 | 0.3693 |
| cmstep | vod_rest0 | -0.007513 | -0.007531 | -0.007533 | -0.00752 |
| cmstep | vod_rest1 | -0.001881 | -0.001892 | -0.00189 | -0.001883 |
| clockgen | gap_ph1_ph2_ns | 0.4444 | 0.313 | 0.4445 | 0.3129 |
| clockgen | gap_ph1e_ph1_ns | 0.4056 | 0.2972 | 0.4055 | 0.2972 |
| clockgen | gap_ph1e_rise_ph1_ns | 0.3836 | 0.2659 | 0.3836 | 0.2659 |
| clockgen | gap_strb_ph2_ns | 0.5315 | 0.6271 | 0.5315 | 0.6271 |
| clockgen | nonoverlap_fall_ns | 14.01 | 9.429 | 9.897 | 13.66 |
| clockgen | nonoverlap_rise_ns | 0.2527 | 0.1488 | 0.2528 | 0.1487 |
| clockgen | ph1_delay_ns | 15.64 | 10.83 | 11.53 | 15.06 |
| clockgen | ph1_fall_edge_ns | 0.2127 | 0.1887 | 0.2127 | 0.1887 |
| clockgen | ph1_fall_ns | 1.043 | 0.741 | 1.043 | 0.741 |
| clockgen | ph1_rise_edge_ns | 0.263 | 0.2351 | 0.2621 | 0.2358 |
| clockgen | ph1e_delay_ns | 15.26 | 10.56 | 11.15 | 14.8 |
| clockgen | ph1e_fall_ns | 0.6372 | 0.4438 | 0.6373 | 0.4438 |
| clockgen | ph2_fall_ns | 1.028 | 0.9626 | 1.028 | 0.9626 |
| clockgen | ph2_rise_edge_ns | 0.2221 | 0.1781 | 0.222 | 0.1782 |
| clockgen | ph2_rise_ns | 1.487 | 1.054 | 1.487 | 1.054 |
| clockgen | phs_after_ph2_ns | 0.3702 | 0.2467 | 0.3701 | 0.2468 |
| clockgen | phs_close_ns | 50.38 | 50.26 | 50.38 | 50.26 |
| clockgen | phs_lead_ns | 0.1177 | 0.0741 | 0.1177 | 0.0741 |
| clockgen | phs_open_ns | 1.849 | 1.288 | 1.849 | 1.288 |
| clockgen | phu_delay_ns | 0.2809 | 0.1853 | 0.2809 | 0.1854 |
| clockgen | phu_gated_v | 9.47e-05 | 0.00014 | 9.48e-05 | 0.0001314 |
| clockgen | phu_lead_ph1e_ns | 26.92 | 34.37 | 33.32 | 27.85 |
| clockgen | phu_width_ns | 7.996 | 5.178 | 5.702 | 7.458 |
| clockgen | phumax | 9.47e-05 | 0.00014 | 9.48e-05 | 0.0001314 |
| clockgen | strb_delay_ns | 0.4962 | 0.3355 | 0.4962 | 0.3355 |
| clockgen | strb_fall_ns | 0.5122 | 0.363 | 0.5122 | 0.363 |
| clockgen | strb_gated_v | 8.022e-05 | 8.889e-05 | 8.023e-05 | 8.889e-05 |
| clockgen | strbmax | 8.022e-05 | 8.889e-05 | 8.023e-05 | 8.889e-05 |
| clockgen | tcf | 1.603e-07 | 1.603e-07 | 1.603e-07 | 1.603e-07 |
| clockgen | tcr | 1.103e-07 | 1.103e-07 | 1.103e-07 | 1.103e-07 |
| clockgen | tf1a | 1.112e-07 | 1.109e-07 | 1.112e-07 | 1.109e-07 |
| clockgen | tf1b | 1.114e-07 | 1.111e-07 | 1.114e-07 | 1.111e-07 |
| clockgen | tp1bh | 1.112e-07 | 1.109e-07 | 1.112e-07 | 1.109e-07 |
| clockgen | tp1ea | 3.108e-07 | 3.106e-07 | 3.108e-07 | 3.106e-07 |
| clockgen | tp1ef | 1.109e-07 | 1.107e-07 | 1.109e-07 | 1.107e-07 |
| clockgen | tp1er | 1.755e-07 | 1.708e-07 | 1.714e-07 | 1.75e-07 |
| clockgen | tp1er3 | 2.755e-07 | 2.708e-07 | 2.714e-07 | 2.751e-07 |
| clockgen | tp1f | 1.113e-07 | 1.11e-07 | 1.113e-07 | 1.11e-07 |
| clockgen | tp1lo | 1.114e-07 | 1.111e-07 | 1.114e-07 | 1.111e-07 |
| clockgen | tp1r | 1.759e-07 | 1.711e-07 | 1.718e-07 | 1.753e-07 |
| clockgen | tp2bh | 1.118e-07 | 1.114e-07 | 1.118e-07 | 1.114e-07 |
| clockgen | tp2f | 1.613e-07 | 1.612e-07 | 1.613e-07 | 1.612e-07 |
| clockgen | tp2lo | 1.117e-07 | 1.112e-07 | 1.117e-07 | 1.112e-07 |
| clockgen | tp2lo2 | 1.117e-07 | 1.112e-07 | 1.117e-07 | 1.112e-07 |
| clockgen | tp2r | 1.117e-07 | 1.113e-07 | 1.117e-07 | 1.113e-07 |
| clockgen | tq1bh | 1.756e-07 | 1.708e-07 | 1.715e-07 | 1.751e-07 |
| clockgen | tq1lo | 1.754e-07 | 1.708e-07 | 1.713e-07 | 1.75e-07 |
| clockgen | tq2bh | 1.616e-07 | 1.614e-07 | 1.616e-07 | 1.614e-07 |
| clockgen | tq2lo | 1.614e-07 | 1.613e-07 | 1.614e-07 | 1.613e-07 |
| clockgen | tqf | 1.606e-07 | 1.605e-07 | 1.606e-07 | 1.605e-07 |
| clockgen | tqlo | 1.12e-07 | 1.115e-07 | 1.12e-07 | 1.115e-07 |
| clockgen | tqr | 1.121e-07 | 1.115e-07 | 1.121e-07 | 1.115e-07 |
| clockgen | tr1a | 1.758e-07 | 1.71e-07 | 1.717e-07 | 1.752e-07 |
| clockgen | tr1b | 1.76e-07 | 1.712e-07 | 1.719e-07 | 1.755e-07 |
| clockgen | tr2a | 1.117e-07 | 1.112e-07 | 1.117e-07 | 1.112e-07 |
| clockgen | tr2b | 1.119e-07 | 1.114e-07 | 1.119e-07 | 1.114e-07 |
| clockgen | tsf | 1.108e-07 | 1.106e-07 | 1.108e-07 | 1.106e-07 |
| clockgen | tsq | 1.607e-07 | 1.606e-07 | 1.607e-07 | 1.606e-07 |
| clockgen | tsr | 1.607e-07 | 1.606e-07 | 1.607e-07 | 1.606e-07 |
| clockgen | tuf | 2.838e-07 | 2.762e-07 | 2.774e-07 | 2.827e-07 |
| clockgen | tuhi | 2.839e-07 | 2.763e-07 | 2.775e-07 | 2.828e-07 |
| clockgen | tur | 2.758e-07 | 2.71e-07 | 2.717e-07 | 2.752e-07 |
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
| loop | crossover_range0_hz | 5.76e+07 | 4.079e+07 | 5.727e+07 | 4.09e+07 |
| loop | crossover_range1_hz | 7.727e+07 | 5.391e+07 | 7.856e+07 | 5.308e+07 |
| loop | dc_loop0 | 53.3 | 50.22 | 52.51 | 51.03 |
| loop | dc_loop1 | 62.23 | 59.1 | 61.66 | 59.7 |
| loop | loop_gain_range0_db | 53.3 | 50.22 | 52.51 | 51.02 |
| loop | loop_gain_range1_db | 62.23 | 59.1 | 61.66 | 59.7 |
| loop | phase0 | -92.28 | -95.58 | -92.75 | -95.39 |
| loop | phase1 | -97.09 | -98.97 | -97.38 | -98.76 |
| loop | pm_range0_deg | 87.72 | 84.42 | 87.25 | 84.61 |
| loop | pm_range1_deg | 82.91 | 81.03 | 82.62 | 81.24 |
| loop | vcm_in_v | 0.3 | 0.3 | 0.3 | 0.3 |
| loop | vcm_out_v | 0.6042 | 0.5474 | 0.6041 | 0.5471 |
| loop | vout_diff0_v | -2.665e-10 | 1.352e-07 | -6.064e-11 | 1.35e-07 |
| loop | vout_diff1_v | -2.57e-10 | 1.313e-07 | 2.549e-11 | 1.317e-07 |
| cmloop | cm_crossover_range0_hz | 5.544e+07 | 4.445e+07 | 5.358e+07 | 4.634e+07 |
| cmloop | cm_crossover_range1_hz | 2.603e+07 | 1.932e+07 | 2.653e+07 | 1.917e+07 |
| cmloop | cm_loop_gain_db | 47.94 | 53.81 | 48.99 | 54.36 |
| cmloop | doublet_hz | 2.611e+09 | 1.886e+09 | 2.611e+09 | 1.886e+09 |
| cmloop | phase0 | -117.5 | -115.4 | -119.5 | -116.2 |
| cmloop | phase1 | -104.1 | -100.9 | -108.2 | 262.5 |
| cmloop | pm_deg | 62.52 | 64.62 | 60.54 | 63.79 |
| cmloop | pm_range0_deg | 62.52 | 64.62 | 60.54 | 63.79 |
| cmloop | pm_range1_deg | 75.87 | 79.1 | 71.78 | 82.48 |
| cmloop | vcm_in_v | 0.3 | 0.3 | 0.3 | 0.3 |
| cmloop | vcm_out_v | 0.6051 | 0.5485 | 0.605 | 0.5481 |
| capdac | half_step_ff | 10.32 | 8.532 | 8.54 | 10.3 |
| capdac | major_step_ff | 20.65 | 17.06 | 17.08 | 20.61 |
| capdac | qn | -1.946e-13..1.952e-13 | -1.612e-13..1.615e-13 | -1.611e-13..1.616e-13 | -1.948e-13..1.951e-13 |
| capdac | qne | 3.411e-15 | 2.711e-15 | 2.848e-15 | 3.256e-15 |
| capdac | qnh | -2.783e-15 | -2.408e-15 | -2.276e-15 | -2.927e-15 |
| capdac | qp | -1.946e-13..1.952e-13 | -1.612e-13..1.615e-13 | -1.611e-13..1.616e-13 | -1.948e-13..1.951e-13 |
| capdac | qpe | -2.783e-15 | -2.408e-15 | -2.276e-15 | -2.927e-15 |
| capdac | qph | -2.783e-15 | -2.408e-15 | -2.276e-15 | -2.927e-15 |
| capdac | reset_code_ff | -10.32 | -8.532 | -8.54 | -10.3 |
| capdac | span_neg_pf | -0.6496 | -0.5379 | -0.5378 | -0.6497 |
| capdac | span_pos_pf | 0.6496 | 0.5379 | 0.5378 | 0.6497 |
| capdac | step_ff | 20.62 | 17.08 | 17.07 | 20.63 |
| noise | onoise_total_uv | 434.8 | 547.9 | 473.2 | 500.6 |
| noise | out_uv | 435.9 | 548.8 | 474.4 | 501.4 |
| noise | vcm_in_v | 0.3 | 0.3 | 0.3 | 0.3 |
| noise | vcm_out_v | 0.6042 | 0.5474 | 0.6041 | 0.5471 |
| ota_ac | dc_gain | 70.34 | 68.15 | 70.34 | 68.15 |
| ota_ac | dc_gain_db | 70.34 | 68.15 | 70.34 | 68.15 |
| ota_ac | ugf_hz | 7.884e+08 | 4.733e+08 | 7.911e+08 | 4.697e+08 |
| ota_ac | vcm_in_v | 0.3 | 0.3 | 0.3 | 0.3 |
| ota_ac | vcm_out_v | 0.6042 | 0.5473 | 0.6041 | 0.547 |

## 6 Run

The tables were made by `make crossings`, which runs
`signoff sim crossings/bobrec.toml BENCH --corner CORNER --samples 0 -j 1`
once for each bench and crossing, several at a time (the make variable
PARALLEL), and collects the figures with `scripts/collect_figures.py`. The
48 runs took 55.9 CPU minutes and 13.2 minutes of
wall time.

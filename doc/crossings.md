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
| dc_gain | ota_ac.dc_gain_db | >= 60 | dB | 71.29 | 67.67 | 71.29 | 67.67 |
| phase_margin_range0 | loop.pm_range0_deg | >= 55 | deg | 87.63 | 84.41 | 87.14 | 84.6 |
| phase_margin_range1 | loop.pm_range1_deg | >= 55 | deg | 83.1 | 81.04 | 82.78 | 81.25 |
| cm_phase_margin | cmloop.pm_deg | >= 45 | deg | 68.57 | 71.3 | 68.94 | 70.85 |
| settling_range0 | settle.range0_ns | <= 40 | ns | 31.46 | 28.66 | 27.36 | 26.04 |
| settling_range1 | settle.range1_ns | <= 40 | ns | 33.07 | 14.71 | 27.45 | 27.9 |
| settling_range0_stretch | settle.range0_ns | <= 25 (stretch) | ns | **31.46 missed** | **28.66 missed** | **27.36 missed** | **26.04 missed** |
| settling_range1_stretch | settle.range1_ns | <= 25 (stretch) | ns | **33.07 missed** | 14.71 | **27.45 missed** | **27.9 missed** |
| output_noise | noise.out_uv | <= 600 | uV rms | 435.8 | 548.7 | 474.4 | 501.5 |
| output_noise_stretch | noise.out_uv | <= 400 (stretch) | uV rms | **435.8 missed** | **548.7 missed** | **474.4 missed** | **501.5 missed** |
| offset_after_calibration_corners | convert.offset_after_mv | <= 30 | mV | 1.288 | 1.106 | 1.39 | 1.637 |
| gain_ratio_corners | convert.ratio_error_pct | <= 1 | % | 0.3341 | 0.6079 | **1.22 missed** | 0.4424 |
| power | convert.power_mw | <= 1.3 at typical | mW | 1.018 | 1.075 | 1.022 | 1.073 |
| conversion_typical | convert.fs_error_pct | <= 2 at typical | % | 9.277 | 11.04 | 10.3 | 9.228 |
| conversion | convert.fs_error_pct | <= 15 | % | 9.277 | 11.04 | 10.3 | 9.228 |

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
- MISSING figure: cmstep.fast_tau_r0_ns at fast_hot
- MISSING figure: cmstep.fast_tau_r0_ns at slow_bcs
- MISSED stretch row: settling_range0_stretch at cold, settle.range0_ns = 31.46 ns (<= 25 (stretch))
- MISSED stretch row: settling_range0_stretch at fast_hot, settle.range0_ns = 28.66 ns (<= 25 (stretch))
- MISSED stretch row: settling_range0_stretch at slow_bcs, settle.range0_ns = 27.36 ns (<= 25 (stretch))
- MISSED stretch row: settling_range0_stretch at fast_wcs, settle.range0_ns = 26.04 ns (<= 25 (stretch))
- MISSED stretch row: settling_range1_stretch at cold, settle.range1_ns = 33.07 ns (<= 25 (stretch))
- MISSED stretch row: settling_range1_stretch at slow_bcs, settle.range1_ns = 27.45 ns (<= 25 (stretch))
- MISSED stretch row: settling_range1_stretch at fast_wcs, settle.range1_ns = 27.9 ns (<= 25 (stretch))
- MISSED stretch row: output_noise_stretch at cold, noise.out_uv = 435.8 uV rms (<= 400 (stretch))
- MISSED stretch row: output_noise_stretch at fast_hot, noise.out_uv = 548.7 uV rms (<= 400 (stretch))
- MISSED stretch row: output_noise_stretch at slow_bcs, noise.out_uv = 474.4 uV rms (<= 400 (stretch))
- MISSED stretch row: output_noise_stretch at fast_wcs, noise.out_uv = 501.5 uV rms (<= 400 (stretch))
- MISSED row: gain_ratio_corners at slow_bcs, convert.ratio_error_pct = 1.22 % (<= 1)

## 5 Every figure

Every figure that a bench printed is given below. A figure printed several
times with different values is shown as its range.

| bench | figure | cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| convert | alternating_error_pct | 0.0375 | 0.1148 | 0.0278 | 0.0272 |
| convert | calibration_sequence | 1 | 1 | 1 | 1 |
| convert | from_rest_error_pct | 0.0645 | 0.325 | 0.2615 | 0.0605 |
| convert | fs_error_pct | 9.277 | 11.04 | 10.3 | 9.228 |
| convert | idd | -0.000847 | -0.0008984 | -0.0008524 | -0.000895 |
| convert | iexc | -4.956e-05 | -4.639e-05 | -4.53e-05 | -5.054e-05 |
| convert | input_cm_end_mv | -0.415 | 1.864 | -1.06 | -0.8852 |
| convert | input_cm_ready_r0_mv | -0.3269 | 0.192 | -0.2837 | -1.282 |
| convert | input_cm_ready_r1_mv | -0.3897 | -0.301 | -0.1021 | -1.624 |
| convert | input_cm_shift_r0_mv | 0.03595 | 0.4897 | -0.1809 | -1.063 |
| convert | input_cm_shift_r1_mv | -0.2565 | 0.131 | 0.01776 | -1.308 |
| convert | offset_after_mv | 1.288 | 1.106 | 1.39 | 1.637 |
| convert | offset_before_mv | 211 | 257.4 | 258.5 | 210.5 |
| convert | power_mw | 1.018 | 1.075 | 1.022 | 1.073 |
| convert | ratio_error_pct | 0.3341 | 0.6079 | 1.22 | 0.4424 |
| convert | ready_first | 1.14 | 1.14 | 1.14 | 1.14 |
| convert | ready_low | -2.91e-06 | 9.403e-06 | -2.961e-06 | 9.343e-06 |
| convert | ready_second | 1.14 | 1.14 | 1.14 | 1.14 |
| convert | shift0 | 3.595e-05 | 0.0004897 | -0.0001809 | -0.001063 |
| convert | shift1 | -0.0002565 | 0.000131 | 1.776e-05 | -0.001308 |
| convert | shift_end | -0.000415 | 0.001864 | -0.00106 | -0.0008852 |
| convert | shift_ready0 | -0.0003269 | 0.000192 | -0.0002837 | -0.001282 |
| convert | shift_ready1 | -0.0003897 | -0.000301 | -0.0001021 | -0.001624 |
| convert | t_ready0 | 2.369e-06 | 2.364e-06 | 2.365e-06 | 2.368e-06 |
| convert | t_ready1 | 4.069e-06 | 4.064e-06 | 4.065e-06 | 4.068e-06 |
| convert | vn0 | -0.3617 | -0.4404 | -0.4347 | -0.3615 |
| convert | vn1 | -0.3637 | -0.4439 | -0.4409 | -0.3643 |
| convert | vna1 | -0.3641 | -0.4429 | -0.4419 | -0.3641 |
| convert | vneg_alternate_r1_v | -0.3641 | -0.4429 | -0.4419 | -0.3641 |
| convert | vneg_r0_v | -0.3617 | -0.4404 | -0.4347 | -0.3615 |
| convert | vneg_r1_v | -0.3637 | -0.4439 | -0.4409 | -0.3643 |
| convert | vneg_static_r1_v | -0.364 | -0.4434 | -0.4418 | -0.3642 |
| convert | vns1 | -0.364 | -0.4434 | -0.4418 | -0.3642 |
| convert | vp0 | 0.3641 | 0.4425 | 0.437 | 0.3647 |
| convert | vp1 | 0.3645 | 0.4445 | 0.4415 | 0.3651 |
| convert | vpa1 | 0.3647 | 0.4435 | 0.4426 | 0.3649 |
| convert | vpos_alternate_r1_v | 0.3647 | 0.4435 | 0.4426 | 0.3649 |
| convert | vpos_r0_v | 0.3641 | 0.4425 | 0.437 | 0.3647 |
| convert | vpos_r1_v | 0.3645 | 0.4445 | 0.4415 | 0.3651 |
| convert | vpos_static_r1_v | 0.3648 | 0.4432 | 0.4425 | 0.3649 |
| convert | vps1 | 0.3648 | 0.4432 | 0.4425 | 0.3649 |
| convert | vr0 | 0.001288 | 0.001106 | 0.00139 | 0.001637 |
| convert | vrb | 0.211 | 0.2574 | 0.2585 | 0.2105 |
| convert | vrest_before_v | 0.211 | 0.2574 | 0.2585 | 0.2105 |
| convert | vrest_r0_v | 0.001288 | 0.001106 | 0.00139 | 0.001637 |
| settle | range0_error_40ns_pct | -0.0235 | -0.005 | 0.0233 | 0.0087 |
| settle | range0_icm_40ns_mv | 1.587 | -0.2955 | -1.331 | 0.5127 |
| settle | range0_icm_end_mv | 4.766 | -2.55 | 1.072 | -2.554 |
| settle | range0_ns | 31.46 | 28.66 | 27.36 | 26.04 |
| settle | range0_ocm_40ns_mv | -0.0825 | -0.1437 | 0.1132 | -0.1013 |
| settle | range0_select_v | 1.003e-06 | 6.328e-06 | -1.425e-06 | 9.603e-06 |
| settle | range1_error_40ns_pct | -0.0152 | 0.02 | -0.0014 | -0.0032 |
| settle | range1_icm_40ns_mv | -0.9576 | 0.7878 | 1.413 | -0.4504 |
| settle | range1_icm_end_mv | -0.2985 | 0.9822 | 1.606 | -0.7616 |
| settle | range1_ns | 33.07 | 14.71 | 27.45 | 27.9 |
| settle | range1_ocm_40ns_mv | -0.0614 | -0.0182 | 0.1074 | 0.0519 |
| settle | range1_select_v | 1.14 | 1.14 | 1.14 | 1.14 |
| cmreset | error16 | -0.007596 | -0.002336 | -0.008798 | -0.001888 |
| cmreset | error28 | -0.007586 | -0.002349 | -0.008792 | -0.001923 |
| cmreset | error6 | -0.00778 | -0.002133 | -0.008957 | -0.001675 |
| cmreset | vcm_in_v | 0.2852 | 0.2858 | 0.2852 | 0.284 |
| cmreset | vocm_error_16_mv | 7.596 | 2.336 | 8.798 | 1.888 |
| cmreset | vocm_error_6_mv | 7.78 | 2.133 | 8.957 | 1.675 |
| cmreset | vocm_error_mv | 7.586 | 2.349 | 8.792 | 1.923 |
| cmreset | vocm_settle_6_mv | 0.1943 | 0.2161 | 0.1649 | 0.2474 |
| cmstep | creep_50_r0_mv | 0.0233 | -0.1362 | 0.0179 | 0.0322 |
| cmstep | creep_50_r1_mv | -0.0256 | -0.1179 | 0.0126 | 0.0125 |
| cmstep | err_40_r0_pct | -0.00815 | -0.01693 | 0.00453 | -0.0006895 |
| cmstep | err_40_r1_pct | -0.01967 | 0.02338 | -0.003075 | -0.001701 |
| cmstep | fast_tau_r0_ns | MISSING | MISSING | MISSING | 1.721 |
| cmstep | icm_fs0 | 0.0006447 | 0.0002306 | 1.081e-05 | -0.001093 |
| cmstep | icm_fs1 | -0.0005543 | -7.417e-05 | -0.0005103 | -0.001711 |
| cmstep | icm_fs_r0_mv | 0.6447 | 0.2306 | 0.01081 | -1.093 |
| cmstep | icm_fs_r1_mv | -0.5543 | -0.07417 | -0.5103 | -1.711 |
| cmstep | icm_rest0 | -0.0008009 | -0.0006753 | -0.0001 | -0.0007083 |
| cmstep | icm_rest1 | -0.0004309 | -0.0001969 | -0.0001426 | -0.001371 |
| cmstep | icm_rest_r0_mv | -0.8009 | -0.6753 | -0.1 | -0.7083 |
| cmstep | icm_rest_r1_mv | -0.4309 | -0.1969 | -0.1426 | -1.371 |
| cmstep | ocm_12_0 | 0.5654 | 0.5672 | 0.5666 | 0.5724 |
| cmstep | ocm_12_1 | 0.5952 | 0.58 | 0.5998 | 0.5861 |
| cmstep | ocm_150_0 | 0.563 | 0.5704 | 0.5647 | 0.5723 |
| cmstep | ocm_150_1 | 0.5635 | 0.569 | 0.565 | 0.571 |
| cmstep | ocm_40_0 | 0.5628 | 0.57 | 0.5648 | 0.5721 |
| cmstep | ocm_40_1 | 0.5634 | 0.5687 | 0.565 | 0.5708 |
| cmstep | ocm_40_r0_mv | -0.11 | -0.3267 | 0.0418 | -0.1939 |
| cmstep | ocm_40_r1_mv | -0.0844 | -0.2664 | 0.0595 | -0.1095 |
| cmstep | ocm_50_0 | 0.563 | 0.5702 | 0.5647 | 0.5723 |
| cmstep | ocm_50_1 | 0.5634 | 0.5688 | 0.565 | 0.571 |
| cmstep | ocm_6_0 | 0.5642 | 0.5754 | 0.565 | 0.5767 |
| cmstep | ocm_6_1 | 0.5161 | 0.5405 | 0.5066 | 0.5478 |
| cmstep | ocm_fin0 | 0.5629 | 0.5704 | 0.5647 | 0.5723 |
| cmstep | ocm_fin1 | 0.5635 | 0.5689 | 0.565 | 0.5709 |
| cmstep | ocm_fp1_0 | 0.566 | 0.5807 | 0.5665 | 0.5806 |
| cmstep | ocm_fp1_1 | 0.5676 | 0.5772 | 0.5665 | 0.5771 |
| cmstep | ocm_fp2_0 | 0.5629 | 0.5706 | 0.5648 | 0.573 |
| cmstep | ocm_fp2_1 | 0.5642 | 0.5686 | 0.5657 | 0.5707 |
| cmstep | ocm_fp40_0 | 0.5628 | 0.5704 | 0.5649 | 0.5728 |
| cmstep | ocm_fp40_1 | 0.5642 | 0.5684 | 0.5657 | 0.5706 |
| cmstep | ocm_fs_40_r0_mv | -0.1299 | -0.1734 | 0.0237 | -0.2193 |
| cmstep | ocm_fs_40_r1_mv | -0.0641 | -0.1296 | 0.0475 | -0.113 |
| cmstep | ocm_phase_fs_r0_mv | -3.089 | -10.09 | -1.616 | -7.599 |
| cmstep | ocm_phase_fs_r1_mv | -3.392 | -8.672 | -0.8519 | -6.368 |
| cmstep | ocm_phase_rest_r0_mv | -3.852 | -10.09 | -5.007 | -8.126 |
| cmstep | ocm_phase_rest_r1_mv | -4.579 | -8.266 | -5.48 | -6.672 |
| cmstep | ocm_phase_swing_r0_mv | 0.7632 | 0.0016 | 3.391 | 0.5267 |
| cmstep | ocm_phase_swing_r1_mv | 1.187 | -0.406 | 4.628 | 0.3042 |
| cmstep | ocm_rp1_0 | 0.5633 | 0.5828 | 0.5647 | 0.5832 |
| cmstep | ocm_rp1_1 | 0.5671 | 0.5775 | 0.5665 | 0.5776 |
| cmstep | ocm_rp2_0 | 0.5595 | 0.5727 | 0.5597 | 0.5751 |
| cmstep | ocm_rp2_1 | 0.5625 | 0.5692 | 0.561 | 0.5709 |
| cmstep | sum_40_0 | 0.2862 | 0.2847 | 0.2856 | 0.2824 |
| cmstep | sum_40_1 | 0.2843 | 0.285 | 0.2847 | 0.2834 |
| cmstep | sum_40_r0_mv | -0.111 | -0.1555 | -0.0791 | -0.1952 |
| cmstep | sum_40_r1_mv | -0.1117 | -0.2076 | -0.0408 | -0.1785 |
| cmstep | sum_fin0 | 0.2863 | 0.2849 | 0.2857 | 0.2826 |
| cmstep | sum_fin1 | 0.2844 | 0.2852 | 0.2847 | 0.2836 |
| cmstep | vl_0 | 0.4468 | 0.09313 | 0.06502 | 0.4457 |
| cmstep | vl_1 | 0.4398 | 0.1075 | 0.04729 | 0.4404 |
| cmstep | vl_r0_v | 0.4468 | 0.09313 | 0.06502 | 0.4457 |
| cmstep | vl_r1_v | 0.4398 | 0.1075 | 0.04729 | 0.4404 |
| cmstep | vod_40_0 | 0.3559 | 0.4332 | 0.4292 | 0.3553 |
| cmstep | vod_40_1 | 0.3626 | 0.4421 | 0.4403 | 0.3627 |
| cmstep | vod_fin0 | 0.3559 | 0.4333 | 0.4292 | 0.3554 |
| cmstep | vod_fin1 | 0.3626 | 0.442 | 0.4403 | 0.3628 |
| cmstep | vod_rest0 | -0.007263 | -0.007864 | -0.007925 | -0.007237 |
| cmstep | vod_rest1 | -0.001819 | -0.001964 | -0.001989 | -0.001815 |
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
| loop | crossover_range0_hz | 5.807e+07 | 4.09e+07 | 5.779e+07 | 4.098e+07 |
| loop | crossover_range1_hz | 7.841e+07 | 5.393e+07 | 7.98e+07 | 5.307e+07 |
| loop | dc_loop0 | 54.25 | 49.76 | 53.46 | 50.56 |
| loop | dc_loop1 | 63.16 | 58.65 | 62.59 | 59.24 |
| loop | loop_gain_range0_db | 54.25 | 49.76 | 53.46 | 50.56 |
| loop | loop_gain_range1_db | 63.16 | 58.65 | 62.59 | 59.24 |
| loop | phase0 | -92.37 | -95.59 | -92.86 | -95.4 |
| loop | phase1 | -96.9 | -98.96 | -97.22 | -98.75 |
| loop | pm_range0_deg | 87.63 | 84.41 | 87.14 | 84.6 |
| loop | pm_range1_deg | 83.1 | 81.04 | 82.78 | 81.25 |
| loop | vcm_in_v | 0.285 | 0.285 | 0.285 | 0.285 |
| loop | vcm_out_v | 0.5689 | 0.5711 | 0.5689 | 0.5711 |
| loop | vout_diff0_v | -3.972e-07 | 1.309e-07 | -8.037e-07 | 1.313e-07 |
| loop | vout_diff1_v | -2.323e-10 | 1.281e-07 | 1.215e-10 | 1.284e-07 |
| cmloop | cm_crossover_range0_hz | 7.297e+07 | 5.908e+07 | 7.265e+07 | 5.953e+07 |
| cmloop | cm_crossover_range1_hz | 3.509e+07 | 2.666e+07 | 3.492e+07 | 2.69e+07 |
| cmloop | cm_loop_gain_db | 53.86 | 48.25 | 52.96 | 49.45 |
| cmloop | doublet_hz | 2.615e+09 | 1.886e+09 | 2.615e+09 | 1.886e+09 |
| cmloop | phase0 | -111.4 | -108.7 | -111.1 | -109.2 |
| cmloop | phase1 | -101.2 | -99.45 | -101.6 | -99.2 |
| cmloop | pm_deg | 68.57 | 71.3 | 68.94 | 70.85 |
| cmloop | pm_range0_deg | 68.57 | 71.3 | 68.94 | 70.85 |
| cmloop | pm_range1_deg | 78.78 | 80.55 | 78.39 | 80.8 |
| cmloop | vcm_in_v | 0.285 | 0.285 | 0.285 | 0.285 |
| cmloop | vcm_out_v | 0.5689 | 0.5711 | 0.5689 | 0.5711 |
| capdac | major_step_ff | 20.65 | 17.07 | 17.08 | 20.62 |
| capdac | qn | -1.944e-13..1.954e-13 | -1.612e-13..1.616e-13 | -1.609e-13..1.618e-13 | -1.947e-13..1.952e-13 |
| capdac | qp | -1.944e-13..1.954e-13 | -1.612e-13..1.616e-13 | -1.609e-13..1.618e-13 | -1.947e-13..1.952e-13 |
| capdac | reset_code_ff | -10.32 | -8.534 | -8.541 | -10.31 |
| capdac | span_neg_pf | -0.6496 | -0.538 | -0.5379 | -0.6498 |
| capdac | span_pos_pf | 0.6496 | 0.538 | 0.5379 | 0.6498 |
| capdac | step_ff | 20.63 | 17.08 | 17.08 | 20.63 |
| noise | onoise_total_uv | 434.8 | 547.9 | 473.2 | 500.7 |
| noise | out_uv | 435.8 | 548.7 | 474.4 | 501.5 |
| noise | vcm_in_v | 0.285 | 0.285 | 0.285 | 0.285 |
| noise | vcm_out_v | 0.5689 | 0.5711 | 0.5689 | 0.5711 |
| ota_ac | dc_gain | 71.29 | 67.67 | 71.29 | 67.67 |
| ota_ac | dc_gain_db | 71.29 | 67.67 | 71.29 | 67.67 |
| ota_ac | ugf_hz | 7.85e+08 | 4.738e+08 | 7.878e+08 | 4.701e+08 |
| ota_ac | vcm_in_v | 0.285 | 0.285 | 0.285 | 0.285 |
| ota_ac | vcm_out_v | 0.5689 | 0.5709 | 0.5689 | 0.5709 |

## 6 Run

The tables were made by `make crossings`, which runs
`signoff sim crossings/bobrec.toml BENCH --corner CORNER --samples 0 -j 1`
once for each bench and crossing, three at a time, and collects the figures
with `scripts/collect_figures.py`. The 48 runs took 76.4 CPU
minutes and 14.4 minutes of wall time.

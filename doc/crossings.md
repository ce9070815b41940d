# Corner crossings

Each block's shortest bench is run at the corners that the sign-off set does not cross. The figures are schematic figures. Nothing here is signed off; the rows are judged again by `signoff run` at the sign-off corners.

This file was written by `make crossings` (scripts/crossings.py) on 2026-12-21 04:54 UTC, from commit 5111aa8 with uncommitted changes in cells/ or benches/. Each bench below gives the time of its own run.

| Corner | Process | Supply (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 | 105 | typical |
| ff_cold_low | ff | 1.62 | -40 | typical |
| tt_rc_high | tt | 1.8 | 25 | high, high |
| tt_rc_low | tt | 1.8 | 25 | low, low |

## Failures

- `signoff sim` ended with exit code 1 on tac_tran: row tac_timeout_vtac, missed on the schematic: 0.882203 V (at most 0.75) at tt_rc_high; 4 values from 0.71028 to 0.8822, 3 outside
- `signoff sim` ended with exit code 1 on vcdl_edges.
- vcdl_edges printed no figures at ff_cold_low (the simulation failed).
- Row tac_timeout_vtac fails at ss_hot: 0.7537 V, at most 0.75 wanted.
- Row tac_timeout_vtac fails at ff_cold_low: 0.7826 V, at most 0.75 wanted.
- Row tac_timeout_vtac fails at tt_rc_high: 0.8822 V, at most 0.75 wanted.

## bias_dc

Run on 2026-12-21 00:10 UTC.

| Figure | ss_hot | ff_cold_low | tt_rc_high | tt_rc_low |
|---|---|---|---|---|
| vbn_v | 0.8618 | 0.8441 | 0.8523 | 0.8523 |
| vbp_v | 0.3027 | 0.1942 | 0.4083 | 0.4083 |
| vbpc_v | 0.123 | 0.07697 | 0.1656 | 0.1656 |
| vsd_unit | 0.4935 | 0.3603 | 0.5098 | 0.5098 |
| iu_na | 311.2 | 311 | 325.7 | 325.7 |
| in_ua | 10.02 | 10.03 | 10.02 | 10.02 |
| ip_ua | 9.168 | 8.903 | 9.631 | 9.631 |
| ibias_ua | 21.91 | 21.55 | 23.33 | 23.33 |

## tac_tran

Run on 2026-12-21 00:26 UTC.

| Figure | ss_hot | ff_cold_low | tt_rc_high | tt_rc_low |
|---|---|---|---|---|
| v2ns_v | 0.2767 | 0.2797 | 0.2882 | 0.2727 |
| v50ns_v | 0.5921 | 0.5957 | 0.5884 | 0.6496 |
| ktac_mv_ns | 6.572 | 6.584 | 6.255 | 7.853 |
| ped_equiv_ns | 9.664 | 10.1 | 12.11 | 7.253 |
| tped_ns | 10.28 | 10.37 | 12.45 | 7.588 |
| res10_mv | 0.1339 | 0.1439 | -0.01562 | 0.07303 |
| res25_mv | 0.3653 | 0.4216 | 0.1158 | 0.245 |
| res40_mv | 0.2786 | 0.2748 | 0.09077 | 0.2625 |
| vtac_2start_v | 0.3955 | 0.3986 | 0.4012 | 0.4144 |
| vtac_nostop_v | 0.7537 | 0.7826 | 0.8822 | 0.7103 |
| vtac_stopfirst_v | 0.7535 | 0.7821 | 0.8763 | 0.7106 |
| timeout_ns | 85.31 | 89.29 | 109.9 | 65.41 |
| ivdd_bias_tac_ua | 80.67 | 78.35 | 83.07 | 81.85 |

## buffer_tran

Run on 2026-12-21 00:21 UTC.

| Figure | ss_hot | ff_cold_low | tt_rc_high | tt_rc_low |
|---|---|---|---|---|
| settle_mv | 1.122e-05 | 1.11e-06 | 6.018e-05 | 4.6e-07 |
| err015_mv | 0.2031 | 0.08218 | 0.1308 | 0.09892 |
| err070_mv | 0.09731 | 0.06212 | 0.06928 | 0.06928 |
| err080_mv | 0.09608 | 0.06132 | 0.06784 | 0.06821 |
| range_err_mv | 0.2031 | 0.08218 | 0.1308 | 0.09892 |

## vcdl_edges

Run on 2026-12-21 01:55 UTC.

| Figure | ss_hot | ff_cold_low | tt_rc_high | tt_rc_low |
|---|---|---|---|---|
| d_200_ns | 30.08 |  | 29.23 | 28.14 |
| d_300_ns | 31.66 |  | 30.74 | 30.18 |
| d_400_ns | 33.54 |  | 32.66 | 32.26 |
| d_500_ns | 35.68 |  | 34.56 | 34.75 |
| d_600_ns | 38.25 |  | 37.48 | 38.06 |
| d_700_ns | 41.24 |  | 40.23 | 42.02 |
| d_800_ns | 44.82 |  | 43.77 | 46.87 |
| rise_fall_max_ns | 0.0736 |  | 0.0715 | 0.147 |
| curv_ratio | 1.371 |  | 1.377 | 1.493 |
| dd_ns | 11.16 |  | 11 | 13.87 |
| monotonic | 1 |  | 1 | 1 |
| stage_max_ns | 1.525 |  | 1.544 | 1.67 |
| duty_700 | 0.4982 |  | 0.4813 | 0.4702 |
| high_700_ns | 5.039 |  | 4.924 | 4.873 |
| period_700_ns | 10.05 |  | 10.05 | 10.07 |
| power_uw | 125.8 |  | 181.9 | 184.3 |

## osc

Run on 2026-12-21 00:19 UTC.

| Figure | ss_hot | ff_cold_low | tt_rc_high | tt_rc_low |
|---|---|---|---|---|
| span_ns | 16.49 | 18.81 | 21.71 | 15.78 |
| t_min_ns | 6.947 | 7.099 | 7.647 | 6.254 |
| mean_ns | 15.45 | 16.78 | 18.76 | 14.35 |
| start_ns | 21.39 | 23.67 | 26.93 | 20.06 |
| monotonic | 1 | 1 | 1 | 1 |
| delta_ns | 1.099 | 1.254 | 1.447 | 1.052 |
| conv_us | 253.2 | 274.9 | 307.4 | 235.1 |
| p0_ns | 6.947 | 7.099 | 7.647 | 6.254 |
| p1_ns | 8.135 | 8.47 | 9.206 | 7.401 |
| p2_ns | 9.31 | 9.794 | 10.7 | 8.49 |
| p3_ns | 10.48 | 11.13 | 12.23 | 9.622 |
| p4_ns | 11.6 | 12.38 | 13.68 | 10.65 |
| p5_ns | 12.75 | 13.71 | 15.2 | 11.77 |
| p6_ns | 13.88 | 14.98 | 16.66 | 12.83 |
| p7_ns | 15.02 | 16.3 | 18.16 | 13.93 |
| p8_ns | 16.08 | 17.46 | 19.55 | 14.9 |
| p9_ns | 17.2 | 18.75 | 21.03 | 15.99 |
| p10_ns | 18.3 | 20 | 22.47 | 17.04 |
| p11_ns | 19.42 | 21.28 | 23.95 | 18.12 |
| p12_ns | 20.49 | 22.48 | 25.36 | 19.13 |
| p13_ns | 21.57 | 23.74 | 26.81 | 20.2 |
| p14_ns | 22.62 | 24.93 | 28.19 | 21.21 |
| p15_ns | 23.44 | 25.91 | 29.36 | 22.04 |
| p_uw | 23.16 | 22.31 | 26.19 | 27.77 |
| ck_idle_v | 5.874e-09 | 2.336e-09 | 4.643e-09 | 4.643e-09 |
| runt_high_ns | 1.9 | 1.765 | 1.953 | 1.499 |
| tog_short_ns | 7.038 | 7.238 | 7.751 | 6.383 |
| tog_long_ns | 23.6 | 25.99 | 29.47 | 22.07 |
| found | 1 | 1 | 1 | 1 |

## buffer_ac

Run on 2026-12-21 00:17 UTC.

| Figure | ss_hot | ff_cold_low | tt_rc_high | tt_rc_low |
|---|---|---|---|---|
| pm020_deg | 84.67 | 88.01 | 88.04 | 84.41 |
| pm045_deg | 85.45 | 88.43 | 88.71 | 84.89 |
| pm070_deg | 85.58 | 88.5 | 88.81 | 85.02 |
| pm_deg | 84.67 | 88.01 | 88.04 | 84.41 |
| gbw_mhz | 8.265 | 10.26 | 8.107 | 10.3 |
| a0_db | 67.95 | 81.1 | 76.4 | 76.4 |

## droop

Run on 2026-12-21 04:54 UTC.

| Figure | ss_hot | ff_cold_low | tt_rc_high | tt_rc_low |
|---|---|---|---|---|
| vtac_2ns_v | 0.2764 | 0.2797 | 0.2898 | 0.2698 |
| vtac_50ns_v | 0.585 | 0.5848 | 0.5891 | 0.6468 |
| droop_2ns_mv | 0.534 | 0.0466 | 0.0431 | 0.051 |
| droop_50ns_mv | 0.576 | 0.0917 | 0.0855 | 0.1209 |
| armwait_mv | 0.008 | 0.0163 | 0.0038 | 0.0022 |
| droop_mv | 0.576 | 0.0917 | 0.0855 | 0.1209 |

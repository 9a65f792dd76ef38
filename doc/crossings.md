# Rufion crossings

These are the figures of the whole IP at crossings of process, temperature, supply, R and C that the sign-off corners do not reach. As in CI, the three VDTAs and the mirror bank are simulated from their extracted layouts and the reference, buffer and top level from their schematics, while the headroom bench always judges the schematic. Each bench is judged against the rows of signoff/rufion.limits.toml and signoff/rufion.toml as signoff applies them, and a stretch row gates nothing. The ac bench also runs its -40 C point for the q_fast_cold row at every crossing, and a row's result is signoff's verdict over both points, so at the code 7 crossings quality_factor reads missed on the -40 C point although the printed Q is the crossing's own. The crossings are not part of CI. The corners are defined in crossings/rufion_crossings.toml, and every run keeps its deck and log in build/crossings/CROSSING/BENCH.

| Run | |
|---|---|
| command | `python3 scripts/crossings.py --parallel 4` |
| date | 2026-12-25 03:58 UTC |
| result | 25 rows missed over the 10 crossings, no bench failed to run; the misses are listed in signoff/pending |
| commit | 74de6f0 |

| Crossing | Corner | Rows met | Rows missed | Benches failed |
|---|---|---|---|---|
| ss_cold_1v98 | Process ss, 1.98 V, -40 C, R high, C high | 10 | 2 | 0 |
| ff_hot_1v62 | Process ff, 1.62 V, 105 C, R low, C low | 10 | 2 | 0 |
| ff_cold_1v98 | Process ff, 1.98 V, -40 C, R low, C low | 10 | 2 | 0 |
| ss_rc_low | Process ss, 1.8 V, 27 C, R low, C low | 11 | 1 | 0 |
| ff_rc_high | Process ff, 1.8 V, 27 C, R high, C high | 11 | 1 | 0 |
| tt_rc_high | Process tt, 1.8 V, 27 C, R high, C high | 11 | 1 | 0 |
| tt_rc_low | Process tt, 1.8 V, 27 C, R low, C low | 10 | 2 | 0 |
| tt_hot_code7 | Process tt, 1.62 V, 105 C, R high, C high, trim code 7 forced | 7 | 4 | 0 |
| ss_hot_code7 | Process ss, 1.62 V, 105 C, R high, C high, trim code 7 forced | 5 | 6 | 0 |
| ff_hot_code7 | Process ff, 1.62 V, 105 C, R high, C high, trim code 7 forced | 7 | 4 | 0 |

## ss_cold_1v98

Process ss, 1.98 V, -40 C, R high, C high.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| reference | search_fpk | 2.667e+06..5.702e+06 | | | |
| reference | trim_code | 6 | | | |
| reference | iref_ua | 23.492 | | | |
| reference | sensitivity_pct_per_v | 1.2415 | reference_sensitivity | at most 6 %/V | met |
| stability | search_fpk | 2.667e+06..5.702e+06 | | | |
| stability | trim_code | 6 | | | |
| stability | fu_k1 | 3.2771e+07 | | | |
| stability | fu_k2 | 3.7801e+07 | | | |
| stability | fu_bq | 4.083e+06 | | | |
| stability | ph_k1 | -117.21 | | | |
| stability | ph_k2 | -119 | | | |
| stability | ph_bq | -65.608 | | | |
| stability | pm_k1 | 62.789 | | | |
| stability | pm_k2 | 60.996 | | | |
| stability | pm_bq | 114.39 | | | |
| stability | phase_margin_deg | 60.996 | stability | at least 45 deg | met |
| stability | ugf_k1_mhz | 32.771 | | | |
| stability | ugf_k2_mhz | 37.801 | | | |
| stability | ugf_bq_mhz | 4.083 | | | |
| psrr | search_fpk | 2.667e+06..5.702e+06 | | | |
| psrr | trim_code | 6 | | | |
| psrr | passband_db | -1.3132 | | | |
| psrr | supply_worst_db | -32.131 | | | |
| psrr | supply_worst_mhz | 0.1 | | | |
| psrr | rejection_db | 30.817 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 30.817 | supply_rejection_stretch | at least 35 dB (stretch) | missed |
| psrr | vcm_db | -33.873 | vcm_rejection | at most -45 dB | missed |
| psrr | vcm_worst_mhz | 0.1 | | | |
| startup | time_us | 6.6679 | startup_time | at most 10 us | met |
| startup | final_ua | 3.8488 | | | |
| startup | end_ua | 3.8594 | | | |
| ac | search_fpk | 2.667e+06..5.702e+06 | | | |
| ac | trim_code | 6 | trim_code | 1 to 6 | met |
| ac | fc_mhz | 5.039 | centre_frequency | 4 to 6 MHz | met |
| ac | q | 2.405 | q_fast_cold | 2.1 to 2.9 | met |
| ac | q | 2.405 | quality_factor | 2.1 to 2.9 | met |
| ac | gain_db | -1.3132 | | | |
| thd | search_fpk | 2.667e+06..5.702e+06 | | | |
| thd | trim_code | 6 | | | |
| thd | fpk | 5.0528e+06 | | | |
| thd | thd_pct | 0.1257 | thd_fast_cold | at most 1 % | met |
| thd | thd_pct | 0.1257 | thd | at most 1 % | met |
| thd | thd_pct | 0.1257 | thd_stretch | at most 0.5 % (stretch) | met |
| headroom | trim_code | 6 | | | |
| headroom | signal_mhz | 5.1113 | | | |
| headroom | vcm_v | 1.0145 | | | |
| headroom | margin_xbq_mv | 53.93 | | | |
| headroom | margin_xbuf_mv | 158.7 | | | |
| headroom | margin_xdut_mv | 641.9 | | | |
| headroom | margin_xk1_mv | 54.82 | | | |
| headroom | margin_xk2_mv | 49.88 | | | |
| headroom | margin_xmir_mv | 129.1 | | | |
| headroom | margin_xref_mv | 67.56 | | | |
| headroom | margin_dc_mv | 63.02 | | | |
| headroom | margin_mv | 49.88 | headroom | at least 50 mV | missed |

```
signoff sim -j 1 --samples 0 --out build/crossings/ss_cold_1v98/reference crossings/rufion_crossings.toml reference --corner ss_cold_1v98
signoff sim -j 1 --samples 0 --out build/crossings/ss_cold_1v98/stability crossings/rufion_crossings.toml stability --corner ss_cold_1v98
signoff sim -j 1 --samples 0 --out build/crossings/ss_cold_1v98/psrr crossings/rufion_crossings.toml psrr --corner ss_cold_1v98
signoff sim -j 1 --samples 0 --out build/crossings/ss_cold_1v98/startup crossings/rufion_crossings.toml startup --corner ss_cold_1v98 --at ramp=10u
signoff sim -j 1 --samples 0 --out build/crossings/ss_cold_1v98/ac crossings/rufion_crossings.toml ac --corner ss_cold_1v98
signoff sim -j 1 --samples 0 --out build/crossings/ss_cold_1v98/thd crossings/rufion_crossings.toml thd --corner ss_cold_1v98 --at temp=-40
signoff sim -j 1 --samples 0 --out build/crossings/ss_cold_1v98/headroom crossings/rufion_crossings.toml headroom --corner ss_cold_1v98
```

## ff_hot_1v62

Process ff, 1.62 V, 105 C, R low, C low.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| reference | search_fpk | 4.2514e+06..9.1418e+06 | | | |
| reference | trim_code | 2 | | | |
| reference | iref_ua | 26.104 | | | |
| reference | sensitivity_pct_per_v | 0.47079 | reference_sensitivity | at most 6 %/V | met |
| stability | search_fpk | 4.2514e+06..9.1418e+06 | | | |
| stability | trim_code | 2 | | | |
| stability | fu_k1 | 2.7717e+07 | | | |
| stability | fu_k2 | 3.2469e+07 | | | |
| stability | fu_bq | 3.8367e+06 | | | |
| stability | ph_k1 | -116.17 | | | |
| stability | ph_k2 | -118.01 | | | |
| stability | ph_bq | -65.764 | | | |
| stability | pm_k1 | 63.832 | | | |
| stability | pm_k2 | 61.991 | | | |
| stability | pm_bq | 114.24 | | | |
| stability | phase_margin_deg | 61.991 | stability | at least 45 deg | met |
| stability | ugf_k1_mhz | 27.717 | | | |
| stability | ugf_k2_mhz | 32.469 | | | |
| stability | ugf_bq_mhz | 3.8367 | | | |
| psrr | search_fpk | 4.2514e+06..9.1418e+06 | | | |
| psrr | trim_code | 2 | | | |
| psrr | passband_db | -1.3905 | | | |
| psrr | supply_worst_db | -32.805 | | | |
| psrr | supply_worst_mhz | 0.12591 | | | |
| psrr | rejection_db | 31.414 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 31.414 | supply_rejection_stretch | at least 35 dB (stretch) | missed |
| psrr | vcm_db | -34.936 | vcm_rejection | at most -45 dB | missed |
| psrr | vcm_worst_mhz | 0.16986 | | | |
| startup | time_us | 4.5269 | startup_time | at most 10 us | met |
| startup | final_ua | 56.155 | | | |
| startup | end_ua | 56.145 | | | |
| ac | search_fpk | 4.2514e+06..9.1418e+06 | | | |
| ac | trim_code | 2 | trim_code | 1 to 6 | met |
| ac | fc_mhz | 5.0854 | centre_frequency | 4 to 6 MHz | met |
| ac | q | 2.7781 | q_fast_cold | 2.1 to 2.9 | met |
| ac | q | 2.7781 | quality_factor | 2.1 to 2.9 | met |
| ac | gain_db | -0.252 | | | |
| thd | search_fpk | 4.2514e+06..9.1418e+06 | | | |
| thd | trim_code | 2 | | | |
| thd | fpk | 4.7427e+06 | | | |
| thd | thd_pct | 0.1046 | thd_fast_cold | at most 1 % | met |
| thd | thd_pct | 0.1046 | thd | at most 1 % | met |
| thd | thd_pct | 0.1046 | thd_stretch | at most 0.5 % (stretch) | met |
| headroom | trim_code | 2 | | | |
| headroom | signal_mhz | 4.8254 | | | |
| headroom | vcm_v | 1.0002 | | | |
| headroom | margin_xbq_mv | 42.41 | | | |
| headroom | margin_xbuf_mv | 176 | | | |
| headroom | margin_xdut_mv | 488 | | | |
| headroom | margin_xk1_mv | 42.34 | | | |
| headroom | margin_xk2_mv | 44.8 | | | |
| headroom | margin_xmir_mv | 209.7 | | | |
| headroom | margin_xref_mv | 62.28 | | | |
| headroom | margin_dc_mv | 54.82 | | | |
| headroom | margin_mv | 42.34 | headroom | at least 50 mV | missed |

```
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_1v62/reference crossings/rufion_crossings.toml reference --corner ff_hot_1v62
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_1v62/stability crossings/rufion_crossings.toml stability --corner ff_hot_1v62
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_1v62/psrr crossings/rufion_crossings.toml psrr --corner ff_hot_1v62
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_1v62/startup crossings/rufion_crossings.toml startup --corner ff_hot_1v62 --at ramp=10u
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_1v62/ac crossings/rufion_crossings.toml ac --corner ff_hot_1v62
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_1v62/thd crossings/rufion_crossings.toml thd --corner ff_hot_1v62 --at temp=105
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_1v62/headroom crossings/rufion_crossings.toml headroom --corner ff_hot_1v62
```

## ff_cold_1v98

Process ff, 1.98 V, -40 C, R low, C low.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| reference | search_fpk | 4.2514e+06..9.1418e+06 | | | |
| reference | trim_code | 2 | | | |
| reference | iref_ua | 15.64 | | | |
| reference | sensitivity_pct_per_v | 1.0242 | reference_sensitivity | at most 6 %/V | met |
| stability | search_fpk | 4.2514e+06..9.1418e+06 | | | |
| stability | trim_code | 2 | | | |
| stability | fu_k1 | 3.0237e+07 | | | |
| stability | fu_k2 | 3.5169e+07 | | | |
| stability | fu_bq | 4.2011e+06 | | | |
| stability | ph_k1 | -121.17 | | | |
| stability | ph_k2 | -123.82 | | | |
| stability | ph_bq | -66.748 | | | |
| stability | pm_k1 | 58.826 | | | |
| stability | pm_k2 | 56.177 | | | |
| stability | pm_bq | 113.25 | | | |
| stability | phase_margin_deg | 56.177 | stability | at least 45 deg | met |
| stability | ugf_k1_mhz | 30.237 | | | |
| stability | ugf_k2_mhz | 35.169 | | | |
| stability | ugf_bq_mhz | 4.2011 | | | |
| psrr | search_fpk | 4.2514e+06..9.1418e+06 | | | |
| psrr | trim_code | 2 | | | |
| psrr | passband_db | -0.59396 | | | |
| psrr | supply_worst_db | -31.388 | | | |
| psrr | supply_worst_mhz | 0.1 | | | |
| psrr | rejection_db | 30.794 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 30.794 | supply_rejection_stretch | at least 35 dB (stretch) | missed |
| psrr | vcm_db | -33.054 | vcm_rejection | at most -45 dB | missed |
| psrr | vcm_worst_mhz | 0.1 | | | |
| startup | time_us | 4.6775 | startup_time | at most 10 us | met |
| startup | final_ua | 5.784 | | | |
| startup | end_ua | 5.7927 | | | |
| ac | search_fpk | 4.2514e+06..9.1418e+06 | | | |
| ac | trim_code | 2 | trim_code | 1 to 6 | met |
| ac | fc_mhz | 5.1316 | centre_frequency | 4 to 6 MHz | met |
| ac | q | 2.6673 | q_fast_cold | 2.1 to 2.9 | met |
| ac | q | 2.6673 | quality_factor | 2.1 to 2.9 | met |
| ac | gain_db | -0.59395 | | | |
| thd | search_fpk | 4.2514e+06..9.1418e+06 | | | |
| thd | trim_code | 2 | | | |
| thd | fpk | 5.1408e+06 | | | |
| thd | thd_pct | 0.2581 | thd_fast_cold | at most 1 % | met |
| thd | thd_pct | 0.2581 | thd | at most 1 % | met |
| thd | thd_pct | 0.2581 | thd_stretch | at most 0.5 % (stretch) | met |
| headroom | trim_code | 2 | | | |
| headroom | signal_mhz | 5.2003 | | | |
| headroom | vcm_v | 0.92108 | | | |
| headroom | margin_xbq_mv | 14.78 | | | |
| headroom | margin_xbuf_mv | 137.4 | | | |
| headroom | margin_xdut_mv | 600.9 | | | |
| headroom | margin_xk1_mv | 25.22 | | | |
| headroom | margin_xk2_mv | 2.607 | | | |
| headroom | margin_xmir_mv | 119.9 | | | |
| headroom | margin_xref_mv | 61.79 | | | |
| headroom | margin_dc_mv | 57.67 | | | |
| headroom | margin_mv | 2.607 | headroom | at least 50 mV | missed |

```
signoff sim -j 1 --samples 0 --out build/crossings/ff_cold_1v98/reference crossings/rufion_crossings.toml reference --corner ff_cold_1v98
signoff sim -j 1 --samples 0 --out build/crossings/ff_cold_1v98/stability crossings/rufion_crossings.toml stability --corner ff_cold_1v98
signoff sim -j 1 --samples 0 --out build/crossings/ff_cold_1v98/psrr crossings/rufion_crossings.toml psrr --corner ff_cold_1v98
signoff sim -j 1 --samples 0 --out build/crossings/ff_cold_1v98/startup crossings/rufion_crossings.toml startup --corner ff_cold_1v98 --at ramp=10u
signoff sim -j 1 --samples 0 --out build/crossings/ff_cold_1v98/ac crossings/rufion_crossings.toml ac --corner ff_cold_1v98
signoff sim -j 1 --samples 0 --out build/crossings/ff_cold_1v98/thd crossings/rufion_crossings.toml thd --corner ff_cold_1v98 --at temp=-40
signoff sim -j 1 --samples 0 --out build/crossings/ff_cold_1v98/headroom crossings/rufion_crossings.toml headroom --corner ff_cold_1v98
```

## ss_rc_low

Process ss, 1.8 V, 27 C, R low, C low.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| reference | search_fpk | 4.2027e+06..8.9337e+06 | | | |
| reference | trim_code | 2 | | | |
| reference | iref_ua | 20.536 | | | |
| reference | sensitivity_pct_per_v | 0.6765 | reference_sensitivity | at most 6 %/V | met |
| stability | search_fpk | 4.2027e+06..8.9337e+06 | | | |
| stability | trim_code | 2 | | | |
| stability | fu_k1 | 2.833e+07 | | | |
| stability | fu_k2 | 3.3113e+07 | | | |
| stability | fu_bq | 3.9728e+06 | | | |
| stability | ph_k1 | -119.26 | | | |
| stability | ph_k2 | -121.6 | | | |
| stability | ph_bq | -66.51 | | | |
| stability | pm_k1 | 60.735 | | | |
| stability | pm_k2 | 58.404 | | | |
| stability | pm_bq | 113.49 | | | |
| stability | phase_margin_deg | 58.404 | stability | at least 45 deg | met |
| stability | ugf_k1_mhz | 28.33 | | | |
| stability | ugf_k2_mhz | 33.113 | | | |
| stability | ugf_bq_mhz | 3.9728 | | | |
| psrr | search_fpk | 4.2027e+06..8.9337e+06 | | | |
| psrr | trim_code | 2 | | | |
| psrr | passband_db | -0.69858 | | | |
| psrr | supply_worst_db | -33.293 | | | |
| psrr | supply_worst_mhz | 0.1 | | | |
| psrr | rejection_db | 32.594 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 32.594 | supply_rejection_stretch | at least 35 dB (stretch) | missed |
| psrr | vcm_db | -35.569 | vcm_rejection | at most -45 dB | missed |
| psrr | vcm_worst_mhz | 0.1 | | | |
| startup | time_us | 5.2287 | startup_time | at most 10 us | met |
| startup | final_ua | 41.473 | | | |
| startup | end_ua | 41.446 | | | |
| ac | search_fpk | 4.2027e+06..8.9337e+06 | | | |
| ac | trim_code | 2 | trim_code | 1 to 6 | met |
| ac | fc_mhz | 5.0106 | centre_frequency | 4 to 6 MHz | met |
| ac | q | 2.8456 | q_fast_cold | 2.1 to 2.9 | met |
| ac | q | 2.8456 | quality_factor | 2.1 to 2.9 | met |
| ac | gain_db | -0.055624 | | | |
| thd | search_fpk | 4.2027e+06..8.9337e+06 | | | |
| thd | trim_code | 2 | | | |
| thd | fpk | 4.9094e+06 | | | |
| thd | thd_pct | 0.1162 | thd_fast_cold | at most 1 % | met |
| thd | thd_pct | 0.1162 | thd | at most 1 % | met |
| thd | thd_pct | 0.1162 | thd_stretch | at most 0.5 % (stretch) | met |
| headroom | trim_code | 2 | | | |
| headroom | signal_mhz | 4.9949 | | | |
| headroom | vcm_v | 0.97849 | | | |
| headroom | margin_xbq_mv | 54.75 | | | |
| headroom | margin_xbuf_mv | 144.1 | | | |
| headroom | margin_xdut_mv | 577.6 | | | |
| headroom | margin_xk1_mv | 54.28 | | | |
| headroom | margin_xk2_mv | 57.11 | | | |
| headroom | margin_xmir_mv | 155 | | | |
| headroom | margin_xref_mv | 86.04 | | | |
| headroom | margin_dc_mv | 67.89 | | | |
| headroom | margin_mv | 54.28 | headroom | at least 50 mV | met |

```
signoff sim -j 1 --samples 0 --out build/crossings/ss_rc_low/reference crossings/rufion_crossings.toml reference --corner ss_rc_low
signoff sim -j 1 --samples 0 --out build/crossings/ss_rc_low/stability crossings/rufion_crossings.toml stability --corner ss_rc_low
signoff sim -j 1 --samples 0 --out build/crossings/ss_rc_low/psrr crossings/rufion_crossings.toml psrr --corner ss_rc_low
signoff sim -j 1 --samples 0 --out build/crossings/ss_rc_low/startup crossings/rufion_crossings.toml startup --corner ss_rc_low --at ramp=10u
signoff sim -j 1 --samples 0 --out build/crossings/ss_rc_low/ac crossings/rufion_crossings.toml ac --corner ss_rc_low
signoff sim -j 1 --samples 0 --out build/crossings/ss_rc_low/thd crossings/rufion_crossings.toml thd --corner ss_rc_low --at temp=27
signoff sim -j 1 --samples 0 --out build/crossings/ss_rc_low/headroom crossings/rufion_crossings.toml headroom --corner ss_rc_low
```

## ff_rc_high

Process ff, 1.8 V, 27 C, R high, C high.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| reference | search_fpk | 2.6979e+06..5.7681e+06 | | | |
| reference | trim_code | 6 | | | |
| reference | iref_ua | 31.538 | | | |
| reference | sensitivity_pct_per_v | 0.90388 | reference_sensitivity | at most 6 %/V | met |
| stability | search_fpk | 2.6979e+06..5.7681e+06 | | | |
| stability | trim_code | 6 | | | |
| stability | fu_k1 | 3.2421e+07 | | | |
| stability | fu_k2 | 3.7416e+07 | | | |
| stability | fu_bq | 3.9763e+06 | | | |
| stability | ph_k1 | -114.38 | | | |
| stability | ph_k2 | -115.71 | | | |
| stability | ph_bq | -64.971 | | | |
| stability | pm_k1 | 65.618 | | | |
| stability | pm_k2 | 64.294 | | | |
| stability | pm_bq | 115.03 | | | |
| stability | phase_margin_deg | 64.294 | stability | at least 45 deg | met |
| stability | ugf_k1_mhz | 32.422 | | | |
| stability | ugf_k2_mhz | 37.416 | | | |
| stability | ugf_bq_mhz | 3.9763 | | | |
| psrr | search_fpk | 2.6979e+06..5.7681e+06 | | | |
| psrr | trim_code | 6 | | | |
| psrr | passband_db | -1.8647 | | | |
| psrr | supply_worst_db | -32.575 | | | |
| psrr | supply_worst_mhz | 0.1 | | | |
| psrr | rejection_db | 30.711 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 30.711 | supply_rejection_stretch | at least 35 dB (stretch) | missed |
| psrr | vcm_db | -34.709 | vcm_rejection | at most -45 dB | missed |
| psrr | vcm_worst_mhz | 0.1 | | | |
| startup | time_us | 5.2297 | startup_time | at most 10 us | met |
| startup | final_ua | 4.8272 | | | |
| startup | end_ua | 4.8286 | | | |
| ac | search_fpk | 2.6979e+06..5.7681e+06 | | | |
| ac | trim_code | 6 | trim_code | 1 to 6 | met |
| ac | fc_mhz | 5.1104 | centre_frequency | 4 to 6 MHz | met |
| ac | q | 2.3536 | q_fast_cold | 2.1 to 2.9 | met |
| ac | q | 2.3536 | quality_factor | 2.1 to 2.9 | met |
| ac | gain_db | -1.4932 | | | |
| thd | search_fpk | 2.6979e+06..5.7681e+06 | | | |
| thd | trim_code | 6 | | | |
| thd | fpk | 4.9378e+06 | | | |
| thd | thd_pct | 0.04646 | thd_fast_cold | at most 1 % | met |
| thd | thd_pct | 0.04646 | thd | at most 1 % | met |
| thd | thd_pct | 0.04646 | thd_stretch | at most 0.5 % (stretch) | met |
| headroom | trim_code | 6 | | | |
| headroom | signal_mhz | 4.9949 | | | |
| headroom | vcm_v | 1.0432 | | | |
| headroom | margin_xbq_mv | 69.49 | | | |
| headroom | margin_xbuf_mv | 194.4 | | | |
| headroom | margin_xdut_mv | 558.5 | | | |
| headroom | margin_xk1_mv | 69.52 | | | |
| headroom | margin_xk2_mv | 70.97 | | | |
| headroom | margin_xmir_mv | 186.7 | | | |
| headroom | margin_xref_mv | 75.75 | | | |
| headroom | margin_dc_mv | 75.75 | | | |
| headroom | margin_mv | 69.49 | headroom | at least 50 mV | met |

```
signoff sim -j 1 --samples 0 --out build/crossings/ff_rc_high/reference crossings/rufion_crossings.toml reference --corner ff_rc_high
signoff sim -j 1 --samples 0 --out build/crossings/ff_rc_high/stability crossings/rufion_crossings.toml stability --corner ff_rc_high
signoff sim -j 1 --samples 0 --out build/crossings/ff_rc_high/psrr crossings/rufion_crossings.toml psrr --corner ff_rc_high
signoff sim -j 1 --samples 0 --out build/crossings/ff_rc_high/startup crossings/rufion_crossings.toml startup --corner ff_rc_high --at ramp=10u
signoff sim -j 1 --samples 0 --out build/crossings/ff_rc_high/ac crossings/rufion_crossings.toml ac --corner ff_rc_high
signoff sim -j 1 --samples 0 --out build/crossings/ff_rc_high/thd crossings/rufion_crossings.toml thd --corner ff_rc_high --at temp=27
signoff sim -j 1 --samples 0 --out build/crossings/ff_rc_high/headroom crossings/rufion_crossings.toml headroom --corner ff_rc_high
```

## tt_rc_high

Process tt, 1.8 V, 27 C, R high, C high.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| reference | search_fpk | 2.6824e+06..5.735e+06 | | | |
| reference | trim_code | 6 | | | |
| reference | iref_ua | 31.74 | | | |
| reference | sensitivity_pct_per_v | 1.0893 | reference_sensitivity | at most 6 %/V | met |
| stability | search_fpk | 2.6824e+06..5.735e+06 | | | |
| stability | trim_code | 6 | | | |
| stability | fu_k1 | 3.1981e+07 | | | |
| stability | fu_k2 | 3.6912e+07 | | | |
| stability | fu_bq | 3.9474e+06 | | | |
| stability | ph_k1 | -114.69 | | | |
| stability | ph_k2 | -116.05 | | | |
| stability | ph_bq | -65.105 | | | |
| stability | pm_k1 | 65.314 | | | |
| stability | pm_k2 | 63.951 | | | |
| stability | pm_bq | 114.89 | | | |
| stability | phase_margin_deg | 63.951 | stability | at least 45 deg | met |
| stability | ugf_k1_mhz | 31.981 | | | |
| stability | ugf_k2_mhz | 36.912 | | | |
| stability | ugf_bq_mhz | 3.9474 | | | |
| psrr | search_fpk | 2.6824e+06..5.735e+06 | | | |
| psrr | trim_code | 6 | | | |
| psrr | passband_db | -1.737 | | | |
| psrr | supply_worst_db | -32.647 | | | |
| psrr | supply_worst_mhz | 0.1 | | | |
| psrr | rejection_db | 30.91 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 30.91 | supply_rejection_stretch | at least 35 dB (stretch) | missed |
| psrr | vcm_db | -34.702 | vcm_rejection | at most -45 dB | missed |
| psrr | vcm_worst_mhz | 0.1 | | | |
| startup | time_us | 5.4278 | startup_time | at most 10 us | met |
| startup | final_ua | 22.656 | | | |
| startup | end_ua | 22.685 | | | |
| ac | search_fpk | 2.6824e+06..5.735e+06 | | | |
| ac | trim_code | 6 | trim_code | 1 to 6 | met |
| ac | fc_mhz | 5.0636 | centre_frequency | 4 to 6 MHz | met |
| ac | q | 2.3947 | q_fast_cold | 2.1 to 2.9 | met |
| ac | q | 2.3947 | quality_factor | 2.1 to 2.9 | met |
| ac | gain_db | -1.3487 | | | |
| thd | search_fpk | 2.6824e+06..5.735e+06 | | | |
| thd | trim_code | 6 | | | |
| thd | fpk | 4.9094e+06 | | | |
| thd | thd_pct | 0.04511 | thd_fast_cold | at most 1 % | met |
| thd | thd_pct | 0.04511 | thd | at most 1 % | met |
| thd | thd_pct | 0.04511 | thd_stretch | at most 0.5 % (stretch) | met |
| headroom | trim_code | 6 | | | |
| headroom | signal_mhz | 4.9663 | | | |
| headroom | vcm_v | 1.0621 | | | |
| headroom | margin_xbq_mv | 70.11 | | | |
| headroom | margin_xbuf_mv | 193.9 | | | |
| headroom | margin_xdut_mv | 574.4 | | | |
| headroom | margin_xk1_mv | 70.08 | | | |
| headroom | margin_xk2_mv | 71.04 | | | |
| headroom | margin_xmir_mv | 183.7 | | | |
| headroom | margin_xref_mv | 85.45 | | | |
| headroom | margin_dc_mv | 82.75 | | | |
| headroom | margin_mv | 70.08 | headroom | at least 50 mV | met |

```
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_high/reference crossings/rufion_crossings.toml reference --corner tt_rc_high
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_high/stability crossings/rufion_crossings.toml stability --corner tt_rc_high
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_high/psrr crossings/rufion_crossings.toml psrr --corner tt_rc_high
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_high/startup crossings/rufion_crossings.toml startup --corner tt_rc_high --at ramp=10u
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_high/ac crossings/rufion_crossings.toml ac --corner tt_rc_high
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_high/thd crossings/rufion_crossings.toml thd --corner tt_rc_high --at temp=27
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_high/headroom crossings/rufion_crossings.toml headroom --corner tt_rc_high
```

## tt_rc_low

Process tt, 1.8 V, 27 C, R low, C low.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| reference | search_fpk | 4.227e+06..9.0893e+06 | | | |
| reference | trim_code | 2 | | | |
| reference | iref_ua | 20.453 | | | |
| reference | sensitivity_pct_per_v | 0.66466 | reference_sensitivity | at most 6 %/V | met |
| stability | search_fpk | 4.227e+06..9.0893e+06 | | | |
| stability | trim_code | 2 | | | |
| stability | fu_k1 | 2.8745e+07 | | | |
| stability | fu_k2 | 3.359e+07 | | | |
| stability | fu_bq | 4.0043e+06 | | | |
| stability | ph_k1 | -118.96 | | | |
| stability | ph_k2 | -121.24 | | | |
| stability | ph_bq | -66.362 | | | |
| stability | pm_k1 | 61.038 | | | |
| stability | pm_k2 | 58.76 | | | |
| stability | pm_bq | 113.64 | | | |
| stability | phase_margin_deg | 58.76 | stability | at least 45 deg | met |
| stability | ugf_k1_mhz | 28.745 | | | |
| stability | ugf_k2_mhz | 33.59 | | | |
| stability | ugf_bq_mhz | 4.0043 | | | |
| psrr | search_fpk | 4.227e+06..9.0893e+06 | | | |
| psrr | trim_code | 2 | | | |
| psrr | passband_db | -0.86218 | | | |
| psrr | supply_worst_db | -33.116 | | | |
| psrr | supply_worst_mhz | 0.1 | | | |
| psrr | rejection_db | 32.254 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 32.254 | supply_rejection_stretch | at least 35 dB (stretch) | missed |
| psrr | vcm_db | -35.411 | vcm_rejection | at most -45 dB | missed |
| psrr | vcm_worst_mhz | 0.1 | | | |
| startup | time_us | 5.002 | startup_time | at most 10 us | met |
| startup | final_ua | 40.986 | | | |
| startup | end_ua | 41.027 | | | |
| ac | search_fpk | 4.227e+06..9.0893e+06 | | | |
| ac | trim_code | 2 | trim_code | 1 to 6 | met |
| ac | fc_mhz | 5.0582 | centre_frequency | 4 to 6 MHz | met |
| ac | q | 2.7814 | q_fast_cold | 2.1 to 2.9 | met |
| ac | q | 2.7814 | quality_factor | 2.1 to 2.9 | met |
| ac | gain_db | -0.24347 | | | |
| thd | search_fpk | 4.227e+06..9.0893e+06 | | | |
| thd | trim_code | 2 | | | |
| thd | fpk | 4.9378e+06 | | | |
| thd | thd_pct | 0.1209 | thd_fast_cold | at most 1 % | met |
| thd | thd_pct | 0.1209 | thd | at most 1 % | met |
| thd | thd_pct | 0.1209 | thd_stretch | at most 0.5 % (stretch) | met |
| headroom | trim_code | 2 | | | |
| headroom | signal_mhz | 5.0238 | | | |
| headroom | vcm_v | 0.96106 | | | |
| headroom | margin_xbq_mv | 54.52 | | | |
| headroom | margin_xbuf_mv | 145.5 | | | |
| headroom | margin_xdut_mv | 561.9 | | | |
| headroom | margin_xk1_mv | 54.13 | | | |
| headroom | margin_xk2_mv | 44.89 | | | |
| headroom | margin_xmir_mv | 158.3 | | | |
| headroom | margin_xref_mv | 74.3 | | | |
| headroom | margin_dc_mv | 67.52 | | | |
| headroom | margin_mv | 44.89 | headroom | at least 50 mV | missed |

```
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_low/reference crossings/rufion_crossings.toml reference --corner tt_rc_low
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_low/stability crossings/rufion_crossings.toml stability --corner tt_rc_low
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_low/psrr crossings/rufion_crossings.toml psrr --corner tt_rc_low
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_low/startup crossings/rufion_crossings.toml startup --corner tt_rc_low --at ramp=10u
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_low/ac crossings/rufion_crossings.toml ac --corner tt_rc_low
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_low/thd crossings/rufion_crossings.toml thd --corner tt_rc_low --at temp=27
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_low/headroom crossings/rufion_crossings.toml headroom --corner tt_rc_low
```

## tt_hot_code7

Process tt, 1.62 V, 105 C, R high, C high, trim code 7 forced.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| reference | trim_code | 7 | | | |
| reference | iref_ua | 63.624 | | | |
| reference | sensitivity_pct_per_v | 2.7749 | reference_sensitivity | at most 6 %/V | met |
| stability | trim_code | 7 | | | |
| stability | fu_k1 | 2.3339e+07 | | | |
| stability | fu_k2 | 3.0767e+07 | | | |
| stability | fu_bq | 3.9015e+06 | | | |
| stability | ph_k1 | -94.444 | | | |
| stability | ph_k2 | -101.68 | | | |
| stability | ph_bq | -59.096 | | | |
| stability | pm_k1 | 85.556 | | | |
| stability | pm_k2 | 78.324 | | | |
| stability | pm_bq | 120.9 | | | |
| stability | phase_margin_deg | 78.324 | stability | at least 45 deg | met |
| stability | ugf_k1_mhz | 23.339 | | | |
| stability | ugf_k2_mhz | 30.767 | | | |
| stability | ugf_bq_mhz | 3.9015 | | | |
| psrr | trim_code | 7 | | | |
| psrr | passband_db | -6.7171 | | | |
| psrr | supply_worst_db | -11.021 | | | |
| psrr | supply_worst_mhz | 0.1 | | | |
| psrr | rejection_db | 4.3041 | supply_rejection | at least 25 dB | missed |
| psrr | rejection_db | 4.3041 | supply_rejection_stretch | at least 35 dB (stretch) | missed |
| psrr | vcm_db | -9.7498 | vcm_rejection | at most -45 dB | missed |
| psrr | vcm_worst_mhz | 0.1 | | | |
| startup | time_us | 4.9072 | startup_time | at most 10 us | met |
| startup | final_ua | 31.339 | | | |
| startup | end_ua | 31.335 | | | |
| ac | trim_code | 7 | trim_code | 1 to 6 | not judged, code forced |
| ac | fc_mhz | 5.9253 | centre_frequency | 4 to 6 MHz | met |
| ac | q | 2.4156 | q_fast_cold | 2.1 to 2.9 | met |
| ac | q | 2.4156 | quality_factor | 2.1 to 2.9 | missed |
| ac | gain_db | -1.2824 | | | |
| thd | trim_code | 7 | | | |
| thd | fpk | 4.9663e+06 | | | |
| thd | thd_pct | 0.9182 | thd_fast_cold | at most 1 % | met |
| thd | thd_pct | 0.9182 | thd | at most 1 % | met |
| thd | thd_pct | 0.9182 | thd_stretch | at most 0.5 % (stretch) | missed |
| headroom | trim_code | 7 | | | |
| headroom | signal_mhz | 5.0819 | | | |
| headroom | vcm_v | 1.3172 | | | |
| headroom | margin_xbq_mv | -94.5 | | | |
| headroom | margin_xbuf_mv | 329.7 | | | |
| headroom | margin_xdut_mv | 544 | | | |
| headroom | margin_xk1_mv | -79.71 | | | |
| headroom | margin_xk2_mv | -97.27 | | | |
| headroom | margin_xmir_mv | -37.29 | | | |
| headroom | margin_xref_mv | -65.78 | | | |
| headroom | margin_dc_mv | -86.03 | | | |
| headroom | margin_mv | -97.27 | headroom | at least 50 mV | missed |

```
signoff sim -j 1 --samples 0 --out build/crossings/tt_hot_code7/reference crossings/rufion_crossings.toml reference --corner tt_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/tt_hot_code7/stability crossings/rufion_crossings.toml stability --corner tt_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/tt_hot_code7/psrr crossings/rufion_crossings.toml psrr --corner tt_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/tt_hot_code7/startup crossings/rufion_crossings.toml startup --corner tt_hot_code7 --at ramp=10u
signoff sim -j 1 --samples 0 --out build/crossings/tt_hot_code7/ac crossings/rufion_crossings.toml ac --corner tt_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/tt_hot_code7/thd crossings/rufion_crossings.toml thd --corner tt_hot_code7 --at temp=105 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/tt_hot_code7/headroom crossings/rufion_crossings.toml headroom --corner tt_hot_code7 --at trim_force=7
```

## ss_hot_code7

Process ss, 1.62 V, 105 C, R high, C high, trim code 7 forced.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| reference | trim_code | 7 | | | |
| reference | iref_ua | 64.447 | | | |
| reference | sensitivity_pct_per_v | 2.8025 | reference_sensitivity | at most 6 %/V | met |
| stability | trim_code | 7 | | | |
| stability | fu_k1 | 2.1943e+07 | | | |
| stability | fu_k2 | 2.9374e+07 | | | |
| stability | fu_bq | 3.801e+06 | | | |
| stability | ph_k1 | -91.351 | | | |
| stability | ph_k2 | -100.4 | | | |
| stability | ph_bq | -57.671 | | | |
| stability | pm_k1 | 88.649 | | | |
| stability | pm_k2 | 79.603 | | | |
| stability | pm_bq | 122.33 | | | |
| stability | phase_margin_deg | 79.603 | stability | at least 45 deg | met |
| stability | ugf_k1_mhz | 21.943 | | | |
| stability | ugf_k2_mhz | 29.374 | | | |
| stability | ugf_bq_mhz | 3.801 | | | |
| psrr | trim_code | 7 | | | |
| psrr | passband_db | -8.1765 | | | |
| psrr | supply_worst_db | -9.3067 | | | |
| psrr | supply_worst_mhz | 0.1 | | | |
| psrr | rejection_db | 1.1302 | supply_rejection | at least 25 dB | missed |
| psrr | rejection_db | 1.1302 | supply_rejection_stretch | at least 35 dB (stretch) | missed |
| psrr | vcm_db | -8.1243 | vcm_rejection | at most -45 dB | missed |
| psrr | vcm_worst_mhz | 0.1 | | | |
| startup | time_us | 5.3285 | startup_time | at most 10 us | met |
| startup | final_ua | 31.74 | | | |
| startup | end_ua | 31.73 | | | |
| ac | trim_code | 7 | trim_code | 1 to 6 | not judged, code forced |
| ac | fc_mhz | 5.8722 | centre_frequency | 4 to 6 MHz | met |
| ac | q | 2.4558 | q_fast_cold | 2.1 to 2.9 | met |
| ac | q | 2.4558 | quality_factor | 2.1 to 2.9 | missed |
| ac | gain_db | -1.1424 | | | |
| thd | trim_code | 7 | | | |
| thd | fpk | 4.9094e+06 | | | |
| thd | thd_pct | 1.166 | thd_fast_cold | at most 1 % | missed |
| thd | thd_pct | 1.166 | thd | at most 1 % | missed |
| thd | thd_pct | 1.166 | thd_stretch | at most 0.5 % (stretch) | missed |
| headroom | trim_code | 7 | | | |
| headroom | signal_mhz | 4.9949 | | | |
| headroom | vcm_v | 1.3347 | | | |
| headroom | margin_xbq_mv | -104.7 | | | |
| headroom | margin_xbuf_mv | 327.7 | | | |
| headroom | margin_xdut_mv | 560.9 | | | |
| headroom | margin_xk1_mv | -83.93 | | | |
| headroom | margin_xk2_mv | -107.2 | | | |
| headroom | margin_xmir_mv | -44.11 | | | |
| headroom | margin_xref_mv | -88.48 | | | |
| headroom | margin_dc_mv | -97.5 | | | |
| headroom | margin_mv | -107.2 | headroom | at least 50 mV | missed |

```
signoff sim -j 1 --samples 0 --out build/crossings/ss_hot_code7/reference crossings/rufion_crossings.toml reference --corner ss_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/ss_hot_code7/stability crossings/rufion_crossings.toml stability --corner ss_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/ss_hot_code7/psrr crossings/rufion_crossings.toml psrr --corner ss_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/ss_hot_code7/startup crossings/rufion_crossings.toml startup --corner ss_hot_code7 --at ramp=10u
signoff sim -j 1 --samples 0 --out build/crossings/ss_hot_code7/ac crossings/rufion_crossings.toml ac --corner ss_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/ss_hot_code7/thd crossings/rufion_crossings.toml thd --corner ss_hot_code7 --at temp=105 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/ss_hot_code7/headroom crossings/rufion_crossings.toml headroom --corner ss_hot_code7 --at trim_force=7
```

## ff_hot_code7

Process ff, 1.62 V, 105 C, R high, C high, trim code 7 forced.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| reference | trim_code | 7 | | | |
| reference | iref_ua | 62.773 | | | |
| reference | sensitivity_pct_per_v | 2.7643 | reference_sensitivity | at most 6 %/V | met |
| stability | trim_code | 7 | | | |
| stability | fu_k1 | 2.4695e+07 | | | |
| stability | fu_k2 | 3.2107e+07 | | | |
| stability | fu_bq | 3.9907e+06 | | | |
| stability | ph_k1 | -97.021 | | | |
| stability | ph_k2 | -102.81 | | | |
| stability | ph_bq | -60.261 | | | |
| stability | pm_k1 | 82.979 | | | |
| stability | pm_k2 | 77.194 | | | |
| stability | pm_bq | 119.74 | | | |
| stability | phase_margin_deg | 77.194 | stability | at least 45 deg | met |
| stability | ugf_k1_mhz | 24.695 | | | |
| stability | ugf_k2_mhz | 32.107 | | | |
| stability | ugf_bq_mhz | 3.9907 | | | |
| psrr | trim_code | 7 | | | |
| psrr | passband_db | -5.5141 | | | |
| psrr | supply_worst_db | -13.172 | | | |
| psrr | supply_worst_mhz | 0.1 | | | |
| psrr | rejection_db | 7.6581 | supply_rejection | at least 25 dB | missed |
| psrr | rejection_db | 7.6581 | supply_rejection_stretch | at least 35 dB (stretch) | missed |
| psrr | vcm_db | -11.837 | vcm_rejection | at most -45 dB | missed |
| psrr | vcm_worst_mhz | 0.1 | | | |
| startup | time_us | 4.5643 | startup_time | at most 10 us | met |
| startup | final_ua | 30.921 | | | |
| startup | end_ua | 30.928 | | | |
| ac | trim_code | 7 | trim_code | 1 to 6 | not judged, code forced |
| ac | fc_mhz | 5.9811 | centre_frequency | 4 to 6 MHz | met |
| ac | q | 2.3746 | q_fast_cold | 2.1 to 2.9 | met |
| ac | q | 2.3746 | quality_factor | 2.1 to 2.9 | missed |
| ac | gain_db | -1.426 | | | |
| thd | trim_code | 7 | | | |
| thd | fpk | 5.0238e+06 | | | |
| thd | thd_pct | 0.6951 | thd_fast_cold | at most 1 % | met |
| thd | thd_pct | 0.6951 | thd | at most 1 % | met |
| thd | thd_pct | 0.6951 | thd_stretch | at most 0.5 % (stretch) | missed |
| headroom | trim_code | 7 | | | |
| headroom | signal_mhz | 5.1408 | | | |
| headroom | vcm_v | 1.2974 | | | |
| headroom | margin_xbq_mv | -83.03 | | | |
| headroom | margin_xbuf_mv | 329.5 | | | |
| headroom | margin_xdut_mv | 527 | | | |
| headroom | margin_xk1_mv | -73.56 | | | |
| headroom | margin_xk2_mv | -85.92 | | | |
| headroom | margin_xmir_mv | -29.77 | | | |
| headroom | margin_xref_mv | -46.17 | | | |
| headroom | margin_dc_mv | -73.21 | | | |
| headroom | margin_mv | -85.92 | headroom | at least 50 mV | missed |

```
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_code7/reference crossings/rufion_crossings.toml reference --corner ff_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_code7/stability crossings/rufion_crossings.toml stability --corner ff_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_code7/psrr crossings/rufion_crossings.toml psrr --corner ff_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_code7/startup crossings/rufion_crossings.toml startup --corner ff_hot_code7 --at ramp=10u
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_code7/ac crossings/rufion_crossings.toml ac --corner ff_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_code7/thd crossings/rufion_crossings.toml thd --corner ff_hot_code7 --at temp=105 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_code7/headroom crossings/rufion_crossings.toml headroom --corner ff_hot_code7 --at trim_force=7
```

# Rufion crossings

These are the figures of the whole IP at crossings of process, temperature, supply, R and C that the sign-off corners do not reach. As in CI, the three VDTAs and the mirror bank are simulated from their extracted layouts and the reference, buffer and top level from their schematics, while the headroom bench always judges the schematic. Each bench is judged against the rows of signoff/rufion.limits.toml and signoff/rufion.toml as signoff applies them, and a stretch row gates nothing. The start-up bench runs once for each supply ramp, named in the Bench column. A row that adds a point of its own also runs it at every crossing (the -40 C point of the ac bench, say), and its figures are listed under the bench with that point. A row's result is signoff's verdict over every point of its run. The crossings are not part of CI. The corners are defined in crossings/rufion_crossings.toml, and every run keeps its deck and log in build/crossings/CROSSING/RUN, where RUN is the bench with its ramp (startup_ramp_1u).

| Run | |
|---|---|
| command | `python3 scripts/crossings.py --benches psrr,headroom --parallel 6 --output /tmp/xc2/crossings_partial.md` |
| date | 2026-12-25 19:26 UTC |
| result | 3 rows missed over the 10 crossings, no run failed |
| commit | ed785d4 |

| Crossing | Corner | Rows met | Rows missed | Runs failed |
|---|---|---|---|---|
| ss_cold_1v98 | Process ss, 1.98 V, -40 C, R high, C high | 3 | 0 | 0 |
| ff_hot_1v62 | Process ff, 1.62 V, 105 C, R low, C low | 3 | 0 | 0 |
| ff_cold_1v98 | Process ff, 1.98 V, -40 C, R low, C low | 3 | 0 | 0 |
| ss_rc_low | Process ss, 1.8 V, 27 C, R low, C low | 3 | 0 | 0 |
| ff_rc_high | Process ff, 1.8 V, 27 C, R high, C high | 3 | 0 | 0 |
| tt_rc_high | Process tt, 1.8 V, 27 C, R high, C high | 3 | 0 | 0 |
| tt_rc_low | Process tt, 1.8 V, 27 C, R low, C low | 3 | 0 | 0 |
| tt_hot_code7 | Process tt, 1.62 V, 105 C, R high, C high, trim code 7 forced | 2 | 1 | 0 |
| ss_hot_code7 | Process ss, 1.62 V, 105 C, R high, C high, trim code 7 forced | 2 | 1 | 0 |
| ff_hot_code7 | Process ff, 1.62 V, 105 C, R high, C high, trim code 7 forced | 2 | 1 | 0 |

## ss_cold_1v98

Process ss, 1.98 V, -40 C, R high, C high.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| psrr | search_fpk | 2.9244e+06..6.5468e+06 | | | |
| psrr | trim_code | 5 | | | |
| psrr | passband_db | -2.9739 | | | |
| psrr | supply_worst_db | -41.778 | | | |
| psrr | supply_worst_mhz | 8.3341 | | | |
| psrr | rejection_db | 38.804 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 38.804 | supply_rejection_stretch | at least 35 dB (stretch) | met |
| psrr | vcm_db | -55.858 | vcm_rejection | at most -45 dB | met |
| psrr | vcm_worst_mhz | 0.1 | | | |
| headroom | trim_code | 5 | | | |
| headroom | signal_mhz | 4.9378 | | | |
| headroom | vcm_v | 0.87263 | | | |
| headroom | margin_xbq_mv | 90.26 | | | |
| headroom | margin_xbuf_mv | 72.1 | | | |
| headroom | margin_xdut_mv | 595 | | | |
| headroom | margin_xk1_mv | 92.1 | | | |
| headroom | margin_xk2_mv | 86.22 | | | |
| headroom | margin_xmir_mv | 129.4 | | | |
| headroom | margin_xref_mv | 68.34 | | | |
| headroom | margin_dc_mv | 68.34 | | | |
| headroom | margin_mv | 68.34 | headroom | at least 50 mV | met |

```
signoff sim -j 1 --samples 0 --out build/crossings/ss_cold_1v98/psrr crossings/rufion_crossings.toml psrr --corner ss_cold_1v98
signoff sim -j 1 --samples 0 --out build/crossings/ss_cold_1v98/headroom crossings/rufion_crossings.toml headroom --corner ss_cold_1v98
```

## ff_hot_1v62

Process ff, 1.62 V, 105 C, R low, C low.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| psrr | search_fpk | 4.5293e+06..9.9662e+06 | | | |
| psrr | trim_code | 1 | | | |
| psrr | passband_db | -1.79 | | | |
| psrr | supply_worst_db | -39.764 | | | |
| psrr | supply_worst_mhz | 7.7776 | | | |
| psrr | rejection_db | 37.974 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 37.974 | supply_rejection_stretch | at least 35 dB (stretch) | met |
| psrr | vcm_db | -54.46 | vcm_rejection | at most -45 dB | met |
| psrr | vcm_worst_mhz | 0.1 | | | |
| headroom | trim_code | 1 | | | |
| headroom | signal_mhz | 4.9663 | | | |
| headroom | vcm_v | 0.80958 | | | |
| headroom | margin_xbq_mv | 89.56 | | | |
| headroom | margin_xbuf_mv | 56 | | | |
| headroom | margin_xdut_mv | 444.1 | | | |
| headroom | margin_xk1_mv | 89.83 | | | |
| headroom | margin_xk2_mv | 92.97 | | | |
| headroom | margin_xmir_mv | 199.4 | | | |
| headroom | margin_xref_mv | 120.6 | | | |
| headroom | margin_dc_mv | 73 | | | |
| headroom | margin_mv | 56 | headroom | at least 50 mV | met |

```
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_1v62/psrr crossings/rufion_crossings.toml psrr --corner ff_hot_1v62
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_1v62/headroom crossings/rufion_crossings.toml headroom --corner ff_hot_1v62
```

## ff_cold_1v98

Process ff, 1.98 V, -40 C, R low, C low.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| psrr | search_fpk | 4.5293e+06..9.9662e+06 | | | |
| psrr | trim_code | 1 | | | |
| psrr | passband_db | -1.7229 | | | |
| psrr | supply_worst_db | -40.587 | | | |
| psrr | supply_worst_mhz | 7.4274 | | | |
| psrr | rejection_db | 38.864 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 38.864 | supply_rejection_stretch | at least 35 dB (stretch) | met |
| psrr | vcm_db | -52.714 | vcm_rejection | at most -45 dB | met |
| psrr | vcm_worst_mhz | 0.1 | | | |
| headroom | trim_code | 1 | | | |
| headroom | signal_mhz | 5.0528 | | | |
| headroom | vcm_v | 0.82393 | | | |
| headroom | margin_xbq_mv | 76.7 | | | |
| headroom | margin_xbuf_mv | 72.67 | | | |
| headroom | margin_xdut_mv | 561.1 | | | |
| headroom | margin_xk1_mv | 85.04 | | | |
| headroom | margin_xk2_mv | 62.76 | | | |
| headroom | margin_xmir_mv | 127.3 | | | |
| headroom | margin_xref_mv | 85.16 | | | |
| headroom | margin_dc_mv | 85.16 | | | |
| headroom | margin_mv | 62.76 | headroom | at least 50 mV | met |

```
signoff sim -j 1 --samples 0 --out build/crossings/ff_cold_1v98/psrr crossings/rufion_crossings.toml psrr --corner ff_cold_1v98
signoff sim -j 1 --samples 0 --out build/crossings/ff_cold_1v98/headroom crossings/rufion_crossings.toml headroom --corner ff_cold_1v98
```

## ss_rc_low

Process ss, 1.8 V, 27 C, R low, C low.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| psrr | search_fpk | 4.5554e+06..9.9662e+06 | | | |
| psrr | trim_code | 1 | | | |
| psrr | passband_db | -1.5336 | | | |
| psrr | supply_worst_db | -39.528 | | | |
| psrr | supply_worst_mhz | 20 | | | |
| psrr | rejection_db | 37.994 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 37.994 | supply_rejection_stretch | at least 35 dB (stretch) | met |
| psrr | vcm_db | -54.216 | vcm_rejection | at most -45 dB | met |
| psrr | vcm_worst_mhz | 20 | | | |
| headroom | trim_code | 1 | | | |
| headroom | signal_mhz | 5.0819 | | | |
| headroom | vcm_v | 0.83795 | | | |
| headroom | margin_xbq_mv | 89.92 | | | |
| headroom | margin_xbuf_mv | 54.08 | | | |
| headroom | margin_xdut_mv | 534.5 | | | |
| headroom | margin_xk1_mv | 90.07 | | | |
| headroom | margin_xk2_mv | 93.44 | | | |
| headroom | margin_xmir_mv | 161.4 | | | |
| headroom | margin_xref_mv | 90.49 | | | |
| headroom | margin_dc_mv | 71.26 | | | |
| headroom | margin_mv | 54.08 | headroom | at least 50 mV | met |

```
signoff sim -j 1 --samples 0 --out build/crossings/ss_rc_low/psrr crossings/rufion_crossings.toml psrr --corner ss_rc_low
signoff sim -j 1 --samples 0 --out build/crossings/ss_rc_low/headroom crossings/rufion_crossings.toml headroom --corner ss_rc_low
```

## ff_rc_high

Process ff, 1.8 V, 27 C, R high, C high.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| psrr | search_fpk | 2.9076e+06..6.5468e+06 | | | |
| psrr | trim_code | 5 | | | |
| psrr | passband_db | -3.0879 | | | |
| psrr | supply_worst_db | -41.27 | | | |
| psrr | supply_worst_mhz | 8.9304 | | | |
| psrr | rejection_db | 38.182 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 38.182 | supply_rejection_stretch | at least 35 dB (stretch) | met |
| psrr | vcm_db | -56.51 | vcm_rejection | at most -45 dB | met |
| psrr | vcm_worst_mhz | 0.1 | | | |
| headroom | trim_code | 5 | | | |
| headroom | signal_mhz | 4.9378 | | | |
| headroom | vcm_v | 0.83525 | | | |
| headroom | margin_xbq_mv | 99.98 | | | |
| headroom | margin_xbuf_mv | 68.62 | | | |
| headroom | margin_xdut_mv | 509.3 | | | |
| headroom | margin_xk1_mv | 100.7 | | | |
| headroom | margin_xk2_mv | 103.1 | | | |
| headroom | margin_xmir_mv | 179.6 | | | |
| headroom | margin_xref_mv | 97.07 | | | |
| headroom | margin_dc_mv | 83.88 | | | |
| headroom | margin_mv | 68.62 | headroom | at least 50 mV | met |

```
signoff sim -j 1 --samples 0 --out build/crossings/ff_rc_high/psrr crossings/rufion_crossings.toml psrr --corner ff_rc_high
signoff sim -j 1 --samples 0 --out build/crossings/ff_rc_high/headroom crossings/rufion_crossings.toml headroom --corner ff_rc_high
```

## tt_rc_high

Process tt, 1.8 V, 27 C, R high, C high.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| psrr | search_fpk | 2.9076e+06..6.5468e+06 | | | |
| psrr | trim_code | 5 | | | |
| psrr | passband_db | -3.0183 | | | |
| psrr | supply_worst_db | -41.397 | | | |
| psrr | supply_worst_mhz | 8.9304 | | | |
| psrr | rejection_db | 38.379 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 38.379 | supply_rejection_stretch | at least 35 dB (stretch) | met |
| psrr | vcm_db | -56.712 | vcm_rejection | at most -45 dB | met |
| psrr | vcm_worst_mhz | 0.1 | | | |
| headroom | trim_code | 5 | | | |
| headroom | signal_mhz | 4.9378 | | | |
| headroom | vcm_v | 0.85152 | | | |
| headroom | margin_xbq_mv | 99.85 | | | |
| headroom | margin_xbuf_mv | 66.87 | | | |
| headroom | margin_xdut_mv | 524.1 | | | |
| headroom | margin_xk1_mv | 100.6 | | | |
| headroom | margin_xk2_mv | 103 | | | |
| headroom | margin_xmir_mv | 176.5 | | | |
| headroom | margin_xref_mv | 90.46 | | | |
| headroom | margin_dc_mv | 82.23 | | | |
| headroom | margin_mv | 66.87 | headroom | at least 50 mV | met |

```
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_high/psrr crossings/rufion_crossings.toml psrr --corner tt_rc_high
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_high/headroom crossings/rufion_crossings.toml headroom --corner tt_rc_high
```

## tt_rc_low

Process tt, 1.8 V, 27 C, R low, C low.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| psrr | search_fpk | 4.5554e+06..9.9662e+06 | | | |
| psrr | trim_code | 1 | | | |
| psrr | passband_db | -1.6248 | | | |
| psrr | supply_worst_db | -40.356 | | | |
| psrr | supply_worst_mhz | 7.4274 | | | |
| psrr | rejection_db | 38.732 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 38.732 | supply_rejection_stretch | at least 35 dB (stretch) | met |
| psrr | vcm_db | -54.642 | vcm_rejection | at most -45 dB | met |
| psrr | vcm_worst_mhz | 0.1 | | | |
| headroom | trim_code | 1 | | | |
| headroom | signal_mhz | 5.0528 | | | |
| headroom | vcm_v | 0.82198 | | | |
| headroom | margin_xbq_mv | 90.11 | | | |
| headroom | margin_xbuf_mv | 55.99 | | | |
| headroom | margin_xdut_mv | 519.7 | | | |
| headroom | margin_xk1_mv | 90.32 | | | |
| headroom | margin_xk2_mv | 93.68 | | | |
| headroom | margin_xmir_mv | 164.7 | | | |
| headroom | margin_xref_mv | 96.94 | | | |
| headroom | margin_dc_mv | 73.04 | | | |
| headroom | margin_mv | 55.99 | headroom | at least 50 mV | met |

```
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_low/psrr crossings/rufion_crossings.toml psrr --corner tt_rc_low
signoff sim -j 1 --samples 0 --out build/crossings/tt_rc_low/headroom crossings/rufion_crossings.toml headroom --corner tt_rc_low
```

## tt_hot_code7

Process tt, 1.62 V, 105 C, R high, C high, trim code 7 forced.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| psrr | trim_code | 7 | | | |
| psrr | passband_db | -2.9164 | | | |
| psrr | supply_worst_db | -41.037 | | | |
| psrr | supply_worst_mhz | 0.79507 | | | |
| psrr | rejection_db | 38.12 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 38.12 | supply_rejection_stretch | at least 35 dB (stretch) | met |
| psrr | vcm_db | -48.065 | vcm_rejection | at most -45 dB | met |
| psrr | vcm_worst_mhz | 0.1 | | | |
| headroom | trim_code | 7 | | | |
| headroom | signal_mhz | 6.5092 | | | |
| headroom | vcm_v | 0.9541 | | | |
| headroom | margin_xbq_mv | 3.396 | | | |
| headroom | margin_xbuf_mv | 99.11 | | | |
| headroom | margin_xdut_mv | 472 | | | |
| headroom | margin_xk1_mv | 3.546 | | | |
| headroom | margin_xk2_mv | 3.458 | | | |
| headroom | margin_xmir_mv | 6.889 | | | |
| headroom | margin_xref_mv | 74.68 | | | |
| headroom | margin_dc_mv | 3.796 | | | |
| headroom | margin_mv | 3.396 | headroom | at least 50 mV | missed |

```
signoff sim -j 1 --samples 0 --out build/crossings/tt_hot_code7/psrr crossings/rufion_crossings.toml psrr --corner tt_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/tt_hot_code7/headroom crossings/rufion_crossings.toml headroom --corner tt_hot_code7 --at trim_force=7
```

## ss_hot_code7

Process ss, 1.62 V, 105 C, R high, C high, trim code 7 forced.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| psrr | trim_code | 7 | | | |
| psrr | passband_db | -2.8003 | | | |
| psrr | supply_worst_db | -40.508 | | | |
| psrr | supply_worst_mhz | 0.91291 | | | |
| psrr | rejection_db | 37.708 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 37.708 | supply_rejection_stretch | at least 35 dB (stretch) | met |
| psrr | vcm_db | -46.837 | vcm_rejection | at most -45 dB | met |
| psrr | vcm_worst_mhz | 0.1 | | | |
| headroom | trim_code | 7 | | | |
| headroom | signal_mhz | 6.5092 | | | |
| headroom | vcm_v | 0.97256 | | | |
| headroom | margin_xbq_mv | -17.14 | | | |
| headroom | margin_xbuf_mv | 98.43 | | | |
| headroom | margin_xdut_mv | 486.8 | | | |
| headroom | margin_xk1_mv | -16.99 | | | |
| headroom | margin_xk2_mv | -17.08 | | | |
| headroom | margin_xmir_mv | -2.048 | | | |
| headroom | margin_xref_mv | 76.03 | | | |
| headroom | margin_dc_mv | -16.78 | | | |
| headroom | margin_mv | -17.14 | headroom | at least 50 mV | missed |

```
signoff sim -j 1 --samples 0 --out build/crossings/ss_hot_code7/psrr crossings/rufion_crossings.toml psrr --corner ss_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/ss_hot_code7/headroom crossings/rufion_crossings.toml headroom --corner ss_hot_code7 --at trim_force=7
```

## ff_hot_code7

Process ff, 1.62 V, 105 C, R high, C high, trim code 7 forced.

| Bench | Figure | Value | Row | Limit | Result |
|---|---|---|---|---|---|
| psrr | trim_code | 7 | | | |
| psrr | passband_db | -3.0241 | | | |
| psrr | supply_worst_db | -41.366 | | | |
| psrr | supply_worst_mhz | 13.211 | | | |
| psrr | rejection_db | 38.342 | supply_rejection | at least 25 dB | met |
| psrr | rejection_db | 38.342 | supply_rejection_stretch | at least 35 dB (stretch) | met |
| psrr | vcm_db | -51.624 | vcm_rejection | at most -45 dB | met |
| psrr | vcm_worst_mhz | 0.1 | | | |
| headroom | trim_code | 7 | | | |
| headroom | signal_mhz | 6.4719 | | | |
| headroom | vcm_v | 0.93531 | | | |
| headroom | margin_xbq_mv | 41.38 | | | |
| headroom | margin_xbuf_mv | 99.58 | | | |
| headroom | margin_xdut_mv | 457.2 | | | |
| headroom | margin_xk1_mv | 41.52 | | | |
| headroom | margin_xk2_mv | 41.44 | | | |
| headroom | margin_xmir_mv | 16.87 | | | |
| headroom | margin_xref_mv | 73.04 | | | |
| headroom | margin_dc_mv | 16.9 | | | |
| headroom | margin_mv | 16.87 | headroom | at least 50 mV | missed |

```
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_code7/psrr crossings/rufion_crossings.toml psrr --corner ff_hot_code7 --at trim_force=7
signoff sim -j 1 --samples 0 --out build/crossings/ff_hot_code7/headroom crossings/rufion_crossings.toml headroom --corner ff_hot_code7 --at trim_force=7
```

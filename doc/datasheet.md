# Hoira datasheet

Written by tools/tables.py from the CI run of commit 13a4100 (.ci/run on a clean clone, 2026-12-20 22:47-23:33 UTC) (verdict: hoira: OPEN, vco: PASS). Do not edit by hand.
Every figure that each bench printed, at each corner, from the bench's own log. The rows that judge
them are in README.md. Units are in the names.

## coldstart

coldstart bench: bias, pump, filter, ring and buffers as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cm_err_mv | 0.5817 | 0.983 | 3.102 |
| count_shift_pct | -0.002731 | -0.008676 | -0.001463 |
| bench_minutes | 5.363 | 4.357 | 6.266 |

## cp

cp bench: pump, filter and bias as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| icp_spread_pct | 1.934 | 2.694 | 2.072 |
| mismatch_pct | 0.008943 | 0.01343 | 0.01204 |
| icp_ua | 100.8 | 81.44 | 124.7 |
| cp_power_mw | 0.4211 | 0.3258 | 0.5406 |
| bench_minutes | 0.562 | 0.506 | 0.504 |

## div

div bench: divider as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| fb_high_min | 2 | 2 | 2 |
| fb_low_min | 2 | 2 | 2 |
| fb_high_raw_min | 1.922 | 1.859 | 1.953 |
| fb_low_raw_min | 2.014 | 2.02 | 2.008 |
| div_power_mw | 0.08033 | 0.07187 | 0.0899 |
| bench_minutes | 4.796 | 4.433 | 4.52 |

## logic

logic bench: Verilated logic around the C++ model; Icarus reset test

| figure | tt |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| bench_minutes | 0.522 |

## loop

Settling run (pfd, cp, lpf and bias as transistors, oscillator and divider fitted at the corner): phase_err_ps, settle_us, step_ps. Transistor run (all eight blocks and the Verilated logic, started in lock): every other figure but model_err_pct, which compares it with the C++ model.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 20 | 6 | 43 |
| vd_preset_v | -0.01906 | 0.04239 | -0.02958 |
| icp_up_ua | 100.8 | 81.44 | 124.7 |
| icp_dn_ua | 100.8 | 81.44 | 124.7 |
| icp_leak_na | 1.105e-06 | 0.0002634 | -7.753e-07 |
| kvco_mhz_per_v | 105.3 | 114.1 | 91.98 |
| lock_vd_v | -0.01913 | 0.04249 | -0.0297 |
| cload_vf_ff | 666.8 | 633.2 | 713.6 |
| cload_vr_ff | 413.3 | 383.7 | 398.9 |
| r1_kohm | 14.53 | 16.29 | 12.98 |
| c1_pf | 42.88 | 47.18 | 38.58 |
| c2_pf | 1.038 | 1.14 | 0.9344 |
| r3_kohm | 20.25 | 22.55 | 17.88 |
| c3_pf | 0.3488 | 0.3414 | 0.3484 |
| pfd_reset_ps | 354.2 | 490.8 | 252 |
| pfd_offset_ps | 0.8218 | 1.136 | 0.6486 |
| div_delay_ps | 729.5 | 1029 | 531.7 |
| measure_cpu_minutes | 3.053 | 2.819 | 3.054 |
| step_ps | 2451 | 2515 | 2477 |
| phase_err_ps | 36.66 | 29.04 | 30.84 |
| settle_us | 0.661 | 0.661 | 0.761 |
| table_err_ppm | 1869 | 1255 | 1334 |
| tr_step_ps | 338.9 | 355.6 | 343 |
| tr_phase_err_ps | 33.25 | 37.44 | 26.29 |
| count_fails | 0 | 0 | 0 |
| sign_fails | 0 | 0 | 0 |
| power_mw | 6.244 | — | — |
| lor_periods | 2.99 | 2.972 | 2.904 |
| min_pulse_ns | 0.9484 | 0.9616 | 0.9512 |
| transistor_run_min | 20.99 | 11.85 | 14.25 |
| transistor_run_ns | 1024 | 624 | 623.3 |
| model_err_pct | 7.743 | 3.474 | 3.39 |
| bench_minutes | 25.63 | 16.22 | 18.89 |

## mashdiv

mashdiv bench: Verilated modulator driving the transistor divider

| figure | tt |
|---|---|
| cycles | 200 |
| fails | 0 |
| bench_minutes | 10.22 |

## model

model bench: C++ loop model fitted to block simulations at the corner (jitter: an estimate from simulated sensitivities and device noise)

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| icp_up_ua | 100.8 | 81.44 | 124.7 |
| icp_dn_ua | 100.8 | 81.44 | 124.7 |
| icp_leak_na | 1.105e-06 | 0.0002634 | -7.753e-07 |
| icp_scale_00 | 0.5231 | 0.5241 | 0.5242 |
| icp_scale_01 | 1 | 1 | 1 |
| icp_scale_10 | 1.446 | 1.428 | 1.445 |
| icp_scale_11 | 1.878 | 1.788 | 1.89 |
| cp_vd_min_v | -1.007 | -0.9202 | -1.081 |
| cp_vd_max_v | 1.007 | 0.9202 | 1.081 |
| table_f_low_ghz | 0.2314 | 0.1536 | 0.3465 |
| table_f_high_ghz | 0.9584 | 0.6715 | 1.348 |
| lock_band | 20 | 6 | 43 |
| lock_vd_v | -0.00668 | 0.06064 | -0.01709 |
| kvco_mhz_per_v | 104.5 | 112.1 | 91.19 |
| cload_vf_ff | 667.4 | 623.4 | 691.8 |
| cload_vr_ff | 410.5 | 382.4 | 417.3 |
| r1_kohm | 14.53 | 16.29 | 12.98 |
| c1_pf | 42.88 | 47.18 | 38.58 |
| c2_pf | 1.038 | 1.14 | 0.9352 |
| r3_kohm | 20.23 | 22.59 | 18.06 |
| c3_pf | 0.3483 | 0.3386 | 0.348 |
| pfd_reset_ps | 354.2 | 490.8 | 252 |
| pfd_offset_ps | 0.8218 | 1.136 | 0.6486 |
| pfd_win0_ns | 0.975 | 1.225 | 0.775 |
| pfd_win1_ns | 5.75 | 7.25 | 4.75 |
| div_delay_ps | 729.5 | 1029 | 531.7 |
| measure_cpu_minutes | 8.963 | 6.768 | 7.388 |
| lock_time_us | 9.93 | 9.81 | 9.93 |
| peaking_db | 1.788 | 1.521 | 1.749 |
| bench_minutes | 9.05 | 6.805 | 7.448 |

## outgate

outgate bench: output gate as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| min_pulse_ns | 0.904 | 0.9039 | 0.9071 |
| switch_ns | 9.44 | 9.44 | 9.18 |
| outgate_power_mw | 0.6473 | 0.5804 | 0.7257 |
| bench_minutes | 5.854 | 5.813 | 6.236 |

## pfd

pfd bench: detector as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| reset_ps | 351.5 | 489.4 | 249.3 |
| win0_ns | 0.9875 | 1.25 | 0.7625 |
| win1_ns | 5.95 | 7.15 | 4.95 |
| pfd_power_mw | 0.0395 | 0.0355 | 0.04412 |
| skew_ps | 8.478 | 8.365 | 6.501 |
| edge_ps | 74.83 | 106.1 | 55.83 |
| updn_offset_ps | 0.44 | 0.6238 | 0.3427 |
| pe_delay_ps | 313.7 | 443.5 | 232.8 |
| bench_minutes | 3.275 | 3.002 | 3.213 |

## quad

quad bench: drawn ring and buffers as transistors, 20 mismatch samples at tt

| figure | largest | mean | least | samples |
|---|---|---|---|---|
| f_ghz | 0.5 | 0.5 | 0.4999 | 20 |
| vd_v | -0.04258 | -0.1207 | -0.1371 | 20 |
| band | 20 | 19.05 | 19 | 20 |
| error_deg | 2.78 | 1.342 | 0.386 | 20 |
| gate_error_deg | 3.161 | 1.387 | 0.1349 | 20 |
| bench_minutes | 1.183 | 0.9051 | 0.693 | 20 |

## ring

ring bench: drawn ring (extracted) and buffers as transistors, fastest band

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_high_ghz | 0.9433 | 0.659 | 1.318 |
| bench_minutes | 0.471 | 0.27 | 0.515 |

## spur

spur bench: pfd, cp, lpf, bias as transistors; the drawn ring's gains and load

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_spur_dbc | -80.7 | -78.44 | -65.18 |
| spur_vf_dbc | -89.57 | -76.14 | -77.04 |
| spur_vr_dbc | -78.18 | -71.38 | -63.24 |
| spur_leak_dbc | -89.52 | -78.83 | -82.44 |
| spur_pulse_dbc | -78.58 | -72.84 | -64.17 |
| spur_set_by_leak | 0 | 0 | 0 |
| kvf_mhz_per_v | 44.3 | 73.98 | 36.41 |
| kvr_mhz_per_v | -164.5 | -152.9 | -150.7 |
| lock_phase_ps | -2.514 | 16.52 | -4.384 |
| leak_na | 11.85 | -44.78 | 25.03 |
| band | 20 | 6 | 43 |
| bench_minutes | 1.343 | 2.353 | 2.024 |

## vco

vco bench: ring and buffers as transistors, every band

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz | 0.2466 | 0.1626 | 0.3718 |
| f_high_ghz | 0.9437 | 0.6589 | 1.319 |
| overlap_pct | 82.47 | 80.46 | 85.15 |
| max_step_pct | 2.967 | 3.803 | 2.264 |
| start_fails | 0 | 0 | 0 |
| k_drawn | 0.8149 | 0.8037 | 0.8322 |
| kvco_mhz_per_v | 104.7 | 115.4 | 93.22 |
| kvco_ratio_central | 1.155 | 1.2 | 1.098 |
| kvco_ratio_window | 2.017 | 2.071 | 1.718 |
| vco_power_mw | 4.386 | 2.791 | 6.851 |
| buf_power_mw | 0.6979 | 0.6078 | 0.7955 |
| cm_shift_pct | 4.338 | 3.541 | 3.799 |
| f_limit_ratio_min | 0.7391 | 0.7437 | 0.7347 |
| check_fails | 0 | 0 | 0 |
| compliance_fails | 0 | 0 | 0 |
| bench_minutes | 10.76 | 10.95 | 11.12 |

## vcobuf

vcobuf bench: ring and buffers as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cin_spread_pct | 0.05233 | 0.06681 | 0.03227 |
| fails | 0 | 0 | 0 |
| bench_minutes | 1.734 | 1.096 | 2.93 |

## layout

Figures of the drawn blocks from signoff's own checks (area, and the extracted wiring's
capacitance summed over every net).

| figure | value |
|---|---|
| vco.area_um2 | 39658 |
| vco.wiring_fF | 1658.2 |

## Run times

Each bench's wall time in minutes, as the bench printed it (bench_minutes), one ngspice thread a run.

| bench | tt | ss_hot | ff_cold | CPU-minutes |
|---|---|---|---|---|
| coldstart | 5.4 | 4.4 | 6.3 | 16.0 |
| cp | 0.6 | 0.5 | 0.5 | 1.6 |
| div | 4.8 | 4.4 | 4.5 | 13.7 |
| logic | 0.5 | — | — | 0.5 |
| loop | 25.6 | 16.2 | 18.9 | 60.7 |
| mashdiv | 10.2 | — | — | 10.2 |
| model | 9.1 | 6.8 | 7.4 | 23.3 |
| outgate | 5.9 | 5.8 | 6.2 | 17.9 |
| pfd | 3.3 | 3.0 | 3.2 | 9.5 |
| quad | 18.1 (20 samples) | — | — | 18.1 |
| ring | 0.5 | 0.3 | 0.5 | 1.3 |
| spur | 1.3 | 2.4 | 2.0 | 5.7 |
| vco | 10.8 | 11.0 | 11.1 | 32.8 |
| vcobuf | 1.7 | 1.1 | 2.9 | 5.8 |

All benches together took 217 CPU-minutes (budget 200); the longest run was loop at tt at 25.6 minutes (budget 30).

At tt the transistor run simulated 1024 ns of the whole loop in 21.0 minutes (1.23 s a ns). A whole transistor run of about 1.7 µs (start, a 2 ns step settling in 0.66 µs, 40 locked cycles and the loss of reference) would take about 35 minutes.
At ss_hot the transistor run simulated 624 ns of the whole loop in 11.8 minutes (1.14 s a ns). A whole transistor run of about 1.7 µs (start, a 2 ns step settling in 0.66 µs, 40 locked cycles and the loss of reference) would take about 32 minutes.
At ff_cold the transistor run simulated 623 ns of the whole loop in 14.3 minutes (1.37 s a ns). A whole transistor run of about 1.7 µs (start, a 2 ns step settling in 0.76 µs, 40 locked cycles and the loss of reference) would take about 39 minutes.

A whole run takes longer than the 30 minutes a corner that part 2 of the specification allows, so the loop bench uses its two-run form.

# Hoira datasheet

Written by tools/tables.py from the CI run of commit e0132bb (.ci/run on a clean clone, 2026-12-20 16:54-17:46 UTC) (verdict: OPEN). Do not edit by hand.
Every figure that each bench printed, at each corner, from the bench's own log. The rows that judge
them are in README.md. Units are in the names.

## coldstart

coldstart bench: bias, pump, filter, ring and buffers as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cm_err_mv | 0.5824 | 0.9621 | 3.102 |
| count_shift_pct | -0.002069 | -0.01105 | 0.00016 |
| bench_minutes | 3.899 | 3.497 | 4.997 |

## cp

cp bench: pump, filter and bias as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| icp_spread_pct | 1.934 | 2.694 | 2.072 |
| mismatch_pct | 0.008943 | 0.01343 | 0.01204 |
| icp_ua | 100.8 | 81.44 | 124.7 |
| cp_power_mw | 0.4211 | 0.3258 | 0.5406 |
| bench_minutes | 1.875 | 2.029 | 1.806 |

## div

div bench: divider as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| fb_high_min | 2 | 2 | 2 |
| fb_low_min | 2 | 2 | 2 |
| fb_high_raw_min | 1.922 | 1.859 | 1.953 |
| fb_low_raw_min | 2.013 | 2.019 | 2.009 |
| div_power_mw | 0.08033 | 0.07187 | 0.0899 |
| bench_minutes | 7.834 | 6.816 | 8.618 |

## logic

logic bench: Verilated logic around the C++ model; Icarus reset test

| figure | tt |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| bench_minutes | 0.875 |

## loop

Settling run (pfd, cp, lpf and bias as transistors, oscillator and divider fitted at the corner): phase_err_ps, settle_us, step_ps. Transistor run (all eight blocks and the Verilated logic, started in lock): every other figure but model_err_pct, which compares it with the C++ model.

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
| table_f_low_ghz | 0.2149 | 0.1441 | 0.3186 |
| table_f_high_ghz | 0.8448 | 0.6023 | 1.166 |
| lock_band | 16 | 2 | 37 |
| lock_vd_v | 0.03442 | -0.006681 | -0.02443 |
| kvco_mhz_per_v | 117.1 | 139.5 | 102.9 |
| cload_vf_ff | 728.7 | 656.6 | 755.4 |
| cload_vr_ff | 345.2 | 327 | 365.2 |
| r1_kohm | 14.54 | 16.29 | 12.98 |
| c1_pf | 42.87 | 47.18 | 38.58 |
| c2_pf | 1.035 | 1.138 | 0.9326 |
| r3_kohm | 19.36 | 21.76 | 17.47 |
| c3_pf | 0.3475 | 0.335 | 0.3493 |
| pfd_reset_ps | 354.2 | 490.8 | 252 |
| pfd_offset_ps | 0.8218 | 1.136 | 0.6486 |
| pfd_win0_ns | 0.975 | 1.225 | 0.775 |
| pfd_win1_ns | 5.75 | 7.25 | 4.75 |
| div_delay_ps | 729.5 | 1029 | 531.7 |
| measure_cpu_minutes | 5.17 | 5.057 | 6.717 |
| band | 16 | 2 | 37 |
| vd_preset_v | 0.03285 | -0.007826 | -0.02569 |
| step_ps | 2518 | 2478 | 2444 |
| phase_err_ps | 17.89 | 37.45 | 30.28 |
| settle_us | 0.621 | 0.481 | 0.721 |
| tr_step_ps | 351.3 | 348.1 | 347.1 |
| tr_phase_err_ps | 12.84 | 53.01 | 26.34 |
| count_fails | 0 | 0 | 0 |
| sign_fails | 0 | 0 | 0 |
| power_mw | 6.315 | — | — |
| lor_periods | 3.089 | 3.071 | 3.002 |
| min_pulse_ns | 0.9411 | 0.9409 | 0.9413 |
| transistor_run_min | 33.82 | 18.48 | 23.86 |
| transistor_run_ns | 1086 | 686.1 | 685.4 |
| model_err_pct | 27.02 | 57.06 | 32.26 |
| bench_minutes | 42.83 | 27.07 | 33.03 |

## mashdiv

mashdiv bench: Verilated modulator driving the transistor divider

| figure | tt |
|---|---|
| cycles | 200 |
| fails | 0 |
| bench_minutes | 9.396 |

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
| table_f_low_ghz | 0.2149 | 0.1441 | 0.3186 |
| table_f_high_ghz | 0.8448 | 0.6023 | 1.166 |
| lock_band | 16 | 2 | 37 |
| lock_vd_v | 0.03442 | -0.006681 | -0.02443 |
| kvco_mhz_per_v | 117.1 | 139.5 | 102.9 |
| cload_vf_ff | 728.7 | 656.6 | 755.4 |
| cload_vr_ff | 345.2 | 327 | 365.2 |
| r1_kohm | 14.54 | 16.29 | 12.98 |
| c1_pf | 42.87 | 47.18 | 38.58 |
| c2_pf | 1.035 | 1.138 | 0.9326 |
| r3_kohm | 19.36 | 21.76 | 17.47 |
| c3_pf | 0.3475 | 0.335 | 0.3493 |
| pfd_reset_ps | 354.2 | 490.8 | 252 |
| pfd_offset_ps | 0.8218 | 1.136 | 0.6486 |
| pfd_win0_ns | 0.975 | 1.225 | 0.775 |
| pfd_win1_ns | 5.75 | 7.25 | 4.75 |
| div_delay_ps | 729.5 | 1029 | 531.7 |
| vco_l_1mhz_dbc_hz | -104.4 | — | — |
| cp_noise_1mhz_a2_hz | 2.501e-24 | — | — |
| lpf_noise_1mhz_v2_hz | 5.596e-16 | — | — |
| isf_rms | 0.2657 | — | — |
| isf_dc | 0.01732 | — | — |
| measure_cpu_minutes | 6.614 | 5.169 | 5.331 |
| lock_time_us | 9.69 | 9.63 | 9.77 |
| peaking_db | 1.618 | 1.326 | 1.609 |
| jitter_int_ps | 2.195 | — | — |
| jitter_frac_ps | 108.6 | — | — |
| bench_minutes | 8.413 | 6.619 | 6.843 |

## outgate

outgate bench: output gate as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| min_pulse_ns | 0.8946 | 0.8901 | 0.8965 |
| switch_ns | 9.44 | 9.44 | 9.18 |
| outgate_power_mw | 0.7195 | 0.6444 | 0.8065 |
| bench_minutes | 5.87 | 5.137 | 6.081 |

## pfd

pfd bench: detector as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| reset_ps | 353.5 | 490.3 | 251.7 |
| win0_ns | 0.9875 | 1.25 | 0.7625 |
| win1_ns | 5.95 | 7.15 | 4.95 |
| pfd_power_mw | 0.03953 | 0.03549 | 0.04419 |
| skew_ps | 8.896 | 8.371 | 6.722 |
| edge_ps | 75.43 | 105.2 | 57.92 |
| updn_offset_ps | 0.4399 | 0.6403 | 0.3362 |
| pe_delay_ps | 314.6 | 444.7 | 233.1 |
| bench_minutes | 6.54 | 6.63 | 6.39 |

## vco

vco bench: ring and buffers as transistors, every band

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz | 0.2311 | 0.1536 | 0.3449 |
| f_high_ghz | 0.8288 | 0.589 | 1.136 |
| overlap_pct | 87.5 | 84.52 | 90.23 |
| max_step_pct | 2.654 | 3.531 | 1.715 |
| start_fails | 0 | 0 | 0 |
| k_loaded | 0.7016 | 0.6973 | 0.7112 |
| kvco_mhz_per_v | 117.9 | 137.9 | 102.5 |
| kvco_ratio_central | 1.135 | 1.161 | 1.088 |
| kvco_ratio_window | 1.908 | 1.848 | 1.597 |
| vco_power_mw | 4.395 | 2.798 | 6.89 |
| buf_power_mw | 0.6927 | 0.6156 | 0.7834 |
| cm_shift_pct | 3.915 | 3.015 | 3.48 |
| f_limit_ratio_min | 0.7244 | 0.7285 | 0.7221 |
| check_fails | 0 | 0 | 0 |
| compliance_fails | 0 | 0 | 0 |
| bench_minutes | 11.14 | 11.14 | 11.64 |

## vcobuf

vcobuf bench: ring and buffers as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cin_spread_pct | 0.04274 | 0.09287 | 0.03453 |
| fails | 0 | 0 | 0 |
| bench_minutes | 1.551 | 1.13 | 2.132 |

## Run times

Each bench's wall time in minutes, as the bench printed it (bench_minutes), one ngspice thread a run.

| bench | tt | ss_hot | ff_cold | CPU-minutes |
|---|---|---|---|---|
| coldstart | 3.9 | 3.5 | 5.0 | 12.4 |
| cp | 1.9 | 2.0 | 1.8 | 5.7 |
| div | 7.8 | 6.8 | 8.6 | 23.3 |
| logic | 0.9 | — | — | 0.9 |
| loop | 42.8 | 27.1 | 33.0 | 102.9 |
| mashdiv | 9.4 | — | — | 9.4 |
| model | 8.4 | 6.6 | 6.8 | 21.9 |
| outgate | 5.9 | 5.1 | 6.1 | 17.1 |
| pfd | 6.5 | 6.6 | 6.4 | 19.6 |
| vco | 11.1 | 11.1 | 11.6 | 33.9 |
| vcobuf | 1.6 | 1.1 | 2.1 | 4.8 |

All benches together took 252 CPU-minutes (budget 200); the longest run was loop at tt at 42.8 minutes (budget 30).

At tt the transistor run simulated 1086 ns of the whole loop in 33.8 minutes (1.87 s a ns). A whole transistor run of about 1.7 µs (start, a 2 ns step settling in 0.62 µs, 40 locked cycles and the loss of reference) would take about 53 minutes.
At ss_hot the transistor run simulated 686 ns of the whole loop in 18.5 minutes (1.62 s a ns). A whole transistor run of about 1.7 µs (start, a 2 ns step settling in 0.48 µs, 40 locked cycles and the loss of reference) would take about 46 minutes.
At ff_cold the transistor run simulated 685 ns of the whole loop in 23.9 minutes (2.09 s a ns). A whole transistor run of about 1.7 µs (start, a 2 ns step settling in 0.72 µs, 40 locked cycles and the loss of reference) would take about 59 minutes.

A whole run takes longer than the 30 minutes a corner that part 2 of the specification allows, so the loop bench uses its two-run form.

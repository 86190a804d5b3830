# Hoira datasheet

Written by tools/tables.py from the CI run of commit 7fb9c9d (.ci/run on a clean clone, 2026-12-20 10:00-10:31 UTC) (verdict: OPEN); do not edit by hand.
Every figure that each bench printed, at each corner, from the bench's own log; the rows
that judge them are in README.md. Units are in the names (ghz, pct, ps, mw, us, ns, min).

## coldstart

coldstart bench: bias, pump, filter, ring and buffers as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cm_err_mv | 1.831 | 4.181 | 6.368 |
| count_shift_pct | -0.003888 | -0.01072 | -0.03791 |
| bench_minutes | 16.81 | 13.48 | 20.82 |

## cp

cp bench: pump, filter and bias as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| icp_spread_pct | 1.934 | 2.694 | 2.072 |
| mismatch_pct | 0.008943 | 0.01343 | 0.01204 |
| icp_ua | 100.8 | 81.44 | 124.7 |
| cp_power_mw | 0.4211 | 0.3258 | 0.5406 |
| bench_minutes | 1.274 | 1.023 | 1.111 |

## div

div bench: divider as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| fb_high_min | 2 | 2 | 2 |
| fb_low_min | 2 | 2 | 2 |
| fb_high_raw_min | 1.921 | 1.859 | 1.953 |
| fb_low_raw_min | 2.013 | 2.019 | 2.009 |
| div_power_mw | 0.08032 | 0.07186 | 0.08989 |
| bench_minutes | 5.218 | 4.502 | 6.388 |

## loop

loop bench: the settling run (pfd, cp, lpf, bias as transistors; oscillator and divider behavioural, fitted at the corner) makes phase_err_ps, settle_us and step_ps; the transistor run (all eight blocks, started in lock) makes count_fails, sign_fails, tr_phase_err_ps and power_mw.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 16 | 3 | 38 |
| vd_preset_v | -0.0248 | 0.05294 | -0.01249 |
| kvco_mhz_per_v | 126.6 | 138.8 | 108 |
| step_ps | 2448 | 2508 | 2450 |
| phase_err_ps | 15.47 | 12.08 | 9.345 |
| settle_us | 0.641 | 0.541 | 0.601 |
| count_fails | 0 | 0 | 0 |
| sign_fails | 0 | 0 | 0 |
| tr_phase_err_ps | 40.96 | 107.5 | 150.6 |
| power_mw | 6.26 | nan | nan |
| transistor_run_min | 25.22 | 7.592 | 12.35 |
| transistor_run_ns | 1062 | 442.5 | 442.2 |
| bench_minutes | 28.62 | 11.2 | 16.55 |

## mashdiv

mashdiv bench: Verilated modulator driving the transistor divider

| figure | tt |
|---|---|
| cycles | 200 |
| fails | 0 |
| bench_minutes | 7.147 |

## outgate

outgate bench: output gate as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| min_pulse_ns | 0.8946 | 0.8901 | 0.8965 |
| switch_ns | 9.44 | 9.44 | 9.18 |
| outgate_power_mw | 0.7195 | 0.6444 | 0.8065 |
| bench_minutes | 4.276 | 3.783 | 4.38 |

## pfd

pfd bench: detector as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| reset_ps | 342.5 | 473.1 | 244.5 |
| win0_ns | 0.9875 | 1.25 | 0.7625 |
| win1_ns | 5.95 | 7.15 | 4.95 |
| pfd_power_mw | 0.03989 | 0.03576 | 0.04461 |
| skew_ps | 7.759 | 15.55 | 4.501 |
| edge_ps | 79.81 | 111.3 | 60.45 |
| updn_offset_ps | 0.4759 | 0.6765 | 0.3503 |
| pe_delay_ps | 314.6 | 444.7 | 233.1 |
| bench_minutes | 4.755 | 4.714 | 4.664 |

## vco

vco bench: ring and buffers as transistors, every band at 9 control points

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz | 0.2324 | 0.1542 | 0.347 |
| f_high_ghz | 0.8504 | 0.604 | 1.165 |
| overlap_pct | 88.47 | 86.2 | 90.34 |
| max_step_pct | 2.683 | 3.545 | 1.708 |
| start_fails | 0 | 0 | 0 |
| k_loaded | 0.6993 | 0.6954 | 0.7089 |
| kvco_mhz_per_v | 126.7 | 141.1 | 108.6 |
| kvco_ratio_central | 1.115 | 1.125 | 1.073 |
| kvco_ratio_window | 1.735 | 1.616 | 1.533 |
| vco_power_mw | 4.36 | 2.798 | 6.811 |
| buf_power_mw | 0.7009 | 0.6118 | 0.7902 |
| check_fails | 0 | 0 | 0 |
| bench_minutes | 5.421 | 5.494 | 5.493 |

## vcobuf

vcobuf bench: ring and buffers as transistors

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cin_spread_pct | 0.04051 | 0.06792 | 0.02781 |
| fails | 0 | 0 | 0 |
| bench_minutes | 1.006 | 0.907 | 1.278 |

## Simulation time (DR-7)

- tt: the transistor run simulated 1062 ns of the whole loop in 25.2 min (1.42 s a ns); one whole transistor run of the 4.4 us that a 2 ns step, its settling and 40 locked cycles need would take about 104 min, over the 30 min a corner of the specification, part 2, so the two-run form serves.
- ss_hot: the transistor run simulated 443 ns of the whole loop in 7.6 min (1.03 s a ns); one whole transistor run of the 4.4 us that a 2 ns step, its settling and 40 locked cycles need would take about 75 min, over the 30 min a corner of the specification, part 2, so the two-run form serves.
- ff_cold: the transistor run simulated 442 ns of the whole loop in 12.4 min (1.68 s a ns); one whole transistor run of the 4.4 us that a 2 ns step, its settling and 40 locked cycles need would take about 123 min, over the 30 min a corner of the specification, part 2, so the two-run form serves.

Each bench's own wall time is its bench_minutes above (signoff runs the benches in parallel, one ngspice thread each).

# Hoira loop model

The loop model is an event-driven C++17 simulation of the whole PLL around the Verilated
`hoira_ctrl`, with a linear analysis of the same loop for peaking and phase noise. It reads one
parameter file, written by the model bench from block simulations at one corner, and is built by
`make -C model` into `model/build/`: the program `hoira_model`, the library `libhoira_model.a` and
the unit tests. `make -C model test` runs the unit tests and closes with `N passed, N failed`. The
build needs g++, Verilator and Eigen (Debian's libeigen3-dev).

## Events

Time advances from event to event: reference edges, divider edges, the detector's up and dn
rises and its reset, the output gate's clock edges and timer, and the pump node reaching its
compliance limit. The pump current is constant between events, so the filter's state moves by
the exact solution of its state equations, taken in the modes of the filter (one lossless charge
mode and two decaying ones). The oscillator phase is the integral of f(band, vd) over the filter's
exact vd(t), by Gauss-Legendre quadrature, and each divider edge is placed by Newton iteration
where the phase reaches its target. With vd constant the phase is f·t to rounding.

| block | behaviour in the model |
|---|---|
| reference | ideal 50 % square wave at f_ref_hz; stops after its present cycle and restarts at a given first rising edge |
| detector | up rises at a reference rise, dn at a divider rise; both clear pfd_reset_s after the second; pfd_offset_s delays up (positive) or dn (negative); the catch flag is set when the two rises differ by more than the window (pfd_win0_s, or pfd_win1_s with win = 1) and reaches pe at the next reference rise; dn drives the logic's dn input, and a divider rise reaches the logic before the dn rise it starts |
| pump | up alone +cp_up_a, dn alone −cp_dn_a, both cp_up_a − cp_dn_a, both times cp_code_scale[icp]; idle cp_leak_a; zero with en = 0 or hold = 1; the pump node (ap − an) stops at cp_vd_min_v and cp_vd_max_v while the pump pushes outward |
| filter | R1 in series with C1 and C2 across the pump node, R3 to vd with C3 across it; R1 is the pump code's own and switches with the code, the capacitors keeping their charge; preset = 1 ties the pump node and vd to 0 while C1 empties through R1 |
| oscillator | f(band, vd) from the table, monotone piecewise cubic in vd, held flat beyond the grid; its phase is held while st = 1 |
| divider | fb rises div_delay_s after the oscillator completes the ratio in force and falls 2 periods after that; p is sampled 3.5 periods after each rise and applies from the next rise (one fb period of latency); p is taken as 4..15 |
| output gate | per output, two flip-flops on the falling edges of its own phase (q0, q90, q180, q270 are the quarter points of the oscillator cycle) and two shared flip-flops on the bypass clock's falling edges; ack = sel·enb + ~sel·~(all ena) + enb·~(all ena); a 13 ns timer started by sel clears a phase that has stopped; rstb is rst_n |

The bypass clock is an ideal 0.50 GHz square wave whose phase is drawn from the seed, as is the
oscillator's starting phase; the seed also sets Verilator's random power-up state. The control
load keys vco_cload_vf_f and vco_cload_vr_f are read and checked, but lpf_c3_f already holds the
ring's load. The run is noiseless.

## Parameter file

One `key = value [value ...]` a line, `#` starts a comment, SI units. An unknown key, a missing
key, a key given twice, a value that is not a finite number or a wrong count of values stops the
program with the key named. The noise keys come as a group, present at tt and absent elsewhere.

| key | values | meaning |
|---|---|---|
| corner | 1 word | tt, ss_hot, ff_cold, or a synthetic set's name |
| vdd_v, temp_c | 1 | supply and temperature |
| f_ref_hz | 1 | reference frequency |
| vco_vd_v | K, rising | vd = vf − vr grid, out to the pump's compliance limits |
| vco_f_hz_CODE | K | frequency of band CODE (0..63) at each grid point, every code present |
| vco_cload_vf_f, vco_cload_vr_f | 1 | the running ring's load on vf and on vr |
| cp_up_a, cp_dn_a | 1 | differential pump current with up alone and dn alone on (icp code 01) |
| cp_code_scale | 4 | current of icp codes 00, 01, 10, 11 relative to code 01 |
| cp_leak_a | 1 | differential current with the pump idle (positive raises vd) |
| cp_vd_min_v, cp_vd_max_v | 1 | the pump's compliance limits |
| pfd_reset_s | 1 | up/dn overlap at zero phase error |
| pfd_offset_s | 1 | static phase offset, fb − ref |
| pfd_win0_s, pfd_win1_s | 1 | pe windows, integer and fractional |
| lpf_r1_ohm | 4 | differential R1 at icp codes 00, 01, 10, 11; a set with one value, from a filter that did not switch R1, uses it at every code |
| lpf_c1_f, lpf_c2_f, lpf_r3_ohm, lpf_c3_f | 1 | differential filter at code 01, C3 with the ring's load |
| div_delay_s | 1 | oscillator edge to fb edge |
| noise_f_hz | M, rising | offset grid of the noise tables |
| noise_vco_dbc_hz | M | free-running ring L(f) at 0.50 GHz |
| noise_cp_a2_hz | M | pump output current noise in lock, one-sided, differential |
| noise_lpf_v2_hz | M | filter noise at vd with the pump open |
| noise_divpfd_dbc_hz | M | divider and detector, referred to the detector input |
| noise_ref_dbc_hz | 1 | reference floor |

## Program

`hoira_model PARAMS COMMAND [options]` prints `name = number` lines and exits with 0, with 1 on a
bad parameter file or a failed run, and with 2 on a bad command line. Lines beginning with `note:`
carry no figure.

| command | options | what it does |
|---|---|---|
| lock | --mode int\|frac --n N [--icp C] [--limit-us 40] [--seed 1] | cold start through the Verilated logic: cfg inputs set, rst_n low for 100 ns and released, run until lock or cal_fail or the limit in simulated time; N in 8.0..11.0 |
| search | --mode int\|frac --n N [--limit-us 40] [--seed 1] | the cold start of `lock` run only until the band search ends (preset released, or cal_fail); the search runs with the control preset, so only each band's vd = 0 column counts, and a table flat at each band's centre gives the same band |
| step | --n N --phase-ps P --vd V --band B [--cycles 40] [--icp C] [--csv FILE] | the loop started in lock at band B and vd = V (every filter capacitor at V) with the logic held out of the way (integer mode, p = N, hold = preset = 0, en = 1); the first reference edge leads the divider edge by P; the CSV has t_ref_s (from the first reference edge) and error_s = fb − ref at the detector for each cycle |
| peaking | [--icp C] | worst closed-loop peaking over 0.40–0.55 GHz and every pump code, or at code C alone; without --icp, each code's loop at the 0.50 GHz lock point as well |
| noise | --mode int\|frac --n N [--band B] [--icp C] [--csv FILE] | output phase noise by source and the integrated jitter; the CSV has f_hz, L of each source and the total in dBc/Hz |
| lor | [--icp C] [--n 10] [--phases 8] [--seed 1] [--gate-ns 0] | cold start in integer mode at N, 2 to 3 µs of lock, then the reference stops at a random point of its period; repeated for each phase with its own seed for the starting and bypass-clock phases, and the worst of each time kept |

| command | figures |
|---|---|
| lock | lock_time_us (release to lock; without lock it is the run's limit), lock, cal_fail, cfg_err, band, vd_v, f_out_hz, n |
| search | search_done, search_time_us (from release), cal_fail, band, n, and a line `visited:` with the codes the ring ran at, in order |
| step | cycles, initial_error_ps, final_error_ps, vd_final_v, settled (the last 10 errors within 100 ps) |
| peaking | peaking_db, peaking_continuous_db (the same point without sampling), worst_band, worst_vd_v, worst_f_hz, worst_n, worst_kvco_hz_v, icp_a, points (a code's lock points); without --icp also worst_code (its two bits, 0, 1, 10 or 11) and, for each code CC, codeCC_icp_ua, codeCC_r1_kohm, codeCC_crossover_mhz, codeCC_phase_margin_deg and peaking_codeCC_db |
| noise | n, band, vd_v, kvco_hz_v, f_out_hz, jitter_ps, jitter_SOURCE_ps and share_SOURCE_pct for vco, pump, filter, divpfd, reference and (fractional) modulator, l_1mhz_dbc_hz |
| lor | lor_periods, sel_periods, lor_flag_periods, park_periods (−1 if the pump never parked), gate_switch_ns, droop_mhz, icp, n |

The times of `lor` are in reference periods from the first missing reference edge. lor_periods
ends with the first full bypass pulse on every output, which the behavioural gate gives one bypass
period after enb rises. The behavioural gate has no gate delays, and switches in 6 to 8 ns from
sel (gate_switch_ns), so `--gate-ns` sets the least time counted from sel to that end. The model
bench gives 11.5 ns, the transistor gate's switch (the outgate bench's switch_ns, 9.2 to 9.4 ns)
and one bypass period. droop_mhz is the largest fall of the oscillator below its locked frequency
until the switch ends. The run stops with an error when the tuning grid does not reach the pump's
compliance limits, since the oscillator would then be held at the grid's end.

## Linear loop

The open-loop gain is G(s) = Icp·Z(s)·Kvco / (N·s), with Z = vd / i the filter's transimpedance,
Kvco the slope of f(band, vd) at the lock point in Hz/V and Icp the mean of cp_up_a and cp_dn_a
times the code's scale. The pump gives one charge Icp·e_k at each reference edge, so the loop is
sampled: its discrete gain L(z) = Icp·c(zI − Φ)⁻¹Φb is the impulse-invariant transform of the
pump, filter and oscillator chain, with Φ = exp(AT) over one reference period for the state v1,
v2, vd and the divider's timing. L equals the sum of G over f + m·f_ref (a unit test holds them
together). The closed loop from reference to output is H(f) = G(s) / (1 + L(e^{sT})), 1 at low
frequency, and its stability is judged by the poles of the sampled loop. With impulse charges the
sampling adds no half-period delay, and on the synthetic test set the sampled peaking lies within
0.01 dB of the continuous G/(1 + G).

peaking_db is the largest |H| in dB from 1 kHz to f_ref/2, worst over every band and every lock
point in 0.40–0.55 GHz: each band whose frequency in the control window (−0.40 to +0.40 V, 81
points, the ends included) falls in that range, at N = f / f_ref. This covers the bands that the
search can pick and the window ends. An unstable point prints 999 with a note. Each pump code
is judged with its own Icp and R1, and the worst code gives peaking_db.

The crossover is where |L| falls through 1, and the phase margin is 180° plus the phase of L
there, so the sampling's delay is inside it. Both are given at the 0.50 GHz lock point (N = 10,
the band nearest at vd = 0).

## Phase noise

The lock point for `noise` is the band nearest to N·f_ref at vd = 0 (the search's aim) and the vd
where that band meets N·f_ref. Each source is carried to the output phase, with 1 − H for sources
inside the loop and N·H for those at its input:

| source | output phase spectrum (one-sided) |
|---|---|
| oscillator | 2·10^(L/10)·(f0 / 0.50 GHz)²·\|1 − H\|² |
| pump | S_i·\|Z·2π·Kvco / s\|²·\|1 − H\|² |
| filter | S_v·\|2π·Kvco / s\|²·\|1 − H\|² |
| divider and detector | 2·10^(L/10)·N²·\|H\|² |
| reference | 2·10^(−150/10)·N²·\|H\|² (noise_ref_dbc_hz) |
| MASH 1-1-1 (fractional) | 2·(2π)²/f_ref·((2 sin(πf/f_ref))⁴/12 + 1/(4·2³²))·\|H\|² |

The modulator's term is its third-order shaped quantisation seen as the divider's phase, plus the
LSB dither's first-order term (about −163 dBc/Hz before the loop). L(f) is half the
spectrum. Tables are interpolated linearly in log f, and the noise grid must span 100 kHz to
25 MHz. jitter_ps = sqrt(2·∫L(f)df)/(2π·f0) from 100 kHz to 25 MHz, with L taken as a power law
between the 200-a-decade points. Noise folding by the sampling is not included. Every jitter and
phase-noise figure is an estimate from simulated sensitivities and device noise, and the program
prints a note saying so.

## Library

Link `model/build/libhoira_model.a` with `-pthread` and include `model/loop.h`; the archive holds
the Verilated logic and Verilator's runtime.

| call | effect |
|---|---|
| `Loop(params, seed)` | the loop with the Verilated hoira_ctrl, rst_n low, reference running (first rise at half a period) |
| `Loop(params, seed, logic)` | any `Logic`, such as `FixedLogic` with set outputs |
| `set_reset(rst_n)`, `set_config(config)`, `toggle_cfg_wr()` | logic inputs at the present time |
| `write_config(config, 4)` | data set, cfg_wr toggled, data held four reference cycles |
| `stop_reference()`, `start_reference(t)` | no rising edge after now; rising edges from t on |
| `set_tuning_scale(k)`, `set_params(params)` | every band's frequency times k; another parameter set, state kept |
| `set_gate_timing(timing)` | bypass clock period and phase, stopped-phase timer |
| `start_in_lock(vd, t)`, `set_filter_state(x)` | filter at vd with the divider rising at t; any filter state |
| `run_for(s)`, `run_until(t)`, `run_until(done, limit)`, `on_event(hook)` | run by simulated time or until a predicate, checked after every event |
| `logic()`, `logic_inputs()` | every logic output and input |
| `vd()`, `pump_node_v()`, `oscillator_hz()`, `oscillator_cycles()`, `ref()`, `fb()`, `up()`, `dn()`, `pe()` | analog state |
| `ref_rises()`, `fb_rises()`, `phase_errors()` | edge times and each detector cycle's error fb − ref |
| `gate()`, `record_outputs(on)`, `output_edges(k)` | the gate's flip-flops, ack and outputs; the edges of ck0..ck270 while recording |

`runs.h` holds the `lock`, `search`, `step` and `lor` runs, `linear.h` the peaking and noise analysis.
`run_loss` takes any maker of `Logic`, so a bench can wrap the Verilated logic.

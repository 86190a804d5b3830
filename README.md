# Hoira

Hoira is a clock generator for the PHY of a wide stacked-memory interface on IHP SG13G2. It is a
fractional-N ring PLL that gives four quadrature phases (0°, 90°, 180° and 270°) from 0.40 to
0.55 GHz off a 50 MHz reference, with a loop bandwidth near 2 MHz, from 1.2 V ± 5 % over −40 to
125 °C. The oscillator is a four-stage pseudo-differential ring. Each cell pairs two main
inverters with a cross-coupled latch, and the latch is starved by source-switched cascodes on
separate rise and fall controls (vf and vr). A 6-bit switched-MIM bank sets the band. The rest is
plain: a tristate detector, a fully differential charge pump with a simple CMFB, a third-order
passive filter, a TSPC 2/3 divider chain (4 to 15), bias, and a glitch-free output gate that moves
all four outputs to a 0.50 GHz bypass clock. A third-order MASH sets N from 8.0 to 11.0. The
control logic calibrates the band, detects lock and loss of reference, and sequences the modes.

Circuits are hand-written SPICE for ngspice on the kit's devices, the logic is SystemVerilog, and
integrators get an event-driven C++ loop model built around the Verilated logic. The ring with its
band banks is drawn by a Magic script (layout/vco.tcl), and every bench that holds the ring
simulates its extraction.

## Block diagram

```
 ref 50 MHz ─►┌─────┐ up,upb ┌────┐ ap,an ┌─────┐ vf,vr ┌────────────────────┐ 8 ring nodes ┌─────────┐ q0..q270 ┌─────────┐ ck0  ck90
              │ pfd │ dn,dnb │ cp │══════►│ lpf │══════►│ vco: 4-stage ring  │═════════════►│ vco_buf │═════════►│ outgate │══► ck180 ck270
       fb ───►└─────┘───────►└────┘ hold  └─────┘preset │ + 6-bit band bank  │              └─────────┘          └─────────┘
        ▲        │ pe          ▲ icp        ▲           └────────────────────┘                   │ ckdiv    ckbyp ──►│ sel, ack, rstb
        │        ▼             │            │                  ▲ band[5:0], st                  ▼                    │
        └──────────────────────────────── div (TSPC 2/3 chain, 4..15) ◄── p[3:0] ◄── hoira_ctrl ───────────────────────┘
 bias ── ibias, vcm ──► cp, lpf   (en)      hoira_ctrl: mode register, sequencer, band search, lock detector (ref domain);
                                            MASH 1-1-1 and loss-of-reference detector (fb domain)
```

## Results

<!-- RESULTS-BEGIN: written by tools/tables.py from the CI run of commit 13a4100 (.ci/run on a clean clone, 2026-12-20 22:47-23:33 UTC); do not edit by hand -->
Figures from the CI run of commit 13a4100 (.ci/run on a clean clone, 2026-12-20 22:47-23:33 UTC) (verdict: hoira: OPEN, vco: PASS). Each figure is given at every corner its row is judged at.
A cell reads 'pending' where the part that measures it is not built yet; signoff/pending gives the reason.

| row | figure | limit | tt | ss_hot | ff_cold | made by |
|---|---|---|---|---|---|---|
| band_low | vco.f_low_ghz | ≤ 0.4 GHz | 0.2466 | 0.1626 | 0.3718 | vco bench: ring and buffers as transistors, every band |
| band_high | vco.f_high_ghz | ≥ 0.55 GHz | 0.9437 | 0.6589 | 1.319 | vco bench: ring and buffers as transistors, every band |
| band_overlap | vco.overlap_pct | ≥ 10 % | 82.47 | 80.46 | 85.15 | vco bench: ring and buffers as transistors, every band |
| quadrature | quad.error_deg | ≤ 3 deg | 2.78 | — | — | quad bench: drawn ring and buffers as transistors, 20 mismatch samples at tt |
| ref_spur | spur.ref_spur_dbc | ≤ -35 dBc | -80.7 | -78.44 | -65.18 | spur bench: pfd, cp, lpf, bias as transistors; the drawn ring's gains and load |
| lock_time | model.lock_time_us | ≤ 20 us | 9.93 | 9.81 | 9.93 | model bench: C++ loop model fitted to block simulations at the corner (jitter: an estimate from simulated sensitivities and device noise) |
| peaking | model.peaking_db | ≤ 2 dB | 1.788 | 1.521 | 1.749 | model bench: C++ loop model fitted to block simulations at the corner (jitter: an estimate from simulated sensitivities and device noise) |
| jitter_int | model.jitter_int_ps | ≤ 12 ps | pending | — | — | pending: unmeasured at tt on the drawn ring: the model bench's impulse-sensitivity check "twice the charge gives twice the phase within 10 %" misses at one or two kick phases (ratio 1.46 to 1.52 at phase 0.34 of n0p, the onset of its falling edge, for kicks of 7, 10 and 20 fC, and 0.92 at one more phase with time steps of period/200; 1.16 to 1.38 with kicks 4 to 6 cycles apart, where kicks of no charge then read 0.8 to 1.3 mrad); the other pairs read 1.97 to 2.07. Not yet explained (the bank's floating bottom plates are one suspect); so no noise tables are written at tt and jitter_int and jitter_frac are not measured, while lock_time and peaking are |
| jitter_frac (stretch) | model.jitter_frac_ps | ≤ 40 ps | pending | — | — | pending: unmet stretch row: not measured at tt on the drawn ring (see hoira:spec:jitter_int); 108.6 ps against 40 ps in the CI run of e0132bb on the schematic ring (model bench; an estimate from simulated sensitivities and device noise), 99.96 % of it the MASH 1-1-1's quantisation noise between about 3 and 25 MHz, which the 2 MHz loop's poles at 12 and 25 MHz pass; the stretch row gates nothing, so it stands under this key |
| loop_lock | loop.phase_err_ps | ≤ 100 ps | 36.66 | 29.04 | 30.84 | loop bench, settling run: pfd, cp, lpf, bias as transistors; oscillator and divider fitted at the corner |
| loop_count | loop.count_fails | ≤ 0 | 0 | 0 | 0 | loop bench, transistor run: all eight blocks as transistors with the Verilated logic, started in lock |
| loop_sign | loop.sign_fails | ≤ 0 | 0 | 0 | 0 | loop bench, transistor run: all eight blocks as transistors with the Verilated logic, started in lock |
| model_match | loop.model_err_pct | ≤ 20 % | 7.743 | 3.474 | 3.39 | loop bench: transistor run against the C++ model on the same phase step |
| lor_switch | loop.lor_periods | ≤ 4 | 2.99 | 2.972 | 2.904 | loop bench, transistor run: all eight blocks as transistors with the Verilated logic, started in lock |
| min_pulse | loop.min_pulse_ns | ≥ 0.8 ns | 0.9484 | 0.9616 | 0.9512 | loop bench, transistor run: all eight blocks as transistors with the Verilated logic, started in lock |
| power | loop.power_mw | ≤ 15 mW | 6.244 | — | — | loop bench, transistor run: all eight blocks as transistors with the Verilated logic, started in lock |
| logic_bench | logic.failures | ≤ 0 | 0 | — | — | logic bench: Verilated logic around the C++ model; Icarus reset test |
| logic_reset | logic.unknown_outputs | ≤ 0 | 0 | — | — | logic bench: Verilated logic around the C++ model; Icarus reset test |
| flow_setup | flow.setup_slack_ns | ≥ 0 ns | pending | — | — | pending: not built yet: the logic's stock OpenROAD flow |
| flow_hold | flow.hold_slack_ns | ≥ 0 ns | pending | — | — | pending: not built yet: the logic's stock OpenROAD flow |
| flow_route | flow.route_violations | ≤ 0 | pending | — | — | pending: not built yet: the logic's stock OpenROAD flow |
| vco_step (project) | vco.max_step_pct | ≤ 4 % | 2.967 | 3.803 | 2.264 | vco bench: ring and buffers as transistors, every band |
| vco_start (project) | vco.start_fails | ≤ 0 | 0 | 0 | 0 | vco bench: ring and buffers as transistors, every band |
| vcobuf_load (project) | vcobuf.cin_spread_pct | ≤ 2 % | 0.05233 | 0.06681 | 0.03227 | vcobuf bench: ring and buffers as transistors |
| vcobuf_function (project) | vcobuf.fails | ≤ 0 | 0 | 0 | 0 | vcobuf bench: ring and buffers as transistors |
| div_function (project) | div.fails | ≤ 0 | 0 | 0 | 0 | div bench: divider as transistors |
| div_fb_high (project) | div.fb_high_min | ≥ 2 | 2 | 2 | 2 | div bench: divider as transistors |
| div_fb_low (project) | div.fb_low_min | ≥ 2 | 2 | 2 | 2 | div bench: divider as transistors |
| pfd_function (project) | pfd.fails | ≤ 0 | 0 | 0 | 0 | pfd bench: detector as transistors |
| pfd_reset (project) | pfd.reset_ps | ≥ 150 ps | 351.5 | 489.4 | 249.3 | pfd bench: detector as transistors |
| cp_function (project) | cp.fails | ≤ 0 | 0 | 0 | 0 | cp bench: pump, filter and bias as transistors |
| cp_window (project) | cp.icp_spread_pct | ≤ 10 % | 1.934 | 2.694 | 2.072 | cp bench: pump, filter and bias as transistors |
| coldstart_cm (project) | coldstart.cm_err_mv | ≤ 20 mV | 0.5817 | 0.983 | 3.102 | coldstart bench: bias, pump, filter, ring and buffers as transistors |
| coldstart_count (project) | coldstart.count_shift_pct | -1..1 % | -0.002731 | -0.008676 | -0.001463 | coldstart bench: bias, pump, filter, ring and buffers as transistors |
| outgate_function (project) | outgate.fails | ≤ 0 | 0 | 0 | 0 | outgate bench: output gate as transistors |
| outgate_pulse (project) | outgate.min_pulse_ns | ≥ 0.8 ns | 0.904 | 0.9039 | 0.9071 | outgate bench: output gate as transistors |
| mashdiv_function (project) | mashdiv.fails | ≤ 0 | 0 | — | — | mashdiv bench: Verilated modulator driving the transistor divider |
| mashdiv_cycles (project) | mashdiv.cycles | ≥ 200 | 200 | — | — | mashdiv bench: Verilated modulator driving the transistor divider |
| vco_checks (project) | vco.check_fails | ≤ 0 | 0 | 0 | 0 | vco bench: ring and buffers as transistors, every band |
| vco_kvco_spread (project) | vco.kvco_ratio_central | ≤ 1.5 | 1.155 | 1.2 | 1.098 | vco bench: ring and buffers as transistors, every band |
| vco_cm (project) | vco.cm_shift_pct | ≤ 10 % | 4.338 | 3.541 | 3.799 | vco bench: ring and buffers as transistors, every band |
| vco_compliance (project) | vco.compliance_fails | ≤ 0 | 0 | 0 | 0 | vco bench: ring and buffers as transistors, every band |
| cp_function_cold (project) | cp.fails | ≤ 0 | — | 0 | — | cp bench: pump, filter and bias as transistors |
| ring_top | ring.f_high_ghz | ≥ 0.55 GHz | 0.9433 | 0.659 | 1.318 | ring bench: drawn ring (extracted) and buffers as transistors, fastest band |
<!-- RESULTS-END -->

The loop rows come from the loop bench's two runs (the Hoira specification, part 2). A whole
transistor run of the loop (start, a 2 ns step that settles in about 0.6 µs, 40 locked cycles and
the loss of reference, about 1.7 µs) would take over 30 minutes a corner (doc/datasheet.md gives
the rate at each corner). The settling run (detector, pump, filter and bias as transistors, the
oscillator and divider fitted at the corner) gives loop_lock. The transistor run (all eight
blocks and the Verilated logic in one co-simulation, started in lock) gives the count, the
correction's sign, the power, the switch to the bypass clock and the model's agreement. Rows
marked (project) are the project's own. Jitter figures are estimates from simulated
sensitivities and device noise, because ngspice has no periodic noise analysis.

![Tuning curves at tt](doc/tuning.png) ![Lock from a phase step at tt](doc/lock.png)
![Phase noise by source at tt](doc/phase_noise.png)

## Commands

The project needs `signoff`, the project's sign-off command (installed on the machine, see
`signoff help`), with ngspice 45, Verilator, Icarus Verilog, g++ with Eigen, and the IHP SG13G2 kit
under `$PDK_ROOT`. Only a run whose last line is **SIGNOFF PASS** is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list (signoff/pending), which is not a sign-off.
There are two configurations: signoff/hoira.toml judges the PLL's rows on every block, and
signoff/vco.toml judges the drawn ring alone (the kit's DRC, LVS, and the top of its fastest band).

    make          # the main job: the loop bench at typical
    make test     # the tests: unit tests, signoff run on each configuration, the pending list

`make bench B=vco CORNER=ss_hot` runs one bench at one corner. `make layout` draws the ring into
build/layout/vco.gds and writes the netlist that the benches simulate: Magic's extraction
(capacitance only) with identical parallel fingers merged into one device with m.
`make model` builds the loop model,
`make params` regenerates the corners' parameter sets in tests/cases/params/ from the block
simulations, `make crossings` runs each block's bench at the crossing corners, and `make docs`
rewrites the results table, doc/datasheet.md and the plots from a whole `signoff run`. CI
(`.ci/run`) installs what the project uses, builds from source and runs `make test`.

## Blocks

| block | file | contents |
|---|---|---|
| vco | spice/vco.sp | four pseudo-differential cells in a ring, latch starved by cascodes on vf and vr, 6-bit switched-MIM bank on each ring node, start input st |
| vco_buf | spice/vco_buf.sp | eight identical buffers, one a ring node: q0, q90, q180, q270, ckdiv and three loaded dummies |
| div | spice/div.sp | TSPC 2/3 chain with range extension, N = 4..15, p applied one fb period after it is set |
| pfd | spice/pfd.sp | tristate detector with reset delay, pe flag against a 1.0 ns (integer) or 6.0 ns (fractional) window |
| cp | spice/cp.sp | fully differential current-steering pump, CMFB to vcm, hold, 50 to 200 µA |
| lpf | spice/lpf.sp | third-order passive differential filter, floating MIM, rppd, preset to vcm |
| bias | spice/bias.sp | rppd reference current (so Icp·R1 tracks) and vcm = vdd/2 |
| outgate | spice/outgate.sp | glitch-free switch per output between the PLL phase and the bypass clock |
| top | spice/pll.sp | the blocks wired, with 20 fF on every net between blocks |
| vco layout | layout/vco.tcl | the drawn ring: one delay cell placed 2 x 2 with equal hops, a band bank beside each ring node, 260 x 152 µm (doc/layout.png) |
| logic | rtl/hoira_ctrl.sv and its modules | mode register, sequencer, band search, lock and loss-of-reference detectors, MASH 1-1-1 (doc/logic.md) |

## Loop model for integrators

The loop model is an event-driven C++17 simulation of the whole PLL around the Verilated
`hoira_ctrl`, with a linear analysis of the same loop for peaking and phase noise. It reads one
parameter file, written by the model bench from block simulations at one corner, and is built by
`make -C model` into `model/build/`: the program `hoira_model`, the library `libhoira_model.a` and
the unit tests. `make -C model test` runs the unit tests and closes with `N passed, N failed`. The
build needs g++, Verilator and Eigen (Debian's libeigen3-dev).

### Events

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
| detector | up rises at a reference rise, dn at a divider rise; both clear pfd_reset_s after the second; pfd_offset_s delays up (positive) or dn (negative); the catch flag is set when the two rises differ by more than the window (pfd_win0_s, or pfd_win1_s with win = 1) and reaches pe at the next reference rise |
| pump | up alone +cp_up_a, dn alone −cp_dn_a, both cp_up_a − cp_dn_a, both times cp_code_scale[icp]; idle cp_leak_a; zero with en = 0 or hold = 1; the pump node (ap − an) stops at cp_vd_min_v and cp_vd_max_v while the pump pushes outward |
| filter | R1 in series with C1 and C2 across the pump node, R3 to vd with C3 across it; preset = 1 ties the pump node and vd to 0 while C1 empties through R1 |
| oscillator | f(band, vd) from the table, monotone piecewise cubic in vd, held flat beyond the grid; its phase is held while st = 1 |
| divider | fb rises div_delay_s after the oscillator completes the ratio in force and falls 2 periods after that; p is sampled 3.5 periods after each rise and applies from the next rise (one fb period of latency); p is taken as 4..15 |
| output gate | per output, two flip-flops on the falling edges of its own phase (q0, q90, q180, q270 are the quarter points of the oscillator cycle) and two shared flip-flops on the bypass clock's falling edges; ack = sel·enb + ~sel·~(all ena) + enb·~(all ena); a 13 ns timer started by sel clears a phase that has stopped; rstb is rst_n |

The bypass clock is an ideal 0.50 GHz square wave whose phase is drawn from the seed, as is the
oscillator's starting phase; the seed also sets Verilator's random power-up state. The control
load keys vco_cload_vf_f and vco_cload_vr_f are read and checked, but lpf_c3_f already holds the
ring's load. The run is noiseless.

### Parameter file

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
| lpf_r1_ohm, lpf_c1_f, lpf_c2_f, lpf_r3_ohm, lpf_c3_f | 1 | differential filter, C3 with the ring's load |
| div_delay_s | 1 | oscillator edge to fb edge |
| noise_f_hz | M, rising | offset grid of the noise tables |
| noise_vco_dbc_hz | M | free-running ring L(f) at 0.50 GHz |
| noise_cp_a2_hz | M | pump output current noise in lock, one-sided, differential |
| noise_lpf_v2_hz | M | filter noise at vd with the pump open |
| noise_divpfd_dbc_hz | M | divider and detector, referred to the detector input |
| noise_ref_dbc_hz | 1 | reference floor |

### Program

`hoira_model PARAMS COMMAND [options]` prints `name = number` lines and exits with 0, with 1 on a
bad parameter file or a failed run, and with 2 on a bad command line. Lines beginning with `note:`
carry no figure.

| command | options | what it does |
|---|---|---|
| lock | --mode int\|frac --n N [--icp C] [--limit-us 40] [--seed 1] | cold start through the Verilated logic: cfg inputs set, rst_n low for 100 ns and released, run until lock or cal_fail or the limit in simulated time; N in 8.0..11.0 |
| step | --n N --phase-ps P --vd V --band B [--cycles 40] [--icp C] [--csv FILE] | the loop started in lock at band B and vd = V (every filter capacitor at V) with the logic held out of the way (integer mode, p = N, hold = preset = 0, en = 1); the first reference edge leads the divider edge by P; the CSV has t_ref_s (from the first reference edge) and error_s = fb − ref at the detector for each cycle |
| peaking | [--icp C] | worst closed-loop peaking over 0.40–0.55 GHz |
| noise | --mode int\|frac --n N [--band B] [--icp C] [--csv FILE] | output phase noise by source and the integrated jitter; the CSV has f_hz, L of each source and the total in dBc/Hz |

| command | figures |
|---|---|
| lock | lock_time_us (release to lock; without lock it is the run's limit), lock, cal_fail, cfg_err, band, vd_v, f_out_hz, n |
| step | cycles, initial_error_ps, final_error_ps, vd_final_v, settled (the last 10 errors within 100 ps) |
| peaking | peaking_db, peaking_continuous_db (the same point without sampling), worst_band, worst_vd_v, worst_f_hz, worst_n, worst_kvco_hz_v, icp_a, points |
| noise | n, band, vd_v, kvco_hz_v, f_out_hz, jitter_ps, jitter_SOURCE_ps and share_SOURCE_pct for vco, pump, filter, divpfd, reference and (fractional) modulator, l_1mhz_dbc_hz |

### Linear loop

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
search can pick and the window ends. An unstable point prints 999 with a note.

### Phase noise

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

### Library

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

`runs.h` holds the `lock` and `step` runs, `linear.h` the peaking and noise analysis.

## Documents

| document | contents |
|---|---|
| doc/datasheet.md | every figure at each corner with the run that made it, bench run times and CPU-minutes |
| doc/logic.md | the control logic: ports, mode register, sequence and rules |
| doc/design_review.rst | the design review's findings, their fixes and the tests that cover them |
| doc/failures.md | each design failure with its cause and fix |
| doc/layout.png | the drawn ring, from the built GDS |
| signoff/pending | every figure not yet met and every part not built yet |

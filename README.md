# Hoira

Hoira is clocking IP for the PHY of a wide stacked-memory interface on IHP SG13G2: a
fractional-N ring PLL that gives four quadrature phases (0°, 90°, 180°, 270°) from 0.40 to
0.55 GHz off a 50 MHz reference, with a loop bandwidth near 2 MHz, from 1.2 V ± 5 % over −40 to
125 °C. Its oscillator is a four-stage pseudo-differential ring whose cells pair two main
inverters with a cross-coupled latch, starved by source-switched cascodes on separate rise and
fall controls, with a switched-MIM band bank. The rest is plain: a tristate detector, a fully
differential charge pump with a simple CMFB, a third-order passive filter, a TSPC 2/3
multi-modulus divider (4 to 15), bias, and a glitch-free output gate that moves all four outputs
to a 0.50 GHz bypass clock. A third-order MASH sets N from 8.0 to 11.0. Circuits are hand-written
SPICE for ngspice on the kit's devices; the logic is SystemVerilog.

This is the first cut (the whole loop as first-cut transistors, locking at typical): the control
logic beyond the modulator, the C++ loop model, the drawn oscillator and the OpenROAD flow are
not built yet, and every row they carry is on the pending list (`signoff/pending`).

## Block diagram

```
 ref 50 MHz ─►┌─────┐ up,upb ┌────┐ ap,an ┌─────┐ vf,vr ┌────────────────────┐ 8 ring nodes ┌─────────┐ q0..q270 ┌─────────┐ ck0  ck90
              │ pfd │ dn,dnb │ cp │══════►│ lpf │══════►│ vco: 4-stage ring  │═════════════►│ vco_buf │═════════►│ outgate │══► ck180 ck270
       fb ───►└─────┘───────►└────┘ hold  └─────┘preset │ + 6-bit band bank  │              └─────────┘          └─────────┘
        ▲        │ pe          ▲ icp        ▲           └────────────────────┘                   │ ckdiv    ckbyp ──►│ sel, ack
        │        ▼             │            │                  ▲ b[5:0], st                     ▼                    │
        └──────────────────────────────── div (TSPC 2/3 chain, 4..15) ◄── p[3:0] ◄── logic ────────────────────────────┘
 bias ── ibias, vcm ──► cp, lpf        logic (SystemVerilog): MASH 1-1-1 on fb (built); mode register, sequencer,
                                       band search, lock and loss-of-reference detectors (next issue)
```

| block | file | what it is |
|---|---|---|
| vco | spice/vco.sp | four pseudo-differential cells in a ring; latch starved by cascodes on vf and vr; 6-bit switched-MIM bank on each ring node; start input st |
| vco_buf | spice/vco_buf.sp | eight identical buffers, one a ring node: q0, q90, q180, q270, ckdiv and three loaded dummies |
| div | spice/div.sp | TSPC 2/3 chain with range extension, N = 8·p3 + 4·p2 + 2·p1 + p0 = 4..15, p applied one fb period after it is set |
| pfd | spice/pfd.sp | tristate detector with reset delay; pe flag against a 1.0 ns (integer) or 6.0 ns (fractional) window |
| cp | spice/cp.sp | fully differential current-steering pump, CMFB to vcm, hold, 50–200 µA |
| lpf | spice/lpf.sp | third-order passive differential filter, floating MIM, rppd; preset ties it to vcm |
| bias | spice/bias.sp | rppd reference current (so Icp·R1 tracks) and vcm = vdd/2 |
| outgate | spice/outgate.sp | glitch-free switch per output between the PLL phase and the bypass clock, with a stopped-oscillator timer (DR-9) |
| top | spice/pll.sp | the blocks wired, with 20 fF on every net between blocks |
| MASH | rtl/hoira_mash.sv | third-order MASH 1-1-1, 16-bit fraction, output −3..+4 added to nint, dithered LSB |

## Results

<!-- RESULTS-BEGIN: written by tools/tables.py from the CI run of commit 7fb9c9d (.ci/run on a clean clone, 2026-12-20 10:00-10:31 UTC); do not edit by hand -->
Figures from the CI run of commit 7fb9c9d (.ci/run on a clean clone, 2026-12-20 10:00-10:31 UTC) (verdict: OPEN). A row's figure is at each corner it is judged at;
'pending' means the part that measures it is not built yet (the reason is in signoff/pending).

| row | figure | limit | tt | ss_hot | ff_cold | made by |
|---|---|---|---|---|---|---|
| band_low | vco.f_low_ghz | ≤ 0.4 GHz | 0.2324 | 0.1542 | 0.347 | vco bench: ring and buffers as transistors, every band at 9 control points |
| band_high | vco.f_high_ghz | ≥ 0.55 GHz | 0.8504 | 0.604 | 1.165 | vco bench: ring and buffers as transistors, every band at 9 control points |
| band_overlap | vco.overlap_pct | ≥ 10 % | 88.47 | 86.2 | 90.34 | vco bench: ring and buffers as transistors, every band at 9 control points |
| quadrature | quad.error_deg | ≤ 3 deg | pending | pending | pending | pending: not built yet: the oscillator-and-buffer mismatch bench (quad) comes with the model issue |
| ref_spur | spur.ref_spur_dbc | ≤ -35 dBc | pending | pending | pending | pending: not built yet: the detector-and-pump spur bench (spur) comes with the model issue |
| lock_time | model.lock_time_us | ≤ 20 us | pending | pending | pending | pending: not built yet: the C++ loop model and the sequencer logic come in the next issue |
| peaking | model.peaking_db | ≤ 2 dB | pending | pending | pending | pending: not built yet: the C++ loop model comes in the next issue |
| jitter_int | model.jitter_int_ps | ≤ 12 ps | pending | — | — | pending: not built yet: the C++ loop model with its noise sources comes in the next issue |
| jitter_frac (stretch) | model.jitter_frac_ps | ≤ 40 ps | pending | — | — | pending: not built yet: the stretch row jitter_frac (fractional jitter, C++ loop model with the modulator's noise) comes in the next issue; as a stretch row it fails nothing, so it is listed under this key |
| loop_lock | loop.phase_err_ps | ≤ 100 ps | 15.47 | 12.08 | 9.345 | loop bench, settling run: pfd, cp, lpf, bias as transistors; oscillator and divider behavioural, fitted at the corner |
| model_match | loop.model_err_pct | ≤ 20 % | pending | pending | pending | pending: not built yet: needs the C++ loop model (next issue) |
| lor_switch | loop.lor_periods | ≤ 4 | pending | pending | pending | pending: not built yet: needs the loss-of-reference detector and sequencer logic (next issue) |
| min_pulse | loop.min_pulse_ns | ≥ 0.8 ns | pending | pending | pending | pending: not built yet: the loop run's switch to bypass needs the sequencer logic (next issue) |
| power | loop.power_mw | ≤ 15 mW | 6.26 | — | — | loop bench, transistor run: all eight blocks as transistors, started in lock |
| logic_bench | logic.failures | ≤ 0 | pending | — | — | pending: not built yet: the self-checking logic bench closed around the model (next issue) |
| logic_reset | logic.unknown_outputs | ≤ 0 | pending | — | — | pending: not built yet: the Icarus reset test of the whole logic (next issue) |
| flow_setup | flow.setup_slack_ns | ≥ 0 ns | pending | — | — | pending: not built yet: the logic's stock OpenROAD flow (issue 4 of the plan) |
| flow_hold | flow.hold_slack_ns | ≥ 0 ns | pending | — | — | pending: not built yet: the logic's stock OpenROAD flow (issue 4 of the plan) |
| flow_route | flow.route_violations | ≤ 0 | pending | — | — | pending: not built yet: the logic's stock OpenROAD flow (issue 4 of the plan) |
| vco_step (project) | vco.max_step_pct | ≤ 4 % | 2.683 | 3.545 | 1.708 | vco bench: ring and buffers as transistors, every band at 9 control points |
| vco_start (project) | vco.start_fails | ≤ 0 | 0 | 0 | 0 | vco bench: ring and buffers as transistors, every band at 9 control points |
| vcobuf_load (project) | vcobuf.cin_spread_pct | ≤ 2 % | 0.04051 | 0.06792 | 0.02781 | vcobuf bench: ring and buffers as transistors |
| vcobuf_function (project) | vcobuf.fails | ≤ 0 | 0 | 0 | 0 | vcobuf bench: ring and buffers as transistors |
| div_function (project) | div.fails | ≤ 0 | 0 | 0 | 0 | div bench: divider as transistors |
| div_fb_high (project) | div.fb_high_min | ≥ 2 | 2 | 2 | 2 | div bench: divider as transistors |
| div_fb_low (project) | div.fb_low_min | ≥ 2 | 2 | 2 | 2 | div bench: divider as transistors |
| pfd_function (project) | pfd.fails | ≤ 0 | 0 | 0 | 0 | pfd bench: detector as transistors |
| pfd_reset (project) | pfd.reset_ps | ≥ 150 ps | 342.5 | 473.1 | 244.5 | pfd bench: detector as transistors |
| cp_function (project) | cp.fails | ≤ 0 | 0 | 0 | 0 | cp bench: pump, filter and bias as transistors |
| cp_window (project) | cp.icp_spread_pct | ≤ 10 % | 1.934 | 2.694 | 2.072 | cp bench: pump, filter and bias as transistors |
| coldstart_cm (project) | coldstart.cm_err_mv | ≤ 20 mV | 1.831 | 4.181 | 6.368 | coldstart bench: bias, pump, filter, ring and buffers as transistors |
| coldstart_count (project) | coldstart.count_shift_pct | -1..1 % | -0.003888 | -0.01072 | -0.03791 | coldstart bench: bias, pump, filter, ring and buffers as transistors |
| outgate_function (project) | outgate.fails | ≤ 0 | 0 | 0 | 0 | outgate bench: output gate as transistors |
| outgate_pulse (project) | outgate.min_pulse_ns | ≥ 0.8 ns | 0.8946 | 0.8901 | 0.8965 | outgate bench: output gate as transistors |
| mashdiv_function (project) | mashdiv.fails | ≤ 0 | 0 | — | — | mashdiv bench: Verilated modulator driving the transistor divider |
| mashdiv_cycles (project) | mashdiv.cycles | ≥ 200 | 200 | — | — | mashdiv bench: Verilated modulator driving the transistor divider |
| loop_count (project) | loop.count_fails | ≤ 0 | 0 | 0 | 0 | loop bench, transistor run: all eight blocks as transistors, started in lock |
| loop_sign (project) | loop.sign_fails | ≤ 0 | 0 | 0 | 0 | loop bench, transistor run: all eight blocks as transistors, started in lock |
| vco_checks (project) | vco.check_fails | ≤ 0 | 0 | 0 | 0 | vco bench: ring and buffers as transistors, every band at 9 control points |
| vco_kvco_spread (project) | vco.kvco_ratio_central | ≤ 1.5 | 1.115 | 1.125 | 1.073 | vco bench: ring and buffers as transistors, every band at 9 control points |
<!-- RESULTS-END -->

The loop rows come from the loop bench's two runs (the Hoira specification, part 2): the whole
transistor loop runs at 1.0 to 2 s a simulated ns, so one run of a 2 ns step, its settling and
40 locked cycles would take 1.2 to 2.5 hours a corner (docs/datasheet.md). The settling run (the
detector, pump, filter and bias as transistors, the oscillator and divider fitted at the corner to
their transistor benches) gives loop_lock; the transistor run (all eight blocks, started in lock)
gives the count, the correction's sign and the power. Rows marked (project) are the project's own.

![Tuning curves at tt](docs/tuning.png) ![Lock from a 2.5 ns phase step at tt](docs/lock.png)

## Commands

The project needs `signoff`, the project's sign-off command (installed on the machine; read
`signoff help`), with ngspice 45, Verilator, Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, which is not a sign-off.

    make          # the main job: the loop bench at typical (both runs; 26 min in the CI run)
    make test     # the tests: the modulator's self-check, `signoff run` on each configuration in
                  # signoff/, and the pending list; closes with 'N passed, N failed'

`make bench B=vco CORNER=ss_hot` runs one bench at one corner; `make docs` rewrites the results
table below, docs/datasheet.md and the PNGs in docs/ from a whole `signoff run`. CI (`.ci/run`) installs what the
project uses, builds from source and runs `make test`.

## Documents

- docs/datasheet.md: every figure, at each corner, with the run that made it, and each bench's run time
- docs/review.md: the review table (design review DR-1 to DR-9 and the second review's cases)
- docs/failures.md: each design failure with its cause and fix
- docs/logic.md: the rules the control logic is built to
- signoff/pending: every figure not yet met and every part not built yet

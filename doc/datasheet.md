# Hoira datasheet

Hoira is a fractional-N ring PLL on IHP SG13G2 that delivers four quadrature clocks from 0.40 to
0.55 GHz off a 50 MHz reference. It is the clock generator for the PHY of a wide stacked-memory
interface. The loop bandwidth is near 2 MHz, and the IP runs from 1.2 V ± 5 % over −40 to 125 °C.

The oscillator is a four-stage pseudo-differential ring. Each delay cell pairs two main inverters
with a cross-coupled latch, and the latch is starved by source-switched cascodes on separate rise
and fall controls (vf and vr). A 6-bit switched-MIM bank on every ring node sets the band, and the
bands absorb the process spread as well as the output range. Around the ring are a tristate phase
detector, a fully differential charge pump with a simple CMFB, a third-order passive differential
filter, a TSPC 2/3 divider chain that divides by 4 to 15, the bias, and a glitch-free output gate
that moves all four outputs to a 0.50 GHz bypass clock. A MASH 1-1-1 modulator sets N from 8.0 to
11.0. The control logic (hoira_ctrl) calibrates the band, detects lock and the loss of the
reference, and sequences the modes.

## Block diagram

```
 ref 50 MHz ─►┌─────┐ up,upb ┌────┐ ap,an ┌─────┐ vf,vr ┌────────────────────┐ 8 ring nodes ┌─────────┐ q0..q270 ┌─────────┐ ck0  ck90
              │ pfd │ dn,dnb │ cp │══════►│ lpf │══════►│ vco: 4-stage ring  │═════════════►│ vco_buf │═════════►│ outgate │══► ck180 ck270
       fb ───►└─────┘───────►└────┘ hold  └─────┘preset │ + 6-bit band bank  │              └─────────┘          └─────────┘
        ▲        │ pe          ▲ icp        ▲ icp       └────────────────────┘                   │ ckdiv    ckbyp ──►│ sel, ack, rstb
        │        ▼             │            │                  ▲ band[5:0], st                  ▼                    │
        └──────────────────────────────── div (TSPC 2/3 chain, 4..15) ◄── p[3:0] ◄── hoira_ctrl ───────────────────────┘
 bias ── ibias, vcm ──► cp, lpf   (en)      hoira_ctrl: mode register, sequencer, band search, lock detector (ref domain);
                                            MASH 1-1-1 and loss-of-reference detector (fb domain)
```

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.14 to 1.26 V |
| junction temperature | −40 to 125 °C |
| reference ref | 50 MHz square wave |
| bypass clock ckbyp | 0.50 GHz square wave |
| output frequency | 0.40 to 0.55 GHz, N·50 MHz |
| N | 8.0 to 11.0 (integer mode 8 to 11, fractional mode in steps of 2^-16) |
| load on each output | 50 fF |
| pump current (cfg_icp 00, 01, 10, 11) | 50, 100, 150, 200 µA |
| filter R1 (cfg_icp 00, 01, 10, 11) | 24.4, 17.2, 14.0, 12.3 kΩ |

## Ports

| port | direction | width | description |
|---|---|---|---|
| ref | in | 1 | reference clock |
| ckbyp | in | 1 | bypass clock |
| rst_n | in | 1 | asynchronous reset, active low |
| cfg_wr | in | 1 | mode register write toggle, asynchronous |
| cfg_mode | in | 2 | mode of the write |
| cfg_nint | in | 4 | integer part of N |
| cfg_frac | in | 16 | fraction of N in units of 2^-16 |
| cfg_icp | in | 2 | pump current code |
| ck0, ck90, ck180, ck270 | out | 1 each | quadrature outputs |
| lock | out | 1 | loop locked |
| cal_fail | out | 1 | band calibration or acquisition failed |
| lor | out | 1 | reference lost |
| cfg_err | out | 1 | last write refused |
| vf, vr | analog | 1 each | oscillator controls, for test only |
| vdd, vss | supply | | 1.2 V and ground |

## Mode register

A write sets cfg_mode, cfg_nint and cfg_frac and then toggles cfg_wr. The data must be valid at
the toggle and held for four reference cycles after it. The register resets to integer mode with
N = 10, and the cfg inputs present when rst_n rises are taken as the first write, so a cold start
at any N needs only the cfg inputs set and rst_n released.

| cfg_mode | mode | valid settings |
|---|---|---|
| 00 | integer | cfg_nint 8 to 11, cfg_frac ignored |
| 01 | fractional | cfg_nint 8 to 10, or 11 with cfg_frac 0 |
| 10 | bypass | any, the outputs follow ckbyp, the bias is off and the oscillator is held stopped, but the held oscillator and the pump still draw supply current (more than the running oscillator) |
| 11 | refused | none, cfg_err is set |

A valid write in integer or fractional mode moves the outputs to ckbyp, loads the setting,
searches the band again and returns the outputs to the loop once lock is declared. The control
logic's sequence, band search and clock-domain crossings are described in doc/logic.md.

## Status outputs

| output | asserted | deasserted |
|---|---|---|
| lock | 32 consecutive reference cycles without a phase-error flag | 4 of the last 16 cycles flagged, loss of reference, a mode write, reset |
| cal_fail | the nearest band is more than 4 counts off, or a second acquisition timeout | a valid write, reset |
| lor | the reference count unchanged at two successive divider samples | the reference returns and the reference domain acknowledges |
| cfg_err | a refused write | a valid write, reset |

The outputs are on ckbyp whenever lock is low. On loss of the reference, lor forces the switch
to ckbyp without the reference domain, and no output pulse is shorter than 0.8 ns during the switch.

## Pump codes

cfg_icp sets the pump current, and the filter's R1 switches with it, about as 1/√Icp, so the
loop's damping holds at every code. The table gives each code's loop at the 0.50 GHz lock point
(N = 10, band nearest at vd = 0) and its worst closed-loop peaking over every band and window
point in 0.40–0.55 GHz. Figures are from the model bench at tt / ss_hot / ff_cold in the CI run of
commit 2f1a1d3 (the loop model fitted to block runs at the corner, schematic blocks with the
extracted ring). The crossover and
phase margin come from the sampled open loop, so the reference sampling is included.

| cfg_icp | Icp (µA) | R1 (kΩ) | crossover (MHz) | phase margin (°) | peaking (dB) |
|---|---|---|---|---|---|
| 00 | 52.7 / 42.7 / 65.4 | 24.43 / 27.39 / 21.80 | 1.92 / 1.84 / 1.90 | 58.6 / 56.4 / 61.6 | 1.34 / 1.24 / 1.31 |
| 01 | 100.8 / 81.4 / 124.7 | 17.18 / 19.23 / 15.30 | 2.59 / 2.48 / 2.56 | 57.7 / 55.6 / 60.6 | 1.41 / 1.35 / 1.39 |
| 10 | 145.7 / 116.3 / 180.2 | 13.96 / 15.64 / 12.43 | 3.05 / 2.89 / 3.02 | 57.1 / 55.3 / 59.9 | 1.47 / 1.38 / 1.44 |
| 11 | 189.2 / 145.6 / 235.6 | 12.30 / 13.79 / 10.96 | 3.48 / 3.20 / 3.47 | 55.9 / 54.8 / 58.6 | 1.47 / 1.45 / 1.44 |

## Implementation

| block | view | size |
|---|---|---|
| ring and band banks | drawn by layout/vco.tcl, DRC and LVS clean | 260 × 152 µm |
| control logic | placed and routed by OpenROAD-flow-scripts | 3006 cells, 351 of them flip-flops, 47,314 µm² of cells in an 80,832 µm² core |
| loop filter | schematic | 29,800 µm² of MIM, C1 (43 pF) 28,600 µm² of it |
| detector, pump, divider, buffers, bias, output gate | schematic with junction areas and estimated wire loads | not drawn |

The control logic's figures come from the flow run of the CI run named under Performance. The
flow meets timing at its slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with a
5 % derate, with ref at 50 MHz and fb at 150 MHz, and routes with no violation.

## Performance

<!-- PERFORMANCE-BEGIN: written by tools/tables.py from the CI run of commit 2f1a1d3 (.ci/run on a clean clone, 2026-12-21 09:12-10:26 UTC); do not edit by hand -->
Every row, from the CI run of commit 2f1a1d3 (.ci/run on a clean clone, 2026-12-21 09:12-10:26 UTC) (hoira: SIGNOFF OPEN, vco: SIGNOFF PASS). Margin is the distance to the limit at the worst corner. Rows marked (project) are the project's own.

| row | figure | limit | tt | ss_hot | ff_cold | margin | bench | netlist |
|---|---|---|---|---|---|---|---|---|
| band_low | vco.f_low_ghz | ≤ 0.4 GHz | 0.2466 | 0.1626 | 0.3718 | 0.02818 GHz | vco bench, every band | transistors, drawn ring extracted |
| band_high | vco.f_high_ghz | ≥ 0.55 GHz | 0.9437 | 0.6589 | 1.319 | 0.1089 GHz | vco bench, every band | transistors, drawn ring extracted |
| band_overlap | vco.overlap_pct | ≥ 10 % | 82.47 | 80.46 | 85.15 | 70.46 % | vco bench, every band | transistors, drawn ring extracted |
| quadrature | quad.error_deg | ≤ 3 deg | 2.828 | — | — | 0.1723 deg | quad bench | transistors, drawn ring extracted, 20 mismatch samples |
| quadrature_pins | quad.gate_error_deg | ≤ 3 deg | 3.118 (missed) | — | — | -0.1179 deg | quad bench | transistors, drawn ring extracted, 20 mismatch samples |
| ref_spur | spur.ref_spur_dbc | ≤ -35 dBc | -82.38 | -81.15 | -66.71 | 31.71 dB | spur bench, pfd, cp, lpf and bias | transistors, with the extracted ring's gains |
| lock_time | model.lock_time_us | ≤ 20 us | 9.81 | 9.61 | 9.93 | 10.07 us | model bench | model fitted to block runs at the corner |
| peaking | model.peaking_db | ≤ 2 dB | 1.469 | 1.446 | 1.444 | 0.531 dB | model bench | model fitted to block runs at the corner |
| jitter_int | model.jitter_int_ps | ≤ 12 ps | 2.51 | — | — | 9.49 ps | model bench | model fitted to block runs at the corner |
| jitter_frac (stretch) | model.jitter_frac_ps | ≤ 40 ps | 102.1 (missed) | — | — | -62.14 ps | model bench | model fitted to block runs at the corner |
| loop_lock | loop.phase_err_ps | ≤ 100 ps | 37.9 | 29.4 | 32.48 | 62.1 ps | loop bench, settling run | pfd, cp, lpf and bias as transistors, oscillator and divider fitted |
| loop_count | loop.count_fails | ≤ 0 | 0 | 0 | 0 | 0 | loop bench, transistor run | transistors, drawn ring extracted, every block, with the Verilated logic |
| loop_sign | loop.sign_fails | ≤ 0 | 0 | 0 | 0 | 0 | loop bench, transistor run | transistors, drawn ring extracted, every block, with the Verilated logic |
| model_match | loop.model_err_pct | ≤ 20 % | 7.77 | 3.159 | 2.518 | 12.23 % | loop bench | transistor run against the model |
| lor_switch | loop.lor_periods | ≤ 4 | 2.89 | 2.972 | 2.904 | 1.028 | loop bench, transistor run | transistors, drawn ring extracted, every block, with the Verilated logic |
| min_pulse | loop.min_pulse_ns | ≥ 0.8 ns | 0.9483 | 0.9618 | 0.9501 | 0.1483 ns | loop bench, transistor run | transistors, drawn ring extracted, every block, with the Verilated logic |
| power | loop.power_mw | ≤ 15 mW | 6.249 | — | — | 8.751 mW | loop bench, transistor run | transistors, drawn ring extracted, every block, with the Verilated logic |
| logic_bench | logic.failures | ≤ 0 | 0 | — | — | 0 | logic bench | Verilated logic around the model, Icarus |
| logic_reset | logic.unknown_outputs | ≤ 0 | 0 | — | — | 0 | logic bench | Verilated logic around the model, Icarus |
| flow_setup | flow.setup_slack_ns | ≥ 0 ns | 0.473 | — | — | 0.473 ns | flow bench | routed layout, OpenROAD |
| flow_hold | flow.hold_slack_ns | ≥ 0 ns | 0.088 | — | — | 0.088 ns | flow bench | routed layout, OpenROAD |
| flow_route | flow.route_violations | ≤ 0 | 0 | — | — | 0 | flow bench | routed layout, OpenROAD |
| drift_hold | model.drift_fails | ≤ 0 | 26 (missed) | 27 (missed) | 26 (missed) | -27 | model bench | model fitted to block runs at the corner |
| duty_trim | duty.error_pct | ≤ 0.5 % | pending | pending | pending | — | pending, see signoff/pending |  |
| relock_time | model.relock_time_us | ≤ 5 us | pending | pending | pending | — | pending, see signoff/pending |  |
| vco_step (project) | vco.max_step_pct | ≤ 4 % | 2.967 | 3.803 | 2.264 | 0.1972 % | vco bench, every band | transistors, drawn ring extracted |
| vco_start (project) | vco.start_fails | ≤ 0 | 0 | 0 | 0 | 0 | vco bench, every band | transistors, drawn ring extracted |
| vcobuf_load (project) | vcobuf.cin_spread_pct | ≤ 2 % | 0.05233 | 0.06681 | 0.03227 | 1.933 % | vcobuf bench | transistors, drawn ring extracted |
| vcobuf_function (project) | vcobuf.fails | ≤ 0 | 0 | 0 | 0 | 0 | vcobuf bench | transistors, drawn ring extracted |
| div_function (project) | div.fails | ≤ 0 | 0 | 0 | 0 | 0 | div bench | transistors, schematic |
| div_fb_high (project) | div.fb_high_min | ≥ 2 | 2 | 2 | 2 | 0 | div bench | transistors, schematic |
| div_fb_low (project) | div.fb_low_min | ≥ 2 | 2 | 2 | 2 | 0 | div bench | transistors, schematic |
| pfd_function (project) | pfd.fails | ≤ 0 | 0 | 0 | 0 | 0 | pfd bench | transistors, schematic |
| pfd_reset (project) | pfd.reset_ps | ≥ 150 ps | 351.7 | 489.4 | 249.5 | 99.5 ps | pfd bench | transistors, schematic |
| cp_function (project) | cp.fails | ≤ 0 | 0 | 0 | 0 | 0 | cp bench, with lpf and bias | transistors, schematic |
| cp_window (project) | cp.icp_spread_pct | ≤ 10 % | 1.934 | 2.694 | 2.072 | 7.306 % | cp bench, with lpf and bias | transistors, schematic |
| coldstart_cm (project) | coldstart.cm_err_mv | ≤ 20 mV | 0.5825 | 1.015 | 3.102 | 16.9 mV | coldstart bench | transistors, drawn ring extracted |
| coldstart_count (project) | coldstart.count_shift_pct | -1..1 % | -0.00307 | -0.0004653 | 0.01807 | 0.9819 % | coldstart bench | transistors, drawn ring extracted |
| outgate_function (project) | outgate.fails | ≤ 0 | 0 | 0 | 0 | 0 | outgate bench | transistors, schematic |
| outgate_pulse (project) | outgate.min_pulse_ns | ≥ 0.8 ns | 0.904 | 0.9039 | 0.9071 | 0.1039 ns | outgate bench | transistors, schematic |
| mashdiv_function (project) | mashdiv.fails | ≤ 0 | 0 | — | — | 0 | mashdiv bench | transistors with the Verilated modulator |
| mashdiv_cycles (project) | mashdiv.cycles | ≥ 200 | 200 | — | — | 0 | mashdiv bench | transistors with the Verilated modulator |
| vco_checks (project) | vco.check_fails | ≤ 0 | 0 | 0 | 0 | 0 | vco bench, every band | transistors, drawn ring extracted |
| vco_kvco_spread (project) | vco.kvco_ratio_central | ≤ 1.5 | 1.155 | 1.2 | 1.098 | 0.2997 | vco bench, every band | transistors, drawn ring extracted |
| vco_cm (project) | vco.cm_shift_pct | ≤ 10 % | 4.338 | 3.541 | 3.799 | 5.662 % | vco bench, every band | transistors, drawn ring extracted |
| vco_compliance (project) | vco.compliance_fails | ≤ 0 | 0 | 0 | 0 | 0 | vco bench, every band | transistors, drawn ring extracted |
| lor_model (project) | model.lor_model_periods | ≤ 3.5 | 3.033 | 3.054 | 3.018 | 0.4456 | model bench | model fitted to block runs at the corner |
| cp_function_cold (project) | cp.fails | ≤ 0 | — | 0 | — | 0 | cp bench, with lpf and bias | transistors, schematic |
| ring_top | ring.f_high_ghz | ≥ 0.55 GHz | 0.9433 | 0.659 | 1.318 | 0.109 GHz | ring bench, fastest band | transistors, drawn ring extracted |
<!-- PERFORMANCE-END -->

Every jitter and phase-noise figure is an estimate from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis and its devices are silent in transient. signoff's
log calls every row of signoff/hoira.toml "on the schematic". In these runs the oscillator is the
drawn ring's capacitance-only extraction (the run folder's netlists/vco.spice), and the other
blocks are schematics with junction areas and estimated wire loads.

## Plots

![Tuning curves of the extracted ring at tt](tuning.png)

The vco bench's tuning curves at tt: every band's frequency across the control window on the drawn
ring's extraction, with the 0.40 to 0.55 GHz range marked.

![Lock from a phase step at tt](lock.png)

The loop bench's settling run at tt, after a 2.5 ns phase step at N = 10: the detector's phase
error at each reference edge, and the control vd.

![Loss of reference on transistors at tt](lor.png)

The loop bench's transistor run at tt, with every block as transistors and the Verilated logic:
the reference stops, lor rises, and every output moves to the bypass clock without a short pulse.

![Phase noise by source at tt](phase_noise.png)

The loop model's output phase noise at 0.50 GHz, integer mode, by source (an estimate from
simulated sensitivities and device noise).

![The drawn ring](layout.png)

The ring and its band banks as drawn by layout/vco.tcl (260 × 152 µm).

![The routed control logic](routed.png)

hoira_ctrl after OpenROAD-flow-scripts' detailed routing on the kit's standard cells.

## Crossings

Each block's bench was run once, outside CI, at four corners that combine the extremes of the
specification's ranges beyond the three signed-off ones (`make crossings`). doc/crossings.md gives
every figure. The vco, vcobuf and outgate benches were run on 2026-12-21 on the drawn ring and the
present output gate, the pfd bench on the same day after its window change, and the div and cp
benches on 2026-12-20.

| block | ss_cold (1.14 V, −40 °C, wcs) | ff_hot_low (1.14 V, 125 °C, bcs) | ss_hot_bcs (1.14 V, 125 °C, bcs) | ff_cold_wcs (1.26 V, −40 °C, wcs) |
|---|---|---|---|---|
| vco | missed | met | met | met |
| vcobuf | met | met | met | met |
| div | met | met | met | met |
| pfd | met | met | met | met |
| cp | met | met | met | met |
| outgate | met | met | met | met |

At ss_cold the ring's latch cascodes cut off above vd = +0.3 V, so the tuning goes flat there
(kvco_ratio_central 2.03 against 1.5). The bands still cover 0.18 to 0.75 GHz with 75.7 %
overlap. This stays open in signoff/pending, and doc/failures.md records the three attempts.

## Run times

<!-- RUNTIMES-BEGIN: written by tools/tables.py from the CI run of commit 2f1a1d3 (.ci/run on a clean clone, 2026-12-21 09:12-10:26 UTC); do not edit by hand -->
Wall minutes of each bench run as the bench printed them (bench_minutes), one ngspice thread a run. The flow runs on two cores, so its CPU-minutes are the flow's own (flow_cpu_minutes).

| bench | tt | ss_hot | ff_cold | minutes |
|---|---|---|---|---|
| coldstart | 4.3 | 3.6 | 6.3 | 14.2 |
| cp | 0.5 | 0.5 | 0.5 | 1.5 |
| div | 4.0 | 4.0 | 4.7 | 12.7 |
| flow | 5.2 | — | — | 6.2 |
| logic | 1.1 | — | — | 1.1 |
| loop | 31.6 | 21.0 | 21.7 | 74.4 |
| mashdiv | 9.2 | — | — | 9.2 |
| model | 24.8 | 21.4 | 23.7 | 69.9 |
| outgate | 6.3 | 6.4 | 7.0 | 19.7 |
| pfd | 3.3 | 3.1 | 2.3 | 8.8 |
| quad | 13.6 (20 samples) | — | — | 13.6 |
| ring | 0.4 | 0.2 | 0.4 | 1.0 |
| spur | 2.9 | 3.9 | 3.1 | 9.9 |
| vco | 14.0 | 13.8 | 14.8 | 42.5 |
| vcobuf | 0.9 | 0.8 | 1.5 | 3.3 |

The benches' minutes add up to 288, and the longest run, loop at tt, took 31.6 minutes against the 25 allowed. These are wall minutes with the benches sharing the cores, so they read high against CPU time. The budget is 180 CPU-minutes for the whole of .ci/run (user plus system, as /usr/bin/time -v reports it), and signoff/pending gives the measured figure while it is over.

At tt the transistor run simulated 1024 ns of the whole loop in 24.0 minutes (1.41 s a ns), so a whole run of about 1.7 µs would take about 40 minutes.
At ss_hot the transistor run simulated 624 ns of the whole loop in 13.9 minutes (1.33 s a ns), so a whole run of about 1.7 µs would take about 38 minutes.
At ff_cold the transistor run simulated 623 ns of the whole loop in 17.1 minutes (1.65 s a ns), so a whole run of about 1.7 µs would take about 47 minutes.
<!-- RUNTIMES-END -->

## Bench figures

Every figure that each bench printed, at each corner, from the bench's own log. Units are in the
names.

<!-- FIGURES-BEGIN: written by tools/tables.py from the CI run of commit 2f1a1d3 (.ci/run on a clean clone, 2026-12-21 09:12-10:26 UTC); do not edit by hand -->
### coldstart

coldstart bench, transistors, drawn ring extracted.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cm_err_mv | 0.5825 | 1.015 | 3.102 |
| count_shift_pct | -0.00307 | -0.0004653 | 0.01807 |
| bench_minutes | 4.333 | 3.557 | 6.29 |

### cp

cp bench, with lpf and bias, transistors, schematic.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| icp_spread_pct | 1.934 | 2.694 | 2.072 |
| mismatch_pct | 0.008943 | 0.01343 | 0.01204 |
| icp_ua | 100.8 | 81.44 | 124.7 |
| cp_power_mw | 0.4211 | 0.3258 | 0.5406 |
| bench_minutes | 0.523 | 0.513 | 0.464 |

### div

div bench, transistors, schematic.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| fb_high_min | 2 | 2 | 2 |
| fb_low_min | 2 | 2 | 2 |
| fb_high_raw_min | 1.921 | 1.859 | 1.952 |
| fb_low_raw_min | 2.012 | 2.023 | 2.01 |
| div_power_mw | 0.08038 | 0.07193 | 0.08993 |
| bench_minutes | 4 | 3.993 | 4.686 |

### flow

flow bench, routed layout, OpenROAD.

| figure | tt |
|---|---|
| setup_slack_slow_ns | 0.473 |
| hold_slack_slow_ns | 0.363 |
| setup_slack_fast_ns | 0.832 |
| hold_slack_fast_ns | 0.088 |
| setup_slack_ns | 0.473 |
| hold_slack_ns | 0.088 |
| route_violations | 0 |
| flow_cpu_minutes | 6.25 |
| bench_minutes | 5.236 |

### logic

logic bench, Verilated logic around the model, Icarus.

| figure | tt |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| bench_minutes | 1.096 |

### loop

The settling run (pfd, cp, lpf and bias as transistors, oscillator and divider fitted at the corner) gives phase_err_ps, settle_us and step_ps. The transistor run (every block and the Verilated logic, started in lock) gives the others, and model_err_pct compares it with the model.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 20 | 6 | 43 |
| vd_preset_v | -0.01906 | 0.04239 | -0.02958 |
| icp_up_ua | 100.8 | 81.44 | 124.7 |
| icp_dn_ua | 100.8 | 81.44 | 124.7 |
| icp_leak_na | 3.664e-06 | 0.0002606 | -2.557e-06 |
| kvco_mhz_per_v | 105.3 | 114.1 | 91.98 |
| lock_vd_v | -0.01913 | 0.04249 | -0.0297 |
| cload_vf_ff | 666.8 | 633.2 | 713.6 |
| cload_vr_ff | 413.3 | 383.7 | 398.9 |
| r1_kohm | 17.18 | 19.23 | 15.3 |
| c1_pf | 43.08 | 47.4 | 38.77 |
| c2_pf | 1.078 | 1.179 | 0.9748 |
| r3_kohm | 20.21 | 22.52 | 17.81 |
| c3_pf | 0.3497 | 0.3419 | 0.35 |
| pfd_reset_ps | 354.2 | 490.9 | 252 |
| pfd_offset_ps | 0.8172 | 1.13 | 0.6482 |
| div_delay_ps | 729.5 | 1029 | 531.7 |
| measure_cpu_minutes | 2.579 | 2.461 | 2.51 |
| step_ps | 2501 | 2559 | 2433 |
| phase_err_ps | 37.9 | 29.4 | 32.48 |
| settle_us | 0.601 | 0.401 | 0.761 |
| table_err_ppm | 1872 | 1250 | 1344 |
| tr_step_ps | 338.8 | 356 | 339.2 |
| tr_phase_err_ps | 32.43 | 29.03 | 22.58 |
| count_fails | 0 | 0 | 0 |
| sign_fails | 0 | 0 | 0 |
| power_mw | 6.249 | — | — |
| lor_periods | 2.89 | 2.972 | 2.904 |
| min_pulse_ns | 0.9483 | 0.9618 | 0.9501 |
| transistor_run_min | 23.98 | 13.87 | 17.11 |
| transistor_run_ns | 1024 | 624 | 623.3 |
| model_err_pct | 7.77 | 3.159 | 2.518 |
| bench_minutes | 31.59 | 21.04 | 21.72 |

### mashdiv

mashdiv bench, transistors with the Verilated modulator.

| figure | tt |
|---|---|
| cycles | 200 |
| fails | 0 |
| bench_minutes | 9.155 |

### model

model bench, model fitted to block runs at the corner.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| icp_up_ua | 100.8 | 81.44 | 124.7 |
| icp_dn_ua | 100.8 | 81.44 | 124.7 |
| icp_leak_na | 3.664e-06 | 0.0002606 | -2.557e-06 |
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
| r1_code00_kohm | 24.43 | 27.39 | 21.8 |
| r1_code01_kohm | 17.18 | 19.23 | 15.3 |
| r1_code10_kohm | 13.96 | 15.64 | 12.43 |
| r1_code11_kohm | 12.3 | 13.79 | 10.96 |
| c1_pf | 43.08 | 47.4 | 38.77 |
| c2_pf | 1.078 | 1.179 | 0.9756 |
| r3_kohm | 20.18 | 22.56 | 18.01 |
| c3_pf | 0.3492 | 0.3391 | 0.3492 |
| pfd_reset_ps | 354.2 | 490.9 | 252 |
| pfd_offset_ps | 0.8172 | 1.13 | 0.6482 |
| pfd_win0_ns | 0.975 | 1.125 | 0.825 |
| pfd_win1_ns | 5.75 | 7.25 | 4.75 |
| div_delay_ps | 729.5 | 1029 | 531.7 |
| vco_l_1mhz_dbc_hz | -102.9 | — | — |
| cp_noise_1mhz_a2_hz | 2.501e-24 | — | — |
| lpf_noise_1mhz_v2_hz | 5.97e-16 | — | — |
| isf_rms | 0.2778 | — | — |
| isf_dc | 0.02624 | — | — |
| measure_cpu_minutes | 6.922 | 4.874 | 5.827 |
| lock_time_us | 9.81 | 9.61 | 9.93 |
| code00_r1_kohm | 24.43 | 27.39 | 21.8 |
| code00_crossover_mhz | 1.917 | 1.838 | 1.903 |
| code00_phase_margin_deg | 58.63 | 56.36 | 61.57 |
| peaking_code00_db | 1.343 | 1.244 | 1.313 |
| code01_r1_kohm | 17.18 | 19.23 | 15.3 |
| code01_crossover_mhz | 2.587 | 2.477 | 2.56 |
| code01_phase_margin_deg | 57.68 | 55.61 | 60.6 |
| peaking_code01_db | 1.411 | 1.347 | 1.387 |
| code10_r1_kohm | 13.96 | 15.64 | 12.43 |
| code10_crossover_mhz | 3.051 | 2.894 | 3.018 |
| code10_phase_margin_deg | 57.06 | 55.3 | 59.88 |
| peaking_code10_db | 1.469 | 1.384 | 1.444 |
| code11_r1_kohm | 12.3 | 13.79 | 10.96 |
| code11_crossover_mhz | 3.483 | 3.201 | 3.47 |
| code11_phase_margin_deg | 55.86 | 54.84 | 58.62 |
| peaking_code11_db | 1.468 | 1.446 | 1.437 |
| peaking_db | 1.469 | 1.446 | 1.444 |
| lor_periods_code00 | 2.922 | 2.915 | 2.933 |
| lor_periods_code01 | 3.004 | 3.015 | 2.999 |
| lor_periods_code10 | 3.024 | 3.044 | 3.013 |
| lor_periods_code11 | 3.033 | 3.054 | 3.018 |
| lor_model_periods | 3.033 | 3.054 | 3.018 |
| jitter_int_ps | 2.51 | — | — |
| jitter_frac_ps | 102.1 | — | — |
| drift_fails | 26 | 27 | 26 |
| drift_vd_max_v | 0.1064 | 0.2975 | 0.1494 |
| drift_cpu_minutes | 10.82 | 10.23 | 11.94 |
| bench_minutes | 24.75 | 21.44 | 23.74 |

### outgate

outgate bench, transistors, schematic.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| min_pulse_ns | 0.904 | 0.9039 | 0.9071 |
| switch_ns | 9.44 | 9.44 | 9.18 |
| outgate_power_mw | 0.6473 | 0.5804 | 0.7257 |
| bench_minutes | 6.264 | 6.44 | 7.016 |

### pfd

pfd bench, transistors, schematic.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| reset_ps | 351.7 | 489.4 | 249.5 |
| win0_ns | 0.975 | 1.15 | 0.8125 |
| win1_ns | 5.9 | 7.3 | 4.9 |
| pfd_power_mw | 0.04377 | 0.03892 | 0.04955 |
| skew_ps | 8.55 | 8.403 | 6.493 |
| edge_ps | 74.77 | 106.1 | 55.83 |
| updn_offset_ps | 0.4711 | 0.6619 | 0.3537 |
| pe_delay_ps | 314.3 | 443.7 | 232.7 |
| bench_minutes | 3.347 | 3.131 | 2.322 |

### quad

quad bench, transistors, drawn ring extracted, 20 mismatch samples.

| figure | largest | mean | least | samples |
|---|---|---|---|---|
| f_ghz | 0.5 | 0.4999 | 0.4998 | 20 |
| vd_v | -0.04258 | -0.1207 | -0.1371 | 20 |
| band | 20 | 19.05 | 19 | 20 |
| error_deg | 2.828 | 1.339 | 0.3794 | 20 |
| gate_error_deg | 3.118 | 1.396 | 0.1537 | 20 |
| bench_minutes | 1.083 | 0.678 | 0.502 | 20 |

### ring

ring bench, fastest band, transistors, drawn ring extracted.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_high_ghz | 0.9433 | 0.659 | 1.318 |
| bench_minutes | 0.365 | 0.196 | 0.433 |

### spur

spur bench, pfd, cp, lpf and bias, transistors, with the extracted ring's gains.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_spur_dbc | -82.38 | -81.15 | -66.71 |
| spur_vf_dbc | -90.71 | -77.27 | -78.38 |
| spur_vr_dbc | -79.76 | -73.26 | -64.73 |
| spur_leak_dbc | -89.74 | -79.05 | -82.75 |
| spur_pulse_dbc | -79.94 | -74.36 | -65.55 |
| spur_set_by_leak | 0 | 0 | 0 |
| kvf_mhz_per_v | 44.3 | 74.49 | 36.41 |
| kvr_mhz_per_v | -164.5 | -156.3 | -150.7 |
| lock_phase_ps | -2.567 | 16.87 | -4.27 |
| leak_na | 11.85 | -44.46 | 25.04 |
| band | 20 | 6 | 43 |
| bench_minutes | 2.855 | 3.883 | 3.117 |

### vco

vco bench, every band, transistors, drawn ring extracted.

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
| kvco_ratio_lock | 1.402 | 1.466 | 1.288 |
| pushing_pct_per_v | 142.4 | 153.3 | 127.3 |
| cm_gain_ratio | 1.039 | 0.7576 | 1.022 |
| vco_power_mw | 4.386 | 2.791 | 6.851 |
| buf_power_mw | 0.6979 | 0.6078 | 0.7955 |
| cm_shift_pct | 4.338 | 3.541 | 3.799 |
| f_limit_ratio_min | 0.7391 | 0.7437 | 0.7347 |
| check_fails | 0 | 0 | 0 |
| compliance_fails | 0 | 0 | 0 |
| bench_minutes | 13.95 | 13.8 | 14.76 |

### vcobuf

vcobuf bench, transistors, drawn ring extracted.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cin_spread_pct | 0.05233 | 0.06681 | 0.03227 |
| fails | 0 | 0 | 0 |
| bench_minutes | 0.941 | 0.804 | 1.518 |

### layout

Figures of the drawn ring from signoff's own checks.

| figure | value |
|---|---|
| vco.area_um2 | 39658 |
| vco.wiring_fF | 1658.2 |

<!-- FIGURES-END -->

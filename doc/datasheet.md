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
commit c340315 (the loop model fitted to block runs at the corner, schematic blocks with the
extracted ring). The crossover and
phase margin come from the sampled open loop, so the reference sampling is included.

| cfg_icp | Icp (µA) | R1 (kΩ) | crossover (MHz) | phase margin (°) | peaking (dB) |
|---|---|---|---|---|---|
| 00 | 52.7 / 42.7 / 65.4 | 24.43 / 27.39 / 21.80 | 1.93 / 1.90 / 1.93 | 58.4 / 55.6 / 61.3 | 1.35 / 1.15 / 1.35 |
| 01 | 100.8 / 81.4 / 124.7 | 17.18 / 19.23 / 15.30 | 2.61 / 2.56 / 2.59 | 57.5 / 54.8 / 60.3 | 1.42 / 1.24 / 1.43 |
| 10 | 145.7 / 116.3 / 180.2 | 13.96 / 15.64 / 12.43 | 3.08 / 2.99 / 3.05 | 56.9 / 54.4 / 59.5 | 1.47 / 1.28 / 1.48 |
| 11 | 189.2 / 145.6 / 235.6 | 12.30 / 13.79 / 10.96 | 3.52 / 3.31 / 3.51 | 55.7 / 54.0 / 58.3 | 1.47 / 1.34 / 1.48 |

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

<!-- PERFORMANCE-BEGIN: written by tools/tables.py from the CI run of commit c340315 (.ci/run on a clean clone, 2026-12-22 06:37-07:22 UTC); do not edit by hand -->
Every row, from the CI run of commit c340315 (.ci/run on a clean clone, 2026-12-22 06:37-07:22 UTC) (hoira: SIGNOFF OPEN, vco: SIGNOFF PASS). Margin is the distance to the limit at the worst corner. Rows marked (project) are the project's own.

| row | figure | limit | tt | ss_hot | ff_cold | margin | bench | netlist |
|---|---|---|---|---|---|---|---|---|
| band_low | vco.f_low_ghz | ≤ 0.4 GHz | 0.2418 | 0.1599 | 0.3637 | 0.0363 GHz | vco bench, every band | transistors, drawn ring extracted |
| band_high | vco.f_high_ghz | ≥ 0.55 GHz | 0.8824 | 0.6184 | 1.229 | 0.06835 GHz | vco bench, every band | transistors, drawn ring extracted |
| band_overlap | vco.overlap_pct | ≥ 10 % | 82.13 | 80.85 | 84.73 | 70.85 % | vco bench, every band | transistors, drawn ring extracted |
| quadrature | quad.error_deg | ≤ 3 deg | 1.624 | 1.641 | 1.685 | 1.315 deg | quad bench | transistors, drawn ring extracted, 20 mismatch samples |
| quadrature_pins | quad.gate_error_deg | ≤ 3 deg | 2.139 | — | — | 0.8609 deg | quad bench | transistors, drawn ring extracted, 20 mismatch samples |
| ref_spur | spur.ref_spur_dbc | ≤ -35 dBc | -84.75 | -74.56 | -65.71 | 30.71 dB | spur bench, pfd, cp, lpf and bias | transistors, with the extracted ring's gains |
| lock_time | model.lock_time_us | ≤ 20 us | 9.69 | 9.59 | 9.69 | 10.31 us | model bench | model fitted to block runs at the corner |
| peaking | model.peaking_db | ≤ 2 dB | 1.473 | 1.337 | 1.485 | 0.5153 dB | model bench | model fitted to block runs at the corner |
| jitter_int | model.jitter_int_ps | ≤ 12 ps | 2.509 | — | — | 9.491 ps | model bench | model fitted to block runs at the corner |
| jitter_frac (stretch) | model.jitter_frac_ps | ≤ 40 ps | 97.5 (missed) | — | — | -57.5 ps | model bench | model fitted to block runs at the corner |
| loop_lock | loop.phase_err_ps | ≤ 100 ps | 39.51 | 38.08 | 28.51 | 60.49 ps | loop bench, settling run | pfd, cp, lpf and bias as transistors, oscillator and divider fitted |
| loop_count | loop.count_fails | ≤ 0 | 0 | 0 | 0 | 0 | loop bench, transistor run | transistors, drawn ring extracted, every block, with the Verilated logic |
| loop_sign | loop.sign_fails | ≤ 0 | 0 | 0 | 0 | 0 | loop bench, transistor run | transistors, drawn ring extracted, every block, with the Verilated logic |
| model_match | loop.model_err_pct | ≤ 20 % | 8.419 | 6.602 | 4.698 | 11.58 % | loop bench | transistor run against the model |
| lor_switch | loop.lor_periods | ≤ 4 | 2.892 | 2.873 | 2.906 | 1.094 | loop bench, transistor run | transistors, drawn ring extracted, every block, with the Verilated logic |
| min_pulse | loop.min_pulse_ns | ≥ 0.8 ns | 0.99 | 0.9872 | 0.9841 | 0.1841 ns | loop bench, transistor run | transistors, drawn ring extracted, every block, with the Verilated logic |
| power | loop.power_mw | ≤ 15 mW | 6.314 | — | — | 8.686 mW | loop bench, transistor run | transistors, drawn ring extracted, every block, with the Verilated logic |
| logic_bench | logic.failures | ≤ 0 | 0 | — | — | 0 | logic bench | Verilated logic around the model, Icarus |
| logic_reset | logic.unknown_outputs | ≤ 0 | 0 | — | — | 0 | logic bench | Verilated logic around the model, Icarus |
| flow_setup | flow.setup_slack_ns | ≥ 0 ns | 0.473 | — | — | 0.473 ns | flow bench | routed layout, OpenROAD |
| flow_hold | flow.hold_slack_ns | ≥ 0 ns | 0.088 | — | — | 0.088 ns | flow bench | routed layout, OpenROAD |
| flow_route | flow.route_violations | ≤ 0 | 0 | — | — | 0 | flow bench | routed layout, OpenROAD |
| drift_hold | model.drift_fails | ≤ 0 | 26 (missed) | 26 (missed) | 26 (missed) | -26 | model bench | model fitted to block runs at the corner |
| duty_trim | duty.error_pct | ≤ 0.5 % | pending | pending | pending | — | pending, see signoff/pending |  |
| relock_time | model.relock_time_us | ≤ 5 us | pending | pending | pending | — | pending, see signoff/pending |  |
| vco_step (project) | vco.max_step_pct | ≤ 4 % | 2.827 | 3.592 | 2.178 | 0.4079 % | vco bench, every band | transistors, drawn ring extracted |
| vco_start (project) | vco.start_fails | ≤ 0 | 0 | 0 | 0 | 0 | vco bench, every band | transistors, drawn ring extracted |
| vcobuf_load (project) | vcobuf.cin_spread_pct | ≤ 2 % | 0.05913 | 0.1374 | 0.04665 | 1.863 % | vcobuf bench | transistors, drawn ring extracted |
| vcobuf_function (project) | vcobuf.fails | ≤ 0 | 0 | 0 | 0 | 0 | vcobuf bench | transistors, drawn ring extracted |
| div_function (project) | div.fails | ≤ 0 | 0 | 0 | 0 | 0 | div bench | transistors, schematic |
| div_fb_high (project) | div.fb_high_min | ≥ 2 | 2 | 2 | 2 | 0 | div bench | transistors, schematic |
| div_fb_low (project) | div.fb_low_min | ≥ 2 | 2 | 2 | 2 | 0 | div bench | transistors, schematic |
| div_held (project) | div.held_fails | ≤ 0 | 0 | 0 | 0 | 0 | div bench | transistors, schematic |
| powerup_count (project) | powerup.fails | ≤ 0 | 0 | 0 | 0 | 0 | powerup bench | transistors, drawn ring extracted, buffers and divider from a supply ramp |
| pfd_function (project) | pfd.fails | ≤ 0 | 0 | 0 | 0 | 0 | pfd bench | transistors, schematic |
| pfd_reset (project) | pfd.reset_ps | ≥ 150 ps | 351.7 | 489.4 | 249.5 | 99.5 ps | pfd bench | transistors, schematic |
| cp_function (project) | cp.fails | ≤ 0 | 0 | 0 | 0 | 0 | cp bench, with lpf and bias | transistors, schematic |
| cp_window (project) | cp.icp_spread_pct | ≤ 10 % | 1.934 | 2.694 | 2.072 | 7.306 % | cp bench, with lpf and bias | transistors, schematic |
| coldstart_cm (project) | coldstart.cm_err_mv | ≤ 20 mV | 0.5825 | 1.016 | 3.102 | 16.9 mV | coldstart bench | transistors, drawn ring extracted |
| coldstart_count (project) | coldstart.count_shift_pct | -1..1 % | -0.004771 | 6.01e-06 | -0.0009424 | 0.9952 % | coldstart bench | transistors, drawn ring extracted |
| outgate_function (project) | outgate.fails | ≤ 0 | 0 | 0 | 0 | 0 | outgate bench | transistors, schematic |
| outgate_pulse (project) | outgate.min_pulse_ns | ≥ 0.8 ns | 0.904 | 0.9039 | 0.9071 | 0.1039 ns | outgate bench | transistors, schematic |
| mashdiv_function (project) | mashdiv.fails | ≤ 0 | 0 | — | — | 0 | mashdiv bench | transistors with the Verilated modulator |
| mashdiv_cycles (project) | mashdiv.cycles | ≥ 200 | 200 | — | — | 0 | mashdiv bench | transistors with the Verilated modulator |
| vco_checks (project) | vco.check_fails | ≤ 0 | 0 | 0 | 0 | 0 | vco bench, every band | transistors, drawn ring extracted |
| vco_kvco_spread (project) | vco.kvco_ratio_central | ≤ 1.5 | 1.153 | 1.188 | 1.095 | 0.3115 | vco bench, every band | transistors, drawn ring extracted |
| vco_cm (project) | vco.cm_shift_pct | ≤ 10 % | 4.424 | 3.668 | 3.841 | 5.576 % | vco bench, every band | transistors, drawn ring extracted |
| vco_compliance (project) | vco.compliance_fails | ≤ 0 | 0 | 0 | 0 | 0 | vco bench, every band | transistors, drawn ring extracted |
| lor_model (project) | model.lor_model_periods | ≤ 3.5 | 3.025 | 3.071 | 3.002 | 0.4287 | model bench | model fitted to block runs at the corner |
| quadrature_pins_corners (project) | quad.gate_error_deg | ≤ 3 deg | — | 2.099 | 1.653 | 0.9011 deg | quad bench | transistors, drawn ring extracted, 20 mismatch samples |
| cp_function_cold (project) | cp.fails | ≤ 0 | — | 0 | — | 0 | cp bench, with lpf and bias | transistors, schematic |
| ring_top | ring.f_high_ghz | ≥ 0.55 GHz | 0.8822 | 0.6185 | 1.228 | 0.06845 GHz | ring bench, fastest band | transistors, drawn ring extracted |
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
present output gate, before the ring buffers' first stage was enlarged, the pfd bench on the same
day after its window change, and the cp bench on 2026-12-20. The div and powerup benches were run
on 2026-12-22 on the present divider and buffers (signoff sim tests/cases/crossings.toml div
powerup); doc/crossings.md still holds the div bench's earlier figures, and doc/failures.md
records this run.

| block | ss_cold (1.14 V, −40 °C, wcs) | ff_hot_low (1.14 V, 125 °C, bcs) | ss_hot_bcs (1.14 V, 125 °C, bcs) | ff_cold_wcs (1.26 V, −40 °C, wcs) |
|---|---|---|---|---|
| vco | missed | met | met | met |
| vcobuf | met | met | met | met |
| div | met | met | met | met |
| powerup | met | met | met | met |
| pfd | met | met | met | met |
| cp | met | met | met | met |
| outgate | met | met | met | met |

At ss_cold the ring's latch cascodes cut off above vd = +0.3 V, so the tuning goes flat there
(kvco_ratio_central 2.03 against 1.5). The bands still cover 0.18 to 0.75 GHz with 75.7 %
overlap. This stays open in signoff/pending, and doc/failures.md records the three attempts.

## Run times

<!-- RUNTIMES-BEGIN: written by tools/tables.py from the CI run of commit c340315 (.ci/run on a clean clone, 2026-12-22 06:37-07:22 UTC); do not edit by hand -->
CPU minutes of each bench run as the bench printed them (cpu_minutes), user plus system time of the bench and of every process it waited for, one ngspice thread a run. The flow reads its own tools' CPU time from their logs as well (flow_cpu_minutes), and the larger of the two is counted, since a flow whose results are current is not run again.

| bench | tt | ss_hot | ff_cold | CPU minutes |
|---|---|---|---|---|
| coldstart | 2.0 | 1.7 | 2.8 | 6.5 |
| cp | 0.3 | 0.3 | 0.5 | 1.1 |
| div | 2.3 | 2.2 | 2.5 | 7.0 |
| flow | 4.5 | — | — | 4.5 |
| logic | 0.7 | — | — | 0.7 |
| loop | 14.0 | 9.1 | 10.8 | 33.9 |
| mashdiv | 5.0 | — | — | 5.0 |
| model | 11.1 | 8.9 | 11.3 | 31.3 |
| outgate | 2.8 | 2.6 | 2.8 | 8.2 |
| pfd | 1.5 | 1.4 | 1.7 | 4.5 |
| powerup | 3.1 | 2.2 | 4.4 | 9.6 |
| quad | 5.5 (20 samples) | 5.4 (20 samples) | 5.9 (20 samples) | 16.8 |
| ring | 0.2 | 0.1 | 0.3 | 0.6 |
| spur | 1.3 | 1.1 | 1.1 | 3.5 |
| vco | 5.2 | 4.4 | 5.5 | 15.1 |
| vcobuf | 0.6 | 0.5 | 0.8 | 1.9 |

The benches' CPU minutes add up to 150. The budget of 180 CPU minutes holds the whole of .ci/run (user plus system, as /usr/bin/time -v reports it), with the faults' reruns, the builds and the tests, and signoff/pending gives the whole run's figure while it is over. The longest run, loop at tt, took 14.0 CPU minutes against the 25 allowed.

At tt the transistor run simulated 1022 ns of the whole loop in 11.6 CPU minutes (0.68 s a ns), so a whole run of about 1.7 µs would take about 19 minutes.
At ss_hot the transistor run simulated 622 ns of the whole loop in 6.9 CPU minutes (0.67 s a ns), so a whole run of about 1.7 µs would take about 19 minutes.
At ff_cold the transistor run simulated 621 ns of the whole loop in 8.1 CPU minutes (0.78 s a ns), so a whole run of about 1.7 µs would take about 22 minutes.
<!-- RUNTIMES-END -->

## Bench figures

Every figure that each bench printed, at each corner, from the bench's own log. Units are in the
names.

<!-- FIGURES-BEGIN: written by tools/tables.py from the CI run of commit c340315 (.ci/run on a clean clone, 2026-12-22 06:37-07:22 UTC); do not edit by hand -->
### coldstart

coldstart bench, transistors, drawn ring extracted.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cm_err_mv | 0.5825 | 1.016 | 3.102 |
| count_shift_pct | -0.004771 | 6.01e-06 | -0.0009424 |
| cpu_minutes | 1.989 | 1.748 | 2.753 |

### cp

cp bench, with lpf and bias, transistors, schematic.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| icp_spread_pct | 1.934 | 2.694 | 2.072 |
| mismatch_pct | 0.008943 | 0.01343 | 0.01204 |
| icp_ua | 100.8 | 81.44 | 124.7 |
| cp_power_mw | 0.4211 | 0.3258 | 0.5406 |
| cpu_minutes | 0.328 | 0.343 | 0.467 |

### div

div bench, transistors, schematic.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| held_fails | 0 | 0 | 0 |
| fb_high_min | 2 | 2 | 2 |
| fb_low_min | 2 | 2 | 2 |
| fb_high_raw_min | 1.921 | 1.853 | 1.952 |
| fb_low_raw_min | 2.013 | 2.023 | 2.009 |
| div_power_mw | 0.0812 | 0.07264 | 0.09076 |
| cpu_minutes | 2.314 | 2.153 | 2.486 |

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
| flow_cpu_minutes | 4.02 |
| cpu_minutes | 4.517 |

### logic

logic bench, Verilated logic around the model, Icarus.

| figure | tt |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| cpu_minutes | 0.711 |

### loop

The settling run (pfd, cp, lpf and bias as transistors, oscillator and divider fitted at the corner) gives phase_err_ps, settle_us and step_ps. The transistor run (every block and the Verilated logic, started in lock) gives the others, and model_err_pct compares it with the model.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 18 | 4 | 41 |
| vd_preset_v | -0.03605 | -0.002624 | -0.0115 |
| icp_up_ua | 100.8 | 81.44 | 124.7 |
| icp_dn_ua | 100.8 | 81.44 | 124.7 |
| icp_leak_na | 3.664e-06 | 0.0002606 | -2.557e-06 |
| kvco_mhz_per_v | 106.1 | 117.5 | 90.89 |
| lock_vd_v | -0.03614 | -0.002555 | -0.01155 |
| cload_vf_ff | 663.6 | 631.8 | 685.3 |
| cload_vr_ff | 405.5 | 388.8 | 430.7 |
| r1_kohm | 17.18 | 19.23 | 15.3 |
| c1_pf | 43.08 | 47.4 | 38.77 |
| c2_pf | 1.078 | 1.179 | 0.976 |
| r3_kohm | 20.16 | 22.57 | 18.11 |
| c3_pf | 0.347 | 0.3427 | 0.3509 |
| pfd_reset_ps | 354.2 | 490.9 | 252 |
| pfd_offset_ps | 0.8172 | 1.13 | 0.6482 |
| div_delay_ps | 729.5 | 1029 | 531.7 |
| measure_cpu_minutes | 1.398 | 1.253 | 1.575 |
| step_ps | 2461 | 2490 | 2440 |
| phase_err_ps | 39.51 | 38.08 | 28.51 |
| settle_us | 0.561 | 0.401 | 0.721 |
| table_err_ppm | 1872 | 1220 | 1401 |
| tr_step_ps | 341.1 | 352.1 | 347.3 |
| tr_phase_err_ps | 35.08 | 41.53 | 13.36 |
| count_fails | 0 | 0 | 0 |
| sign_fails | 0 | 0 | 0 |
| power_mw | 6.314 | — | — |
| lor_periods | 2.892 | 2.873 | 2.906 |
| min_pulse_ns | 0.99 | 0.9872 | 0.9841 |
| transistor_cpu_minutes | 11.56 | 6.897 | 8.126 |
| transistor_run_ns | 1022 | 622 | 621.3 |
| model_err_pct | 8.419 | 6.602 | 4.698 |
| cpu_minutes | 13.99 | 9.101 | 10.78 |

### mashdiv

mashdiv bench, transistors with the Verilated modulator.

| figure | tt |
|---|---|
| cycles | 200 |
| fails | 0 |
| cpu_minutes | 5.002 |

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
| table_f_low_ghz | 0.2268 | 0.1511 | 0.3387 |
| table_f_high_ghz | 0.896 | 0.6299 | 1.256 |
| lock_band | 18 | 4 | 41 |
| lock_vd_v | -0.02104 | 0.01512 | 0.0028 |
| kvco_mhz_per_v | 105.1 | 116.9 | 92.77 |
| cload_vf_ff | 671.1 | 635 | 691 |
| cload_vr_ff | 408.2 | 383.9 | 432.5 |
| r1_code00_kohm | 24.43 | 27.39 | 21.8 |
| r1_code01_kohm | 17.18 | 19.23 | 15.3 |
| r1_code10_kohm | 13.96 | 15.64 | 12.43 |
| r1_code11_kohm | 12.3 | 13.79 | 10.96 |
| c1_pf | 43.08 | 47.4 | 38.77 |
| c2_pf | 1.078 | 1.179 | 0.976 |
| r3_kohm | 20.15 | 22.51 | 18.1 |
| c3_pf | 0.3495 | 0.3424 | 0.3527 |
| pfd_reset_ps | 354.2 | 490.9 | 252 |
| pfd_offset_ps | 0.8172 | 1.13 | 0.6482 |
| pfd_win0_ns | 0.975 | 1.125 | 0.825 |
| pfd_win1_ns | 5.75 | 7.25 | 4.75 |
| div_delay_ps | 729.5 | 1029 | 531.7 |
| vco_l_1mhz_dbc_hz | -102.8 | — | — |
| cp_noise_1mhz_a2_hz | 2.501e-24 | — | — |
| lpf_noise_1mhz_v2_hz | 5.97e-16 | — | — |
| isf_rms | 0.2757 | — | — |
| isf_dc | 0.0261 | — | — |
| measure_cpu_minutes | 4.017 | 2.589 | 3.381 |
| lock_time_us | 9.69 | 9.59 | 9.69 |
| code00_r1_kohm | 24.43 | 27.39 | 21.8 |
| code00_crossover_mhz | 1.934 | 1.897 | 1.926 |
| code00_phase_margin_deg | 58.44 | 55.56 | 61.27 |
| peaking_code00_db | 1.347 | 1.155 | 1.35 |
| code01_r1_kohm | 17.18 | 19.23 | 15.3 |
| code01_crossover_mhz | 2.611 | 2.557 | 2.591 |
| code01_phase_margin_deg | 57.49 | 54.77 | 60.29 |
| peaking_code01_db | 1.416 | 1.245 | 1.426 |
| code10_r1_kohm | 13.96 | 15.64 | 12.43 |
| code10_crossover_mhz | 3.08 | 2.988 | 3.054 |
| code10_phase_margin_deg | 56.86 | 54.45 | 59.55 |
| peaking_code10_db | 1.473 | 1.279 | 1.485 |
| code11_r1_kohm | 12.3 | 13.79 | 10.96 |
| code11_crossover_mhz | 3.516 | 3.305 | 3.511 |
| code11_phase_margin_deg | 55.65 | 53.98 | 58.27 |
| peaking_code11_db | 1.472 | 1.337 | 1.478 |
| peaking_db | 1.473 | 1.337 | 1.485 |
| lor_periods_code00 | 2.916 | 2.921 | 2.924 |
| lor_periods_code01 | 2.997 | 3.015 | 2.985 |
| lor_periods_code10 | 3.017 | 3.058 | 2.997 |
| lor_periods_code11 | 3.025 | 3.071 | 3.002 |
| lor_model_periods | 3.025 | 3.071 | 3.002 |
| jitter_int_ps | 2.509 | — | — |
| jitter_frac_ps | 97.5 | — | — |
| drift_fails | 26 | 26 | 26 |
| drift_vd_max_v | 0.2307 | 0.2402 | 0.1556 |
| drift_cpu_minutes | 7.09 | 6.24 | 7.837 |
| cpu_minutes | 11.14 | 8.851 | 11.27 |

### outgate

outgate bench, transistors, schematic.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| min_pulse_ns | 0.904 | 0.9039 | 0.9071 |
| switch_ns | 9.44 | 9.44 | 9.18 |
| outgate_power_mw | 0.6473 | 0.5804 | 0.7257 |
| cpu_minutes | 2.764 | 2.609 | 2.796 |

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
| cpu_minutes | 1.505 | 1.368 | 1.652 |

### powerup

powerup bench, transistors, drawn ring extracted, buffers and divider from a supply ramp.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fails | 0 | 0 | 0 |
| cpu_minutes | 3.108 | 2.157 | 4.369 |

### quad

quad bench, transistors, drawn ring extracted, 20 mismatch samples.

| figure | corner | largest | mean | least | samples |
|---|---|---|---|---|---|
| f_ghz | tt | 0.4999 | 0.4998 | 0.4997 | 20 |
| f_ghz | ss_hot | 0.5002 | 0.5 | 0.4999 | 20 |
| f_ghz | ff_cold | 0.4997 | 0.4996 | 0.4996 | 20 |
| vd_v | tt | -0.02426 | -0.04726 | -0.1216 | 20 |
| vd_v | ss_hot | 0.01385 | -0.0003638 | -0.01787 | 20 |
| vd_v | ff_cold | -0.1559 | -0.1771 | -0.2046 | 20 |
| band | tt | 18 | 17.9 | 17 | 20 |
| band | ss_hot | 4 | 4 | 4 | 20 |
| band | ff_cold | 39 | 39 | 39 | 20 |
| error_deg | tt | 1.624 | 0.8777 | 0.2758 | 20 |
| error_deg | ss_hot | 1.641 | 0.963 | 0.3097 | 20 |
| error_deg | ff_cold | 1.685 | 0.8916 | 0.253 | 20 |
| gate_error_deg | tt | 2.139 | 0.9912 | 0.1616 | 20 |
| gate_error_deg | ss_hot | 2.099 | 1.091 | 0.3171 | 20 |
| gate_error_deg | ff_cold | 1.653 | 0.9184 | 0.2487 | 20 |
| cpu_minutes | tt | 0.434 | 0.2741 | 0.217 | 20 |
| cpu_minutes | ss_hot | 0.562 | 0.2724 | 0.198 | 20 |
| cpu_minutes | ff_cold | 0.37 | 0.2939 | 0.251 | 20 |

### ring

ring bench, fastest band, transistors, drawn ring extracted.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_high_ghz | 0.8822 | 0.6185 | 1.228 |
| cpu_minutes | 0.211 | 0.142 | 0.269 |

### spur

spur bench, pfd, cp, lpf and bias, transistors, with the extracted ring's gains.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_spur_dbc | -84.75 | -74.56 | -65.71 |
| spur_vf_dbc | -88.47 | -78.56 | -79.61 |
| spur_vr_dbc | -82.76 | -70.35 | -64.13 |
| spur_leak_dbc | -80.94 | -91.7 | -97.35 |
| spur_pulse_dbc | -79.98 | -73.45 | -65.5 |
| spur_set_by_leak | 0 | 0 | 0 |
| kvf_mhz_per_v | 43.95 | 79.5 | 33.84 |
| kvr_mhz_per_v | -166.1 | -160.1 | -149.6 |
| lock_phase_ps | -8.375 | 2.769 | -0.003885 |
| leak_na | 32.33 | -8.765 | 4.698 |
| band | 18 | 4 | 41 |
| cpu_minutes | 1.282 | 1.056 | 1.144 |

### vco

vco bench, every band, transistors, drawn ring extracted.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz | 0.2418 | 0.1599 | 0.3637 |
| f_high_ghz | 0.8824 | 0.6184 | 1.229 |
| overlap_pct | 82.13 | 80.85 | 84.73 |
| max_step_pct | 2.827 | 3.592 | 2.178 |
| start_fails | 0 | 0 | 0 |
| k_drawn | 0.8263 | 0.8148 | 0.8436 |
| kvco_mhz_per_v | 105.1 | 117.7 | 92.9 |
| kvco_ratio_central | 1.153 | 1.188 | 1.095 |
| kvco_ratio_window | 2.019 | 2.057 | 1.697 |
| kvco_ratio_lock | 1.404 | 1.447 | 1.28 |
| pushing_pct_per_v | 141.6 | 151.9 | 126.6 |
| cm_gain_ratio | 1.059 | 0.7773 | 1.034 |
| vco_power_mw | 4.38 | 2.795 | 6.855 |
| buf_power_mw | 0.7578 | 0.6651 | 0.8611 |
| cm_shift_pct | 4.424 | 3.668 | 3.841 |
| f_limit_ratio_min | 0.7497 | 0.7536 | 0.7462 |
| check_fails | 0 | 0 | 0 |
| compliance_fails | 0 | 0 | 0 |
| cpu_minutes | 5.163 | 4.44 | 5.473 |

### vcobuf

vcobuf bench, transistors, drawn ring extracted.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cin_spread_pct | 0.05913 | 0.1374 | 0.04665 |
| fails | 0 | 0 | 0 |
| cpu_minutes | 0.648 | 0.49 | 0.798 |

### layout

Figures of the drawn ring from signoff's own checks.

| figure | value |
|---|---|
| vco.area_um2 | 39658 |
| vco.wiring_fF | 1658.2 |

<!-- FIGURES-END -->

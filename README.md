# Hoira

Hoira is a fractional-N ring PLL on IHP SG13G2, the clock generator for the PHY of a wide
stacked-memory interface. It delivers four quadrature clocks (0°, 90°, 180° and 270°) from 0.40 to
0.55 GHz off a 50 MHz reference, with a loop bandwidth near 2 MHz, from 1.2 V ± 5 % over −40 to
125 °C. The oscillator is a four-stage pseudo-differential ring whose cells pair two main inverters
with a cross-coupled latch, starved by source-switched cascodes on separate rise and fall controls
(vf and vr). A 6-bit switched-MIM bank on every ring node sets the band. A tristate detector, a
fully differential charge pump, a third-order passive filter, a TSPC 2/3 divider chain, the bias
and a glitch-free output gate complete the loop, and a MASH 1-1-1 sets N from 8.0 to 11.0. The
control logic calibrates the band, detects lock and the loss of the reference, and sequences the
integer, fractional and bypass modes.

The circuits are hand-written SPICE for ngspice on the kit's devices, the logic is SystemVerilog,
and integrators get an event-driven C++ loop model built around the Verilated logic. The ring and
its band banks are drawn by a Magic script, and every bench that holds the ring simulates its
extraction. The control logic is placed and routed by the kit's stock OpenROAD flow.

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

<!-- RESULTS-BEGIN: written by tools/tables.py from the CI run of commit c340315 (.ci/run on a clean clone, 2026-12-22 06:37-07:22 UTC); do not edit by hand -->
Figures from the CI run of commit c340315 (.ci/run on a clean clone, 2026-12-22 06:37-07:22 UTC) (hoira: SIGNOFF OPEN, vco: SIGNOFF PASS). Margin is the distance to the limit at the worst corner, negative where the row is missed.

| row | limit | tt | ss_hot | ff_cold | margin | from |
|---|---|---|---|---|---|---|
| band_low | ≤ 0.4 GHz | 0.2418 | 0.1599 | 0.3637 | 0.0363 GHz | transistors, drawn ring extracted |
| band_high | ≥ 0.55 GHz | 0.8824 | 0.6184 | 1.229 | 0.06835 GHz | transistors, drawn ring extracted |
| band_overlap | ≥ 10 % | 82.13 | 80.85 | 84.73 | 70.85 % | transistors, drawn ring extracted |
| quadrature | ≤ 3 deg | 1.624 | 1.641 | 1.685 | 1.315 deg | transistors, drawn ring extracted, 20 mismatch samples |
| quadrature_pins | ≤ 3 deg | 2.139 | — | — | 0.8609 deg | transistors, drawn ring extracted, 20 mismatch samples |
| ref_spur | ≤ -35 dBc | -84.75 | -74.56 | -65.71 | 30.71 dB | transistors, with the extracted ring's gains |
| lock_time | ≤ 20 us | 9.69 | 9.59 | 9.69 | 10.31 us | model fitted to block runs at the corner |
| peaking | ≤ 2 dB | 1.473 | 1.337 | 1.485 | 0.5153 dB | model fitted to block runs at the corner |
| jitter_int | ≤ 12 ps | 2.509 | — | — | 9.491 ps | model fitted to block runs at the corner |
| jitter_frac (stretch) | ≤ 40 ps | 97.5 (missed) | — | — | -57.5 ps | model fitted to block runs at the corner |
| loop_lock | ≤ 100 ps | 39.51 | 38.08 | 28.51 | 60.49 ps | pfd, cp, lpf and bias as transistors, oscillator and divider fitted |
| loop_count | ≤ 0 | 0 | 0 | 0 | 0 | transistors, drawn ring extracted, every block, with the Verilated logic |
| loop_sign | ≤ 0 | 0 | 0 | 0 | 0 | transistors, drawn ring extracted, every block, with the Verilated logic |
| model_match | ≤ 20 % | 8.419 | 6.602 | 4.698 | 11.58 % | transistor run against the model |
| lor_switch | ≤ 4 | 2.892 | 2.873 | 2.906 | 1.094 | transistors, drawn ring extracted, every block, with the Verilated logic |
| min_pulse | ≥ 0.8 ns | 0.99 | 0.9872 | 0.9841 | 0.1841 ns | transistors, drawn ring extracted, every block, with the Verilated logic |
| power | ≤ 15 mW | 6.314 | — | — | 8.686 mW | transistors, drawn ring extracted, every block, with the Verilated logic |
| logic_bench | ≤ 0 | 0 | — | — | 0 | Verilated logic around the model, Icarus |
| logic_reset | ≤ 0 | 0 | — | — | 0 | Verilated logic around the model, Icarus |
| flow_setup | ≥ 0 ns | 0.473 | — | — | 0.473 ns | routed layout, OpenROAD |
| flow_hold | ≥ 0 ns | 0.088 | — | — | 0.088 ns | routed layout, OpenROAD |
| flow_route | ≤ 0 | 0 | — | — | 0 | routed layout, OpenROAD |
| drift_hold | ≤ 0 | 26 (missed) | 26 (missed) | 26 (missed) | -26 | model fitted to block runs at the corner |
| duty_trim | ≤ 0.5 % | pending | pending | pending | — | pending, see signoff/pending |
| relock_time | ≤ 5 us | pending | pending | pending | — | pending, see signoff/pending |
| ring_top | ≥ 0.55 GHz | 0.8822 | 0.6185 | 1.228 | 0.06845 GHz | transistors, drawn ring extracted |
<!-- RESULTS-END -->

Rows marked (project) are the project's own. Every jitter and phase-noise figure is an estimate
from simulated sensitivities and device noise, because ngspice has no periodic noise analysis.
doc/datasheet.md gives every figure at each corner with its margin, the plots and the run times.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine (`signoff
help`). The project needs it, together with ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts, Magic, netgen, KLayout, g++ with Eigen, and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line is **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which CI prints.

| configuration | judges |
|---|---|
| signoff/hoira.toml | the PLL's rows on every block, the model, the logic and its flow, and the faults |
| signoff/vco.toml | the drawn ring alone: the kit's DRC, LVS and the top of its fastest band |

## Commands

    make          # the main job: the loop bench at typical
    make test     # the project's own tests: unit tests, bench self-tests and report parsers

| target | does |
|---|---|
| `make bench B=vco CORNER=ss_hot` | one bench at one corner |
| `make layout` | draws the ring into build/layout/vco.gds and writes the netlist the benches simulate |
| `make flow` | the control logic through OpenROAD-flow-scripts into build/flow |
| `make model` | the loop model and its unit tests |
| `make params` | the corners' parameter sets in tests/cases/params/, from block simulations |
| `make crossings` | each block's bench and the model bench at the crossing corners, then `make drift-sweep`, outside CI |
| `make drift-check CORNER=tt` | the model bench's drift_hold check alone (bands picked at the four corners of temperature and supply, ramped at the opposite one), on the committed parameter set |
| `make drift-sweep` | every band at the four corners of temperature and supply, each picked band checked at every other corner (row drift_hold in full), outside CI |
| `make docs` | the results tables, doc/datasheet.md and the plots, from a whole signoff run |

CI (`.ci/run`) installs what the project uses, builds everything from source, runs `signoff run` on
each configuration, prints signoff/pending and runs `make test`.
Magic's netlist has one device a finger, so the benches simulate the same extraction with
identical parallel fingers merged into one device with m (tools/merge_fingers.py).

## Blocks

| block | file | contents |
|---|---|---|
| vco | spice/vco.sp | four pseudo-differential cells in a ring, latch starved by cascodes on vf and vr, 6-bit switched-MIM bank on each ring node, start input st |
| vco_buf | spice/vco_buf.sp | eight identical buffers, one a ring node: q0, q90, q180, q270, ckdiv and three loaded dummies |
| div | spice/div.sp | TSPC 2/3 chain with range extension, N = 4..15, p applied one fb period after it is set |
| pfd | spice/pfd.sp | tristate detector with reset delay and the pe flag |
| cp | spice/cp.sp | fully differential current-steering pump, CMFB to vcm, hold, 50 to 200 µA |
| lpf | spice/lpf.sp | third-order passive differential filter, floating MIM, rppd, R1 switched with the pump code (icp0, icp1), preset to vcm |
| bias | spice/bias.sp | rppd reference current (so Icp·R1 tracks) and vcm = vdd/2 |
| outgate | spice/outgate.sp | glitch-free switch per output between the PLL phase and the bypass clock |
| top | spice/pll.sp | the blocks wired, with 20 fF on every net between blocks |
| vco layout | layout/vco.tcl | the drawn ring, one delay cell placed 2 x 2 with equal hops and a band bank beside each ring node |
| logic | rtl/ | hoira_ctrl: mode register, sequencer, band search, lock and loss-of-reference detectors, pump park on a missed reference edge, MASH 1-1-1 |
| flow | flow/ | the control logic's OpenROAD-flow-scripts configuration and constraints |
| model | model/ | the C++ loop model, its program hoira_model and its library |

## Documents

| document | contents |
|---|---|
| doc/datasheet.md | ports, modes, every figure at each corner with its margin and run, plots, run times |
| doc/logic.md | the control logic: ports, mode register, sequence and clock-domain crossings |
| doc/model.md | the loop model for integrators: events, parameter file, program, library |
| doc/crossings.md | each block's bench at the crossing corners |
| doc/design_review.rst | the design review's findings, their fixes and the tests that cover them |
| doc/failures.md | each design failure with its cause and fix |
| signoff/pending | every figure not yet met |

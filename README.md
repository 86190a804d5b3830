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

RESULTS_TABLE

## Commands

The project needs `signoff`, the project's sign-off command (installed on the machine; read
`signoff help`), with ngspice 45, Verilator, Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, which is not a sign-off.

    make          # the main job: the loop bench at typical (both runs of the loop, about 35 minutes)
    make test     # the tests: the modulator's self-check, `signoff run` on each configuration in
                  # signoff/, and the pending list; closes with 'N passed, N failed'

`make bench B=vco CORNER=ss_hot` runs one bench at one corner; `make plots` redraws the PNGs in
docs/ from the last `make loop` and `make bench B=vco` runs. CI (`.ci/run`) installs what the
project uses, builds from source and runs `make test`.

## Documents

- docs/datasheet.md: every figure, at each corner, with the run that made it, and each bench's run time
- docs/review.md: the review table (design review DR-1 to DR-9 and the second review's cases)
- docs/failures.md: each design failure with its cause and fix
- docs/logic.md: the rules the control logic is built to
- signoff/pending: every figure not yet met and every part not built yet

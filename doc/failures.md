# Design failures

Each failure met while building Hoira is kept here with its cause and fix, by block. Where a fix
moved a figure, the block's bench prints the figure now.

## mash

- **Spurs at simple fractions.** The undithered MASH 1-1-1 falls into short limit cycles at
  simple fractions. Behind a 2 MHz low-pass it gave tones of −27 dBc at 6.25 MHz (frac = 1/8) and
  3.1 MHz (1/16), and −43 dBc at 64/65536 (tests/mash/spurs.py). A 23-bit LFSR bit is now added to
  the first accumulator's LSB as d[n] − d[n−1], which is first-order shaped, so the mean stays
  exact and no bin stands above the noise floor. The dither is off at frac = 0, where it would
  take the first accumulator below zero.
- **vlnggen named the library `.so`.** ngspice's vlnggen names its output after the first `.v`
  file among its arguments, and with only `.sv` files it wrote a hidden `.so`. The d_cosim
  wrapper (tests/mash/mash_cosim.v) is therefore plain Verilog in a `.v` file.
- **Two d_cosim instances crash ngspice 45.** A second Verilated or Icarus instance beside the
  Verilated MASH ended in a segmentation fault after "Duplicate value 1 in cm_irreversible()".
  Each deck now holds one d_cosim instance.
- **Stand-in divider counted 8 for 10.** Its incrementer took !c0 as xnor(c0, c0). The bench
  caught it (197 of 200 periods differ), and an inverter replaced it.
- **The bench assumed no divider latency.** The transistor divider applies p one fb period late,
  so 171 of 200 periods differed. The bench now compares period k with the p set in period k − 1.
- **Bench too slow.** 200 fb periods of the 194-device divider took 10.5 minutes, because XSPICE
  cuts trtol to 1 and the step was held at 40 ps. `set xtrtol=7` and a 100 ps step limit bring it
  to 8.5 minutes, nearly all in the divider's device evaluation.

## div

- **First cell's modulus path too slow for 1.5 GHz.** Cell 0 took its modulus input from cell 1,
  and the path ck → A0 → c1 → M1 → !M1 → M0 took 1.07 ns at tt against 0.67 ns. In a Vaucher chain
  the first cell's path must settle within one input period ("A Low Phase Noise Ring Oscillator
  Phase-Locked Loop for Wireless Applications", section 5.4). fb is now made one c1 period ahead of
  cell 1's window, and cell 0 takes its window from fb sampled on ck, which gives the path two
  input periods.
- **p sampled too early at the pins.** Without latency p had to be in the register about two
  input periods after fb rose at 1.5 GHz, against the three that DR-2 allows. A capture register
  R and a working register W now apply p to the next fb period.
- **Hold race on R at N = 4 and 5.** Clocked by M1 falling, R sampled on the same c1 edge that
  launches the next fb rise. R is now clocked by !M0, 3.2 to 3.9 input periods after fb rises at
  every ratio and corner.
- **TSPC output half-driven at ss_hot, 1.5 GHz.** S0 drove the nine clock devices of W (about
  38 fF) and reached only 0.78 V, because a TSPC output is driven only while its clock is high.
  Cell 0's outputs now drive one small gate each, and inverters carry the clock loads.
- **Range-extension bit stuck mid-rail at ss_hot, 1.5 GHz.** W3, clocked through two inverters,
  saw a degraded pulse and left g3 at 0.57 V, and fb stopped. W3 is clocked by M0 directly, with
  its third stage widened.
- **fb high time of 1.85 to 1.98 input periods at the pin.** This is not a design fault. At N = 4
  high and low are exactly 2 + 2 input periods, and fb's rise and fall delays differ by up to 0.15
  of a period. The bench counts whole input periods and checks that the skew stays under 0.25.
- **Operating point failed at slow and cold.** With the clock parked, the TSPC nodes (div) and
  keeper latches (pfd) have no firm DC level, and the operating point ended in NaN at ss, 1.14 V,
  −40 °C. gmin and source stepping did not help. Both benches ramp the supply from 0 V before the
  clock starts.
- **Divider stopped after power-up.** Powered up at ss, 1.14 V, 125 °C, g3 was read as 0 by I8 and
  as 1 by the fb stage, which then waited for an edge that never came. Every user of g3 now reads
  it through I8. Keepers on W were tried and dropped, because at 1.5 GHz and ss_hot W3's write is
  partial and a keeper undid it.
- **Bench time.** The bench's XSPICE parts cut trtol to 1. `set xtrtol=7` took the bench from 7.7
  to 4.0 minutes with the raw figures within 0.002 input periods. A step limit of 25 points an
  input period instead of 50 cut the CPU time by another 17 % at tt, with the raw fb times within
  0.003 input periods and every check held at the three corners.
- **The cut bench missed at ff_cold.** With 15 and 4 held for two fb periods in the slow run, one
  period fell short of the check's count at ff_cold. Three periods each are held again.
- **Cell 0 held under a running clock after power-up.** With a0 low and s0, m0, fb and the ratio
  latch w0 high, a0+ = nor(a0, m0·w0) stayed low while s0 and m0 stayed high, so c1, fb and the
  ratio registers never moved. While st holds the ring, ckdiv rests low and cell 0's outputs float
  near mid-rail, and the first ckdiv edges can settle there wherever w0 powers up high (odd N). A
  run of the whole top at tt found it at N = 9 and 11. Started in that state with the clock running,
  the divider gave no fb edge at p = 9, 10 and 11 at the three corners (div bench, held_fails 3).
  m0 is now cleared after one high period (m0+ = s0·!m0), which normal counting never needs; a
  cycle model of the chain, run outside the project over every one of its 2^16 register states at
  every ratio, left no state that does not count. The third series device first slowed m0x at
  ss_hot and 1.5 GHz, so m0b dipped only to 0.36 V, r missed the new ratio and the step from 10 to
  5 counted 8, 4.1 and 4.9. With that stage's p devices at 2.0 µm in place of 1.5 µm the div bench
  is met at the three corners. Neither chain holds above 1.5 GHz at ss_hot: at 1.55 GHz the old
  one stopped and the new one missed one ratio step. Taking m0's clear from a0b in place of m0 stopped fb at 1.5 GHz and was dropped. The
  powerup bench (ring, buffers and divider from a supply ramp, st falling after the bias wait)
  counted on the old divider too, at all three corners, because the floating levels settled the
  other way there, so the held-state runs are the ones that show the fault. Both benches were run
  once on the new chain at the four crossing corners (signoff sim tests/cases/crossings.toml div
  powerup), and every check was met there.

## outgate

- **Counter timeout over budget.** A DR-9 timeout carried sel through four ckbyp flip-flops, which
  made 234 transistors and four more flip-flops clocked every cycle. An RC timer (rhigh 0.5 × 30 µm,
  150 fF MIM) replaced it. It costs two transistors and expires 10.1 to 14.7 ns after sel, against
  the 5.3 ns it must exceed.
- **Timer too slow at first.** With the resistor 50 µm long it expired 21 ns after sel at tt,
  because the NOR's threshold and the resistor heads add to the RC estimate. It is 30 µm long.
- **Slow enables clipped the first bypass pulse.** enb reached mid-rail 0.67 ns after ckbyp fell,
  so the first bypass pulse was 0.90 ns. The ena slaves were widened and enb got a two-inverter
  buffer.
- **Slow output edges.** Edges were 93 to 108 ps into 70 fF. The AOI and driver were widened to
  give 60 ps at tt and about 82 ps at ss_hot.
- **Pulse width lost at 0.55 GHz.** The AOI's PMOS stack made the output fall 20 ps later than it
  rose, and low pulses came out 0.888 ns. The AOI's P/N ratio is 2.5 and the driver's NMOS wider,
  so the delays match within a few ps.
- **Interlock on the second stages only.** Found in review before simulation. A sel withdrawn
  part-way could restart a PLL phase while the bypass side was about to pass a pulse. Each side
  now waits for both stages of the other, and the bench withdraws four switches part-way.
- **Reset released enb asynchronously.** Found in review. Only B2 was cleared by rst, so enb could
  rise just before a ckbyp edge. B1 is cleared too, and enb rises two ckbyp falls after release.
- **Bench mistook the source.** At 0.50 GHz ckbyp lies 0.25 ns from one phase's edges, and a
  median delay matched bypass edges to that phase. The delays are taken from the settled part of
  each case, and the two paths of one output must agree within 80 ps.
- **The bypass clock moved the PLL edges.** With the outputs on the PLL, each switch's AOI22 still
  had ckbyp on two gates, so its level and edges moved the PLL edges by up to 28 ps at tt. The
  quad bench found it as 4.26° through the gate against 1.01° with ckbyp held low. Each switch is
  now two NAND levels with gn_k = ~(ckbyp & enb), held high while enb = 0, and the edges move by
  at most 0.2 ps.
- **A coarser step read the edges slower.** A 50 ps step limit cut the bench from 6.0 to 4.8
  minutes at tt, but at ss_hot the DR-9 run's edges read 97 to 105 ps for 89 and two checks missed,
  because the limit also sets how finely the outputs are sampled. The limit stays at 25 ps.

## vco and vco_buf

- **Tuning ran backwards.** With the latch's NMOS cascodes on vf and PMOS cascodes on vr, raising
  vf − vr strengthened the latch and slowed the ring. vf now gates the PMOS cascodes and vr the
  NMOS ones, so the speed rises with vf − vr as the pump and filter expect.
- **Ring rested instead of oscillating.** With the latch fully starved the eight inverters form an
  even ring and settle with equal pairs. A small always-on device across each cascode keeps a
  minimum latch at every corner.
- **Start device lost its fight.** A PMOS pulling n0n high lost to the 8 µm main NMOS, and the
  ring fell back to equal pairs. st now pulls n0p and n3p low with 8 µm NMOS devices, each
  fighting only a PMOS driver.
- **Five bits were not enough.** The ring spreads about 1.9:1 from ss_hot to ff_cold, so 31 binary
  steps would be about 7 % each. A sixth bit gives 63 steps, 2.7 % at most at tt where the bands
  reach 0.40 to 0.55 GHz.
- **Binary bank not binary in effect.** An off bit leaves its MIM in series with the bottom-plate
  net, so the small bits added less than their share. Their MIMs were enlarged by C²/(C + Cp).
- **Kvco too low and bent.** With cascodes as wide as the switch, Kvco was 58 MHz/V and its slope
  varied 2.8:1 across the window. Cascodes three times the switch width at L = 0.2 µm and a smaller
  minimum latch give 127 MHz/V and 1.12:1 over the central ±0.2 V at tt. The main inverters went
  from L = 0.18 to 0.16 µm to keep the ss_hot top band at 0.60 GHz.
- **Bench too slow.** 64 bands at 9 fixed points would take about 40 minutes a corner. One
  transient a band ramps vd across the window in seven periods, and a cubic through the
  cycle-by-cycle frequencies gives the nine points, with its residual checked. A longer step cap
  on these ramps later ran slower, not faster, because the truncation error sets the step at the
  edges and a longer cap only adds rejected points. Looser tolerances shifted the readings by 0.1
  to 0.25 %. The bands that no row reads are now ramped with a looser error control (within 1 %),
  and the bands in and beside the output range keep the full ramp.
- **The fastest bands stopped with vf and vr at the rails.** With both latch cascodes off, only
  the minimum-latch devices held the pairs complementary, and the fastest bands fell into the
  equal-pair rest state. A stopped ring stops fb, so the loop cannot recover (DR-14). The
  minimum-latch devices went to 2 % of the cascode width, and every corner now runs with vf and vr
  at either rail (row vco_compliance), at a cost of 2 to 3 % off the top of the window.
- **Tuning flat at slow and cold.** At ss, 1.14 V, −40 °C the latch's cascodes cut off above
  vd = +0.3 V, so every band stops rising there and the central slope ratio is 1.91. This is
  listed as unmet (crossing-vco-ss_cold), with its attempts at the end of this file.
- **Buffer-load spread read 9 %.** The mean current through each buffer's sense source was
  dominated by trapezoidal ringing. The bench now takes the signed charge over a half period
  centred on each rising edge, which reads 0.04 %.
- **Extracted ring 2.5 times slower to simulate.** Magic's netlist has one device a finger, so the
  vco bench took 24 minutes a corner. The benches simulate the same extraction with identical
  parallel fingers as one device with m (tools/merge_fingers.py). A first merge into one device a
  transistor, with widths and junction areas summed, was not equivalent, because the kit's model
  takes given junction areas without its finger adjustment. The ring then ran 12 % fast.
- **Quadrature missed at ss_hot.** With the quadrature row's 20 mismatch samples run at every
  corner, sample 12 read 3.10° at q0..q270 at ss_hot and 3.56° at the pins (quad bench, 6 cycles;
  3.06° and 3.51° over 20 cycles), while its ring nodes lay within 0.85° of quadrature. The
  buffers' first stage (3/0.13 µm pmos, 1.5/0.13 µm nmos) added nearly all the rest. Its threshold
  offset, turned into skew by ring edges of about 3.2 V/ns at ss_hot, was the dominant term, and
  the kit's fixed length spread weighs most at minimum length. The first stage is now
  7/0.26 µm pmos and 3/0.26 µm nmos, 4.4 times the gate area. p/n = 2.33 holds the threshold near
  vdd/2 at this length, where p/n = 2 set it at 0.45 vdd. The worst sample now reads 1.62 to 1.69°
  at q and 1.65 to 2.14° at the pins at the three corners (quad bench by signoff sim). Each ring node
  carries 30 to 34 fF of buffer in place of about 9 fF, so the fastest band runs 4 to 7 % slower
  and the buffers draw about 9 % more. Sizes tried on the same 20 samples at ss_hot, without
  re-tuning the ring: 4.6/2.3 µm at 0.20 µm gave 1.93° and 2.39°, 6/2.25 µm at 0.26 µm 1.78° and
  2.27°, and 9/4.5 µm at 0.39 µm 1.29° and 1.70° with the ring 10 % slower, which was too slow. A
  wider second stage at 0.16 µm gained nothing.

## vco layout

- **Drains left open.** Tcl's `expr` turned the generator's via anchor "+45" into the number 45,
  so via1 sat mid-finger and missed the metal3 bars. The anchor is passed as a string.
- **Two banks' band lines open.** The mirrored banks' band lines were placed from the wrong edge.
  x = origin − x is used for a mirrored instance.
- **Ring nodes at 69 fF of wiring.** The generator's default via1 and metal2 over every contact
  coupled each ring drain to its neighbouring sources. via1 now covers only the gate-side 45 % of
  a contact, and sources tied to a rail reach it on metal1, which gives 53 to 54 fF a node.
- **Bank switch vias too close.** At w = 0.5 µm the generator's drain via left 0.105 µm of metal2
  to its gate via. The switches' vias are drawn by the script above the active area.
- **Notches under the gate bar.** A metal2 line under the generator's gate bar left notches
  against the bar's via bumps (M2.b). A metal2 rectangle now spans the bar's full width.
- **vss vias 0.2 µm apart** broke V1.b and V2.b. They are 0.3 µm apart.
- **Bank no longer binary once drawn.** Without the schematic's bottom-plate estimate, codes 15 to
  16 and 31 to 32 stepped backwards on the extracted bank. C0 to C4 were resized on the extracted
  bank, which is binary within 0.6 %.
- **Contact coverage.** Fewer contacts on the MIM top plates did not reduce the load on the ring
  node, and at 25 % the two smallest plates were cut off. Coverage stays at 100 %.
- **Band step 4.19 % at the fast end.** The drawn ring carries less fixed capacitance a node than
  planned, so at ss_hot one LSB was a larger share of the node at code 0. A fixed 4.4 × 4.4 µm MIM
  (about 32 fF) on every ring node brings the step to 3.80 %.

## pfd

- **Reset pulse of 1.05 ns.** Minimum devices and two delay inverters in the reset path, with the
  wire loads, made every gate take 60 to 300 ps. Upsized flip-flops and AND, without the delay
  inverters, give 245 ps (ff_cold) to 475 ps (ss_hot).
- **80 to 120 ps between up and upb.** The always-on transmission gate that matches a's inverter
  delay was minimum size. At 0.5/1.2 µm the skew is 4.5 to 15.5 ps.
- **Integer window 3.5 ns instead of 1 ns.** The large MIM's bottom plate floated in integer mode
  and added most of its capacitance. A transmission gate switches the top plate instead.
- **Window detector too slow.** One inverter on the RC ramp switched over 0.4 to 0.7 ns. Three
  inverters now follow the ramp.
- **pe stuck at 1.** The catch flip-flop was clocked by the 370 ps reset pulse, too short for its
  slave. It is clocked at the end of the up/dn pulse, which also cancels the reset time against
  the gate delays.
- **up and upb 27 ps apart at slow and cold.** The transmission gate in up's path conducts least
  at mid-swing. Its NMOS went from 0.5 to 0.6 µm, and the skew is 6.7 to 10.6 ps.
- **Integer window 1.45 ns at slow and cold.** The detector's first inverter runs near its
  threshold on the slow RC ramp, 815 ps there against 528 ps at tt, and the fast and hot end
  (0.76 ns) rules out re-centring. A wider first stage alone gave 0.78 to 1.28 ns at three corners,
  and a rising ramp in place of the falling one was no better (0.73 to 1.33 ns). A catch clock
  delayed through four gates gave 0.68 to 1.18 ns over seven corners, then limited by the passives
  and by −40 °C, and 40 % of the resistor in rsil overcorrected (0.98 to over 1.65 ns). The wide
  first stage, the delayed catch clock with the precharge held until it closes, and a seventh of
  the resistor in rsil (+3100 ppm/K) give 0.80 to 1.20 ns at all seven corners.
- **The new detector cost 20 % more steps.** The win1 sweep now steps 0.2 ns and the win0 sweep
  ends at 1.40 ns, and the bench takes less time than before.
- **"timestep too small" at 962 ns.** Every source breakpoint lay on the 20 ps step grid, and one
  step landed a rounding error short of one. The bench uses a 23 ps step and PWL sources rounded
  to 0.1 ps.
- **Bench took 6.5 minutes.** 96 % of the steps sat at the step cap through the idle part of each
  cycle. trtol 1 and a 97 ps cap give every figure within 3 ps at tt in 3.0 minutes.

## cp, lpf, bias

- **Preset gates wired gate-to-vcm.** The filter's preset transmission gates were written with
  the wrong pin order (the kit's is d g s b), and ap and an settled at 0.25 V. The order is right,
  and a DC operating point of pump, filter and bias with preset low is the bench's first check.
- **Icp code switch starved.** PMOS segments switched by NMOS pass devices near 0.6 V had too
  little gate drive, and code 11 gave 143 µA of 200. NMOS segments are source-switched at vss.
- **Narrow-width mirror error.** 6.5 to 8 µm tail fingers mirrored from a 1.6 µm diode gave 121 µA
  for 100 µA. Every mirror is built of equal fingers, so ratios are finger counts.
- **CMFB offset of −35 to −41 mV.** CM sources set against fixed sinks balanced only at the pairs'
  nominal tail current. The sinks mirror the sensing side and the sources the reference side of
  the same pairs, and the sink copy is trimmed 3.5 % narrow, which leaves +1, +3 and −2 mV.
- **Bench lines read as figures.** Lines such as "  vd = −0.40 V: ..." were read by signoff as a
  figure. Only figures are printed as `name = number`.
- **Ideal-loop error jitter.** A 50 ps step let the behavioural loop's phase error wander by ±5 ps,
  because adc_bridge quantises edges to the step. The step is 10 ps.
- **Filter resistors 3 % low.** The rppd sheet figure came from a 10-square device, whose heads
  weigh more. Lengths are set from an AC run of spice/lpf.sp against the ideal filter, within 1 %
  from 0.1 to 50 MHz.
- **Cold-start bench too slow.** 4 µs of ring at a 38 ps step took 51 CPU-minutes for two figures.
  st is held through the bias wait, the count windows are 0.2 µs and the step is fixed, about three
  minutes a corner.
- **Count shift from the step pattern.** An adaptive step moved the count by up to 0.24 %. The
  fixed step above removed it.
- **A longer cold-start step saved little at ff_cold.** With a fixed step much longer than the
  ring's edges, Newton takes 9 to 12 iterations a step while the ring runs. The step went from 175
  to 300 ps, which saves about a quarter at tt and ss_hot and little at ff_cold.
- **Preset too slow at slow and cold.** At ss, 1.14 V, −40 °C the preset gates sit at mid-rail and
  conduct little, and vd was still 12 mV off after 1 µs. A wide transmission gate across C1
  empties it in about 0.25 µs (row cp_function_cold).
- **Peaking over 2 dB at the fast end of the window.** The first filter gave 2.16 dB at N = 8.1
  and vd = +0.4 V. Raising the upper poles barely helped, which showed that the zero set it. R1 and
  C1 went up by 10 and 20 % (14.5 kΩ, 43 pF).
- **Peaking over 2 dB at pump codes 00 and 11.** With one R1 the damping falls with the pump
  current, and the model gave 2.75 dB at code 00 (tt, band 32, vd +0.4 V) and 2.41 dB at code 11
  (ss_hot, band 0, vd −0.36 V). R1 is now switched with the code: rppd branches join it through
  transmission gates, 24.4, 17.2, 14.0 and 12.3 kΩ for codes 00 to 11, each near the least
  worst-case peaking of its code over the three corners on the loop model. Code 01's R1 rose by
  18 % on the same search.
- **Open branches as stubs.** With the branch switches at C1's end, an open branch hung from ap or
  an through its own rppd capacitance, the five-element filter fitted only within 2.3 % at
  code 00, and R3 and C3 moved by 5 % between codes. The switches sit at the pump's end, which
  leaves 0.73 % at every code and R3 and C3 within 1 %.
- **Transmission gates weak at vdd/2.** With its well at vdd, a 4/8 µm switch was 2.3 kΩ at tt
  and 18 kΩ at ss, 1.14 V, −40 °C, because the body effect takes both devices to their threshold
  near vdd/2. The pmos well is tied to ap or an, and at 8/8 µm the gate is 0.46 kΩ at tt and
  2.1 kΩ at the slow and cold crossing.

## loop

- **The whole transistor loop is too slow for one run.** About 700 devices at 25 ps steps would
  need 1.7 to 2.5 hours a corner for a 2 ns step, its settling and 40 locked cycles. The loop
  bench uses the specification's two-run form (DR-7).
- **The operating point of the whole loop does not converge.** The transistor run starts with uic,
  the ring kicked by st, and the bias, pump and filter at their own operating point.
- **From all-zero nodes the held pump still moved vd.** vd drifted by 565 mV during the hold while
  the bias started. Starting from the operating point leaves a drift under 1 mV.
- **The first compared edge was the wrong one.** fb edges before the reference starts leave dn set,
  so a 2.5 ns lead read as a 17.5 ns lag. A short reference pulse 1 ns after an fb edge clears dn
  first.
- **The transistor run started with a frequency step.** uic starts every node without an initial
  value at 0 V, the MIMs' inner nodes among them, and their charge pulled vf and vr by about
  160 mV. Every filter node starts at the lock point, the ring starts on a running wave and clamps
  hold vf, vr, ap and an for 16 ns, and the runs start within 11 to 36 ppm of 0.50 GHz.
- **The control load read 400 fF for 700 fF.** The charge was integrated between the time points
  nearest the ring's edges. It is integrated up to the edges themselves.
- **The model's tuning table read the ring slow.** The ring's frequency rises as the time step
  shrinks (band 16 at tt from 630.03 to 631.14 MHz for 40 to 2 ps), and model_match missed at 27
  to 57 %. The loop bench measures its own band at a 10 ps limit, and each side starts at its own
  lock point, which gives 3.4 to 7.7 %.
- **KLU ignores `.ic` in an operating point.** KLU is used only in the decks that start with uic.
- **Divider delay read with a coarse step.** The 5 ps spread check missed. The model's
  divider-delay runs keep 50 steps an input period.
- **Impulse-sensitivity kicks drifted.** Kicks timed by the table's period drifted up to 0.2 of a
  cycle. They are timed by the ring's own period in the kick deck.
- **Coarse trial codes moved the cold start.** The model bench's tuning first ramped only the
  bands that reach 0.40 to 0.55 GHz and their neighbours in full. The N = 8 cold start then chose
  band 32 instead of 33 and lock_time moved from 9.93 to 10.07 µs at tt, because the ring's phase
  through each coarse trial (codes 48 and 40) moved the counts of the next. The band search's
  trial codes on the way to every such band are ramped in full too.
- **Impulse-sensitivity doubling missed at one phase.** On the drawn ring the check that twice the
  charge gives twice the phase read 1.46 to 1.52 at phase 0.34. The kick fit's drift model, a
  constant period plus a cubic, read the ring's own phase wander as jumps of up to 0.19 ps. Each
  doubled kick was also paired with a base kick about 75 cycles away, whose phase from a global
  period was 0.003 cycle off where the sensitivity changes 3 % per 0.001 cycle. A kick's step is
  now its edge delay against a zero-charge run of the same deck, its phase comes from that run's
  edges, and each doubled kick follows its base kick at once. Kicks of 5 to 40 fC at phase 0.340
  gave 68 to 74 fs/fC, so the ring is linear there.

## logic

- **Band search kept a band one step fast.** A count above the target kept the bit, and a band up
  to one count fast could read as not above. A count at or above the target keeps the bit, so the
  kept code's neighbours include both bands around the target.
- **Icarus rejected an enum assigned from a ternary.** Icarus 13 asks for an explicit cast. The
  assignments are written as if/else.

## model

- **The Verilated logic kept its power-up state.** Verilator applies an asynchronous reset only at
  an edge, and with rst_n low from the first call lor was 1 in up to 12 of 20 power-ups. The
  wrapper starts with rst_n high and two clock edges a domain.
- **Integer mode cannot search for a quarter N.** The row drift_hold steps N by 0.25, but in integer
  mode the search counts against W·nint and ignores frac, so N = 9.25 would pick the band for
  0.450 GHz. The drift check searches whole N in integer mode and the rest in fractional mode, whose
  count targets N·50 MHz exactly in quarter steps.
- **The ramped ends were refused.** The vco bench's ramp reads its first whole period 0.11 to
  0.13 V inside the window's lower end, so a first rule that asked for samples within 0.1 V of each
  end refused most bands at the opposite corner and counted them as misses. A ramp now counts when
  it reaches within 0.15 V of each end, and its cubic carries the rest, as in the vco bench's own
  table.
- **Band 0 settled late at −40 °C, 1.14 V.** Its periods after the first still spread 0.34 % in the
  full sweep, where the check allows 0.2 %, and the rerun at 1.5 times the length kept the same early
  periods. A centre is now read on the last three periods of its run.

- **The behavioural output gate switched too fast.** Its flip-flops have no delay, so it reached
  the first full bypass pulse 6 to 8 ns after sel, where the transistor gate takes about 11 ns
  (sel at 2.45 and the switch done at 2.99 reference periods in the loop bench's run at tt). The
  model's loss-of-reference switch counts at least 11.5 ns from sel (`lor --gate-ns`), the outgate
  bench's switch_ns and one bypass period.
- **The first park check read a lagging fb as late.** The logic bench asked for the park within
  one fb period of the missing reference edge, but in lock fb lags the reference by 5 to 25 ps, so
  every phase missed by that lag. The check now finds the fb rise that met the missing edge within
  1 ns and asks for the park at the next one.
- **A parameter check stopped the loop bench.** A check that the tuning grid reaches the pump's
  limits was first put in the parameter reader, and the loop bench's step file, whose grid spans
  −0.2 to +0.4 V for the held band, was refused. The check now belongs to the loss-of-reference run
  alone, which drives vd to those limits.

## flow

- **MASH adders too slow for fb.** Flat synthesis let ABC build the MASH's 16-bit adders as ripple
  chains of about 6 ns, because the longest reference-domain path set its depth, and setup missed
  by about 1 ns after global routing. Its delay target made no difference. Each module is now
  synthesised on its own (`SYNTH_HIERARCHICAL = 1`), which brings the fb paths to about 3.7 ns.
- **Buffer chains in the carry nets.** Setup repair inserted chains of 30 to 60 buffers into the
  MASH's carry nets, which met timing on placement estimates and missed it by 1 to 2 ns after
  global routing. The repair sequence leaves buffering out
  (`SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone`).

## CI

- **The model bench timed out on a busy machine.** A clean-clone .ci/run of commit fb2c5a5, run
  while other simulation jobs kept the load average near 10 on eight cores, stopped the model bench at all three
  corners after its 30-minute time-out, and every model row gave no value. The bench had taken 21
  to 25 wall minutes in the CI run of commit 2f1a1d3. The time-outs are wall time and only guard
  against a hung run, so they now allow about twice the longest run seen: model 60, vco 45,
  mashdiv 30 and outgate 20 minutes. The budget itself is the CPU minutes each bench prints.

## Unmet rows and their attempts

- **drift_hold: 26 of 52 checks missed at tt and ff_cold, 27 at ss_hot** (model bench, CI run of
  commit 2f1a1d3). The ring runs from vdd, pushed at 142 %/V at tt, and its temperature drift adds
  to the supply's on one diagonal: band 28, picked for N = 10 at −40 °C and 1.26 V, reaches only
  0.338 to 0.387 GHz at 125 °C and 1.14 V. The other diagonal holds every N within 0.11 V. One
  attempt has been made, a regulated ring supply with a ring re-sized for it and redrawn. It was
  built and measured apart from the product and is not in the design yet. Its commits are kept in
  the history: 0debd8f (ring and buffers), 94707ee (redraw) and c54bc92 (regulator and reference).
  1. The ring runs from about 0.95 V with vcm at 0.65 of it, because at half the supply both latch
     cascodes sat near their thresholds at ss and −40 °C (slope ratio 8.7:1). NMOS cascodes at
     L = 1.2 µm and 52 µm give about 200 MHz/V at 0.50 GHz, slopes within 1.15:1 over ±0.3 V at the
     three corners and four crossings, and a band span of ±10 to ±16 %. On a stand-in supply every
     opposite-corner check holds within 0.28 V (tt), 0.22 V (ss_hot) and 0.25 V (ff_cold). The
     ring draws 2.9 to 5.5 mA and now runs slightly faster when hot (+0.01 to +0.02 %/°C).
  2. The ring's gain to the control's common mode is 1.9 times its differential gain, so vcm must
     follow the ring's supply, and the ring is pushed by that supply at about 250 %/V, which
     tightens its noise budget.
  3. The redrawn ring passes DRC, LVS and ring_top (signoff/vco.toml) and runs at 0.839 of the bare
     schematic at tt (299.6 × 154.0 µm). On the benches, which still supply the ring from vdd and
     centre vf and vr on vdd/2, the faster ring misses band_low at tt (0.488 GHz) and no band reaches
     0.40 to 0.55 GHz at ff_cold, so it cannot enter the design until the benches feed it through
     the regulator.
  4. The regulator is a PMOS pass device with a fast loop through a mirror and a slow integrator,
     fed from a reference in bias (vref 0.88 V, about −0.09 mV/°C at tt, divided up to 0.95 V) and
     decoupled by 1 nF of thin-oxide MOS capacitance (0.08 mm²; 0.7 nF of MIM took 0.47 mm²). It
     regulates the line within 0.65 % and rejects vdd by 21 to 27 dB from 1 to 25 MHz at the three
     corners, but at ss_hot it has not settled when st falls, its noise is 13.9 nV/√Hz at 100 kHz
     against 13, and it leaks 11.9 µA with en low. The ring draws 1.7 times more while st holds it
     than while it runs, so no dummy load can level the step, and the pass device's mirror ratio
     is switched with st instead. The vco bench on the regulator was not run through.
  5. The loop is not re-planned for 200 MHz/V. On a parameter set scaled to 330 MHz/V with 2 pF of
     control load a side, the model gives 1.34 dB worst peaking with Icp 18.8 µA at code 01, R1 of
     28.1, 19.8, 16.2 and 14.2 kΩ, C1 60 pF and R3 3.2 kΩ a side.

  A second attempt took the regulated ring through every bench on a branch kept in the history
  (its last commit is named in the merge that records it). The figures are from single bench
  runs on that branch with `signoff sim` at each corner, not from a CI run.
  6. reg meets its own rows at tt, ss_hot and ff_cold on the cascoded bias: 206 to 300 mV across
     the pass device at 5.5 mA, 21.6 to 26.8 dB of rejection at 2 MHz, 7.4 to 11.6 nV/√Hz at
     worst, settled 0.47 to 0.69 µs after en, 0.06 to 4.4 µA with en low, and within 7 mV of its
     running level 1 µs after st falls. The stopped ring still draws 1.7 times its running current, so the pass device's
     mirror ratio is switched with st instead of a dummy load.
  7. On the drawn ring fed by reg, the vco bench meets band_low, band_high, band_overlap, vco_step
     (2.46 to 3.24 %), vco_start, vco_checks, vco_compliance, vco_kvco_spread (1.09 to 1.17) and
     the lock-range gain ratio (1.16 to 1.31). Pushing from vdd falls from 142 to 9.9, 12.1 and
     10.5 %/V at tt, ss_hot and ff_cold. What is left is reg's level following vdd by 33 to
     47 mV/V through vref's own line regulation, times the ring's 245 to 255 %/V from its supply.
     With every PMOS on bias's mirror cascoded, reg's level moves 0.151, 0.010 and 0.220 % from
     1.14 to 1.26 V (reg bench at tt, ss_hot and ff_cold; every reg row met), which at the ring's
     gain to its supply is about 3.1, 0.2 and 4.5 %/V. The vco bench was not rerun on it.
  8. vco_cm misses at every corner (14.3, 16.7 and 11.8 % against 10). With vcm at 0.65 of the
     ring's supply the PMOS cascodes are nearly off at vd = 0, so only vr tunes the ring and its
     common-mode gain is 1.7 times its differential gain. Two cells tried on the schematic (an NMOS
     on vf beside each main inverter, and one on vf into each latch cascode's source) gave 6.1 times
     and 12.3 to 16.3 %.
  9. The ring loads vr ten times more than vf (3.3 to 3.4 pF against 0.33 to 0.36 pF). The model
     now carries each control line with its own load. With the loop re-planned on the measured gain
     (205, 234 and 165 MHz/V at tt, ss_hot and ff_cold): Icp 41.9 µA at code 01 (pump tails of 7
     fingers), R1 20.4, 13.8, 11.75 and 10.15 kΩ, C1 72 pF, C2 0.1 pF, R3 3 kΩ and C3 0.2 pF. The
     model then gives 0.67 to 1.18 dB of peaking at every code and corner, lock in 9.4 to 10.6 µs
     and a loss-of-reference switch of 3.04 to 3.10 periods. The pump bench meets its rows at the
     three corners with these values.
  10. drift_hold on that ring misses 0 checks at ss_hot (largest |vd| 0.297 V) and 4 at ff_cold
     (band 63 reaches only 0.4057 GHz at 125 °C and 1.26 V, where N = 8 needs 0.4000), so the
     slowest band needs a little more reach at the fast corner. At tt it missed 1 check (band 41
     short by 0.1 MHz at N = 8.25) on a set whose fastest bands failed the fit check, and 0 of 52
     (largest |vd| 0.104 V) on the set measured again with those bands ramped over twice the
     periods. On that tt set the model bench, with the re-planned pump and filter in the
     transistor blocks, gives 0.87 to 0.97 dB of peaking over the four codes, lock in 9.99 µs and a
     loss-of-reference switch of 3.07 periods.
  11. On the new buffers quadrature first missed in 5 of 20 samples at tt (4.87° at worst). The
     buffers' first stage latched its output until the ring node was within about 30 mV of its
     rail, so small offsets became skew. Without the latch and with the pair and mirror at four
     times the area, the 20 samples read 0.29 to 2.45° at q0..q270 and 0.40 to 2.76° at the pins.
  12. It stays out of the design because two checks that the first release meets would miss:
     vco_cm (item 8) and the model bench's own tuning-fit check at tt and ff_cold (0.30 to 0.37 %
     rms against 0.3 % on the fastest bands; with a band that misses ramped again over twice the
     periods, tt passes and ss_hot and ff_cold are not rerun). The model bench's impulse-sensitivity
     run does not match the table on reg (the ring runs 2.3 % fast there), so jitter_int is not
     measured, the loop bench has not run through at every corner, and the bench times grew (vco
     23 to 30, model about 32 at tt, loop about 26 and quad 21 CPU-minutes).
- **jitter_frac, a stretch row: 95.6 ps against 40 ps at tt** (model bench, an estimate from
  simulated sensitivities and device noise). All but 0.1 % of the variance is the MASH 1-1-1's
  quantisation noise between about 3 and 25 MHz, which the loop (crossover 2.36 MHz, upper poles
  near 12 and 25 MHz) passes. With R1 switched by the pump code, code 01's R1 is 18 % higher and
  its crossover 2.59 MHz, and the figure is 102.1 ps. Three attempts were made with the loop model
  on the tt parameter set of the first release, and the third on transistors.
  1. Pump code 00 in fractional mode halves the loop gain. It gave 47.1 ps, but the peaking rose to
     2.75 dB against the 2 dB limit.
  2. A lower third pole (the filter's C3, the ring's load included, at 2, 3 and 4 times) gave 69.9,
     54.7 and 44.8 ps with peaking of 1.91, 2.05 and 2.73 dB.
  3. A search over R1, C1, C2, R3 and C3 (828 points, peaking judged at the three corners) found
     R1 × 0.7, C1 × 3, C2 × 4 and R3 × 1.5, which gives 33.3 ps with a worst peaking of 1.60 dB and a
     crossover of 1.55 MHz. It was carried through on transistors in a copy of the project
     (rppd R1 19.5 µm and R3 64 µm a side, C1 292.7 µm square, C2 50.9 µm square, the preset
     switch across C1 three times wider, and the pump bench's hold and pulse checks moved to suit
     the slower filter). Every row run (cp, spur, model, coldstart and loop at the three corners)
     was met, but loop_lock fell to 75.8 ps at tt against 100, lock_time rose by 0.7 µs, the loop
     bench at tt took 28.6 minutes against the 30 allowed, and C1 grew to 0.086 mm², twice the
     ring's area. The change was not taken into this release, because the bench budget was
     already over and the loop's settling run would need lengthening.
- **The ring's tuning at the slow and cold crossing** (ss, 1.14 V, −40 °C): flat above
  vd = +0.3 V, kvco_ratio_central 2.03 against 1.5 on the drawn ring (1.91 on the schematic). At +0.3 V the cascodes see 0.42 V of gate drive,
  below their threshold there, and the latch current is gone from +0.2 V. The vco bench drives vf
  and vr about vdd/2 and the ring has no bias of its own, so neither the bias block nor the common
  mode can reach it. Three attempts on a copy of the schematic ring, band 7, with all four
  cascodes changed together:
  1. L = 0.13 µm at the same width was worse, flat from +0.2 V, because the kit's shortest devices
     have the higher threshold.
  2. L = 0.4 µm at twice the width kept the tuning monotonic (central ratio 1.07), but band 7 at
     vd = 0 fell by 27 % at tt and Kvco rose to about 330 MHz/V.
  3. L = 0.3 µm at 1.5 times the width gave a central ratio of 1.19, with slopes falling to
     42 MHz/V at the top of the window.

  The second is the candidate. It needs a redraw of the ring and a new plan for the bank and the
  loop, which this release does not carry.
- **Flow took 21 CPU-minutes.** Pin access ran twice, mostly on patterns of neighbouring cells that
  touch, and Metal2 carried 98 % of the vertical wiring over every pin's via, so detailed routing
  started with 893 violations and needed five passes. One free site beside each cell, pin access
  once (`-no_pin_access` in the detailed router), a Metal2 layer adjustment of 0.75 and a placement
  density of 0.55 bring it to 10.4 CPU-minutes with four passes. Vias placed on the Metal1 pins
  were tried and stopped pin access on some nand4 cells (DRT-0073).
- **A layer adjustment changed in FASTROUTE_TCL had no effect from clock-tree synthesis on.** The
  flow reads that script at floorplan and keeps it in the database, so a change needs a run from
  floorplan.

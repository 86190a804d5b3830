# Design failures

Each design failure met while building Hoira, with its cause and fix, by block. Where a fix moved a figure, the block's bench prints the figure now.

## mash

- **Spurs at simple fractions.** The undithered MASH 1-1-1 falls into short limit cycles at simple
  fractions: behind a 2 MHz low-pass, tones of -27 dBc at 6.25 MHz (frac = 1/8) and 3.1 MHz (1/16),
  -43 dBc at 64/65536 (tests/mash/spurs.py). Fix: a 23-bit LFSR bit added to the first
  accumulator's LSB as d[n] - d[n-1] (first-order shaped, so the mean stays exact); no bin then
  stands above the noise floor. The dither is off at frac = 0, where d[n] - d[n-1] = -1 would take
  the first accumulator below zero and y to -4.
- **vlnggen named the library `.so`.** ngspice's vlnggen script names its output after the first
  `.v` file among its arguments; given only `.sv` files it wrote a hidden `.so`. Fix: the d_cosim
  wrapper (tests/mash/mash_cosim.v) is plain Verilog in a `.v` file.
- **Two d_cosim instances crash ngspice-45.** A Verilated or Icarus stand-in divider beside the
  Verilated MASH ended in a segmentation fault after "Duplicate value 1 in cm_irreversible()";
  with `irreversible=0` on one instance, that instance never produced an output. Fix: one d_cosim
  a deck; the development stand-in divider was built of XSPICE gates.
- **Stand-in divider counted 8 for 10.** Its incrementer took !c0 as xnor(c0, c0), which is always
  1; the bench caught it (197 of 200 periods differ). Fix: an inverter.
- **The bench assumed no divider latency.** The first bench compared each fb period with the p set
  at its own start; the transistor divider applies p one fb period later (its header: the ratio
  set right after fb rise k gives the period from rise k+1 to k+2), and 171 of 200 periods
  differed. Fix: the bench compares period k with the p set in period k - 1 (nint before the first
  edge after reset).
- **Bench too slow.** 200 fb periods (4.3 us) of the 194-device divider took 10.5 min: XSPICE cuts
  trtol to 1 and the step was held at 40 ps. Fix: `set xtrtol=7` and a 100 ps step limit (about
  40 points an input period remain); 8.5 min, nearly all in the divider's device evaluation
  (about 1.1 ms a Newton iteration).

## div

- **First cell's mod path too slow for 1.5 GHz.** In the first divider cell 0 took its mod input
  from cell 1's M1, which changes on c1 (A0 buffered); the path ck -> A0 -> c1 -> M1 -> !M1 -> M0
  took 1.07 ns at tt against 0.67 ns available, and 1.5 GHz ratios came out wrong. Cause: in a
  Vaucher chain the first cell's mod path must settle within one input period ("A Low Phase Noise
  Ring Oscillator Phase-Locked Loop for Wireless Applications", section 5.4). Fix: fb is made one
  c1 period ahead of cell 1's window, and cell 0 takes its window from fb sampled on ck
  (S0+ = !A0 & fb, M0+ = S0): that path has two input periods.
- **p sampled too early at the pins.** With no latency, p had to be in the register before cell
  0's decision, 4 input edges after the edge that launches fb; fb reaches its pin about one input
  period after its launching edge at 1.5 GHz, so p would be taken about 2 periods after fb rises,
  against DR-2's 3. Fix: a capture register R and a working register W; p applies to the next
  fb period (one fb period of latency).
- **R clocked by M1 falling sampled at the next fb rise.** For N = 4 and 5 (p1 = 0, p3 = 0) M1
  falls on the same c1 edge that launches the next fb rise, a hold race with the modulator's next
  p. Fix: R is clocked by !M0, launched 4 input periods after fb's launching edge: 3.2 to 3.9 input
  periods after fb rises at the pins, at every ratio and corner.
- **TSPC output half-driven at ss_hot, 1.5 GHz.** S0 drove the 9 clock devices of W (about 38 fF)
  and reached only 0.78 V: a TSPC output is driven only while its clock is high, 333 ps here.
  Fix: cell 0's outputs drive one small gate each; inverters carry the clock loads.
- **Range-extension bit stuck mid-rail at ss_hot, 1.5 GHz.** W3, clocked by M0 through two
  inverters, saw a degraded one-period pulse, and its 0.3 um series pull-down left g3 at 0.57 V;
  cell 2's gated clock then gave runt edges and fb stopped. Fix: W3 clocked by M0 directly, W
  stage 3 widened (n 0.5 um).
- **fb high time 1.85 to 1.98 input periods when measured at the pin.** Not a design fault: at
  N = 4 high and low are 2 + 2 input periods exactly, and fb's rise and fall delays differ by up
  to 0.15 input periods (1.5 GHz, ss_hot), so one of them is below 2 at the pin. The bench counts
  whole input periods and checks that the skew stays under 0.25 of a period.
- **Operating point failed at slow and cold.** With the clock parked, many TSPC nodes (div) and
  the keeper latches (pfd) have no firm DC level, and ngspice's operating point at full supply
  ended in NaN at ss, 1.14 V, -40 C (also at ss, 0 C and 60 C). gmin, source stepping and gear
  did not help, and only a 1e11 rshunt did, which loads these nodes too much. Fix: both benches
  ramp the supply up from 0 V before the clock starts.
- **Divider stopped for good after power-up.** W3 holds g3 on its node and is written only after
  an fb rise. Powered up at 0.50 V (ss, 1.14 V, 125 C, 1.5 GHz, supply ramped), g3 was read as 0
  by I8 (cell 2's clock stopped, A2 held at 0) and as 1 by the fb stage, which then waited for A2.
  Fix: every user of g3 reads it through I8 (a new inverter gives g3r to the fb stage and to M2's
  force device). Keepers on W were tried and dropped, because at 1.5 GHz and ss hot W3's
  m0b-clocked write is partial and a keeper undid it.
- **The bench's XSPICE parts cut trtol to 1**, which cost up to 40 % more time points for no
  accuracy the checks use. Fix: `set xtrtol=7` and two fb periods a ratio; 7.7 to 4.0 minutes,
  raw figures within 0.002 input periods.
- **The cut div bench missed at ff_cold.** With 15 and 4 held for two fb periods in the slow run,
  one period fell short of the check's count at ff_cold (first CI run of the drawn ring). Fix: three
  periods each again, as before the cut.

## outgate

- **Counter timeout over budget.** The first DR-9 timeout carried sel through four ckbyp
  flip-flops (6-8 ns). That made 234 transistors, over the ~200 budget, with four more flip-flops
  clocked every cycle. Fix: an RC timer (rhigh 0.5 x 30 um, 150 fF MIM) charged while sel = 1 and
  emptied when sel falls. It costs 2 transistors and expires 10.1-14.7 ns after sel over the
  corners; it must exceed 5.3 ns.
- **Timer too slow at first.** With rhigh 50 um long it expired 21 ns after sel at tt: the NOR's
  threshold and the resistor heads come on top of the RC estimate. Fix: 30 um, 13 ns at tt.
- **Slow enables clipped the first bypass pulse.** enb (four AOIs plus wire) came from a 1.2 um
  C2MOS slave and reached mid-rail 0.67 ns after ckbyp fell, so the first ckbyp pulse on the
  outputs was 0.90 ns, not 1.0. Fix: wider ena slaves and a two-inverter buffer on enb.
- **Slow output edges.** 10-90% edges were 93-108 ps into 70 fF (an 8u/3.5u driver behind a 2u/4u
  AOI). Fix: AOI 5u/12.5u and driver 18u/7.5u, giving 60 ps at tt and about 82 ps at ss_hot.
- **Pulse width lost at 0.55 GHz.** From 0.909 ns phases the low pulses came out 0.888 ns, because
  the AOI's PMOS stack made the output fall 20 ps later than it rose. Fix: AOI P/N of 2.5 and a
  wider driver N; the rise and fall delays now match to within a few ps. About +-15 ps remained from
  the idle ckbyp input coupling into the AOI (minimum pulse 0.89 ns at 0.55 GHz), which the
  NAND switch below removed (0.90 ns at every corner).
- **Interlock on the second stages only (found in review, before simulation).** With
  da = ~sel & ~enb, and the bypass side waiting only for every ena = 0, a sel withdrawn after B1
  had taken it let a PLL phase restart while B2 was still about to pass a ckbyp pulse (and the
  reverse), so pulses could overlap. Fix: each side waits for both stages of the other (b1 in da,
  a1_k in the bypass permission). The bench now withdraws four switches part-way.
- **Reset released enb asynchronously (found in review).** Only B2 was cleared by rst. If rstb
  rose while ckbyp was low, enb could rise just before a ckbyp rising edge and clip the first
  pulse. Fix: B1 is cleared too, so enb rises two ckbyp falls after the release.
- **Bench mistook the source.** At 0.50 GHz ckbyp lies 0.25 ns from one phase's edges. A median
  delay over all edges then matched bypass edges to that phase. Fix: take the delays from the
  settled part of each case only, require the two paths of one output to agree within 80 ps, and
  find the hand-over as a low level of at least 2 ns.
- **The bypass clock moved the PLL edges.** With the outputs on the PLL (enb = 0), each switch's
  AOI22 still had ckbyp on two gates: its PMOS beside enb's in the pull-up and its NMOS stacked
  on enb's, so ckbyp's level set the pull-up strength and its edges coupled into the output. With
  ckbyp running the PLL edges moved by up to 28 ps at tt (3.05 deg of spacing error from ideal
  phases); the quad bench found it as 4.26 deg through the gate against 1.01 deg with ckbyp held
  low. Fix: gn_k = ~(ckbyp & enb) and each switch two NAND levels, ck_k = ~(~(q_k & ena_k) & gn_k),
  so gn_k is held high while enb = 0; the edges now move by at most 0.2 ps.

## vco and vco_buf

- **Tuning ran backwards.** With the latch's pull-down cascodes (NMOS) on vf and pull-up cascodes
  (PMOS) on vr, raising vf - vr strengthened the latch and slowed the ring (0.58 to 0.50 GHz from
  vd = 0 to +0.4 V): a latch holds each output against the main inverter. Fix: vf gates the PMOS
  cascodes and vr the NMOS ones, so vd starves the latch and speed rises with vf - vr, the polarity
  the pump and filter are built for.
- **Ring rested instead of oscillating.** With the latch fully starved (cascodes cut off at one end
  of the window) the eight inverters form an even ring and settle with equal pairs; no edge. Fix: a
  small always-on device across each cascode keeps a minimum latch at every corner.
- **Start device lost its fight.** st first pulled n0p low with an NMOS and n0n high with a PMOS;
  the PMOS (12u) lost to the 8u main NMOS (n0n stayed at 0.45 V) and the ring fell back to equal
  pairs on release; a 3u NMOS alone held n0p only at 0.69 V. Fix: st pulls n0p and n3p low with 8u
  NMOS, each fighting only a PMOS driver; cell 0 rests at n0p = 0, n0n = 1. Without st the ring
  stays at rest from the equal-pair state (shown by the bench).
- **Five bits were not enough.** The ring spreads about 1.9:1 from ss_hot to ff_cold, so covering
  every corner needs a 3.4:1 period range; 31 binary steps would be about 7 % each. Fix: a sixth
  bit b5 (63 steps, 2.7 % largest where the bands reach 0.40-0.55 GHz at tt).
- **Binary bank not binary in effect.** An off bit leaves its MIM in series with the bottom-plate
  net (5 fF wire + junction), so the small bits added less than their share (LSB 30 ps of period
  against 43 ps a unit for b5; code 15 to 16 stepped over two LSBs). Fix: small bits' MIMs enlarged
  (by C^2/(C+Cp)); measured 42-45 ps a unit for every bit.
- **Kvco too low and bent.** Cascode as wide as the switch: 58 MHz/V at 0.50 GHz (0.12 f/V) and
  slopes 2.8:1 across the window, the cascodes cutting off at the weak end. Fix: cascode 3x the
  switch's width at L = 0.2 um and a smaller minimum latch: 127 MHz/V, slopes 1.12:1 over the
  central +-0.2 V and 1.74:1 over the window (tt). The bigger cascodes slowed the ring; main
  inverters went from L = 0.18 to 0.16 um to keep the ss_hot top band at 0.60 GHz.
- **Bench too slow.** 64 bands x 9 fixed points would take about 40 minutes a corner. Fix: one
  transient a band with vd ramped across the window in 7 periods (the ring keeps no memory of
  vd beyond a cycle); a cubic through the cycle-by-cycle frequencies gives the nine points, its
  residual checked: 5.6 minutes a corner. The first short runs also held too few periods at
  ss_hot (the run length came from a tt estimate); each run now takes its length from a measured
  period and reruns once if it held fewer than needed.
- **The fastest bands stopped with vf and vr at the rails.** With vf at vdd and vr at vss, where a
  pump left on up drives them (DR-14), both latch cascodes are off and only the minimum-latch
  devices (1 % of the cascode width) held the pairs complementary. The fastest bands fell into
  the equal-pair rest state and stopped: bands 0 and 2 from vd = +0.6 V and band 4 at +vdd at
  ss_hot, band 0 from +0.6 V at tt, band 0 at +vdd at ff_cold. A stopped ring stops fb, so up
  stays on and the loop can't recover. Fix: minimum-latch devices at 2 % (NMOS 0.6 µm, PMOS
  1.2 µm); every corner now runs with vf and vr at either rail (row vco_compliance). It costs
  2 to 3 % off the top of the window and 2 to 7 % of Kvco at the centre.
- **Tuning flat at slow and cold.** At ss, 1.14 V, -40 C the latch's cascodes cut off above
  vd = +0.3 V, so every band's frequency stops rising there (band 7: 0.5216 GHz at +0.3 V,
  0.5219 at +0.4 V) and the central slope ratio is 1.91. Not mended yet; listed.
- **Buffer-load spread read 9 %.** Mean |i| through each buffer's sense source was dominated by
  trapezoidal ringing. Fix: signed charge over a half period centred on each rising edge: 0.04 %.
- **Extracted ring 2.5 times slower to simulate.** Magic's netlist has one device a finger (380
  ring transistors against 120 in the schematic), so the vco bench took 24 minutes a corner and
  every bench holding the ring slowed alike. Fix: the benches simulate the same extraction with
  identical parallel fingers as one device with m (tools/merge_fingers.py, every capacitor kept),
  168 devices; signoff/vco.toml judges Magic's netlist as it is. A first merge into one device a
  transistor (w and junction areas summed, ng fingers) was not equivalent: the kit's model takes
  given junction areas without its finger adjustment, so a 60 um cascode's drain read 25.1 fF
  against 30.6 fF finger by finger, and the ring ran 12 % fast (k 0.89 against 0.80).

## vco layout

- **Drains left open.** The first extraction had 159 nets against the schematic's 83. Tcl's
  `expr` turned the generator's via-coverage anchor "+45" into the number 45, so via1 on the
  bottom-gate devices sat mid-finger and missed the metal3 bars. Fix: the anchor is passed as a
  string.
- **Two banks' band lines open.** LVS reported "port b0 lacks 2 gate" on the mirrored banks,
  whose band-line positions were taken from the wrong edge. Fix: x = origin - x for a mirrored
  instance.
- **Ring nodes at 69 fF of wiring.** The generator's default via1 and metal2 over the full height
  of every contact coupled each ring drain to its neighbouring sources. Fix: via1 only on the
  gate-side 45 % of a contact and none on sources tied to a rail, which reach the rail on metal1;
  53-54 fF a node, equal within 2.4 %.
- **Bank switch vias too close.** At w = 0.5 um the generator's drain via left 0.105 um of metal2
  to its gate via (M2 spacing 0.21 um). Fix: the switches' vias are drawn by the script, above the
  active area.
- **Notches under the gate bar.** A metal2 line dropped under the generator's gate bar left
  notches under 0.21 um against the bar's via bumps (M2.b). Fix: a metal2 rectangle the full width
  of the bar under it.
- **vss vias 0.2 um apart** broke V1.b and V2.b. Fix: 0.3 um.
- **Bank no longer binary once drawn.** Without the schematic's 5 fF bottom-plate estimate, the
  drawn plates (2-11 fF, mostly metal5 to substrate) made codes 15 to 16 and 31 to 32 step
  backwards by 5.0 and 16.9 fF on the extracted bank. Fix: C0 to C4 resized on the extracted bank
  (C0 2.94 x 2.94, C1 3.37 x 5.01, C2 5.85 x 5.85, C3 6.0 x 11.43, C4 11.9 x 11.64 um); the steps
  are 12.61 to 405.8 fF, binary within 0.6 % (small-signal, switches at 0 V).
- **Contact coverage.** Fewer contacts on the MIM top plates did not reduce the load on the ring
  node (46.3 fF at 50 % against 45.7 at 100 %), and at 25 % the two smallest top plates were cut
  off. Coverage stays at 100 %.
- **Band step 4.19 % at the fast end.** On the extracted ring at ss_hot, codes 3 to 4 stepped by
  4.19 % (row vco_step, 4 %). The drawn ring carries less fixed capacitance on each node than the
  plan assumed (0.80 of the bare ring's speed rather than 0.70), so one LSB (about 12.6 fF) was a
  larger share of a node's 284 fF at code 0, and the large-signal bit weights run 0.89 to 1.00 of
  binary from bit 0 up. Fix: a fixed 4.4 x 4.4 um MIM (about 32 fF) from every ring node to vss,
  in the bank, drawn above bit 1 and strapped to the node on TopMetal1.

## pfd

- **Reset pulse of 1.05 ns.** The first cut had minimum devices and two long-channel delay
  inverters in the reset path; with the wire loads (9-17 fF a net) every gate took 60-300 ps.
  Fix: upsized the flip-flops, the AND and its driver, and dropped the delay inverters: the loop
  y, a, rstb, rst, x is five loaded gates, 245 ps (ff_cold) to 475 ps (ss_hot).
- **80-120 ps between up and upb.** The always-on transmission gate that stands for a's inverter
  delay was minimum size (0.3/0.3 um) and passed rising edges slowly. Fix: 0.5/1.2 um (PMOS wider,
  it carries the rising edge); skew 4.5-15.5 ps over corners.
- **Integer window 3.5 ns instead of 1 ns.** The large MIM's bottom plate, switched to ground by an
  NMOS, floated in integer mode, clamped on the switch's junction and added most of the large MIM.
  Fix: a transmission gate on the top plate.
- **Window detector too slow.** One inverter on the RC ramp switched over 0.4-0.7 ns and its late
  edge missed the catch. Fix: three inverters (the first at about vdd/2), then calibration.
- **pe stuck at 1.** The catch flip-flop was clocked by the reset pulse (370 ps high); its slave
  could not flip within the clock-high time and fell back. Fix: clock it at the end of the up/dn
  pulse (p), so the slave is open for the whole idle time. This also cancels the reset time against
  the gate delays of p and the detector; the integer window's spread fell from 0.73-1.28 ns to
  0.76-1.25 ns.
- **up and upb 27 ps apart at slow and cold.** The always-on transmission gate in up's path
  conducts least at mid-swing and lagged a's inverter at ss, 1.14 V, -40 C (limit 20 ps). Fix: its
  NMOS from 0.5 to 0.6 um; 6.7 to 10.6 ps over the seven corners run.
- **Integer window 1.45 ns at slow and cold.** The threshold chain driven by the RC ramp takes
  815 ps there against 528 ps at tt, and the reset time cancels only part of it. That is against
  0.7 to 1.3 ns, and the fast and hot end (0.76 ns) rules out re-centring: the detector needs a
  window that tracks. Not mended; listed.
- **Bench: "timestep too small" at 962 ns.** With a 20 ps maximum step every source breakpoint
  (100 ps edges, 9.9 ns levels) lay on the step grid, and one step landed a rounding error short
  of a breakpoint. Fix: a 23 ps maximum step, and ref and fb as PWL sources with times rounded to
  0.1 ps.
- **Bench took 6.5 minutes.** 96 % of its steps were held at the 23 ps cap through the idle
  stretches of each 20 ns cycle. Fix: trtol 1 and a 97 ps cap; every figure within 3 ps at tt,
  3.0 minutes.

## cp, lpf, bias

- **Preset gates wired as gate-to-vcm.** The filter's preset transmission gates were written with
  drain, source, gate in the wrong order (the kit's order is d g s b), so presetb drove vcm's
  side and ap/an settled at 0.25 V with preset low; it looked like a broken CMFB. Fix: pin order
  corrected; a DC operating point of pump + filter + bias with preset low is now the first check.
- **Icp code switch starved.** The 5/10 uA code segments were PMOS mirrors switched by NMOS pass
  devices into the NMOS diode at ~0.6 V: with the source that high the switch had too little gate
  drive and code 11 gave 143 uA of 200 at tt. Fix: NMOS segments source-switched at vss (full gate
  drive), summed into the PMOS diode.
- **Narrow-width mirror error.** NMOS tails of 6.5-8 um fingers mirrored from a 1.6 um diode gave
  121 uA instead of 100 uA. Fix: every mirror built of equal fingers, ratios by finger count.
- **CMFB offset of -35 to -41 mV.** The first CMFB set the CM sources against fixed CM sinks, so
  it balanced only when its pairs' tails gave their nominal current; the tails sit at 0.2 V drain
  against their diode's 0.5 V and gave 9 % less. Fix: the sinks mirror the sensing side and the
  sources the reference side of the same pairs, so the balance is at zero input whatever the
  tails give; the sink copy trimmed 3.5 % narrow for the remaining drain-voltage error: +1 / +3 /
  -2 mV at tt / ss_hot / ff_cold.
- **Bench lines read as figures.** The cp bench printed "  vd = -0.40 V: ..." lines, which signoff
  read as a figure 'vd'. Fix: only figures are printed as 'name = number'.
- **Ideal-loop error jitter.** With a 50 ps step, the behavioural loop's phase error wandered by
  +-5 ps from one reference edge to the next (the adc_bridge quantises edges to the time step).
  Fix: 10 ps maximum step.
- **Filter resistors 3 % low.** R1 and R3 were drawn from an rppd sheet figure taken on a
  10-square test device, whose head resistance weighs more than in the 25-40-square resistors;
  the crossover fell to 1.9 MHz. Fix: lengths set from an AC run of spice/lpf.sp against the
  ideal filter; now within 1 % from 0.1 to 50 MHz (fc 2.0 MHz, 63.8 / 56.6 deg).
- **Cold-start bench too slow.** The first bench ran the ring for 4 µs at the error control's
  step of about 38 ps, 51 CPU-minutes over three corners for two figures. Fix: st held through
  the bias wait as the sequencer does, 0.2 µs count windows, a fixed 175 ps step in the slowest
  band, and the rate from a line fitted through every edge: about 3 minutes a corner.
- **Count shift from the step pattern.** With an adaptive step the count moved by up to 0.24 %
  from the changing step pattern alone (0.075 % at ff_cold). Fix: the fixed step above, with the
  error control's truncation check relaxed so it never shortens the step.
- **Preset too slow at slow and cold.** At ss, 1.14 V, -40 C the filter's preset transmission
  gates sit at mid-rail (vcm = 0.57 V) and conduct little, and C1 emptied through R1 and them
  too slowly: from vd = +38 mV the control was still 12 mV off vcm after 1 us. Fix: a wide
  transmission gate across C1 during preset, so C1 empties in about 0.25 us there with the 43 pF C1 (row
  cp_function_cold).
- **Peaking over 2 dB at the fast end of the window.** With the first cut's filter the loop model
  found 2.16 dB (tt) and 2.15 dB (ff_cold), worst at N = 8.1 with vd = +0.4 V, the largest loop
  gain. Raising the second and third poles barely helped (2.04 dB with C2 at 0.6 and R3 at 0.5 of
  their values), which showed that the zero set it. Fix: R1 10 % and C1 20 % larger (14.5 kOhm,
  43 pF), which lowers the zero and raises the damping.

## loop

- **The whole transistor loop is too slow for one run.** A 200 ns slice of the whole loop as
  transistors (about 700 devices, PSP) ran in 400 s at tt with other simulations on the machine:
  about 30 ms a time step at about 25 ps a step, so the 4.4 µs that a 2 ns step, its settling and
  40 locked cycles need would take about 2.5 hours a corner (1.7 hours at the 1.4 s a ns that the
  tt transistor run of the CI run shows), against the 30 minutes that the Hoira specification,
  part 2, allows. Cause: the device count (divider 172, output gate 214, detector
  82, pump 57) and the ring's fine time steps. Fix: the specification's two-run form (loop bench):
  a settling run with the oscillator and divider behavioural, fitted at the corner, and a short
  transistor run started in lock (DR-7).
- **The operating point of the whole loop does not converge.** ngspice's gmin and source stepping
  fail on the ring and the flip-flops. Fix: the transistor run starts with uic, the ring kicked by
  st, the filter at the preset control and the bias, pump and filter at their own operating point
  (from the settling run's circuit at DC with vf and vr forced), so no start-up transient moves vd.
- **From all-zero nodes the held pump still moved vd.** With uic and only the filter preset, vd
  drifted from -25 mV to -590 mV during the 200 ns hold while the bias started up. Fix: the
  start from the operating point above; the drift over the hold is then under 1 mV.
- **The first compared edge was the wrong one.** The fb edges before the reference starts leave
  the detector's dn set; the reference's first edge then clears it and the next fb edge is paired
  with the following reference edge, so a 2.5 ns lead was seen as a 17.5 ns lag. Fix: one short
  reference pulse 1 ns after an fb edge clears dn before the stepped edge, and hold is released
  in the quiet time before it.
- **The transistor run started with a frequency step.** uic starts every node without an initial
  value at 0 V, the inner node behind each kit MIM's series resistor and the ring's latch nodes
  among them. They snap to their neighbours in the first picosecond and the charge moved pulls
  vf and vr (common mode by about 160 mV), which the filter keeps for hundreds of ns (R1·C1 =
  475 ns), so the ring ran 0.3 to 0.4 % fast. Fix: every filter node, MIM inner nodes included,
  starts at the lock point, the ring starts on a running wave, four clamps hold vf, vr, ap and an
  for 16 ns and let go over 2 ns, and the lock vd is measured in the loop's own deck by short
  start runs. The runs now start within 11 to 36 ppm of 0.50 GHz.
- **The control-load measurement read 400 fF for 700 fF.** The mean control current was
  integrated between the time points nearest the ring's edges, and the cut part of a cycle of the
  cascode gates' large current reads as hundreds of fF on the 1 V/us ramp. Fix: the charge is
  integrated up to the edges themselves; vf reads 657 to 755 fF and vr 327 to 365 fF.
- **The model's tuning table reads the ring slow.** At the transistor run's lock vd the table put
  the ring 0.24 to 0.37 % slow and model_match missed (27 to 57 %). The ring's frequency keeps
  rising as the time step shrinks (band 16 at tt: 630.03, 630.49, 630.98, 631.11 and 631.14 MHz at
  40, 20, 10, 5 and 2 ps limits), and the transistor run's step is set by every block, so no
  ring-only run reproduces it. Fix: the loop bench measures its own band over vd -0.2 to +0.4 V
  at a 10 ps limit (0.11 to 0.16 % from the loop), and each side starts at its own lock point;
  the model is given the band, N, the cycle count and the applied step. model_match 4.7, 3.5 and
  8.9 %.
- **KLU ignores `.ic` in an operating point.** The settling run started at 9.3 mV for 17.3 mV.
  Fix: KLU only in the decks that start with uic.
- **Divider delay read with the div bench's coarse step.** The 5 ps spread check missed (5.94 ps)
  and stopped both benches' measurements. Fix: the model's divider-delay runs keep 50 steps an
  input period.
- **Impulse-sensitivity kicks drifted.** Timed by the table's period, 0.2 % off, the kicks drifted
  up to 0.2 cycle and the doubled kicks were paired with the wrong base kicks. Fix: the kicks are
  timed by the ring's own period in the kick deck.

## logic

- **Band search kept a band one step fast.** With a count above the target keeping the bit, the
  search ended on the last code read as fast. A band up to one count fast can read as not above,
  so at N = 10 a self-test kept a band 2.4 % fast and never counted the one 0.1 % slow. Fix: a
  count at or above the target keeps the bit, so the kept code's neighbours include both bands
  around the target.
- **Icarus rejected an enum assigned from a ternary.** Icarus 13 asks for an explicit cast there
  and rejects named struct patterns in a localparam. Fix: if/else assignments.

## model

- **The Verilated logic kept its power-up state.** Verilator applies an asynchronous reset only
  at an edge of rst_n or of a clock while it is low. The model evaluated hoira_ctrl with rst_n low
  from the first call, so the fb-domain flip-flops kept random values while the ring was stopped
  (lor = 1 in up to 12 of 20 power-ups, p random). Fix: the wrapper starts with rst_n high and two
  clock edges a domain, so the first reset is a falling edge.
- **Fractional jitter far over the stretch limit.** At N = 10.37 the model gives 108.6 ps rms
  from 100 kHz to 25 MHz against the stretch row's 40 ps, and 99.96 % of it is the MASH 1-1-1's
  quantisation noise. Its third-order shaping puts the noise between about 3 and 25 MHz, where a
  2 MHz loop with poles at 12 and 25 MHz attenuates it by only 20 to 40 dB. Not mended: it needs
  a lower third pole or a narrower loop in fractional mode, which the peaking row bounds. Listed
  as an unmet stretch row.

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
- **Latch cut off on the regulated supply.** On a 0.95 V supply with vcm at half of it, both
  latch cascodes sat near their thresholds (0.45 V nmos, 0.55 V pmos at ss, −40 °C), and the
  fastest band's slope over vd = ±0.3 V varied 8.7:1 there. Their thresholds add up to more than
  the supply, so no common mode keeps both on. vcm now sits at 0.65 of the ring's supply, where the
  nmos cascodes stay in strong inversion over the window and set the tuning, and the pmos half adds
  only below vd = 0.
- **Band span shrank where the bank loads the ring.** With cascodes at L = 0.4 µm the fastest band
  spanned ±11 % over vd = ±0.3 V, but the bands at 0.40 to 0.55 GHz only ±5 to ±6 %. Most of the
  tuning is the nmos cascode's channel charge on the ring node, a fixed capacitance that the bank
  dilutes. At L = 1.2 µm and the same width a 0.5 GHz band spans ±12 %.
- **Fastest band rested with equal pairs at vd = +0.4 V.** With main inverters 1.5 times the first
  release's width, the 0.6 µm minimum latch no longer held the pairs apart at ss, 125 °C. The
  minimum latch is now 5 % of the main inverter.
- **Slowest band short at the fast corner.** With a 12.8 fF bank unit the slowest band at ff,
  −40 °C and the low supply centred at 0.412 GHz, so 0.40 GHz fell to it, and at ff, 125 °C and
  the high supply it needed vd = −0.338 V. A 13.6 fF unit brings it to −0.233 V.
- **Start device too weak for the wider ring.** The 8 µm st device held n0p at only 0.76 V
  against the 32 µm main PMOS on a 1.2 V supply, and all four start runs rested with equal pairs.
  It is now 24 µm (0.17 to 0.22 V held), with the dummies to match.
- **Buffer-load spread read 9 %.** The mean current through each buffer's sense source was
  dominated by trapezoidal ringing. The bench now takes the signed charge over a half period
  centred on each rising edge, which reads 0.04 %.
- **Extracted ring 2.5 times slower to simulate.** Magic's netlist has one device a finger, so the
  vco bench took 24 minutes a corner. The benches simulate the same extraction with identical
  parallel fingers as one device with m (tools/merge_fingers.py). A first merge into one device a
  transistor, with widths and junction areas summed, was not equivalent, because the kit's model
  takes given junction areas without its finger adjustment. The ring then ran 12 % fast.
- **Pushing read from a supply that had not settled.** On reg the bench's runs end 20 to 30 ns
  after st falls. reg's slow loop trims vreg over milliseconds, and its fast loop still settles
  from the st switch, so in those runs vreg stood 14 mV (tt) to 29 mV (ss_hot) of fb − vref over
  its rest level and moved with vdd as that transient did. The ring read 52.5 %/V at tt and
  73.9 %/V at ss_hot. Longer runs do not help, because vreg still drifts 0.4 mV/ns at 50 ns. The
  bench now reads reg's rest level from an operating point with st = 0 and the ring in place,
  measures the ring's gain to its own supply in one run with reg's integrator (xr.s) moved by
  30 mV (1.27 GHz/V, 255 %/V at tt), and corrects each supply run to the rest level.
- **Pushing over 10 %/V at ss_hot and ff_cold (open).** With reg at rest the ring reads 9.9 %/V
  at tt, 12.1 %/V at ss_hot and 10.4 %/V at ff_cold. Nearly all of it is reg's level, which
  follows vdd by 33 mV/V at tt, 47 mV/V at ss_hot (0.9337, 0.9368 and 0.9391 V at 1.083, 1.140
  and 1.197 V) and 44 mV/V at ff_cold through vref's own line regulation, times the ring's 245 to
  255 %/V. The ring's other paths from vdd (buffers, band
  bits) add under 1 %/V. The 5 %/V target needs reg's level within about 20 mV/V of vdd.
- **Common-mode gain 1.7 times the differential gain on reg (open).** With vcm at 0.65 of vreg the
  pmos cascodes are nearly off at vd = 0, and the tuning is the nmos cascodes' channel charge, so
  the ring hears vr in full and vf hardly at all. At tt it is −358 MHz/V of common mode against
  207 MHz/V of vd, and vco_cm reads 14.3 % at tt, 16.7 % at ss_hot and 11.8 % at ff_cold against
  10. Two changes to the schematic cell were tried on band 25 at tt. An nmos pull-down branch on
  vf beside each main inverter made it worse (common mode 6.1 times vd), because its own channel
  charge slows the node as vf rises. An nmos device from the cell's supply on vf into each latch
  cascode's source, which lets the cascode see vr − vf, gave 1.40 times at L = 1.2 µm and 1.20
  times at L = 0.5 µm (12.3 % over ±0.2 V). At ss_hot the same device gave 16.3 % against 18.4 % without it (band
  10, schematic), partly through vreg, which followed its larger current. It was not drawn. A ring
  that hears only vd needs its vf half as strong as its vr half at 0.65 of the supply.
- **Bands read above reg's rest level (open).** The tuning table is read in the same window after
  st, where vreg stands 14 to 29 mV over its rest level, and the ring's gain to its supply is about
  255 %/V. Band 25 runs at 0.499 GHz there and at 0.478 GHz with reg at rest (tt), so a band picked
  by the search drifts about 4 % slower over the slow loop's milliseconds (9 % at ss_hot, where
  vreg stands 35 mV over its rest level). The unsettled supply also moves the ramps: a trial with
  the end bands' runs at 1.3 instead of 1.6 times their period estimate read the fast-end step at
  ss_hot as 2.82 % instead of 3.24 % and the step at ff_cold as 1.79 % instead of 2.74 %, so the
  end bands keep their longer runs.

- **The quad bench took three measured runs for every sample.** On reg the ring speeds up by
  about 2 % over the six counted cycles after st (0.4947 to 0.5041 GHz, tt, sample 3), so the trim
  run's ramp of vd read the drift as slope (259 MHz/V against about 195 MHz/V with vd held) and the
  first measured run came out about 1 % fast at tt. The trim now holds vd at each side and counts
  q0 over the same cycles as the measured run, and at tt (samples 1 and 2) the first measured run
  lands within 0.012 % of 0.50 GHz with the spacings within 0.03° of the three-run figures. The
  duty cycle of q0 to q270 and ck0 to ck270, untrimmed, is printed beside the spacing (RR-22).
- **Quadrature over 3° on the regulated ring.** The quad bench's 20 samples at tt, run with the
  ramped trim before the change above, gave 0.67 to 4.87° at q0 to q270 (5 samples over 3°) and
  0.29 to 4.65° at ck0 to ck270 (9 over), against 2.83 and 3.12° in the first release. Rerun on
  the worst sample (12) with the buffers' mismatch removed, it read 0.32° against 4.87° with all. The first stage's latch held op and on until the
  ring's node was within about 30 mV of its rail, where it slews slowly, so the 2/0.13 µm pair and
  mirror (2.5 and 1.9° of that sample) turned small offsets into 15 ps of skew, and the stage took
  360 ps. Without the latch and with the pair at 4/0.26 µm and the mirror at 8/0.26 µm, sample 12
  read 0.94° and the stage 218 ps, and the 20 samples 0.35 to 2.13° at q and 0.36 to 2.37° at
  the pins (build/sim/quad_tt_h1).
- **Duty cycle 53.3 % without the latch.** op falls through the pair directly but rises through
  the mirror, and the latch had hidden that. Every q and ck output ran 52.9 to 54.0 % high, beyond
  the trim's ±3 %. The mirror's output device is now 1.5 times its diode and the output inverters
  are p/n = 1, which gives 50.2 to 51.3 % at q and 49.5 to 50.9 % at ck. The decision moves off the
  crossing with that gain, so quadrature rose to 0.29 to 2.45° at q and 0.40 to 2.76° at the pins
  (20 samples at tt, build/sim/quad_tt_h2), worst in sample 3. Before the gain was added, the pair,
  the output inverters and everything outside the buffers each moved sample 3 by about 0.5° when
  the others were matched, and the three together by 2.1°. With the gain, sample 3 reads 0.52° with
  only the ring's mismatch and 0.58° with the ring matched and everything else as sampled, so its
  2.45° comes from the ring's and the buffers' mismatch together.
- **Ring loaded more by the buffers.** The larger pair carries about four times the gate area on
  every ring node, and the ring ran 1.9 % slower at the same band and vd (sample 12, 0.4906 against
  0.5004 GHz). The quad bench picks its band again. The vco bench, which loads the ring with these
  buffers, was not rerun.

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
- **Latch switch sources open on the redrawn cell.** The rail ties were drawn on every odd column
  below the finger count, which misses the last source of a device with an odd count (the 5-finger
  pmos switch), and LVS found eight pmos that would not merge. The ties now run up to the finger
  count itself.
- **Re-sized bank stepped 24 % large at bit 0 once drawn.** Its MIMs had been set on the schematic
  with 5 fF on every bottom plate, but the drawn plates carry 1.9 to 11.3 fF with their switch
  junctions, so bit 0 stepped 16.8 fF for 13.6 fF and bit 5 was 0.7 % short. C0 to C5 were resized
  on the extracted bank, which steps 13.59 fF a unit and is binary within 0.1 %.
- **Fixed MIM on the ring nodes dropped.** The re-sized ring's wider devices give each node enough
  fixed capacitance, so the fast-end band step on the drawn ring is at most 2.6 % without it
  (2.11 to 2.63 % on a 0.95 V supply from ff_cold to ss_hot, 1.23 % at tt on 1.2 V), and the
  schematic no longer carries it.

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
- **First release's loop on the regulated ring.** The ring's gain at the lock point rose from
  104 to 207 MHz/V at tt (243 at ss_hot), and its control load is 0.35 pF on vf and 3.3 pF on vr.
  With the old pump and filter the loop model gave 5.4 to 8.7 dB of peaking on the first
  release's sets with the gain scaled 1.65 times and 2 pF a side, because R3 × C3 grew to about
  22 ns and the crossover to 3.2 MHz. On the model bench's ss_hot set of the regulated ring the
  same loop gave 6.8 dB. The pump is 40 µA at code 01, C1 72 pF, R3 3 kΩ (vr's pole 6.5 ns at
  ss_hot) and R1 20.4, 13.8, 11.75 and 10.15 kΩ by code, which leaves 0.95, 0.74 and 1.18 dB on
  the tt, ss_hot and ff_cold sets.
- **The ring's load acts as C2.** Below 1/(R3·C3) the 3.3 pF on vr sits across C2, so a 0.5 pF
  floating C2 lowered the pole that limits the highest-gain points (ss_hot, band 0, vd −0.37 V),
  and the worst peaking was 1.6 dB against 1.37 dB with none (loop model, gain scaled 1.98 and
  2.10 times, 3.3 pF on vr). C2 is 0.1 pF.
- **C2 moved with the code.** With C2 that small, each branch switched into R1 added 3 % to it,
  and code 11 sat 7 % above code 01 at ff_cold, against the 5 % the loop model allows. The branches
  are rppd of w = 0.5 µm, a quarter of the area, and the switches 2/2 µm (2.6 kΩ at tt), which
  leaves 3.6 % at worst.
- **C3 too small to fit.** With no capacitor of its own between vf and vr, the filter's C3 in the
  model bench's fit (the ring's loads apart) was 4 fF and moved 13 % between codes, against 1 %.
  A 0.1 pF floating C3 left 1.6 % at ff_cold, and 0.2 pF leaves 0.9 %. It adds 0.4 pF to vr's
  pole, so R3 fell to 3 kΩ.
- **The R1 fault no longer failed the peaking row.** With the regulated ring's narrower gain
  spread, R1 at half its value at code 00 gave 1.88 dB on the model bench's ss_hot set, under the
  2 dB limit. The filter's fault is now C1 entered as 7.2 pF (lpf_c1_tenth, 5.5 dB on that set).
- **Pump 16 % above its finger ratio.** Tails of 8 and 4 fingers, 2/5 of the first release's,
  gave 47.3 µA for 40 at tt. The pump's reference is high, not the tails: the first release's pump
  gives 116.4 µA at code 01 on today's bias (cp bench at tt), against 100.8 µA when it was
  released. Tails of 7 fingers on a 2-finger nmos diode give 41.9 µA (36.9 at ss_hot, 48.6 at
  ff_cold), and the loop is planned on those currents.
- **Pulse trains too small for the bench.** Ten 2 ns pulses at 40 µA moved vd by 16 mV across the
  larger C1, below the bench's 20 mV. The pulses carry 0.3 pC at the nominal current (7.5 ns),
  which moves vd by 30 mV at ss, 1.14 V, −40 °C, the smallest.

- **The spur bench ran the ring about the pump's common mode, on a reg held as in the wait.**
  Its ring decks took vf and vr from the pump's operating point, where reg had st = 1 and no load,
  and moved them by that point's distance from vdd/2. reg now runs with st = 0 in the pump's decks,
  loaded by a resistor that draws the ring's mean supply current in the gain run (4.09 mA at tt),
  and the ring's decks set vf and vr about the ring's own vcm. A current sink in the resistor's
  place took vreg to −3.1 V in the pump's operating point at ff_cold.
- **The ring's short runs see reg above its level (open).** Every ring deck of the vco bench's
  circuit starts from the stopped ring's operating point, and reg's level steps up when st falls
  (RR-21). In the spur bench's gain runs vreg read 0.969 V at tt and 0.970 V at ss_hot, against
  0.952 and 0.932 V at DC with the ring's current, so the quad, spur and vcobuf benches pick band
  and vd on a ring that runs fast by the pushing over 17 to 38 mV.

## reg and bias's reference

- **vref followed vdd by 4 %/V.** The first beta multiplier used 1 µm NMOS and 2 µm PMOS, and
  xm2's drain moved with vdd, so drain-induced barrier lowering and the mirror's output
  conductance moved the core current. xm2 got a cascode and the mirror longer channels (see the
  settling entry below for the length).
- **The core rested at a tenth of its current.** The cascode's gate was first taken from vref's
  own branch, which is low until the core runs, so the core settled at about 1 µA with the
  start-up already off. The gate now has its own diode stack, fed by the core and a 1 MΩ start.
- **vref took 1.5 µs to settle.** 8 µm PMOS put about 170 pF on pg, and the start-up kicked the
  core 40 % high. At 4 µm vref still stood 90 mV short at ss_hot when st fell, and the filter kept
  that error. The mirror's channels went to 3 µm, a trade against vref's line regulation (0.45 %
  at 4 µm, 0.9 % at 2 µm, at ss_hot). At 3 µm the core still settled with a time constant of
  about 0.25 µs at ss_hot, and vreg followed vref's last 11 mV to the end of the wait. The core's
  PMOS are now 1.5 µm and its NMOS 2 µm long at half the width, a quarter of the gate area on pg
  and ng. vref is within 1 mV 0.6 µs after en at the three corners, and its line regulation is
  0.58 % at ss_hot (0.38 % at 3 µm).
- **A MOS temperature slope moved with process.** vgs of a diode in weak inversion, multiplied up
  to give +0.5 mV/°C, spread vref by about ±50 mV over the process corners. The CTAT part is now a
  fraction of the bipolar's vbe (ra / rb).
- **Single loop's output resistance of 33–50 Ω.** With 0.7 nF and a loop crossing near 5 MHz, the
  pass device's gate loop alone let vreg move 76 mV from 2 to 4.4 mA. A slow integrator on
  vref − vreg now trims the pair's tail. Its output first sat against its lower limit at ss_hot,
  because the tail's fixed part was larger than the lightest load needs at 125 °C and xmq was too
  small; the fixed part is 15 × ireg and xmq is 400 µm wide.
- **Slow loop's amplifier at the wrong operating point while boosted.** A 200 µA boost into
  1 µm input devices put them in triode, and the integrator drove s the wrong way. The boost is
  2 × ireg into 16 µm devices.
- **Slow loop's tail far above its ratio.** xmb was degenerated for the tail's noise, and the
  slow amplifier's undegenerated tail devices, mirrored from its gate, ran at hundreds of µA, so
  its pair sat in triode and vreg stood 40 mV over vref through the bias wait. Every copy of xmb
  is now degenerated alike. At its true 33 nA the wide pair sat 0.08 V under vref, s could not
  fall far enough and vreg sagged 25 mV at 4 mA at ss_hot, so the pair is 1/8 µm.
- **The present ring draws more while stopped than running.** At tt and 0.9 V it draws 2.5 mA
  with st = 1 (st's pull-downs against the main inverters) and 1.7 mA running. With the dummy the
  load falls by about 3.6 mA when st falls, vreg rises by about 0.1 V, and the slow loop brings it
  back only over a fraction of a millisecond. Not fixed in reg: the dummy is sized for a ring that
  draws nothing while stopped, and must equal the ring's running current less its stopped one.
- **Start at ss_hot misses the bias wait (open).** With the present ring's stopped current and the
  dummy, the load at start is about 2 mA at ss_hot, close to what the tail's fixed part can feed
  until the slow loop lowers s, and ireg charges the tail filters' 20 pF from 12 µA, about 0.5 µs.
  vreg is near 0.7 V when st falls (0.58 µs to settle at ff_cold, 0.83 µs at tt). Candidates: a
  ring that draws nothing while stopped, a larger fixed tail during st = 1 only, and filters that
  are charged from a stronger source during the wait.
- **Reference filter not charged at st = 0.** A 1 µm switch charged the 20 pF filter through tens
  of kΩ, rf stood 130 mV under vref when st fell, and vreg followed rf. The switch is 8 µm.
- **Tail noise at full loop gain.** The pair's tail took the bias core's noise through a
  22 × mirror, and vreg read 42 nV/√Hz at 100 kHz. Both tail mirrors are degenerated and filtered
  at 8 kHz, and the pass device's mirror ratio went from 20 to 10, which gives 13–14 nV/√Hz at
  100 kHz (tt). The filters are shorted while st = 1, because their 20 µs time constant held the
  tail off through the bias wait.

- **A reference at 0.95 V with a flat slope does not exist in bias's topology.** vbe and a
  PTAT part cancel near 0.89 V at best (curvature about 9 mV over −40 to 125 °C), and rb / (ra +
  rb) can only divide it. vref is now 0.88 V at about −0.05 mV/°C (ra nearly shorted, r2 2.3 kΩ),
  and reg divides vreg down to it (0.927). At 0.9 mA through a 10 kΩ divider its noise is
  3.5 nV/√Hz at vreg.
- **Rejection flat at 19.5 dB from 10 kHz to 1 MHz at ss_hot.** With 0.19 V across the pass
  device its output conductance (about 2 mS) drove vreg through the fast loop's 57 Ω. A wider
  pair alone did not help, because its drain sat closer to triode. The pass device is 16000 µm
  wide and xmf2 drains into a replica diode, so both pair drains follow vdd: 24.0 dB at 1 MHz and
  21.3 dB at its dip near 5 MHz, at ss_hot and 3.3 mA.
- **The re-sized ring draws 1.7 times more while stopped than running** (24 µm start devices):
  6.54 against 3.81 mA at tt, 5.04 against 3.00 at ss_hot, 8.84 against 5.01 at ff_cold, at
  0.95 V and band 24. No dummy on vreg can level that, and the first cut's dummy is gone. The ratio
  holds within 3 % over the corners, so part of the pass device's diode (xmdb) is switched out
  while st = 1 and the mirror reads 17.2 instead of 10. The pair's current then does not step
  when st falls: vreg rises 22 mV at tt and the ring's count moves 0.27 % from 0.1 to 1 µs after.
  Keeping the slow loop boosted for 0.2 and 0.6 µs after st fell was tried first, but the tail
  share's mirror needed a swing of s that the boosted integrator slewed in 0.3 to 0.5 µs, and it rang.
- **Start slowed by ireg's filter.** The fixed tail's 8 kHz filter was shorted onto ireg through
  the wait, and 12 µA charged its 10 pF, so vreg began to rise only 0.45 µs after en at tt and
  0.6 µs at ss_hot. The fixed sink is now 3 × ireg without a filter.
- **Slow loop wound up in the start.** s fell far while vreg rose, qn reached 1.19 V, where the
  NMOS switch across the share's filter no longer conducted, and vreg stood 40 mV high through
  the wait. xmq is degenerated (2.5 kΩ, bounding the share), a PMOS switch is added across the
  filter, and the share's mirror is 40 × so the range still reaches ff_cold's 5.5 mA.
- **Leakage of the boost pair outweighed the 33 nA slow pair at 125 °C.** With the ring running,
  xmsd and the boost tail's switch leaked into s, and vreg stood 33 mV low, then 41 mV high, at
  ss_hot. Both paths of the boost pair into s are opened while st = 0. The switches and xmso
  are 1 µm long, since their own leakage still pulled vreg 19 mV low at ff, 125 °C.
- **vreg's temperature curve bends at the hot end.** With the 3.8 mA load vreg reads 0.9486,
  0.9541, 0.9456 and 0.9333 V at −40, 15, 70 and 125 °C at tt (−0.093 mV/°C end to end, −0.035 at
  ss and −0.143 at ff), the reference's curvature and what leakage is left into s at 125 °C.
- **The vco bench judged the ring against vdd.** On reg the ring's nodes swing 0 to 0.98 V, and
  the rail-to-rail check (0.9 × vdd) missed in every band, then code 25 stopped in the
  common-mode sweep at +0.2 V about vcm. The node checks, crossings and the equal-pair start
  state are taken against reg's level (0.95 V) now, not rerun. Pushing measured directly on code
  24, vd = 0, 100 ns after st falls, through reg: 0.4855, 0.4998 and 0.5040 GHz at 1.14, 1.20 and
  1.26 V, 31 %/V, because vreg then still carries the unsettled wait (0.9458, 0.9574, 0.9608 V).
- **Noise over 13 nV/√Hz at ss_hot.** 13.9 nV/√Hz at 100 kHz at 2.9 mA. The share filter's
  2 MΩ gave 6.2 nV/√Hz of it and the pass device's diode about 9, and the fixed sink passed bias's
  core noise on at 3 × ireg. The filter's capacitor is 20 pF (4 kHz, which leaves the slow loop
  73 to 86° of phase margin) and the fixed sink is 1 × ireg. The reg bench reads 11.5 nV/√Hz at
  ss_hot, 8.8 at tt and 7.4 at ff_cold, worst of the three loads at 100 kHz.
- **Off current of 11.9 µA at ss_hot.** The pass device leaked only about 3 µA. With s at vdd,
  xmq still leaked at 125 °C, the share's mirror passed that on 40 times into the tail, and the
  tail pulled g and gr below vdd. qn is held low while en = 0. The reg bench reads 4.3 µA at
  ss_hot, 0.14 µA at tt and 0.06 µA at ff_cold.
- **Start not settled within 10 mV at ss_hot.** At the end of the wait vreg read 1.001 V
  (0.931 V at DC), for three reasons. vref settled late (see above). The boosted pair's output had
  no headroom: s sits about 0.3 V under vdd, and behind its 4 µm switch xmsd was in triode, so the
  pair stood 11 mV off and slewed s at a fraction of its tail. Widened to 40 µm, the switches
  leaked 15 mV worth into s at 125 °C, so while the ring runs their far ends are held apart from s
  (sd at vss, se at vdd) and the switches are reverse biased. And the share's mirror at 40 × put
  about 9 kΩ on qn, with the filter's 10 pF on it while st = 1, a pole near 1.8 MHz inside the
  boosted loop, which then rang for 0.5 µs. The mirror is 10 × (xmq 2400 µm wide, so s stays
  above 0.75 V at 5.5 mA and ss_hot), the boost is 6 × ireg, and a 1.6 kΩ zero in series with the
  integrator's capacitor, shorted while the ring runs, gives the boosted loop 1.6 to 2 MHz with
  80 to 103° at the three corners. The slow pair's mirror is 1/12 µm, so sa sits near s and the
  two loops agree within 1 to 5 mV at DC. vreg settles within 10 mV of its level at st's fall
  0.76, 0.58 and 0.41 µs after en at ss_hot, tt and ff_cold, and 1 µs after st falls it stands
  5.9, 3.2 and 5.3 mV from its dc level (reg bench).
- **The bench did not see the running level.** The start check compared vreg with its own level
  when st fell, and the count check looks only 1 µs on, so at ss_hot the bench passed a vreg of
  0.995 V after st fell against 0.931 V at DC, a step that the slow loop would have made over
  milliseconds under the locked loop. The bench prints st_level_mv, vreg 1 µs after st falls
  against the dc level at the ring's current, and the row reg_level holds it within 10 mV.
- **Ring run longer than the bench's 10 minutes.** The start-and-run deck (2.21 µs at a 40 ps
  step limit, the first 1.01 µs with the ring stopped) took 12.3 CPU-minutes at ss_hot on the
  shared machine, with fewer time points than the deck before these changes, whose whole bench
  had taken 7.3 minutes on a less loaded machine. The whole bench took 12.6, 12.2 and 14.8
  minutes at ss_hot, tt and ff_cold, and its minutes are 20.
- **Line regulation near 1 %.** With the faster core and the 10 × mirror, vreg moved by
  1.0 % from 1.14 to 1.26 V at tt and 1.06 % at ff_cold at 5.5 mA, against the 0.4 % that the
  ring's pushing from vdd allows (row reg_line). DC sweeps of bias and reg alone, outside the
  bench, split it in two. vref moves 0.55 to 0.82 %. Holding the drain-source voltage of one PMOS
  on pg at a time constant shows that xm5 (0.26 V across it at 1.14 V) gives 0.35 to 0.5 % of it
  and xm4 0.17 to 0.25 %, because xm4's drain sits at a fixed level above vss while xm3's follows
  vdd. With an ideal vref, reg itself still moved vreg by 0.49 % at tt and 0.28 % at ff_cold at
  5.5 mA. At 1.14 V s stood only 57 mV above sx, xms2 left saturation and the slow loop's error
  grew by 4 mV. Narrow NMOS have the lower threshold here (4 and 16 µm pairs raised sx and made it
  worse), so the slow pair is 0.3 µm wide. The reg bench then reads 0.81, 0.49 and 1.06 % at tt, ss_hot
  and ff_cold (worst load), with every other reg row met. At ff_cold vref's own share was left,
  and the next two entries close it.
- **Cascoded bias mirror seemed to leave reg without a DC solution.** With a cascode on every
  PMOS on pg, gated from pc, and 8.6 kΩ between pg and pc so the mirror devices all run at about
  0.12 V, vref's line regulation falls to 0.08 to 0.17 % at the three corners (96 µm cascodes,
  0.5 µm long). The first netlist with it gave s at vdd and vreg near 0 at tt and ff_cold, and no
  operating point at ss_hot. reg was not the cause. xm4d had been removed with its node nm, but
  nm's wire capacitor was left in, so nm had no DC path and the matrix was singular. gmin and
  source stepping failed, and ngspice fell back to its transient operating point, which ends long
  before the slow pair's 33 nA has moved the 40 pF on s, so s was still near vdd. Without
  the stray capacitor the plain operating point converges at the three corners with vreg at its
  level, and the cascodes are in (xm9 for ireg as well). A log line "Transient op started" means
  the operating point is not a DC solution, and the reg bench now fails such a run.
- **xms2 left saturation at 5.5 mA and 1.14 V.** With the cascoded bias, DC sweeps outside the
  bench read 0.38 % at tt and ff_cold at 5.5 mA. xmq's share of 154 µA (tt) dropped
  93 mV across xrqp's 625 Ω, s stood 80 mV above sx (64 mV at ff_cold), and the slow pair's error
  moved by 2.6 mV between 1.14 and 1.26 V. xrqp is 300 Ω now, and s stands 129 mV above sx at tt
  and 116 mV at ff_cold. A 16 µm long slow pair (0.34 %, and its error at ss_hot grew to 10 mV)
  and a 4800 µm xmq (0.31 % at ff_cold) did less. The reg bench (schematic bias and reg, one run a corner)
  reads 0.151, 0.010 and 0.220 % at tt, ss_hot and ff_cold (worst load), vref 0.084, 0.165 and 0.102 %, and every other reg row is
  met (start 0.49, 0.69 and 0.47 µs, level 3.2, 6.9 and 5.7 mV).
- **The cold-start bench judged vf and vr against vdd/2.** With vcm at 0.65 vreg, the filter held
  vf and vr on vcm within 0.8 mV at tt, but over the count before release they sat 21.7 mV above
  vdd/2, over coldstart_cm's 20 mV (the bench on reg at tt before this change). The bench reads them against
  vcm now and prints vreg as st falls and over both counts.
- **The cold-start run ended in a NaN while the ring ran.** At the bench's fixed 300 ps step ngspice
  stopped with "timestep too small" at bias's bipolar (its temperature NaN) 2.62 µs into the run at
  tt on Sparse 1.3, at 1.05 µs with gear, and at 1.25 µs at ff_cold on KLU, where xmu 0.45, a
  larger Newton limit and the bipolar's self-heating off (on a copy of bias, where the failure moved
  to bias's enable) did not help. An adaptive step had not finished after 7 CPU-minutes at tt.
  KLU at a 200 ps step runs through at the three corners, at about 1.5 times the steps.
- **reg's level moves the cold-start count (RR-21, open).** In the cold-start runs at 200 ps vreg
  stands at 0.941, 1.018 and 0.963 V as st falls (tt, ss_hot, ff_cold), peaks 22 to 24 mV higher,
  and the count moves +0.25, −0.62 and +0.23 % from before release to 2 µs after. At ss_hot vreg
  reads 1.024 V over the count before release against 0.932 V at DC with the ring's current (spur
  bench), and its slow fall of 1.7 mV between the counts takes most of coldstart_count's 1 %.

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
- **The loop bench set the ring's controls about vdd / 2.** On reg the control load and the
  settling run put vf and vr about 0.60 V, the ring's nodes were read at 0.60 V against a 0.95 V
  swing, and the settling run held reg in its start state (st = 1) with nothing on vreg. Every deck
  now takes vcm from bias (0.619 V at tt, 0.65 of vreg), reads the ring at half of vreg, and runs
  reg with st = 0 and a sink for the ring's own mean current (3.85 mA in band 22 at tt).
- **The ring ran on reg's start transient.** The vco bench's deck starts reg with st = 1, and in
  the end-code search run vreg rose from 0.953 to 0.968 V within 10 ns of st falling, so the ring's
  frequency moved through the run. The bench now finds reg's running operating point first (an operating
  point of bias and reg with the ring's current drawn from vreg) and holds reg's and bias's nodes
  there through each ring deck's own operating point, so vreg stays within 1 mV of 0.952 V.
- **uic pulled vreg to 0.24 V.** uic starts the devices' inner nodes at 0 V, so the 1 nF supply
  capacitor pulled vreg down and the pair's gates pulled reg's 400 Hz reference filter, which then
  held vreg 23 mV high (0.976 V from 20 to 30 ns). At the table's lock point the ring ran 23100 ppm
  from 0.50 GHz in the loop. Every node of bias and reg is clamped to its operating point through 1 S until the
  other clamps let go, and vreg then reads 0.9525 V against 0.9525 V.
- **A start run repeated the transistor run's first 40 to 60 ns.** It measured the ring's own
  frequency in the loop and the fb edges, on which the reference was then placed in a second run
  from time zero. The transistor run now pauses at 26 ns (stop when, resume), where a plan step
  reads the ring's frequency since the clamps let go, the clamps take vf, vr, ap, an and C1's plates
  to the lock point that it gives for 6 ns, and the reference, the clean pulse and go are set on
  the fb edges so far. Without the reclamp the stepped fb edge landed within 1 ps of its
  prediction.
- **Three oscillator cycles do not give the ring's frequency (open).** The ring's period moves by
  several hundred ppm from cycle to cycle within each fb period (at tt, 2-cycle windows from 20 to
  60 ns read −363 to +497 ppm), so the 3 cycles between the clamps' release and the pause at 26 ns
  read +559 ppm, and after the reclamp the ring still ran about +100 ppm off, against 11 to 36 ppm
  from the former 42 ns start run. The frequency must be read over whole fb periods: a pause at
  40 ns or later with the window from 20 ns, not yet run.
- **The ring alone did not give the loop's frequency.** Taking the lock point from 30 ns of the
  ring, bias and reg at the transistor run's step limit and tolerance, instead of from the loop,
  left the ring 2180 ppm from 0.50 GHz in the loop at tt (the table read 1420 ppm from the ring
  alone). The lock point is set inside the run, as above.
- **Sourcing the plan restarted the paused run.** A command file read by source restarted the
  analysis from time zero. The plan is written as a one-point rawfile and loaded, and its vectors
  set the sources.
- **A reference timed by node voltages failed at the first step.** uic starts the timing sources'
  nodes at 0 V, so the reference and go read as already started, and the first time point failed
  with NaN in bias's bipolar. The sources hold 1 - t / 2 µs, so 0 V reads as 2 µs.
- **reg's operating point at vreg = -3.09 V.** At ff_cold a 5.38 mA current sink on vreg let the
  operating point of bias and reg settle far below ground. The ring's current is drawn through a
  resistor (0.95 V over the current), and the operating point gives 0.958, 0.929 and 0.951 V at
  ff_cold, ss_hot and tt with 3.85 to 5.38 mA.
- **The filter fit misses on the re-sized ring's load (open).** The control load is 332 fF on vf
  and 3337 fF on vr at tt in band 22 (the nmos latch cascodes at L = 1.2 µm). With that load the
  fitted filter reproduces the AC responses within 8.9 % against 2 %, and C1, R3 and C3 move
  5.4 % across the pump codes against 1 %, so the block measurements stop and model_match is not
  measured. The fit belongs to the model bench and the filter to the loop's re-plan.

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
- **Every band read as stopped on reg.** The model bench took the ring's edges at vdd / 2 and asked
  for a swing past 0.1 and 0.9 of vdd, which the ring on reg's 0.95 V never reaches. Each run now
  records vreg, and the edges and the swing are read against its level.
- **The control load drifted with reg.** After st falls vreg rises by about 2 % in 25 ns (0.952 to
  0.973 V at tt) and then sinks slowly, and vcm follows it, so the currents into vf and vr drifted
  between the windows before and during the 20 mV step. The load is now the difference between a run
  with the step and one without it, over each run's own whole cycles.
- **The filter fit missed by 8.7 % at ss_hot.** The ring loads vr about ten times as heavily as vf
  (0.34 and 3.29 pF at band 10, ss_hot), because the latch cascodes hang on vr, and one R3-C3 pole
  cannot carry both sides. With the pump's common-mode feedback left out, the filter also turned part
  of the differential signal into common mode. The filter deck now holds ap and an at vcm in common
  mode, and the fit and the loop model give each side a node of its own, coupled by the floating C3.
  lpf_c3_f is now the filter's own C3, and the model adds each side's load from vco_cload_vf_f and
  vco_cload_vr_f. The fit holds within 0.71 % at ss_hot.
- **The ring was read 2 to 6 % fast on reg.** When st falls the ring's current drops, vreg rises by
  about 2 % within 25 ns (0.9535 to 0.9722 V at ss_hot) and reg's slow loop brings it back to its
  operating point over about 100 ns. The ring follows vreg at d ln f / d ln vreg of 2.33, 2.39 and
  2.43 (bands 0, 10 and 63, ss_hot), so band 10 ran at 0.505 GHz at 23 ns and 0.481 GHz at 97 ns,
  and every short run read it fast by as much as vreg stood high. The model bench now reads that
  gain once a corner on band 32 over 60 ns and scales each run's periods by its own vreg against its
  start, so the table is the ring on the settled vreg, as it runs through the search and in lock.
  The vco bench's runs have the same start.
- **Rising and falling edges gave different periods.** The ring's duty cycle moves steadily after st
  falls, so the rising edges' periods read about 0.25 % short and the falling edges' 0.25 % long,
  and the tuning fit missed its 0.3 % rms check on most bands at ss_hot. The fit now takes a steady
  duty drift as one more unknown (band 0 at ss_hot: 0.32 to 0.27 % rms). Bands 0 to 8 at tt still
  read 0.30 to 0.32 % rms, because on reg the second cycle after st is still 0.5 to 0.8 % off the
  rest. The ramp holds its start 0.4 period longer and leaves out 1.8 periods, not 1.4.
- **The fastest bands at tt missed the tuning fit's rms check.** Bands 0 to 9 at tt read 0.301 to
  0.323 % rms against 0.3 %, after the supply, the duty drift and the longer skip were taken out.
  The simulator was not the cause. Band 0 read 0.311 % at reltol 3e-3 and 40 steps a period, 0.318 %
  at the default reltol, 0.321 % at 80 steps and 0.323 % at reltol 3e-4, which took 2.9 times the
  CPU. The misfit follows the ramp's rate instead: the same band ramped over twice the periods read
  0.243 %. A band that misses the rms check now runs again with its ramp over twice the periods
  (tsc of two periods at vd = 0), and the check is applied to that run. At tt (model bench on the
  regulated ring) bands 0 and 2 to 10 ran again, the worst fit was 0.296 % rms and the tuning took
  12.9 CPU-minutes.
- **The noise analysis stopped the bench at tt.** The frozen ring's noise file on reg has no
  onoise_spectrum column, and the KeyError in modelnoise stopped the model bench before its checks.
  The kit's resistors in bias and reg (r3_cmc) name their noise sources with spaces
  (`onoise_n.xb.xr2.nr1_body 1/f noise`), so the file's first line held 6432 names over 5992
  columns, and the names near its end, onoise_spectrum among them, were dropped. A word that starts
  no vector is now read as part of the name before it, and a source whose name holds `1/f` counts
  as flicker. The devices' sources then add up to the total within 1e-10.
- **The filter's noise read 18 % above kT/C.** The check took vd's capacitance as each side's C3
  with half its load, in series (0.608 pF at tt), and the filter's 90.0 µV rms read 1.18 times its
  kT/C. The floating C3 sees the two sides' loads to ground in series, the 20 fF of wire on vf and
  vr included (0.512 pF at tt), which gives 89.9 µV.
- **The impulse sensitivity ran on reg's start transient (open).** The kick decks start the ring
  with st, and their six warm-up cycles end while vreg still stands high, so at tt the ring ran at
  0.5116 GHz where the table gives 0.5000 GHz at band 21. Its period moved through the kicks, so a
  doubled kick landed 0.089 cycle from its base kick, kicks of no charge moved the phase by
  0.689 mrad (9 % of the largest) and the doubled kicks gave 1.97 to 2.11 times the phase and 0.22
  at one phase. These checks void the noise tables, so jitter_int and jitter_frac are not measured.
  Starting bias and reg at their running point with the ring's own mean current (4.195 mA, vreg
  0.9553 V, the loop bench's held start) was tried on its own at tt and not kept. The ring still ran
  at 0.5091 GHz, a doubled kick landed 0.020 cycle from its base kick and kicks of no charge moved
  the phase by 1.082 mrad, so the ring's level in these decks is not yet the table's.
- **The model bench ran past its 30 minutes at tt (open).** On the regulated ring the measurement
  takes 22.4 CPU-minutes (tuning 12.9, of which about 3 are the slower ramps of bands 0 and 2 to 10,
  and noise 6.0), and signoff stopped the bench 7 minutes into drift_hold's searches, so none of its
  rows was recorded. The bench had printed peaking of 0.872, 0.968, 0.934 and 0.950 dB at pump codes
  00 to 11, lock_time 9.99 µs and lor_model 3.072 periods by then. drift_check at tt on the set
  that this run wrote gave 0 of 52 checks missed, largest |vd| 0.104 V, in 9.3 CPU-minutes, so the
  whole bench needs about 32 CPU-minutes at tt.
- **drift_check had no regulator.** Its benches listed the ring and its buffers alone, so the decks
  that feed the ring through bias and reg found no bias. Both drift benches list bias and reg.
- **The tuning ran half its bands twice.** A band whose standard error passed 0.3 % at any grid
  point ran again with longer holds, which 30 bands at ss_hot and 35 at tt did, and tuning took
  8.4 CPU-minutes at ss_hot. A band now runs again only where it would miss the grid check (0.5 %),
  and the bands that no row reads are filled in between the ramped ones, the period linear in the
  code, where they took coarse ramps before. A ramp that crossed the window in three periods
  instead of five left 0.30 to 0.39 % rms at ss_hot, so the five stay.
- **drift_hold measured most bands twice.** The search's centres and the opposite corner's ramps
  were separate runs of the same bands at the same corner, and every code the searches visited had
  its centre measured. A band is now measured once at a corner, by a short ramp that gives its centre
  too: the opposite corner's picks, and the bands whose centre, moved by twice the estimate's error
  when each measured band is left out (at least 0.3 %), changes a search. The others are estimated
  from the corner's parameter set, scaled by the measured bands. The ramps run at the tuning's
  reltol of 3e-3, which halves their time (about 16 s a ramp at −40 °C and 1.14 V at the default).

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
- **The model bench's tuning judged the ring on reg against vdd (open).** At tt every band failed
  the check "oscillates rail to rail from vd −0.99 to +0.99 V" with its swing at −0.01 to 0.98 V,
  and the bench stopped with an incomplete tuning table after 17 minutes, before its noise part.
  Its swing check must take reg's level, as the vco bench's does.

## flow

- **MASH adders too slow for fb.** Flat synthesis let ABC build the MASH's 16-bit adders as ripple
  chains of about 6 ns, because the longest reference-domain path set its depth, and setup missed
  by about 1 ns after global routing. Its delay target made no difference. Each module is now
  synthesised on its own (`SYNTH_HIERARCHICAL = 1`), which brings the fb paths to about 3.7 ns.
- **Buffer chains in the carry nets.** Setup repair inserted chains of 30 to 60 buffers into the
  MASH's carry nets, which met timing on placement estimates and missed it by 1 to 2 ns after
  global routing. The repair sequence leaves buffering out
  (`SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone`).

## Unmet rows and their attempts

- **drift_hold on the regulated ring: 0 of 52 checks missed at ss_hot, 1 at tt, 4 at ff_cold** (model
  bench at ss_hot on commit b462e9a, largest |vd| 0.297 V; drift_check at tt and ff_cold on their
  committed sets, largest |vd| 0.399 and 0.386 V). At tt band 41, picked for N = 8.25 at 125 °C and
  1.26 V, reaches 0.4124 GHz at −40 °C and 1.14 V for 0.4125. At ff_cold the ring is too fast for N = 8 at 125 °C: band 63 picked at
  −40 °C and 1.14 V reaches only 0.4057 GHz at 125 °C and 1.26 V, and the search ends with cal_fail
  at 125 °C for N = 8 (both supplies) and 8.25 (1.26 V).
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
     regulates the line within 1.06 % and rejects vdd by 21 to 28 dB from 1 to 25 MHz at the three
     corners. Its first cut had not settled at ss_hot when st fell, read 13.9 nV/√Hz at 100 kHz
     against 13 and leaked 11.9 µA with en low. With the fixes in the reg section it meets the
     rows reg_headroom, reg_psrr, reg_noise, reg_noise_band, reg_start, reg_level, reg_st_step
     and reg_off_current at the three corners (reg bench, drawn ring, schematic bias and reg).
     The ring draws 1.7 times more while st holds it than while it runs, so no dummy load can level
     the step, and the pass device's mirror ratio is switched with st instead. The vco bench on
     the regulator was not run through.
  5. The loop is not re-planned for 200 MHz/V. On a parameter set scaled to 330 MHz/V with 2 pF of
     control load a side, the model gives 1.34 dB worst peaking with Icp 18.8 µA at code 01, R1 of
     28.1, 19.8, 16.2 and 14.2 kΩ, C1 60 pF and R3 3.2 kΩ a side.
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

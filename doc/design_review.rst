Design review
=============

Each finding of the design reviews is listed with its failing case, its severity, the fix and the
test or run that covers it. DR-1 to DR-9 come from the review of the first plan, cases 1 to 3 from
a second review, DR-10 to DR-15 from the review of the revised plan for the logic, model,
benches and layout, and RR-1 to RR-23 from the review of the first release and of the plan after
it. "Shown" means that the named test or run exists and passed in the run named,
and "partly shown" says what is missing.

Severity is *high* for a loop that fails to lock or an output that misbehaves in normal use,
*medium* for a figure missed at a corner or in a special case, and *low* for a cost or margin
problem.

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 24 22 13

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - DR-1
     - Fractional N = 8.99, 9.99 or 10.99: with the modulator off during the search the band is
       centred on nint·50 MHz, and the loop must pull 10 to 12 %, beyond the window.
     - high
     - The search compares nint·count with W·nint + (W·frac >> 16), so it aims at N·50 MHz with
       p fixed.
     - Logic bench, cases ``dr1`` at the three corners' parameter sets; model ``lock_time`` at
       8.99 and 10.37.
     - Shown: logic bench ``dr1`` cases pass at the three corners and the 4 % set (lock, no cal_fail, \|vd\| ≤ 0.13 V); the model locks at 8.99 and 10.37 in under 10 µs.
   * - DR-2
     - End of the loop run, N = 10: loss declared about 4 reference periods after the first
       missing edge, and the switch takes 0.5 more.
     - medium
     - fb high and low for at least 2 oscillator periods; the reference's Gray count sampled on
       fb's falling edge (L10).
     - ``div_fb_high``, ``div_fb_low`` (div bench); logic bench loss cases; ``lor_switch`` in
       the loop's transistor run.
     - Shown: ``div_fb_high`` and ``div_fb_low`` met; logic bench loss cases reach bypass within 3.3 reference periods; ``lor_switch`` on transistors, 2.90 to 2.99 periods in the CI run of commit 341c5a5.
   * - DR-3
     - ss_hot near 0.55 GHz: 3.6 to 4.9 % band steps, and a last trial checked against ±2 of 64
       counts sets cal_fail for targets that a band covers.
     - medium
     - Band steps of at most 4 % where bands reach 0.40 to 0.55 GHz (a sixth bank bit); the
       kept code and its neighbours counted with W = 64 and the nearest kept; ±4 counts
       accepted.
     - ``vco_step`` (vco bench); logic bench sweep across two band steps near 0.55 GHz.
     - Shown in the CI run of commit 341c5a5: ``vco_step`` met at every corner on the drawn ring (3.80 % at ss_hot, after a fixed
       32 fF MIM on every ring node; it read 4.19 % without it); the logic bench sweep locks every covered target with no cal_fail.
   * - DR-4
     - The extracted ring at ss_hot: a ring runs at 0.45 to 0.8 of its schematic once drawn, so
       the top band falls below 0.55 GHz.
     - high
     - Until the ring is drawn each ring node carries the load that slows the fastest band to
       0.7 of its bare speed; the drawn ring must be no slower (k ≥ 0.7).
     - vco bench prints ``k_drawn``; signoff/vco.toml's ``ring_top`` on Magic's extraction.
     - Shown in the CI run of commit 341c5a5: the drawn ring (layout/vco.tcl, capacitance-only extraction) runs at
       ``k_drawn`` = 0.815 (tt), 0.804 (ss_hot) and 0.832 (ff_cold) of the bare schematic, against the 0.70 that the
       loaded schematic was designed at; ``ring_top`` and ``band_high`` are met at every corner (0.659 GHz at ss_hot).
   * - DR-5
     - Cold start: vf and vr start near 0 V and the band is chosen at another common mode than
       the bands were measured at.
     - medium
     - Preset ties ap, an, vf and vr to vcm; hold parks only the differential current and the
       CMFB keeps acting.
     - ``cp_function``; ``coldstart_cm`` and ``coldstart_count`` (coldstart bench); the vco
       bench's ±0.2 V common-mode sweep.
     - Shown: ``cp_function``, ``coldstart_cm``, ``coldstart_count`` and ``vco_cm`` met at every corner; ``cp_function_cold`` at the slow and cold crossing, where the preset once missed.
   * - DR-6
     - Reference lost for 10 periods, then back: lock stays high, and sel and hold may drop
       together on an unlocked loop.
     - high
     - lor sticky until the reference domain acknowledges it; lock output is lock_q and not lor;
       on return the loop reacquires with the band kept and sel clears only after lock.
     - Logic bench, reference missing 2, 3 and 20 periods.
     - Shown: logic bench ``dr6`` cases pass at the three corners (lor within 2.7 periods, relock in 0.8 to 1.7 µs, frequency within 0.42 % when sel clears).
   * - DR-7
     - A 2 ns step, its settling and 40 locked cycles on the whole transistor loop: 25 to 45
       minutes a corner (estimated).
     - low
     - Measure first; use the specification's two-run form if it does not fit.
     - Each bench's run time in the datasheet.
     - Shown: in the CI run of commit 341c5a5 the whole transistor loop ran at 1.20 to 1.29 s a simulated ns, so one 1.7 µs run would take 34 to 37 minutes a corner; the loop bench uses the two-run form (doc/datasheet.md).
   * - DR-8
     - Kvco varying 2:1 over the window and ±10 % pump current give 2.2:1 loop-gain spread,
       more than the peaking budget allows.
     - medium
     - Icp from an rppd reference of R1's kind, so Icp·R1 tracks; Kvco within 1.5:1 over the
       central ±0.2 V.
     - ``vco_kvco_spread``; model ``peaking`` at every band and lock point at the three corners.
     - Shown: ``peaking`` met at the three corners (1.52 to 1.79 dB in the CI run of commit 341c5a5) after R1 and C1 were raised; ``vco_kvco_spread`` met. At the slow and cold crossing the tuning flattens above +0.3 V (listed in signoff/pending).
   * - DR-9
     - A bypass write that stops the oscillator at once: the output gate waits for two falling
       edges of a stopped phase and never moves to the bypass clock.
     - high
     - The oscillator is stopped only after ack shows bypass; the gate's timer drops a phase
       that stopped.
     - ``outgate_function``, ``outgate_pulse`` (oscillator stopping 1 ns after sel); logic bench
       bypass in and out.
     - Shown: ``outgate_function`` and ``outgate_pulse`` met at every corner; logic bench ``dr9`` cases pass (ring stopped only after ack).
   * - DR-10
     - Fractional N = 8.99 written, then integer N = 8.0 with the fraction left at 0xFD71: the
       search aims at 449.5 MHz and cal_fail follows.
     - high
     - In integer mode the search compares with W·nint and ignores frac.
     - Logic bench, an integer write after a fractional one at N = 8.0 and 10.0.
     - Shown: logic bench ``dr10`` cases pass; the logic fault plants this slip and the bench catches it.
   * - DR-11
     - rst_n rises while the reference is absent: the outputs stay flat while it is missing.
     - high
     - The output gate's rstb is rst_n itself and sel resets to 1, so the gate starts the bypass
       clock on its own.
     - Logic bench, reset released with no reference; outgate bench reset case.
     - Shown: logic bench ``dr11`` cases pass (bypass clock on every output within 2.6 of its periods).
   * - DR-12
     - N = 10.0 integer with W = 16: a count of 16 clears a bit for a band 5.6 % fast, and every
       later trial is faster.
     - medium
     - W ≥ 32 on every trial and W = 64 for the final comparison.
     - Logic bench sweep across two band steps near 0.55 GHz at the three corners' tables.
     - Shown: the logic bench sweep at the three corners' tables and the 4 % set.
   * - DR-13
     - Lock declared at edge k, a bypass write at k + 1: the synchronised ack still shows bypass,
       and the oscillator stops with the outputs on the PLL.
     - high
     - After a change of sel, ack is believed only once the synchronised ack has equalled sel
       for two cycles, counted from at least three cycles after the change.
     - Logic bench, a bypass write and a PLL-mode write in each of the four cycles after lock.
     - Partly shown: logic bench ``dr13`` cases pass, but the model's output gate finishes a switch in under 10 ns, so the stale-ack race can't appear there (the cases pass with the qualification removed). The transistor output gate's version of the case is not built.
   * - DR-14
     - Reference gone: dn stays on, vd runs to the pump's limit within about 14 ns, and if the
       ring stops there fb stops and loss is never declared.
     - high
     - The ring must oscillate at the pump's limits at every corner; the model's oscillator
       follows its table there.
     - vco bench ``vco_compliance``; logic bench loss cases with the model slowing as its table
       says; ``lor_switch`` on transistors.
     - Shown: ``vco_compliance`` met (every band tried oscillates with vf and vr at the rails, after the minimum latch was doubled); logic bench loss cases with the model following its table to the pump's limits; ``lor_switch`` on transistors.
   * - DR-15
     - CI near 190 CPU-minutes before the model, logic and later benches: a 2-core machine
       reaches the 120-minute cap.
     - low
     - All benches within 200 CPU-minutes, the longest within 30 minutes; the coldstart bench
       made short; the model's block measurements lean.
     - Each bench's minutes and the CPU total in the datasheet.
     - Not met: in the CI run of commit 341c5a5 the benches' minutes added up to 203 against 200, with the benches sharing eight cores, and the longest run (loop at tt) took 25.2 minutes against 30 (doc/datasheet.md, listed in signoff/pending as budget-time). The cuts made and tried are in doc/failures.md.
   * - case 1
     - The ring can rest with equal pairs (n0p = n0n) and never start.
     - high
     - Start input st pulls n0p and n3p low during the bias wait.
     - ``vco_start`` (vco bench, codes 0, 16, 31, 63 from the equal-pair state).
     - Shown: ``vco_start`` met at every corner; without st the ring stays at rest.
   * - case 2
     - An unlock disarmed the loss detector while the outputs could still be on the PLL.
     - high
     - Unlock sets sel and reacquires; the loss detector stays armed until the outputs are wholly
       on bypass.
     - Logic bench, an unlock by missing edges and then the reference stopping.
     - Shown: logic bench ``unlock_stop`` cases pass. Note that sel rises on the unlock edge, so the outputs are on bypass before the reference stops in every case tried.
   * - case 3
     - Near N = 8 fractional the ratio-sum threshold could need a third divider cycle.
     - medium
     - Loss is declared at the second successive unchanged sample, whatever the ratios.
     - Logic bench loss cases at N = 8.01 and 8.05 fractional.
     - Shown: logic bench loss cases at N = 8.01 and 8.05 fractional reach bypass within 3.3 periods.

Review of the first release
---------------------------

RR-1 to RR-23 come from the review of the first release (CI run of commit 341c5a5) and the two
reviews of the plan that followed it. "Open" means that the fix is not in the design yet, and the
row or run that will show it is named. Figures are from the CI run of commit 2f1a1d3 (.ci/run on
a clean clone) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 24 22 13

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - RR-1
     - tt, N = 10, calibrated at −40 °C: every band runs 15 % slower at 125 °C, and a band spans
       only −7.8 to +6.6 % over the window, so the loop unlocks as the die warms.
     - high
     - A regulated ring supply and bands that cover the drift that is left (L17).
     - ``drift_hold`` (model bench: the model's own search at each corner of temperature and
       supply, the picked band ramped at the opposite one).
     - Open: ``drift_hold`` is measured and missed, 26 of 52 checks at tt and ff_cold and 27 at
       ss_hot. The diagonal on which temperature and supply add is lost at every N, and the other
       holds within 0.11 V at tt.
   * - RR-2
     - tt band 32 flattens to 28 MHz/V at +0.4 V, and at ss, 1.14 V, −40 °C both cascodes cut off
       above +0.2 V.
     - medium
     - Cascodes re-sized for a gain within 1.5:1 over the lock range.
     - vco bench ``kvco_ratio_lock`` (\|vd\| ≤ 0.3 V, every band reaching 0.40 to 0.55 GHz);
       crossings.
     - Open: ``kvco_ratio_lock`` is printed (1.40 at tt) but holds no row yet, and the slow and
       cold crossing is still missed (signoff/pending).
   * - RR-3
     - Worst mismatch sample at tt: 3.12° at ck0..ck270, read over 6 cycles.
     - medium
     - 20 cycles from a settled start; a row at the pins; buffers and gate drawn alike.
     - ``quadrature``, ``quadrature_pins``, ``buf_skew``.
     - Open: ``quadrature_pins`` is met since the buffers' first stage was enlarged (row quad
       ss_hot below), but the quad bench still reads 6 cycles and the buffers and gate are not
       drawn.
   * - RR-4
     - model_match scores a model with twice the pump current 11.5 %.
     - high
     - The largest difference at any edge over the settling window, on the model bench's own set.
     - ``model_match`` and the bench's own test.
     - Open: the figure is still the RMS difference (7.8 % at tt).
   * - RR-5
     - The jitter estimate leaves out the common mode, and the divider and detector floor is typed.
     - medium
     - vf and vr carried apart with their own gains; divider and detector simulated.
     - ``jitter_int`` with each source's share.
     - Open.
   * - RR-6
     - Block benches drive clocks from ideal sources and light loads.
     - medium
     - Clocks from the driving cell or through 50 Ω; the ring's load on the filter.
     - The blocks' rows rerun.
     - Open.
   * - RR-7
     - A reference gap during the band search ends in cal_fail with lor low.
     - medium
     - Reference activity in every state (L13).
     - Logic bench cases with a gap in each search phase.
     - Open.
   * - RR-8
     - Writes made while the reference is absent are lost or mixed.
     - medium
     - Writes held until the reference returns, cfg_ack (L14).
     - Logic bench.
     - Open.
   * - RR-9
     - Clock groups leave the Gray buses between the domains unconstrained.
     - medium
     - set_max_delay of one source period, false hold paths.
     - Flow bench slack on those paths.
     - Open.
   * - RR-10
     - The logic bench can judge stale parameter sets.
     - low
     - The model bench prints the distance of its fresh set from the committed one.
     - Project row params_drift.
     - Open.
   * - RR-11
     - The time budget was counted in wall minutes.
     - low
     - Each bench prints its CPU minutes; the whole .ci/run within 180 CPU-minutes.
     - ``/usr/bin/time -v bash .ci/run``.
     - Partly shown: every bench prints its own CPU minutes, children included (``cpu_minutes``),
       and the run-time table sums them. In the CI run of commit c340315 the longest bench (loop
       at tt) printed 14.0 CPU-minutes, and the whole run took 186 CPU-minutes, still over 180
       (signoff/pending).
   * - RR-12
     - Peaking 2.75 dB at pump code 00 (tt) and 2.41 dB at code 11 (ss_hot).
     - medium
     - R1 switched with the pump code (24.4, 17.2, 14.0 and 12.3 kΩ for codes 00 to 11).
     - ``peaking`` over every code; the model bench prints each code's figure.
     - Shown: 1.469 dB at tt, 1.446 dB at ss_hot and 1.444 dB at ff_cold, the worst over the four
       codes (tt: 1.343, 1.411, 1.469, 1.468 dB).
   * - RR-13
     - At three times the gain, a 2.5:1 gain spread and a heavier third pole take peaking to
       2.2 to 3.9 dB.
     - medium
     - Gain within 1.5:1 over \|vd\| ≤ 0.3 V; R3·C3 ≤ 7 ns.
     - ``peaking`` at every code on the re-planned loop.
     - Open: the loop is not re-planned yet.
   * - RR-14
     - Fast relock rejects a retained band that still reaches the target.
     - medium
     - The band's reach judged from its range (L15).
     - ``relock_time``.
     - Open: not built.
   * - RR-15
     - At three times the gain the pump no longer clips, fb slows by up to 200 MHz, and the switch
       takes 4.3 to 5.1 reference periods.
     - high
     - In lock, a dn still high at the next fb rise parks the pump until the loss is resolved.
     - Logic bench park cases (every code, N = 8, 10, 11, the synthetic set ``gain3`` with and
       without the park); project row ``lor_model``; ``lor_switch`` on transistors.
     - Shown: ``lor_model`` 3.02 to 3.05 periods over the four codes at the three corners,
       ``lor_switch`` 2.89 to 2.97 periods on transistors. On ``gain3`` the park takes the worst
       switch from 3.60 to 3.35 periods; the model does not reproduce the review's 4.3 to 5.1.
   * - RR-16
     - One shared duty-cycle detector cannot fit CI.
     - low
     - A detector on each output, the four trims together.
     - The duty bench's CPU minutes.
     - Open: not built.
   * - RR-17
     - Trimmed ahead of the gate, the pins miss the trim.
     - medium
     - The trim found at the pins with sel low.
     - ``duty_trim``.
     - Open: not built.
   * - RR-18
     - The ring is pushed by vdd at 140 %/V (tt).
     - high
     - A regulated ring supply (block reg).
     - vco bench ``pushing_pct_per_v``; ``drift_hold``.
     - Open: 142 %/V at tt. On a branch kept in the history, the ring fed by reg reads 9.9, 12.1
       and 10.5 %/V at tt, ss_hot and ff_cold (vco bench runs, doc/failures.md); it is not in the
       design yet.
   * - RR-19
     - ss, 1.14 V, 125 °C holds the slowest ring with the least headroom.
     - high
     - A supply near 0.95 V, at least 0.17 V across the pass device, the ring re-sized.
     - ``band_high`` and ``drift_hold`` at ss_hot; ``vco_pushing``.
     - Open. On the branch: 212 mV across the pass device at 5.5 mA, band_high 0.796 GHz and
       drift_hold 0 misses at ss_hot (reg and vco bench runs, not CI).
   * - RR-20
     - The control's common mode follows vdd, and the ring hears it as strongly as vd.
     - high
     - vcm taken from the ring's supply.
     - vco bench ``cm_gain_ratio`` and ``vco_pushing``.
     - Open: ``cm_gain_ratio`` 1.04 at tt. On the branch, with vcm at 0.65 of reg's level, the
       ring's common-mode gain is 1.7 times its differential gain and ``vco_cm`` misses (11.8 to
       16.7 %).
   * - RR-21
     - The ring's supply is the loop's most sensitive node, and a stopped ring's load steps when
       st falls.
     - medium
     - Supply noise ≤ 13 nV/√Hz; a dummy load while st = 1.
     - ``jitter_int`` with the supply's share; the coldstart bench's count.
     - Open. On the branch reg reads 7.4 to 11.5 nV/√Hz at worst and lies within 6 mV of its
       running level 1 µs after st falls; the mirror ratio is switched with st in place of a dummy,
       because the stopped ring draws 1.7 times its running current.
   * - RR-22
     - Buffers on vdd fed from the ring's lower supply move the duty cycle by 4.5 to 5.5 %.
     - medium
     - A first stage that crosses at the ring's own crossing.
     - The quad bench's untrimmed duty cycle; ``duty_trim``.
     - Open. On the branch the buffers' first stage is a differential pair on each cell's nodes,
       and the quad bench reads an untrimmed duty cycle within 1.3 % of 50 % at tt.
   * - RR-23
     - drift_hold over every band and control point would not fit CI.
     - low
     - In CI only the bands that the search picks, one ramp each at the opposite corner; the full
       sweep in ``make drift-sweep``.
     - The model bench's CPU minutes.
     - Partly shown: in CI the drift part took 10.2 to 11.9 CPU-minutes a corner, 32.9 over the
       three corners against the 24 that the review left for it, and the filter fault runs it
       again. The full sweep (``make drift-sweep``, 40.9 CPU-minutes at tt) runs outside CI.
   * - div start
     - Cell 0 held (a0 low; s0, m0, fb, w0 high) under a running clock: no fb after power-up at
       N = 9, 11.
     - high
     - m0 cleared after one high period.
     - ``div_held``, ``powerup_count``.
     - Shown: met at every corner, CI run of commit c340315.
   * - quad ss_hot
     - Sample 12 at ss_hot: 3.10° at q0..q270, the buffers' first stage adding all but 0.85°.
     - medium
     - First stage at 7/3 µm, L = 0.26 µm.
     - ``quadrature``, ``quadrature_pins_corners``.
     - Shown: 1.69° and 2.14° at worst, CI run of commit c340315.

Departures from the plan
------------------------

The oscillator's controls are wired the other way round from the plan's words: vf drives the
latch's PMOS cascodes and vr its NMOS ones. Starving the latch speeds the ring, so with the plan's
wiring the speed fell as vf − vr rose (0.58 to 0.50 GHz); with this wiring it rises with vf − vr,
as the port table and the pump's polarity ask.

The band code has six bits (b5..b0). A five-bit bank stepped by up to about 7 % where bands reach
0.40 to 0.55 GHz, because the fastest band runs 1.9 times faster at ff_cold than at ss_hot.

The divider applies p one fb period after it is set (p is sampled 3.2 to 3.9 input periods after
fb rises and applies to the next period), so that the first cell's modulus path has two input
periods at 1.5 GHz.

In the band search a count at or above its target keeps the bit, not only a count above it. A
band up to one count fast can read as equal, and the search then ended one band fast without
counting the band just below the target.

The filter's R1 is 14.5 kOhm and C1 43 pF, 10 % and 20 % above the first design, because the
loop model's peaking reached 2.16 dB at the fast end of the window near N = 8.

The third pole's floating capacitor is 65 fF, not 0.30 pF. The ring's cascode gates load vf and vr
with 0.36 to 0.63 pF each, which is most of the third pole's capacitance.

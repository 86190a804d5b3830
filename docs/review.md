# Hoira review table

Each finding of the design review of the plan (Hoira design review of the plan, DR-1 to DR-9) and
of the second review of the plan (cases 1 to 3), with the test or run that shows it and its state.
"Done" means the named test or run exists and passed in the run named; anything else says which
part of which issue will do it. Rows of signoff/hoira.toml are named as `row` (bench.figure).

## Design review of the plan

| finding | fix in the design | test or run that shows it | state |
|---|---|---|---|
| DR-1 fractional band search aims at nint·50 MHz | search compares nint·count with 64·nint + frac[15:10] | logic bench around the model and model lock_time at N = 8.99, 9.99, 10.37, 10.99 at all three corners | open: the logic and the model come in the next issue |
| DR-2 loss of reference detected too late | divider holds fb high and low ≥ 2 input periods; Gray count sampled on fb's falling edge; threshold nint + 6 | `div_fb_high`, `div_fb_low` (div bench, every corner); logic bench stopping the reference at random phases; lor_periods in the loop run | part: `div_fb_high`, `div_fb_low` met at every corner (whole input periods counted; the raw shortest high time, 1.86 periods at 1.5 GHz ss_hot in the CI run of commit 7fb9c9d, is printed beside); the logic bench and lor_periods come in the next issue |
| DR-3 band search sets cal_fail where calibration could succeed | steps ≤ 4 % where bands reach 0.40–0.55 GHz; nearer of kept code and slower neighbour; accept ±4 counts | `vco_step` (vco bench, every corner); logic bench sweeping the target across two band steps | part: a sixth band bit (b5) keeps the steps under 4 %: `vco_step` met at every corner; the logic bench comes in the next issue |
| DR-4 band plan fails once the ring is extracted | each ring node carries the load that slows the fastest band to 0.7 of its bare speed; layout k ≥ 0.7 | vco bench at every corner on the loaded schematic, printing k_loaded (bare against loaded); the same bench on the extracted netlist | part: the loaded schematic at every corner (k_loaded 0.695 to 0.709 in the CI run of commit 7fb9c9d, docs/datasheet.md); the extracted ring in issue 3 of the plan |
| DR-5 control common mode undefined during band search | preset ties ap, an, vf, vr to vcm; hold parks only the differential current, the CMFB keeps acting | `cp_function` (cp bench: hold, CMFB, preset); `coldstart_cm` (coldstart bench: vf, vr within ±20 mV of vdd/2 at the end of the bias wait; band count 2 µs after release) ; vco bench common-mode sweep ±0.2 V | part: `cp_function`, `coldstart_cm` and `coldstart_count` at every corner; the vco bench's ±0.2 V common-mode sweep is not built yet |
| DR-6 lock stays high without reference; outputs return to an unlocked PLL | detector armed only while locked; lor sticky; lock = lock_q and not lor; sel clears only after lock | logic bench with the reference missing 2, 3 and 20 periods | open: the logic comes in the next issue |
| DR-7 the whole transistor loop may not fit CI's time | loop bench budget 20 min a corner; two-run form if needed | each bench's run time, recorded in the datasheet; a 200 ns slice measured first | done for this issue: the whole transistor loop runs at 1.0 to 2 s a simulated ns (the transistor runs in docs/datasheet.md; a 200 ns slice at tt in 400 s on a busy machine), so one 4.4 µs run would take 1.2 to 2.5 h a corner; the loop bench uses the two-run form (settling run, transistor run), rows loop_count and loop_sign are the project's own until the specification's owner adds them to the locked limits |
| DR-8 loop-gain spread leaves too little for peaking | Icp from an rppd reference of R1's kind; Kvco within 1.5:1 over the central ±0.2 V | cp bench (Icp from rppd); vco bench kvco_ratio_central; model peaking at all corners | part: Icp from an rppd reference (cp bench in the CI run of commit 7fb9c9d: 81/101/125 µA at ss_hot/tt/ff_cold, with R1 of the same kind); `vco_kvco_spread` (central ±0.2 V) met at every corner; peaking needs the model (next issue) |
| DR-9 output gate hangs when bypass stops the oscillator | switch detects a stopped phase with the bypass clock; the oscillator is stopped only after ack | `outgate_function`, `outgate_pulse` (outgate bench, every corner, with the oscillator stopping 1 ns after sel); logic bench | part: `outgate_function`, `outgate_pulse` met at every corner (a timer started by sel drops a stopped phase); the logic bench in the next issue |

## Second review of the plan

| case | state |
|---|---|
| 1 the ring can power up in a stable equal-pair state | held: without st the ring stays at rest from the equal-pair state at every corner (vco bench log). Fixed: the vco has a start input st that pulls two ring nodes low; `vco_start` (vco bench, every corner, codes 0, 16, 31, 63) starts from the equal-pair state |
| 2 unlock disarms the loss detector while the outputs may be on the PLL | held for the plan (read, not simulated: the logic is not built). Not built yet: the rule is in docs/logic.md; pending row review2-case2 |
| 3 near N = 8 fractional, loss detection can take a third divider cycle | held for the plan (read, not simulated: the logic is not built). Not built yet: the rule is in docs/logic.md; pending row review2-case3 |

## Departures from the architecture's text

- The oscillator's controls are wired the other way round from the architecture's words: vf
  drives the latch's PMOS cascodes and vr its NMOS ones. Starving the latch speeds the ring, so
  with the architecture's wiring speed fell as vf − vr rose (0.58 to 0.50 GHz); with this wiring
  speed rises with vf − vr, as the architecture's port table and the pump's polarity ask.
- The band code has six bits (b5..b0): a five-bit bank stepped up to about 7 % where bands reach
  0.40–0.55 GHz, because the fastest band runs 1.9 times faster at ff_cold than at ss_hot.
- The divider applies p one fb period after it is set (p sampled 3.1 to 3.9 input periods after fb
  rises, applied to the next period), so that the first cell's modulus path has two input periods
  at 1.5 GHz.

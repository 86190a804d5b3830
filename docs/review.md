# Hoira review table

Each finding of the design review of the plan (Hoira design review of the plan, DR-1 to DR-9) and
of the second review of the plan (cases 1 to 3), with the test or run that shows it and its state.
"Done" means the named test or run exists and passed in the run named; anything else says which
part of which issue will do it. Rows of signoff/hoira.toml are named as `row` (bench.figure).

## Design review of the plan

| finding | fix in the design | test or run that shows it | state |
|---|---|---|---|
| DR-1 fractional band search aims at nint·50 MHz | search compares nint·count with 64·nint + frac[15:10] | logic bench around the model and model lock_time at N = 8.99, 9.99, 10.37, 10.99 at all three corners | open: the logic and the model come in the next issue |
| DR-2 loss of reference detected too late | divider holds fb high and low ≥ 2 input periods; Gray count sampled on fb's falling edge; threshold nint + 6 | `div_fb_high`, `div_fb_low` (div bench, every corner); logic bench stopping the reference at random phases; lor_periods in the loop run | part: the divider's fb widths are in this issue; the logic and lor_periods come in the next issue |
| DR-3 band search sets cal_fail where calibration could succeed | steps ≤ 4 % where bands reach 0.40–0.55 GHz; nearer of kept code and slower neighbour; accept ±4 counts | `vco_step` (vco bench, every corner); logic bench sweeping the target across two band steps | part: the band steps are in this issue; the logic bench comes in the next issue |
| DR-4 band plan fails once the ring is extracted | each ring node carries the load that slows the fastest band to 0.7 of its bare speed; layout k ≥ 0.7 | vco bench at every corner on the loaded schematic, printing k_loaded (bare against loaded); the same bench on the extracted netlist | part: loaded schematic in this issue; the extracted ring in issue 3 of the plan |
| DR-5 control common mode undefined during band search | preset ties ap, an, vf, vr to vcm; hold parks only the differential current, the CMFB keeps acting | `cp_function` (cp bench: hold, CMFB, preset); `coldstart_cm` (coldstart bench: vf, vr within ±20 mV of vdd/2 at the end of the bias wait; band count 2 µs after release) ; vco bench common-mode sweep ±0.2 V | part: see the state column of the run table below |
| DR-6 lock stays high without reference; outputs return to an unlocked PLL | detector armed only while locked; lor sticky; lock = lock_q and not lor; sel clears only after lock | logic bench with the reference missing 2, 3 and 20 periods | open: the logic comes in the next issue |
| DR-7 the whole transistor loop may not fit CI's time | loop bench budget 20 min a corner; two-run form if needed | each bench's run time, recorded in the datasheet; a 200 ns slice measured first | see docs/datasheet.md |
| DR-8 loop-gain spread leaves too little for peaking | Icp from an rppd reference of R1's kind; Kvco within 1.5:1 over the central ±0.2 V | cp bench (Icp from rppd); vco bench kvco_ratio_central; model peaking at all corners | part: the circuits are in this issue; peaking needs the model (next issue) |
| DR-9 output gate hangs when bypass stops the oscillator | switch detects a stopped phase with the bypass clock; the oscillator is stopped only after ack | `outgate_function`, `outgate_pulse` (outgate bench, every corner, with the oscillator stopping 1 ns after sel); logic bench | part: the gate is in this issue; the logic bench in the next |

## Second review of the plan

| case | state |
|---|---|
| 1 the ring can power up in a stable equal-pair state | the vco has a start input st that forces one cell's outputs apart during the bias wait; `vco_start` (vco bench, every corner) starts from the equal-pair state |
| 2 unlock disarms the loss detector while the outputs may be on the PLL | not built yet: the rule (on unlock set sel and reacquire; keep the loss detector armed until ack shows bypass) is written into the logic's plan; listed in signoff/pending |
| 3 near N = 8 fractional, loss detection can take a third divider cycle | not built yet: the rule (declare loss at the second successive unchanged sample) is written into the logic's plan; listed in signoff/pending |

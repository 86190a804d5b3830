# Hoira control logic

The control logic (`rtl/`, top `hoira_ctrl`) starts the loop, calibrates the oscillator band,
detects lock and its loss, drives the output gate and runs the fractional modulator. It is
synthesisable SystemVerilog, one module a file, in two clock domains. The reference domain,
clocked by ref, holds the mode register, the sequencer, the band search and the lock detector.
The divider domain, clocked by fb, holds the modulator, the fb edge counter, the
loss-of-reference detector and the pump park. Every flip-flop is reset asynchronously by rst_n, and each domain
releases its reset through its own two-stage synchroniser, so the outputs are defined with no
clock running. The output gate's rstb is rst_n itself, outside this block.

| module | domain | contents |
|---|---|---|
| hoira_ctrl | both | top level, wiring and the three output terms that lor forces |
| hoira_sync | any | two-flop synchroniser, rising or falling edge, also used for reset release |
| hoira_gray | any | Gray counter with a registered output |
| hoira_mode | ref | write toggle, input synchronisers, range check, mode register |
| hoira_sequencer | ref | bias wait, acquisition, lock, unlock, mode changes, bypass, reference return |
| hoira_search | ref | band search and calibration check |
| hoira_lock | ref | lock and unlock detection on pe |
| hoira_mash | fb rising | MASH 1-1-1, p = nint + y |
| hoira_lor | fb falling | loss-of-reference detector |
| hoira_park | fb rising | pump park on a missing reference edge |

## Ports

| port | direction | width | description |
|---|---|---|---|
| ref | in | 1 | reference clock, 50 MHz (an escaped identifier, `\ref `, in SystemVerilog) |
| fb | in | 1 | divider output |
| rst_n | in | 1 | asynchronous reset, active low |
| pe | in | 1 | phase-error flag, registered on ref by the detector |
| dn | in | 1 | the detector's dn, set by an fb rise and cleared after the reference edge that answers it |
| ack | in | 1 | output gate acknowledge, asynchronous; equals sel once the switch is complete |
| cfg_wr | in | 1 | write toggle, asynchronous |
| cfg_mode | in | 2 | mode of the write |
| cfg_nint | in | 4 | integer part of N |
| cfg_frac | in | 16 | fraction of N in units of 2^-16 |
| cfg_icp | in | 2 | pump current code |
| band | out | 6 | oscillator band, 0 fastest |
| p | out | 4 | divider ratio, nint + modulator output |
| hold | out | 1 | pump differential current parked, also while a reference edge is missing in lock |
| preset | out | 1 | filter tied to vcm |
| win | out | 1 | wide pe window (fractional mode) |
| sel | out | 1 | output gate select, 1 for the bypass clock |
| en | out | 1 | bias enable |
| st | out | 1 | oscillator stopped |
| icp | out | 2 | pump current code, equal to cfg_icp |
| lock | out | 1 | loop locked |
| cal_fail | out | 1 | calibration or acquisition failed |
| lor | out | 1 | loss of reference, sticky until the reference returns |
| cfg_err | out | 1 | last write refused |

## Mode register

A write is made by setting cfg_mode, cfg_nint and cfg_frac and then toggling cfg_wr. The data
must be valid no later than the toggle and held for four reference cycles after it. The toggle
and the data pass through two-flop synchronisers, and the data are taken one cycle after the
toggle is seen, about five reference cycles after the toggle.

| cfg_mode | mode | valid N |
|---|---|---|
| 00 | integer | nint 8 to 11, frac ignored |
| 01 | fractional | nint 8 to 10, or nint 11 with frac 0 |
| 10 | bypass | any, only the mode is stored |
| 11 | refused | none |

A refused write leaves the register unchanged and sets cfg_err, which stays set until the next
valid write. The register resets to integer mode, nint 10, frac 0. Reset leaves one write pending,
so the cfg inputs present when rst_n rises are taken as the first write during the bias wait. A
cold start at N therefore needs only the cfg inputs set and rst_n released.

The settings that the search and the modulator use are a second copy, loaded from the register
only once the outputs are on bypass.

## Status outputs

| output | set | cleared |
|---|---|---|
| lock | 32 consecutive reference cycles with pe low during acquisition | unlock, loss of reference, a mode write, reset |
| cal_fail | calibration outside tolerance, or a second acquisition timeout | a valid mode write, reset |
| lor | two successive unchanged samples of the reference count | the reference domain's acknowledge after the reference returns, reset |
| cfg_err | a refused write | a valid write, reset |

## Sequence

| state | en | st | preset | hold | sel | modulator, win | leaves when |
|---|---|---|---|---|---|---|---|
| reset | 0 | 1 | 1 | 1 | 1 | 0 | rst_n rises |
| bias wait | 1 | 1 | 1 | 1 | 1 | 0 | 50 cycles with en = 1 |
| band search | 1 | 0 | 1 | 1 | 1 | 0 | search done |
| acquire | 1 | 0 | 0 | 0 | 1 | fractional | lock found, or 512 cycles |
| locked | 1 | 0 | 0 | 0, 1 while parked | 0 | fractional | 4 of the last 16 cycles with pe high |
| failed | 1 | 1 once on bypass | 1 | 1 | 1 | 0 | a valid write |
| bypass | 0 once on bypass | 1 once on bypass | 1 | 1 | 1 | 0 | a valid write |
| switch | held | held | held | held | 1 | held | ack shows bypass |
| return | held | held | held | 1 | 1 | held | lor cleared |

After reset the sequencer waits 50 reference cycles (1 µs) with the bias on and the oscillator
stopped. It then starts the oscillator and searches for the band.

The band search is a 6-bit successive approximation, most significant bit first, from code 32.
Each trial sets the code, waits, and counts fb edges over 32 reference cycles with the modulator
off, so p = nint. In integer mode the count is compared with 32. In fractional mode nint times the
count is compared with 32·nint + (32·frac >> 16), so the search aims at N·50 MHz with the ratio
fixed at nint. A count at or above the target keeps the bit (the slower code). The fb count is a
Gray counter on fb read through a synchroniser in the reference domain, so a trial waits two
cycles after the code changes before its window opens, and the first trial waits eight cycles
for the ring to start.

A count equal to the target can come from a band up to one count slower than the target, never
faster. The kept code is therefore the last band faster than the target or the one after it, or,
where a band step is under 1/32 (the fast corner), one of the two after it. The kept code and its
two neighbours are then each counted over 64 reference cycles and compared with
64·nint + (64·frac >> 16), and the nearest of the three counted is kept. Where band steps are
under 1/32 that code can lie two bands from the band nearest the target. The last trial's window is extended to 64
cycles, because its code is the kept code or its slower neighbour. If the nearest count is more
than 4 counts from the target, cal_fail is set and the outputs stay on bypass.

| search step | reference cycles |
|---|---|
| first trial, start wait and window | 8 + 32 |
| five further trials | 5 × (2 + 32) |
| extension of the last trial to 64 | 32 |
| two further codes | 2 × (2 + 64) |
| start of the search and hand-over to acquisition | 2 |
| whole search, oscillator start to acquisition | 376 (7.5 µs) |

With the kept code at 0 or 63 only one neighbour is counted and the search takes 310 cycles.
With the reset release and the bias wait, acquisition starts 429 cycles (8.6 µs) after rst_n rises.

During acquisition preset and hold are released and, in fractional mode, the modulator runs (its
enable synchronised to fb) and win is set. Lock is declared after 32 consecutive cycles with pe
low, and sel then falls. Without lock within 512 cycles the search is repeated once, and a second
timeout sets cal_fail. When 4 of the last 16 cycles show pe high, lock falls, sel rises and the
loop reacquires with the band kept. sel falls again only when lock is declared again.

## Mode changes and bypass

A valid write in integer or fractional mode sets sel and waits for ack to show bypass, then loads
the new setting, turns the modulator off and searches again, after the rest of the bias wait if
the bias was off. A bypass write sets sel and, once ack shows bypass, stops the oscillator and
then the bias (st = 1, en = 0). Leaving bypass starts again at the bias wait. A write that
arrives during a search restarts it with the new setting.

ack is asynchronous and lags sel. After any change of sel the sequencer acts on ack only once the
synchronised ack has equalled the new sel at two successive cycles, the first of them at least
three cycles after the change. A stale ack from the previous switch therefore can't stop the
oscillator while the outputs are still on the loop.

## Loss of reference

A 2-bit Gray count of reference edges is sampled on fb's falling edge by one flip-flop and
compared one fb period later, which resolves the sample. Loss is declared at the second
successive sample equal to the one before it. The detector is armed whenever the outputs are not
wholly on bypass (armed = not (sel and ack)), so it stays armed through an unlock until the gate has
switched. Two divider cycles span at least 1.44 reference periods, so a running reference always
moves the count between two samples.

On loss, lor is set and forces sel and hold at once through two OR gates, since the reference
domain has stopped, and lock falls with it. When the reference returns, the reference domain sees
lor, sets its own sel and hold, acknowledges lor and waits for it to clear. It then reacquires
with the band kept, or searches again if the search had not finished. sel falls only when lock
is declared again. With the oscillator stopped fb can't clear lor, so the handshake runs only in
states where the oscillator runs.

## Pump park

Until loss is declared, the detector's dn stays on and the pump drives vd down, so fb slows and
the loss detector's samples come later. In lock the pump is therefore parked at the first sign of
a missing reference edge. dn is sampled on every rising edge of fb. The detector's own dn rise for
that edge comes at least 158 ps later, so the sample shows whether the previous fb edge has been
answered by a reference edge. In lock that dn pulse ends within 5.5 ns, and a dn still high at the
next fb rise means that a reference edge is missing. The park flop then raises hold, which parks
the pump's differential current, one fb period after the fb edge that the missing reference edge
should have met.

The park is released at the first fb rise that finds dn low, which follows the first reference
edge to return, and whenever lock falls. By then lor holds the pump during a loss, and the
reference domain holds it until the loop has reacquired. Lock reaches the flop through a two-flop
synchroniser on fb's rising edge, and the flop's input is held low outside lock, so a dn edge near
fb during acquisition can't disturb it.

| parameter set | pump code | switch to ckbyp, parked | without the park | droop, parked | without the park |
|---|---|---|---|---|---|
| three times the tuning gain, a third of ff_cold's pump current | 11 | 3.35 periods | 3.60 periods | 110 MHz | 146 MHz |

The table gives the model's worst of 8 phases at N = 8 (logic bench, cases `park_matters`), in
reference periods from the first missing edge to the first full bypass pulse on every output,
with at least 11.5 ns counted from sel for the output gate. The droop is the oscillator's largest
fall below its locked frequency.

## Clock-domain crossings

| signal | from | to | method |
|---|---|---|---|
| cfg_wr, cfg_mode, cfg_nint, cfg_frac | pins | ref | two-flop synchronisers, data taken one cycle after the toggle |
| ack | gate | ref | two-flop synchroniser, qualified after sel changes |
| fb edge count | fb | ref | 8-bit Gray counter, two-flop synchroniser |
| lor | fb | ref | two-flop synchroniser |
| lock | ref | fb | two-flop synchroniser, rising edge, for the park |
| dn | detector | fb | sampled on fb's rise ahead of the dn rise that the same edge starts (input delay 0.15 to 5.5 ns) |
| modulator enable | ref | fb | two-flop synchroniser |
| active nint, frac | ref | fb | static while the outputs are on the loop, changed only on bypass |
| reference count | ref | fb | 2-bit Gray counter, one flip-flop resolved over an fb period |
| sel, ack, lor acknowledge | ref, gate | fb | two-flop synchronisers on fb's falling edge |
| cfg_icp | pins | icp | wire |

fb runs at up to 150 MHz before lock and 110 MHz after it, and ref at 50 MHz.

## Checks

`verilator --lint-only -Wall --top-module hoira_ctrl rtl/*.sv` gives no warning, Yosys reads and
synthesises the design with `read_slang`, and Icarus compiles it with `-g2012`. The reset test
(`tests/logic/reset.sh`) runs `hoira_ctrl` in Icarus from unknown flip-flop states with the
reference and fb running and with both held low. It checks every output bit in reset, 0.1 µs and
3 µs after release, and prints the total as `unknown_outputs`, which must be 0.

# Hoira control logic: the rules it is built to

The logic (`rtl/`, top `hoira_ctrl`) follows the Hoira architecture, section 3. This page holds
the rules added since, so that the next issue builds them in; each is also a row of
signoff/pending until it is built and shown by its test.

Built now: the MASH 1-1-1 (`rtl/hoira_mash.sv`), clocked on fb's rising edge, with its Verilator
self-check (tests/mash) and its co-simulation with the transistor divider (bench `mashdiv`).
Not built yet: the mode register, sequencer, band search, lock detector and loss-of-reference
detector.

## Rules from the second review of the plan

- **Unlock moves the outputs to bypass (case 2).** When the lock detector declares unlock
  (pe high in 4 of 16 cycles) while the outputs are on the PLL, the sequencer sets sel = 1 and
  reacquires with the band kept; sel clears only after lock is declared again. The
  loss-of-reference detector stays armed from lock until ack shows that all four outputs are on
  bypass, not only while lock is high, so a reference that stops during a relock still moves the
  outputs to bypass within four reference periods. Test: logic bench, an unlock made by missing
  reference edges, then the reference stops: sel set, outputs on bypass within 4 T_ref.
- **Loss at the second unchanged sample (case 3).** The detector declares loss of reference at
  the second successive fb-falling-edge sample in which the reference's Gray count has not
  changed, whatever the sum of the applied ratios. In lock two divider cycles span at least
  2·N − 4 oscillator periods, more than one reference period, so a running reference always
  changes the count between two samples and this cannot trip falsely. Test: logic bench stopping
  the reference at random phases at N = 8.05 fractional (the case that needed a third cycle with
  the ratio-sum threshold), 8, 10, 11 integer and 8.01, 10.37, 10.99 fractional: lor within 3.5
  T_ref; no false loss in 10^5 locked fractional cycles.

## Rules from the blocks as built

- The divider applies p one fb period late: the ratio set just after fb rise k sets the period
  from fb rise k+1 to k+2 (spice/div.sp). The modulator's sequence is therefore the divider's one
  period later; the co-simulation compares them so.
- The oscillator has a start input st (second review, case 1): the sequencer holds st high
  during the bias wait and after any restart from bypass, and low otherwise.
- The band code has six bits, b5..b0 (a five-bit bank stepped over 4 %, DR-3); frequency falls
  as the code rises. The band search is a 6-bit successive approximation (one more 72-cycle step,
  1.44 µs, inside the 20 µs lock budget).
- The modulator's enable, nint and frac change only while the outputs are on bypass, and enable
  is synchronised to fb (rtl/hoira_mash.sv).

* outgate: glitch-free output gate of Hoira, one switch per output phase (Hoira architecture,
* section 2; design review, DR-9).
*
*   q0 q90 q180 q270  PLL phases from vco_buf, full-swing CMOS, 0.40-0.55 GHz
*   ckbyp             bypass clock, 0.50 GHz
*   sel               1: outputs on ckbyp, 0: outputs on the PLL phases (any time, asynchronous)
*   rstb              active-low asynchronous reset
*   ck0..ck270        outputs, each drives 50 fF (+20 fF wire); 10-90% edges 60 ps at tt, about
*                     80 ps at ss_hot, 45 ps at ff_cold
*   ack               1 when all four outputs are on ckbyp, 0 when all four are on the PLL.
*                     In between it shows 'not there yet', i.e. ~sel: with sel = 1 it is 0 until
*                     all four are on ckbyp; with sel = 0 it is 1 until all four are on the PLL.
*                     So ack = sel exactly when the switch that sel asks for has finished. Its
*                     gate has a consensus term, so it does not glitch when sel moves.
*
* Each switch k:  ck_k = q_k & ena_k  |  ckbyp & enb, as two NAND levels: qn_k = ~(q_k & ena_k),
*   gn_k = ~(ckbyp & enb), ck_k = ~(qn_k & gn_k). ckbyp is gated on its own so that, while enb = 0,
*   gn_k is held high and the bypass clock's level and edges cannot move the PLL edges (sharing an
*   AOI22 with q_k, they moved them by up to 28 ps). Both paths have the same two stages.
*   ena_k: da = ~sel & ~b1 & ~enb through two flip-flops clocked on q_k's falling edges (FA1_k
*          giving a1_k, FA2_k giving ena_k): it changes only just after q_k falls, while q_k is
*          low, so no q_k pulse is cut.
*   enb:   sel & (every a1_k and ena_k = 0) through two flip-flops clocked on ckbyp's falling
*          edges (B1 giving b1, B2 giving enb), shared by the four switches: it changes only while
*          ckbyp is low.
*   So going to bypass each PLL phase stops on its low level after two of its falling edges, and
*   the bypass clock starts on its low level after two of its own falling edges once all four are
*   stopped; coming back, ckbyp stops first (two ckbyp falls) and then each phase starts after
*   two of its own falls. Each side starts only when the other's two stages are both 0, so enb and
*   ena_k are never 1 together, even when sel is withdrawn half-way through a switch.
*
* Stopped oscillator (DR-9): a timer, started by sel, clears every FA1_k/FA2_k asynchronously
*   (rsta) when it expires, disengaging any phase that has not stopped by itself. The timer is a
*   plain RC (rhigh + MIM) charged through a PMOS while sel = 1 and emptied by an NMOS at once when
*   sel = 0; it expires tm = 13.0 ns after sel at tt, 14.7 at ss_hot, 10.1 at ff_cold.
*   Why no pulse is short:
*   - A running phase (period T <= 2.5 ns) gives its two falling edges within 2T + setup
*     <= 5.3 ns of sel, so its ena_k is already 0 when rsta rises: rsta changes nothing for it.
*   - A phase that has stopped: if frozen low, ck_k is already low and stays low. If frozen high,
*     its last rising edge came at most 1.5T = 3.75 ns after sel (before its first fall after
*     sel, or within T/2 after it), so its last high pulse lasts at least tm - 3.75 ns > 5 ns.
*   - After that, ck_k is low until enb rises two ckbyp falls later and ckbyp rises: a low pulse
*     of at least 1.5 ckbyp periods (3 ns).
*   When sel falls rsta falls within 1.1 ns (0.7 ns at tt) and the timer empties: a PLL phase can
*   restart only after two ckbyp falls and one of its own (over 2.5 ns), so rsta never acts on a
*   restarted phase, and every sel that finds a phase running starts a whole new timer. The
*   phases are assumed to run at 0.40 GHz or faster whenever sel rises with the outputs on the
*   PLL (true in every mode of the logic).
*
* Reset (rstb = 0): every a1_k and ena_k is cleared (through rsta), and b1 and enb are cleared:
*   all four outputs are held low. After rstb rises with sel = 1 (the sequencer's reset state) the
*   outputs start on ckbyp on its low level after two of its falling edges, so the bypass clock
*   starts cleanly even from an unknown power-up state. Entering reset is asynchronous and may
*   cut the pulse that is running at that moment.
*
* Flip-flops: C2MOS master-slave (clocked inverters), falling-edge: the master is transparent while
*   the clock is high, the slave while it is low. Dynamic storage is fine: every clock runs at
*   >= 0.40 GHz; a phase that freezes is cleared by rsta. C2MOS is race-free under clock/clock-bar
*   overlap, so one small inverter per clock domain makes the clock-bar.
*   Master stacks 2 series: N 0.5u, P 1.0u; slave with reset 3 series P: 1.2u; reset pull-down 0.5u;
*   the slaves that drive ena_k are wider, and enb has a buffer (below).
*   All minimum length: speed, not matching, matters here.
*
* Wire loads (architecture, section 4): each internal net carries 5 fF + 2 fF for each gate input
*   it drives (a clocked inverter counts as one gate), as plain capacitors marked 'wire load'.
*   Nets at the ports are between blocks: their 20 fF live in the bench and the top.
*
* Devices: 4 x 34 (switch) + 30 (ckbyp flip-flops, enb buffer) + 56 (shared logic) = 222 transistors,
*   one rhigh and one MIM capacitor.

.subckt outgate q0 q90 q180 q270 ckbyp sel ack ck0 ck90 ck180 ck270 rstb vdd vss

* ---------------------------------------------------------------- shared control
* rst = ~rstb; selb = ~sel: small inverters, loads well under 20 fF
XMrstP rst rstb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMrstN rst rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_rst rst vss 11f   $ wire load: B1 and B2 reset, rsta NOR
XMselbP selb sel vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMselbN selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_selb selb vss 11f   $ wire load: timer, ack gate

* da = ~sel & ~b1 & ~enb: the PLL side's request, to the four FA1 masters (NOR3, series P 2.4u).
* b1 is in it as well as enb, so a PLL phase cannot restart while a ckbyp pulse is still on its way
* (sel withdrawn after B1 has taken it)
XMdaP1 da1 sel vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMdaP2 da2 b1 da1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMdaP3 da enb da2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMdaN1 da sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdaN2 da b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdaN3 da enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_da da vss 13f   $ wire load: four FA1 masters

* The bypass side's permission: no PLL phase enabled (nonea) and none on its way (none1), i.e.
* every ena_k and every a1_k low; a1_k is in it so that a phase restart that sel withdraws
* (a1_k already taken) cannot overlap a ckbyp pulse. Two NOR4s, four series P at 2u.
XMnoP1 no1 ena0 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMnoP2 no2 ena90 no1 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMnoP3 no3 ena180 no2 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMnoP4 nonea ena270 no3 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMnoN1 nonea ena0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnoN2 nonea ena90 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnoN3 nonea ena180 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnoN4 nonea ena270 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_nonea nonea vss 7f   $ wire load: B1 master
XMn1P1 n11 a10 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMn1P2 n12 a190 n11 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMn1P3 n13 a1180 n12 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMn1P4 none1 a1270 n13 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMn1N1 none1 a10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMn1N2 none1 a190 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMn1N3 none1 a1180 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMn1N4 none1 a1270 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_none1 none1 vss 7f   $ wire load: B1 master

* nanda = not all ena_k high (NAND4, four series N at 1u): ack's 'still leaving the PLL' input
XMnaP1 nanda ena0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMnaP2 nanda ena90 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMnaP3 nanda ena180 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMnaP4 nanda ena270 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMnaN1 nanda ena0 na1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMnaN2 na1 ena90 na2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMnaN3 na2 ena180 na3 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMnaN4 na3 ena270 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_nanda nanda vss 9f   $ wire load: ack gate (two inputs)

* ack = sel.enb | selb.nanda | enb.nanda (the last, consensus, term keeps ack high while sel
* falls in bypass). ackb complex gate: N pairs of 2 in series at 1u, P 3 series groups at 3u;
* then a 1u/2u inverter for the 20 fF line to the logic.
XMakN1 ackb sel ak1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMakN2 ak1 enb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMakN3 ackb selb ak2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMakN4 ak2 nanda vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMakN5 ackb enb ak3 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMakN6 ak3 nanda vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMakP1 ak4 sel vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
XMakP2 ak4 enb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
XMakP3 ak5 selb ak4 vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
XMakP4 ak5 nanda ak4 vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
XMakP5 ackb enb ak5 vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
XMakP6 ackb nanda ak5 vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
Cw_ackb ackb vss 7f   $ wire load: ack inverter
XMackP ack ackb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMackN ack ackb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* DR-9 timer: x rises through R.C (rhigh 0.5u x 30u, about 80k, and 150 fF: tau 12 ns) after sel
* rises, and is emptied by a 1u NMOS when sel falls. rhigh (1360 ohm/sq) keeps the
* resistor short; its +-25% and the MIM's +-10% leave tm well above the 5.3 ns it must exceed.
XMtmP tm1 selb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XRtm tm1 x vss rhigh w=0.5e-6 l=30e-6
XCtm x vss cap_cmim w=10e-6 l=10e-6
XMtmN x selb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_x x vss 7f   $ wire load: rsta NOR
* rsta = x | rst: clears every FA1_k/FA2_k (NOR2 + inverter; the inverter drives 8 slaves)
XMnrP1 nr1 x vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMnrP2 nr rst nr1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMnrN1 nr x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnrN2 nr rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_nr nr vss 7f   $ wire load: rsta inverter
XMraP rsta nr vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMraN rsta nr vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_rsta rsta vss 21f   $ wire load: eight FA slaves

* ---------------------------------------------------------------- ckbyp domain
* ckb = ~ckbyp for the C2MOS clock-bar of B1 and B2: 0.5u/1u
XMckbP ckb ckbyp vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMckbN ckb ckbyp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_ckb ckb vss 13f   $ wire load: 4 clocked inverters

* B1: captures sel & nonea & none1 at ckbyp's fall, slave cleared by rst. Master is a clocked
* NAND3 (4 series N at 1u)
XMb1mP1 b1m1 sel vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMb1mP2 b1m1 nonea vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMb1mP4 b1m1 none1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMb1mP3 mb1 ckb b1m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMb1mN3 mb1 ckbyp b1m2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMb1mN2 b1m2 sel b1m3 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMb1mN1 b1m3 nonea b1m4 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMb1mN4 b1m4 none1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_mb1 mb1 vss 7f   $ wire load: B1 slave
XMb1sP1 b1s1 mb1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb1sP3 b1s3 rst b1s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb1sP2 b1 ckbyp b1s3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb1sN2 b1 ckb b1s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb1sN1 b1s2 mb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb1sNr b1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_b1 b1 vss 9f   $ wire load: B2 master, da

* B2: b1 -> enb0 at the next ckbyp fall; slave cleared by rst (3 series P at 1.2u)
XMb2mP1 b2m1 b1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMb2mP2 mb2 ckb b2m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMb2mN2 mb2 ckbyp b2m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb2mN1 b2m2 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_mb2 mb2 vss 7f   $ wire load: B2 slave
XMb2sP1 b2s1 mb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb2sP3 b2s3 rst b2s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb2sP2 enb0 ckbyp b2s3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb2sN2 enb0 ckb b2s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb2sN1 b2s2 mb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb2sNr enb0 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_enb0 enb0 vss 7f   $ wire load: enb buffer
* enb buffer: enb carries about 100 fF (four gn NANDs at 15u of gate, da, ack, wire); two inverters
* (1u/2u, then 4u/8u) settle it within 0.25 ns of ckbyp's fall, well inside its 1 ns low level
XMebP1 enbb enb0 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMebN1 enbb enb0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_enbb enbb vss 7f   $ wire load: enb driver
XMebP2 enb enbb vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
XMebN2 enb enbb vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1
Cw_enb enb vss 19f   $ wire load: four gn NANDs, da, ack gate (two inputs)

* ---------------------------------------------------------------- switch 0: q0 -> ck0
* qb0 = ~q0, clock-bar of FA1/FA2 (4 clocked inverters); small, to load vco_buf little
XMqb0P qb0 q0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMqb0N qb0 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_qb0 qb0 vss 13f   $ wire load: 4 clocked inverters
* FA1: da at q0's fall; slave cleared by rsta
XMf10mP1 f10m1 da vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf10mP2 m10 qb0 f10m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf10mN2 m10 q0 f10m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf10mN1 f10m2 da vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m10 m10 vss 7f   $ wire load: FA1 slave
XMf10sP1 f10s1 m10 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf10sP3 f10s3 rsta f10s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf10sP2 a10 q0 f10s3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf10sN2 a10 qb0 f10s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf10sN1 f10s2 m10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf10sNr a10 rsta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_a10 a10 vss 9f   $ wire load: FA2 master, none1
* FA2: a10 -> ena0 at the next fall of q0; slave cleared by rsta; ena0 carries about 30 fF:
* slave P 4.8u (3 series), N 2u, to settle well inside the 0.9 ns low level
XMf20mP1 f20m1 a10 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf20mP2 m20 qb0 f20m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf20mN2 m20 q0 f20m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf20mN1 f20m2 a10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m20 m20 vss 7f   $ wire load: FA2 slave
XMf20sP1 f20s1 m20 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf20sP3 f20s3 rsta f20s1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf20sP2 ena0 q0 f20s3 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf20sN2 ena0 qb0 f20s2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf20sN1 f20s2 m20 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf20sNr ena0 rsta vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_ena0 ena0 vss 11f   $ wire load: qn NAND, NOR4, NAND4
* qn0 = ~(q0 & ena0): N 5u (2 series), P 6u, for the output NAND's 33u of gate + 7 fF wire; q0
* sits next to qn0 for speed
XMqn0N1 qn0 q0 qn0n vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn0N2 qn0n ena0 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn0P1 qn0 q0 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
XMqn0P2 qn0 ena0 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
Cw_qn0 qn0 vss 7f   $ wire load: output NAND
* gn0 = ~(ckbyp & enb): N 7u (2 series), P 8u. In bypass the output's rise also charges the
* output NAND's stack node through the qn0 device, so gn0 and its PMOS there are wider than on the
* PLL side to keep the bypass edges as fast. enb sits next to gn0, so while enb = 0 the ckbyp
* stack node never reaches gn0
XMgn0N1 gn0 enb gn0n vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn0N2 gn0n ckbyp vss vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn0P1 gn0 ckbyp vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
XMgn0P2 gn0 enb vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
Cw_gn0 gn0 vss 7f   $ wire load: output NAND
* ck0 = ~(qn0 & gn0): P 18u (qn0) and 22u (gn0), N 15u (2 series), 2 fingers each: 10-90%
* edges of about 60 ps into 50 fF + 20 fF wire at tt, 80 ps at ss_hot; rise and fall delays agree
* within a few ps, so pulses keep their width
XMdr0P1 ck0 qn0 vdd vdd sg13_lv_pmos w=18.0u l=0.13u ng=2
XMdr0P2 ck0 gn0 vdd vdd sg13_lv_pmos w=22.0u l=0.13u ng=2
XMdr0N1 ck0 qn0 dr0n vss sg13_lv_nmos w=15.0u l=0.13u ng=2
XMdr0N2 dr0n gn0 vss vss sg13_lv_nmos w=15.0u l=0.13u ng=2

* ---------------------------------------------------------------- switch 90: q90 -> ck90
* qb90 = ~q90, clock-bar of FA1/FA2 (4 clocked inverters); small, to load vco_buf little
XMqb90P qb90 q90 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMqb90N qb90 q90 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_qb90 qb90 vss 13f   $ wire load: 4 clocked inverters
* FA1: da at q90's fall; slave cleared by rsta
XMf190mP1 f190m1 da vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf190mP2 m190 qb90 f190m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf190mN2 m190 q90 f190m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf190mN1 f190m2 da vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m190 m190 vss 7f   $ wire load: FA1 slave
XMf190sP1 f190s1 m190 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf190sP3 f190s3 rsta f190s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf190sP2 a190 q90 f190s3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf190sN2 a190 qb90 f190s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf190sN1 f190s2 m190 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf190sNr a190 rsta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_a190 a190 vss 9f   $ wire load: FA2 master, none1
* FA2: a190 -> ena90 at the next fall of q90; slave cleared by rsta; ena90 carries about 30 fF:
* slave P 4.8u (3 series), N 2u, to settle well inside the 0.9 ns low level
XMf290mP1 f290m1 a190 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf290mP2 m290 qb90 f290m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf290mN2 m290 q90 f290m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf290mN1 f290m2 a190 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m290 m290 vss 7f   $ wire load: FA2 slave
XMf290sP1 f290s1 m290 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf290sP3 f290s3 rsta f290s1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf290sP2 ena90 q90 f290s3 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf290sN2 ena90 qb90 f290s2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf290sN1 f290s2 m290 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf290sNr ena90 rsta vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_ena90 ena90 vss 11f   $ wire load: qn NAND, NOR4, NAND4
* qn90 = ~(q90 & ena90): N 5u (2 series), P 6u, for the output NAND's 33u of gate + 7 fF wire; q90
* sits next to qn90 for speed
XMqn90N1 qn90 q90 qn90n vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn90N2 qn90n ena90 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn90P1 qn90 q90 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
XMqn90P2 qn90 ena90 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
Cw_qn90 qn90 vss 7f   $ wire load: output NAND
* gn90 = ~(ckbyp & enb): N 7u (2 series), P 8u. In bypass the output's rise also charges the
* output NAND's stack node through the qn90 device, so gn90 and its PMOS there are wider than on the
* PLL side to keep the bypass edges as fast. enb sits next to gn90, so while enb = 0 the ckbyp
* stack node never reaches gn90
XMgn90N1 gn90 enb gn90n vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn90N2 gn90n ckbyp vss vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn90P1 gn90 ckbyp vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
XMgn90P2 gn90 enb vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
Cw_gn90 gn90 vss 7f   $ wire load: output NAND
* ck90 = ~(qn90 & gn90): P 18u (qn90) and 22u (gn90), N 15u (2 series), 2 fingers each: 10-90%
* edges of about 60 ps into 50 fF + 20 fF wire at tt, 80 ps at ss_hot; rise and fall delays agree
* within a few ps, so pulses keep their width
XMdr90P1 ck90 qn90 vdd vdd sg13_lv_pmos w=18.0u l=0.13u ng=2
XMdr90P2 ck90 gn90 vdd vdd sg13_lv_pmos w=22.0u l=0.13u ng=2
XMdr90N1 ck90 qn90 dr90n vss sg13_lv_nmos w=15.0u l=0.13u ng=2
XMdr90N2 dr90n gn90 vss vss sg13_lv_nmos w=15.0u l=0.13u ng=2

* ---------------------------------------------------------------- switch 180: q180 -> ck180
* qb180 = ~q180, clock-bar of FA1/FA2 (4 clocked inverters); small, to load vco_buf little
XMqb180P qb180 q180 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMqb180N qb180 q180 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_qb180 qb180 vss 13f   $ wire load: 4 clocked inverters
* FA1: da at q180's fall; slave cleared by rsta
XMf1180mP1 f1180m1 da vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf1180mP2 m1180 qb180 f1180m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf1180mN2 m1180 q180 f1180m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf1180mN1 f1180m2 da vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m1180 m1180 vss 7f   $ wire load: FA1 slave
XMf1180sP1 f1180s1 m1180 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf1180sP3 f1180s3 rsta f1180s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf1180sP2 a1180 q180 f1180s3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf1180sN2 a1180 qb180 f1180s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf1180sN1 f1180s2 m1180 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf1180sNr a1180 rsta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_a1180 a1180 vss 9f   $ wire load: FA2 master, none1
* FA2: a1180 -> ena180 at the next fall of q180; slave cleared by rsta; ena180 carries about 30 fF:
* slave P 4.8u (3 series), N 2u, to settle well inside the 0.9 ns low level
XMf2180mP1 f2180m1 a1180 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf2180mP2 m2180 qb180 f2180m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf2180mN2 m2180 q180 f2180m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf2180mN1 f2180m2 a1180 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m2180 m2180 vss 7f   $ wire load: FA2 slave
XMf2180sP1 f2180s1 m2180 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf2180sP3 f2180s3 rsta f2180s1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf2180sP2 ena180 q180 f2180s3 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf2180sN2 ena180 qb180 f2180s2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf2180sN1 f2180s2 m2180 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf2180sNr ena180 rsta vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_ena180 ena180 vss 11f   $ wire load: qn NAND, NOR4, NAND4
* qn180 = ~(q180 & ena180): N 5u (2 series), P 6u, for the output NAND's 33u of gate + 7 fF wire; q180
* sits next to qn180 for speed
XMqn180N1 qn180 q180 qn180n vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn180N2 qn180n ena180 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn180P1 qn180 q180 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
XMqn180P2 qn180 ena180 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
Cw_qn180 qn180 vss 7f   $ wire load: output NAND
* gn180 = ~(ckbyp & enb): N 7u (2 series), P 8u. In bypass the output's rise also charges the
* output NAND's stack node through the qn180 device, so gn180 and its PMOS there are wider than on the
* PLL side to keep the bypass edges as fast. enb sits next to gn180, so while enb = 0 the ckbyp
* stack node never reaches gn180
XMgn180N1 gn180 enb gn180n vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn180N2 gn180n ckbyp vss vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn180P1 gn180 ckbyp vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
XMgn180P2 gn180 enb vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
Cw_gn180 gn180 vss 7f   $ wire load: output NAND
* ck180 = ~(qn180 & gn180): P 18u (qn180) and 22u (gn180), N 15u (2 series), 2 fingers each: 10-90%
* edges of about 60 ps into 50 fF + 20 fF wire at tt, 80 ps at ss_hot; rise and fall delays agree
* within a few ps, so pulses keep their width
XMdr180P1 ck180 qn180 vdd vdd sg13_lv_pmos w=18.0u l=0.13u ng=2
XMdr180P2 ck180 gn180 vdd vdd sg13_lv_pmos w=22.0u l=0.13u ng=2
XMdr180N1 ck180 qn180 dr180n vss sg13_lv_nmos w=15.0u l=0.13u ng=2
XMdr180N2 dr180n gn180 vss vss sg13_lv_nmos w=15.0u l=0.13u ng=2

* ---------------------------------------------------------------- switch 270: q270 -> ck270
* qb270 = ~q270, clock-bar of FA1/FA2 (4 clocked inverters); small, to load vco_buf little
XMqb270P qb270 q270 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMqb270N qb270 q270 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_qb270 qb270 vss 13f   $ wire load: 4 clocked inverters
* FA1: da at q270's fall; slave cleared by rsta
XMf1270mP1 f1270m1 da vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf1270mP2 m1270 qb270 f1270m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf1270mN2 m1270 q270 f1270m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf1270mN1 f1270m2 da vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m1270 m1270 vss 7f   $ wire load: FA1 slave
XMf1270sP1 f1270s1 m1270 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf1270sP3 f1270s3 rsta f1270s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf1270sP2 a1270 q270 f1270s3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf1270sN2 a1270 qb270 f1270s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf1270sN1 f1270s2 m1270 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf1270sNr a1270 rsta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_a1270 a1270 vss 9f   $ wire load: FA2 master, none1
* FA2: a1270 -> ena270 at the next fall of q270; slave cleared by rsta; ena270 carries about 30 fF:
* slave P 4.8u (3 series), N 2u, to settle well inside the 0.9 ns low level
XMf2270mP1 f2270m1 a1270 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf2270mP2 m2270 qb270 f2270m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf2270mN2 m2270 q270 f2270m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf2270mN1 f2270m2 a1270 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m2270 m2270 vss 7f   $ wire load: FA2 slave
XMf2270sP1 f2270s1 m2270 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf2270sP3 f2270s3 rsta f2270s1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf2270sP2 ena270 q270 f2270s3 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf2270sN2 ena270 qb270 f2270s2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf2270sN1 f2270s2 m2270 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf2270sNr ena270 rsta vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_ena270 ena270 vss 11f   $ wire load: qn NAND, NOR4, NAND4
* qn270 = ~(q270 & ena270): N 5u (2 series), P 6u, for the output NAND's 33u of gate + 7 fF wire; q270
* sits next to qn270 for speed
XMqn270N1 qn270 q270 qn270n vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn270N2 qn270n ena270 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn270P1 qn270 q270 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
XMqn270P2 qn270 ena270 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
Cw_qn270 qn270 vss 7f   $ wire load: output NAND
* gn270 = ~(ckbyp & enb): N 7u (2 series), P 8u. In bypass the output's rise also charges the
* output NAND's stack node through the qn270 device, so gn270 and its PMOS there are wider than on the
* PLL side to keep the bypass edges as fast. enb sits next to gn270, so while enb = 0 the ckbyp
* stack node never reaches gn270
XMgn270N1 gn270 enb gn270n vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn270N2 gn270n ckbyp vss vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn270P1 gn270 ckbyp vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
XMgn270P2 gn270 enb vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
Cw_gn270 gn270 vss 7f   $ wire load: output NAND
* ck270 = ~(qn270 & gn270): P 18u (qn270) and 22u (gn270), N 15u (2 series), 2 fingers each: 10-90%
* edges of about 60 ps into 50 fF + 20 fF wire at tt, 80 ps at ss_hot; rise and fall delays agree
* within a few ps, so pulses keep their width
XMdr270P1 ck270 qn270 vdd vdd sg13_lv_pmos w=18.0u l=0.13u ng=2
XMdr270P2 ck270 gn270 vdd vdd sg13_lv_pmos w=22.0u l=0.13u ng=2
XMdr270N1 ck270 qn270 dr270n vss sg13_lv_nmos w=15.0u l=0.13u ng=2
XMdr270N2 dr270n gn270 vss vss sg13_lv_nmos w=15.0u l=0.13u ng=2

.ends outgate

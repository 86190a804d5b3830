.subckt outgate q0 q90 q180 q270 ckbyp sel ack ck0 ck90 ck180 ck270 rstb vdd vss

* shared control
* entering reset is asynchronous and may cut the pulse running at that moment. After rstb rises
* with sel = 1 the outputs start on ckbyp after two of its falling edges, from any power-up state.
* Cw_ is the wire of an inner net, 5 fF and 2 fF a gate input driven.
XMrstP rst rstb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1      ; rst, small
XMrstN rst rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_rst rst vss 11f        ; b1 and b2 reset, rsta nor
XMselbP selb sel vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1     ; selb, small
XMselbN selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_selb selb vss 11f      ; timer, ack gate

* pll request
* da = !sel & !b1 & !enb. b1 is in it as well as enb, so a pll phase can't restart while a ckbyp
* pulse is on its way (sel withdrawn after b1 has taken it).
XMdaP1 da1 sel vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1       ; nor3, series p 2.4 um
XMdaP2 da2 b1 da1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMdaP3 da enb da2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMdaN1 da sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdaN2 da b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdaN3 da enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_da da vss 13f          ; four fa1 masters

* bypass permission
* no ena_k high and no a1_k high either, so a phase restart that sel withdraws can't overlap a
* ckbyp pulse. Each side starts only when both stages of the other are 0, so enb and ena_k are
* never 1 together.
XMnoP1 no1 ena0 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1      ; two nor4, series p 2 um
XMnoP2 no2 ena90 no1 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMnoP3 no3 ena180 no2 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMnoP4 nonea ena270 no3 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMnoN1 nonea ena0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnoN2 nonea ena90 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnoN3 nonea ena180 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnoN4 nonea ena270 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_nonea nonea vss 7f     ; b1 master
XMn1P1 n11 a10 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMn1P2 n12 a190 n11 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMn1P3 n13 a1180 n12 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMn1P4 none1 a1270 n13 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMn1N1 none1 a10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMn1N2 none1 a190 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMn1N3 none1 a1180 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMn1N4 none1 a1270 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_none1 none1 vss 7f     ; b1 master

* not all ena_k high
XMnaP1 nanda ena0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMnaP2 nanda ena90 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMnaP3 nanda ena180 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMnaP4 nanda ena270 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMnaN1 nanda ena0 na1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1    ; nand4, series n 1 um
XMnaN2 na1 ena90 na2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMnaN3 na2 ena180 na3 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMnaN4 na3 ena270 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_nanda nanda vss 9f     ; ack gate, two inputs

* acknowledge
* ack = sel & enb | selb & nanda | enb & nanda, so ack = sel once the switch that sel asks for is
* complete. The consensus term keeps ack high while sel falls in bypass.
XMakN1 ackb sel ak1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1      ; n pairs at 1 um, p groups at 3 um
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
Cw_ackb ackb vss 7f       ; ack inverter
* ack driver for the 20 fF line to the logic
XMackP ack ackb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMackN ack ackb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* stopped-oscillator timer
* x clears every phase's flip-flops through rsta 13.0 ns after sel rises (14.7 ns at ss_hot,
* 10.1 ns at ff_cold), which disengages a phase that froze. A running phase (period up to 2.5 ns)
* stops by itself within 5.3 ns, and one frozen high keeps a last pulse of over 5 ns. The phases
* must run at 0.40 GHz or faster whenever sel rises with the outputs on the pll, as they do in
* every mode of the logic.
XMtmP tm1 selb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XRtm tm1 x vss rhigh w=0.5e-6 l=30e-6                         ; 80 kOhm, tau 12 ns, rhigh for a short resistor
XCtm x vss cap_cmim w=10e-6 l=10e-6                           ; 150 fF
XMtmN x selb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1         ; empties x as sel falls
Cw_x x vss 7f             ; rsta nor
* rsta = x | rst
XMnrP1 nr1 x vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMnrP2 nr rst nr1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMnrN1 nr x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnrN2 nr rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_nr nr vss 7f           ; rsta inverter
XMraP rsta nr vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1        ; drives 8 slaves
XMraN rsta nr vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_rsta rsta vss 21f      ; eight fa slaves

* ckbyp domain
* c2mos master-slave flip-flops on falling edges, dynamic because every clock runs at 0.40 GHz or
* faster. C2mos is race-free under clock overlap, so one small inverter a domain makes the clock-bar.
XMckbP ckb ckbyp vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMckbN ckb ckbyp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_ckb ckb vss 13f        ; 4 clocked inverters

* b1 = sel & nonea & none1 at ckbyp's fall
XMb1mP1 b1m1 sel vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1     ; clocked nand3, 4 series n at 1 um
XMb1mP2 b1m1 nonea vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMb1mP4 b1m1 none1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMb1mP3 mb1 ckb b1m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMb1mN3 mb1 ckbyp b1m2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMb1mN2 b1m2 sel b1m3 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMb1mN1 b1m3 nonea b1m4 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMb1mN4 b1m4 none1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_mb1 mb1 vss 7f         ; b1 slave
XMb1sP1 b1s1 mb1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     ; slave with reset, 3 series p at 1.2 um
XMb1sP3 b1s3 rst b1s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb1sP2 b1 ckbyp b1s3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb1sN2 b1 ckb b1s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb1sN1 b1s2 mb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb1sNr b1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_b1 b1 vss 9f           ; b2 master, da

* b2, b1 to enb0 at the next ckbyp fall
XMb2mP1 b2m1 b1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1      ; master, n 0.5 um, p 1 um
XMb2mP2 mb2 ckb b2m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMb2mN2 mb2 ckbyp b2m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb2mN1 b2m2 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_mb2 mb2 vss 7f         ; b2 slave
XMb2sP1 b2s1 mb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb2sP3 b2s3 rst b2s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb2sP2 enb0 ckbyp b2s3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMb2sN2 enb0 ckb b2s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb2sN1 b2s2 mb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb2sNr enb0 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_enb0 enb0 vss 7f
* enb buffer
XMebP1 enbb enb0 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1     ; fan-out 4 to the driver
XMebN1 enbb enb0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_enbb enbb vss 7f       ; enb driver
XMebP2 enb enbb vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1      ; 100 fF, settled 0.25 ns after ckbyp falls
XMebN2 enb enbb vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1
Cw_enb enb vss 19f        ; four gn nands, da, ack gate

* switch 0
* ck0 = q0 & ena0 | ckbyp & enb as two nand levels. ena0 and enb change only while their own
* clock is low, so no pulse is cut, and each path has the same two stages.
XMqb0P qb0 q0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1        ; small, to load the buffer little
XMqb0N qb0 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_qb0 qb0 vss 13f        ; 4 clocked inverters
* fa1, da at q0's fall
XMf10mP1 f10m1 da vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf10mP2 m10 qb0 f10m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf10mN2 m10 q0 f10m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf10mN1 f10m2 da vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m10 m10 vss 7f         ; fa1 slave
XMf10sP1 f10s1 m10 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf10sP3 f10s3 rsta f10s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf10sP2 a10 q0 f10s3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf10sN2 a10 qb0 f10s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf10sN1 f10s2 m10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf10sNr a10 rsta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_a10 a10 vss 9f         ; fa2 master, none1
* fa2, a10 to ena0 at the next fall of q0
XMf20mP1 f20m1 a10 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf20mP2 m20 qb0 f20m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf20mN2 m20 q0 f20m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf20mN1 f20m2 a10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m20 m20 vss 7f         ; fa2 slave
XMf20sP1 f20s1 m20 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1   ; 30 fF settled well inside the 0.9 ns low level
XMf20sP3 f20s3 rsta f20s1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf20sP2 ena0 q0 f20s3 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf20sN2 ena0 qb0 f20s2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf20sN1 f20s2 m20 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf20sNr ena0 rsta vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_ena0 ena0 vss 11f      ; qn nand, nor4, nand4
* qn0 = !(q0 & ena0)
XMqn0N1 qn0 q0 qn0n vss sg13_lv_nmos w=5.0u l=0.13u ng=1      ; n 5 um in series, q0 at the output for speed
XMqn0N2 qn0n ena0 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn0P1 qn0 q0 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1       ; p 6 um for the output nand's 33 um of gate
XMqn0P2 qn0 ena0 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
Cw_qn0 qn0 vss 7f         ; output nand
* gn0 = !(ckbyp & enb)
* ckbyp is gated on its own so that gn0 stays high while enb = 0 and the bypass clock can't move
* the pll edges (an aoi22 shared with q0 moved them by up to 28 ps). In bypass the output's rise
* also charges the output nand's stack node, so this side is wider to keep the edges as fast.
* enb sits next to gn0, so while enb = 0 the ckbyp stack node never reaches it.
XMgn0N1 gn0 enb gn0n vss sg13_lv_nmos w=7.0u l=0.13u ng=1     ; n 7 um in series, p 8 um
XMgn0N2 gn0n ckbyp vss vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn0P1 gn0 ckbyp vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
XMgn0P2 gn0 enb vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
Cw_gn0 gn0 vss 7f         ; output nand
* output nand
* rise and fall delays agree within a few ps, so pulses keep their width
XMdr0P1 ck0 qn0 vdd vdd sg13_lv_pmos w=18.0u l=0.13u ng=2     ; 60 ps edges into 70 fF at tt, 80 ps at ss_hot
XMdr0P2 ck0 gn0 vdd vdd sg13_lv_pmos w=22.0u l=0.13u ng=2
XMdr0N1 ck0 qn0 dr0n vss sg13_lv_nmos w=15.0u l=0.13u ng=2
XMdr0N2 dr0n gn0 vss vss sg13_lv_nmos w=15.0u l=0.13u ng=2

* switch 90, as switch 0
XMqb90P qb90 q90 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMqb90N qb90 q90 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_qb90 qb90 vss 13f
XMf190mP1 f190m1 da vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf190mP2 m190 qb90 f190m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf190mN2 m190 q90 f190m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf190mN1 f190m2 da vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m190 m190 vss 7f
XMf190sP1 f190s1 m190 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf190sP3 f190s3 rsta f190s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf190sP2 a190 q90 f190s3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf190sN2 a190 qb90 f190s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf190sN1 f190s2 m190 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf190sNr a190 rsta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_a190 a190 vss 9f
XMf290mP1 f290m1 a190 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf290mP2 m290 qb90 f290m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf290mN2 m290 q90 f290m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf290mN1 f290m2 a190 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m290 m290 vss 7f
XMf290sP1 f290s1 m290 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf290sP3 f290s3 rsta f290s1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf290sP2 ena90 q90 f290s3 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf290sN2 ena90 qb90 f290s2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf290sN1 f290s2 m290 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf290sNr ena90 rsta vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_ena90 ena90 vss 11f
XMqn90N1 qn90 q90 qn90n vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn90N2 qn90n ena90 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn90P1 qn90 q90 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
XMqn90P2 qn90 ena90 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
Cw_qn90 qn90 vss 7f
XMgn90N1 gn90 enb gn90n vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn90N2 gn90n ckbyp vss vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn90P1 gn90 ckbyp vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
XMgn90P2 gn90 enb vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
Cw_gn90 gn90 vss 7f
XMdr90P1 ck90 qn90 vdd vdd sg13_lv_pmos w=18.0u l=0.13u ng=2
XMdr90P2 ck90 gn90 vdd vdd sg13_lv_pmos w=22.0u l=0.13u ng=2
XMdr90N1 ck90 qn90 dr90n vss sg13_lv_nmos w=15.0u l=0.13u ng=2
XMdr90N2 dr90n gn90 vss vss sg13_lv_nmos w=15.0u l=0.13u ng=2

* switch 180, as switch 0
XMqb180P qb180 q180 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMqb180N qb180 q180 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_qb180 qb180 vss 13f
XMf1180mP1 f1180m1 da vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf1180mP2 m1180 qb180 f1180m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf1180mN2 m1180 q180 f1180m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf1180mN1 f1180m2 da vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m1180 m1180 vss 7f
XMf1180sP1 f1180s1 m1180 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf1180sP3 f1180s3 rsta f1180s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf1180sP2 a1180 q180 f1180s3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf1180sN2 a1180 qb180 f1180s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf1180sN1 f1180s2 m1180 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf1180sNr a1180 rsta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_a1180 a1180 vss 9f
XMf2180mP1 f2180m1 a1180 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf2180mP2 m2180 qb180 f2180m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf2180mN2 m2180 q180 f2180m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf2180mN1 f2180m2 a1180 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m2180 m2180 vss 7f
XMf2180sP1 f2180s1 m2180 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf2180sP3 f2180s3 rsta f2180s1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf2180sP2 ena180 q180 f2180s3 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf2180sN2 ena180 qb180 f2180s2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf2180sN1 f2180s2 m2180 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf2180sNr ena180 rsta vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_ena180 ena180 vss 11f
XMqn180N1 qn180 q180 qn180n vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn180N2 qn180n ena180 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn180P1 qn180 q180 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
XMqn180P2 qn180 ena180 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
Cw_qn180 qn180 vss 7f
XMgn180N1 gn180 enb gn180n vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn180N2 gn180n ckbyp vss vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn180P1 gn180 ckbyp vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
XMgn180P2 gn180 enb vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
Cw_gn180 gn180 vss 7f
XMdr180P1 ck180 qn180 vdd vdd sg13_lv_pmos w=18.0u l=0.13u ng=2
XMdr180P2 ck180 gn180 vdd vdd sg13_lv_pmos w=22.0u l=0.13u ng=2
XMdr180N1 ck180 qn180 dr180n vss sg13_lv_nmos w=15.0u l=0.13u ng=2
XMdr180N2 dr180n gn180 vss vss sg13_lv_nmos w=15.0u l=0.13u ng=2

* switch 270, as switch 0
XMqb270P qb270 q270 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMqb270N qb270 q270 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_qb270 qb270 vss 13f
XMf1270mP1 f1270m1 da vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf1270mP2 m1270 qb270 f1270m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf1270mN2 m1270 q270 f1270m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf1270mN1 f1270m2 da vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m1270 m1270 vss 7f
XMf1270sP1 f1270s1 m1270 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf1270sP3 f1270s3 rsta f1270s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf1270sP2 a1270 q270 f1270s3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMf1270sN2 a1270 qb270 f1270s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf1270sN1 f1270s2 m1270 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf1270sNr a1270 rsta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_a1270 a1270 vss 9f
XMf2270mP1 f2270m1 a1270 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf2270mP2 m2270 qb270 f2270m1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMf2270mN2 m2270 q270 f2270m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf2270mN1 f2270m2 a1270 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_m2270 m2270 vss 7f
XMf2270sP1 f2270s1 m2270 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf2270sP3 f2270s3 rsta f2270s1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf2270sP2 ena270 q270 f2270s3 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMf2270sN2 ena270 qb270 f2270s2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf2270sN1 f2270s2 m2270 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMf2270sNr ena270 rsta vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Cw_ena270 ena270 vss 11f
XMqn270N1 qn270 q270 qn270n vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn270N2 qn270n ena270 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=1
XMqn270P1 qn270 q270 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
XMqn270P2 qn270 ena270 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
Cw_qn270 qn270 vss 7f
XMgn270N1 gn270 enb gn270n vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn270N2 gn270n ckbyp vss vss sg13_lv_nmos w=7.0u l=0.13u ng=1
XMgn270P1 gn270 ckbyp vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
XMgn270P2 gn270 enb vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1
Cw_gn270 gn270 vss 7f
XMdr270P1 ck270 qn270 vdd vdd sg13_lv_pmos w=18.0u l=0.13u ng=2
XMdr270P2 ck270 gn270 vdd vdd sg13_lv_pmos w=22.0u l=0.13u ng=2
XMdr270N1 ck270 qn270 dr270n vss sg13_lv_nmos w=15.0u l=0.13u ng=2
XMdr270N2 dr270n gn270 vss vss sg13_lv_nmos w=15.0u l=0.13u ng=2

.ends outgate

* div: Hoira feedback divider, N = 8*p3 + 4*p2 + 2*p1 + p0, every ratio 4..15.
*
* A chain of three TSPC 2/3 cells with range extension ("A Low Phase Noise Ring Oscillator
* Phase-Locked Loop for Wireless Applications", sections 5.2.2 to 5.4). Cell i is clocked by
* c(i) (c0 = ck, c(i+1) = A(i)); each bit is a positive-edge TSPC flip-flop with its logic in the
* first stage (section 5.3.2), so a bit's next value is one inverting gate of its inputs.
*   A+ = NOR(A, M & p)   the divide-by-2 toggle; M & p holds A low one period more (divide by 3)
*   M  = the cell's mod window: high for the one period of c(i) after the cell starts a cycle
*        with its mod input high.
* Cell 1's mod window is fb delayed by one c1 period (M1+ = fb). fb is the mod output of the
* last active cell seen by cell 1: fb+ = A1+ & (A2 | !p3), high for the period of c1 (2 input
* periods) in which cell 1 starts its window; low for N - 2. Cell 0 takes its window from fb
* sampled on ck (S0+ = !A0 & fb, M0+ = S0), so no path from cell 1 back to cell 0 has to settle
* within one input period (this is the first cell's critical path, section 5.4, figure 5-13).
* Range extension: while p3 = 0 the clock of cell 2 is stopped and its outputs are held at
* (A2, M2) = (0, 1), the state that cell 2 is in whenever p3 can change, so cell 1 sees a
* permanent mod input and the chain is two cells long (4..7).
* Programming: p0..p3 are sampled into R when M0 falls, launched by the input edge 4 periods
* after the one that launches fb's rise. fb's own path (c1 buffer, fb flip-flop, output buffer)
* is slower than M0's, so at the pins p is sampled 3.2 to 3.9 input periods after fb rises
* (bench div, 0.55 and 1.5 GHz, all corners): once per fb period, before the next rise, at every
* ratio. R is copied into the working register W at the start of the next fb period (W0..W2
* when S0 rises, W3 when M0 rises, while the clock of cell 2 is low). Every use of p in an fb
* period comes after that copy: the ratio set right after fb rise k gives the period from fb
* rise k+1 to k+2 (one fb period of latency).
* Every TSPC output used as a clock (A0, A1, S0, M0, fb) is high for one period of its clock
* only: the stage-3 dip of a TSPC output that stays high never reaches a clock.
* Dynamic nodes hold their state for up to N input periods; the stopped cell 2 is held statically
* by its two force devices.
*
* Sizes (L = 0.13 um everywhere): cell 0 runs at the input rate (designed for 1.5 GHz at every
* corner): n 0.5 um, p 1.0 um, stacks wider. Cells 1, 2, fb and the registers run at half the
* rate or less: n 0.3 um, p 0.6 um, stacks wider. Stage 2 discharges fast (wide n pair) so the
* stage-3 dip stays short. Wire loads (architecture, section 4): 5 fF + 2 fF per gate driven on
* every wired net; series nodes inside a stack are shared diffusion and carry none.
*
* Ports (architecture, section 2): ck p0 p1 p2 p3 fb vdd vss. ck: rail-to-rail, about 12 fF of
* gate (6 clocked stages of cell 0). fb: drives about 35 fF. 174 devices, 0.08 mW at 0.5 GHz (tt).

.subckt div ck p0 p1 p2 p3 fb vdd vss

* ================================================================ cell 0, clock ck
* A0+ = NOR(A0, M0 & w0). Stage 1: X = next value while ck low (can only fall while ck high).
XA0p1 a0u1 a0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1    $ 3-high p stack: 1.5 um
XA0p2 a0u2 m0 a0u1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XA0p3 a0u2 w0 a0u1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XA0p4 a0x ck a0u2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XA0n1 a0x a0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XA0n2 a0x m0 a0d1 vss sg13_lv_nmos w=0.7u l=0.13u ng=1    $ 2-high n stack: 0.7 um
XA0n3 a0d1 w0 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* Stage 2: Y precharged high while ck low, = !X after the rising edge.
XA0p5 a0y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ precharge only
XA0n4 a0y a0x a0d2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XA0n5 a0d2 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* Stage 3: A0 = !Y while ck high, held while ck low.
XA0p6 a0 a0y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     $ drives the c1 buffer
XA0n6 a0 a0y a0d3 vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XA0n7 a0d3 ck vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* S0+ = NOR(A0, !fb) = !A0 & fb: fb sampled on the ck edges that raise A0; fb has 2 input
* periods to arrive.
XS0p1 s0u1 a0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XS0p2 s0u2 fqb s0u1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XS0p3 s0x ck s0u2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XS0n1 s0x a0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XS0n2 s0x fqb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XS0p5 s0y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XS0n4 s0y s0x s0d2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XS0n5 s0d2 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XS0p6 s0 s0y vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1     $ light load: settles within half a period
XS0n6 s0 s0y s0d3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS0n7 s0d3 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* M0+ = S0 (stage 1 inverts !S0).
XM0p1 m0u1 s0b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XM0p3 m0x ck m0u1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XM0n1 m0x s0b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XM0p5 m0y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM0n4 m0y m0x m0d2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM0n5 m0d2 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM0p6 m0 m0y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     $ A0 stage 1, inverter, W3 latch
XM0n6 m0 m0y m0d3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM0n7 m0d3 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* Inverters. A TSPC output drives only while its clock is high (half a period): the outputs of
* cell 0 each drive one small gate, and buffers carry the clock loads.
* !S0 for M0 and W0..W2, then S0 again for W0..W2.
XI0p s0b s0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1      $ a one-period pulse: fast edges
XI0n s0b s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI9p s0d s0b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1     $ 3 latch clocks
XI9n s0d s0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* !A0, then c1 = A0 buffered for the 9 clocked stages of cell 1 and fb.
XI1p a0b a0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1      $ fan-out 3 to the c1 driver
XI1n a0b a0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XI2p c1 a0b vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1      $ about 45 fF of clock load
XI2n c1 a0b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* !M0 clocks R: it rises when M0 falls, 4 input periods after the edge that launches fb's rise.
XI4p m0b m0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1      $ 12 clock devices of R
XI4n m0b m0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ================================================================ cell 1, clock c1
* A1+ = NOR(A1, M1 & w1).
XA1p1 a1u1 a1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XA1p2 a1u2 m1 a1u1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XA1p3 a1u2 w1 a1u1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XA1p4 a1x c1 a1u2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XA1n1 a1x a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XA1n2 a1x m1 a1d1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XA1n3 a1d1 w1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XA1p5 a1y c1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XA1n4 a1y a1x a1d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XA1n5 a1d2 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XA1p6 a1 a1y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XA1n6 a1 a1y a1d3 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XA1n7 a1d3 c1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
* M1+ = fb (stage 1 inverts !fb).
XM1p1 m1u1 fqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1p3 m1x c1 m1u1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1n1 m1x fqb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1p5 m1y c1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM1n4 m1y m1x m1d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1n5 m1d2 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1p6 m1 m1y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1n6 m1 m1y m1d3 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XM1n7 m1d3 c1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
* !A1 for the cell-2 clock gate.
XI3p a1b a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI3n a1b a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Clock of cell 2: c2 = NOR(!A1, !p3) = A1 & p3; W3 changes only while A1 is low (no runt edge).
XG0p1 c2u a1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    $ 2-high p stack, 6 clock devices
XG0p2 c2 g3b c2u vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XG0n1 c2 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XG0n2 c2 g3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ================================================================ fb flip-flop, clock c1
* fb+ = NOR(A1, M1 & w1, !A2 & g3) = A1+ & (A2 | !p3).
XFp1 fu1 a1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1      $ 4-high p stack: 1.6 um
XFp2 fu2 m1 fu1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XFp3 fu2 w1 fu1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XFp4 fu3 a2b fu2 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XFp5 fu3 g3r fu2 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XFp6 fx c1 fu3 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XFn1 fx a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XFn2 fx m1 fd1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XFn3 fd1 w1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XFn4 fx a2b fd4 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XFn5 fd4 g3r vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XFp7 fy c1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XFn6 fy fx fd2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XFn7 fd2 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XFp8 fq fy vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XFn8 fq fy fd3 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XFn9 fd3 c1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
* Output buffer. !fb also feeds S0 and M1. fb drives the detector, the logic and 20 fF of wire.
XI5p fqb fq vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XI5n fqb fq vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XI6p fb fqb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1      $ about 100 ps edges into 35 fF
XI6n fb fqb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* ================================================================ cell 2 (last), clock c2
* A2+ = NOR(A2, M2 & w2).
XA2p1 a2u1 a2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XA2p2 a2u2 m2 a2u1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XA2p3 a2u2 w2 a2u1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XA2p4 a2x c2 a2u2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XA2n1 a2x a2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XA2n2 a2x m2 a2d1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XA2n3 a2d1 w2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XA2p5 a2y c2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XA2n4 a2y a2x a2d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XA2n5 a2d2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XA2p6 a2 a2y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XA2n6 a2 a2y a2d3 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XA2n7 a2d3 c2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XA2f a2 g3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       $ holds A2 = 0 while p3 = 0 (c2 low)
* M2+ = A2 (last cell: mod input always high; stage 1 inverts !A2).
XM2p1 m2u1 a2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2p3 m2x c2 m2u1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2n1 m2x a2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2p5 m2y c2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM2n4 m2y m2x m2d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2n5 m2d2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2p6 m2 m2y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2n6 m2 m2y m2d3 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XM2n7 m2d3 c2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XM2f m2 g3r vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       $ holds M2 = 1 while p3 = 0
XI7p a2b a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI7n a2b a2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ================================================================ registers
* R: p sampled when M0 falls (clock !M0); each bit stores !p (stage 1 is an inverter).
* R: one TSPC flip-flop a bit (stage 1 inverter, stage 2, stage 3); small, it has N - 1 input
* periods to settle.
* W: R copied at the start of the next fb period by a clocked-inverter latch a bit (4 devices),
* which gives p back; its output is held on its node for the rest of the fb period.
XR0p1 r0u p0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XR0p2 r0x m0b r0u vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XR0n1 r0x p0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XR0p3 r0y m0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XR0n2 r0y r0x r0d1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XR0n3 r0d1 m0b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XR0p4 r0b r0y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XR0n4 r0b r0y r0d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XR0n5 r0d2 m0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1p1 r1u p1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XR1p2 r1x m0b r1u vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XR1n1 r1x p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1p3 r1y m0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XR1n2 r1y r1x r1d1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XR1n3 r1d1 m0b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XR1p4 r1b r1y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XR1n4 r1b r1y r1d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1n5 r1d2 m0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XR2p1 r2u p2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XR2p2 r2x m0b r2u vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XR2n1 r2x p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XR2p3 r2y m0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XR2n2 r2y r2x r2d1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XR2n3 r2d1 m0b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XR2p4 r2b r2y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XR2n4 r2b r2y r2d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XR2n5 r2d2 m0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XR3p1 r3u p3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XR3p2 r3x m0b r3u vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XR3n1 r3x p3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XR3p3 r3y m0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XR3n2 r3y r3x r3d1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XR3n3 r3d1 m0b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XR3p4 r3b r3y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XR3n4 r3b r3y r3d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XR3n5 r3d2 m0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* W0..W2: clocked-inverter latches, transparent while S0 is high (the first input period of the
* fb period, after the edge that launches fb's fall). R is steady then; each latch gives p back.
XW0p1 w0u r0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XW0p2 w0 s0b w0u vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XW0n2 w0 s0d w0d vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XW0n1 w0d r0b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XW1p1 w1u r1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XW1p2 w1 s0b w1u vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XW1n2 w1 s0d w1d vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XW1n1 w1d r1b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XW2p1 w2u r2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XW2p2 w2 s0b w2u vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XW2n2 w2 s0d w2d vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XW2n1 w2d r2b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
* W3: the same, transparent while M0 is high, one input period later, while A1 is low (g3 gates
* the clock of cell 2). R changes only after M0 has fallen (M0 -> !M0 -> R).
XW3p1 w3u r3b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1    $ g3 carries about 10 fF
XW3p2 g3 m0b w3u vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XW3n2 g3 m0 w3d vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XW3n1 w3d r3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI8p g3b g3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI8n g3b g3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Every user of g3 reads it through I8. W3 holds g3 on its node only, and a level that powered up
* between the rails was read as 1 by the fb stage and as 0 by the clock gate of cell 2, which
* stopped fb for good (ss, 1.14 V, 125 C, 1.5 GHz); W3 is written only after an fb rise.
XI10p g3r g3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI10n g3r g3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ================================================================ wire loads (5 fF + 2 fF per gate driven)
* Stage-internal nodes X and Y of every flip-flop drive one gate: 7 fF each.
Cw_a0x a0x vss 7f
Cw_a0y a0y vss 7f
Cw_s0x s0x vss 7f
Cw_s0y s0y vss 7f
Cw_m0x m0x vss 7f
Cw_m0y m0y vss 7f
Cw_a1x a1x vss 7f
Cw_a1y a1y vss 7f
Cw_m1x m1x vss 7f
Cw_m1y m1y vss 7f
Cw_fx fx vss 7f
Cw_fy fy vss 7f
Cw_a2x a2x vss 7f
Cw_a2y a2y vss 7f
Cw_m2x m2x vss 7f
Cw_m2y m2y vss 7f
Cw_r0x r0x vss 7f
Cw_r0y r0y vss 7f
Cw_r1x r1x vss 7f
Cw_r1y r1y vss 7f
Cw_r2x r2x vss 7f
Cw_r2y r2y vss 7f
Cw_r3x r3x vss 7f
Cw_r3y r3y vss 7f
* Signal nets.
Cw_a0 a0 vss 11f      $ A0 and S0 stage 1, inverter I1
Cw_s0 s0 vss 7f       $ inverter I0
Cw_s0b s0b vss 15f    $ M0 stage 1, inverter I9, 3 latch clocks of W
Cw_s0d s0d vss 11f    $ 3 latch clocks of W
Cw_m0 m0 vss 11f      $ A0 stage 1, inverter I4, W3 latch clock
Cw_a0b a0b vss 7f     $ c1 driver
Cw_c1 c1 vss 23f      $ 9 clocked stages: A1, M1, fb
Cw_a1 a1 vss 11f      $ A1 and fb stage 1, inverter I3
Cw_a1b a1b vss 7f     $ clock gate
Cw_m1 m1 vss 9f       $ A1 and fb stage 1
Cw_m0b m0b vss 31f    $ 12 clocked stages of R, W3 latch clock
Cw_c2 c2 vss 17f      $ 6 clocked stages of cell 2
Cw_fq fq vss 7f       $ inverter I5
Cw_fqb fqb vss 11f    $ S0 and M1 stage 1, inverter I6
Cw_a2 a2 vss 9f       $ A2 stage 1, inverter I7
Cw_a2b a2b vss 9f     $ M2 and fb stage 1
Cw_m2 m2 vss 7f       $ A2 stage 1
Cw_r0b r0b vss 7f
Cw_r1b r1b vss 7f
Cw_r2b r2b vss 7f
Cw_r3b r3b vss 7f
Cw_w0 w0 vss 7f       $ A0 stage 1
Cw_w1 w1 vss 9f       $ A1 and fb stage 1
Cw_w2 w2 vss 7f       $ A2 stage 1
Cw_g3 g3 vss 7f       $ inverter I8
Cw_g3b g3b vss 11f    $ clock gate, A2 force, inverter I10
Cw_g3r g3r vss 11f    $ fb stage 1, M2 force
.ends div

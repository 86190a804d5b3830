.subckt div ck p0 p1 p2 p3 fb vdd vss

* cell 0, clock ck
* every bit is a positive-edge tspc flip-flop with its logic in the first stage. Cell 0 runs at
* the input rate and is sized for 1.5 GHz at every corner, the rest at half the rate or less.
* a0+ = nor(a0, m0 & w0)
XA0p1 a0u1 a0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1    ; 3-high p stack
XA0p2 a0u2 m0 a0u1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XA0p3 a0u2 w0 a0u1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XA0p4 a0x ck a0u2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XA0n1 a0x a0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XA0n2 a0x m0 a0d1 vss sg13_lv_nmos w=0.7u l=0.13u ng=1    ; 2-high n stack
XA0n3 a0d1 w0 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* stage 2, with a wide n pair so that the stage-3 dip stays short
XA0p5 a0y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; precharge only
XA0n4 a0y a0x a0d2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XA0n5 a0d2 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* stage 3
XA0p6 a0 a0y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     ; drives the c1 buffer
XA0n6 a0 a0y a0d3 vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XA0n7 a0d3 ck vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* s0+ = !a0 & fb
* cell 0 takes its window from fb sampled on ck, so fb has 2 input periods to arrive and no path
* from cell 1 back to cell 0 has to settle within one input period
XS0p1 s0u1 a0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XS0p2 s0u2 fqb s0u1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XS0p3 s0x ck s0u2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XS0n1 s0x a0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XS0n2 s0x fqb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XS0p5 s0y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XS0n4 s0y s0x s0d2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XS0n5 s0d2 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XS0p6 s0 s0y vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1     ; light load, settles in half a period
XS0n6 s0 s0y s0d3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS0n7 s0d3 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* m0+ = s0 & !m0
* m0 falls after one high period, because with a0 low and s0, m0, fb and w0 all high a0 would never
* rise again and the running clock would hold cell 0 there. In normal counting m0 is high for one
* input period only, so the count is unchanged.
XM0p1 m0u1 s0b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1   ; 3-high stack, m0x charged within half a period at 1.5 GHz
XM0p2 m0u2 m0 m0u1 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XM0p3 m0x ck m0u2 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XM0n1 m0x s0b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XM0n2 m0x m0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XM0p5 m0y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM0n4 m0y m0x m0d2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM0n5 m0d2 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM0p6 m0 m0y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     ; a0 and m0 stage 1, I4 and the w3 latch
XM0n6 m0 m0y m0d3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM0n7 m0d3 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* inverters and clock buffers
* a tspc output drives only while its clock is high, so each output of cell 0 drives one small
* gate and buffers carry the clock loads. Every tspc output used as a clock is high for one
* period of its clock only, so the stage-3 dip of an output that stays high never reaches a clock.
XI0p s0b s0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1      ; a one-period pulse, fast edges
XI0n s0b s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI9p s0d s0b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1     ; 3 latch clocks
XI9n s0d s0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* c1 = a0 for cell 1 and fb
XI1p a0b a0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1      ; fan-out 3 to the c1 driver
XI1n a0b a0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XI2p c1 a0b vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1      ; about 45 fF of clock load
XI2n c1 a0b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* !m0 rises when m0 falls, 4 input periods after the edge that launches fb's rise
XI4p m0b m0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1      ; 12 clock devices of r
XI4n m0b m0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cell 1, clock c1
* a1+ = nor(a1, m1 & w1)
XA1p1 a1u1 a1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XA1p2 a1u2 m1 a1u1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XA1p3 a1u2 w1 a1u1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XA1p4 a1x c1 a1u2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XA1n1 a1x a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; n 0.3 um, p 0.6 um, stacks wider
XA1n2 a1x m1 a1d1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XA1n3 a1d1 w1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XA1p5 a1y c1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XA1n4 a1y a1x a1d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XA1n5 a1d2 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XA1p6 a1 a1y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XA1n6 a1 a1y a1d3 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XA1n7 a1d3 c1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
* m1+ = fb
XM1p1 m1u1 fqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1p3 m1x c1 m1u1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1n1 m1x fqb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1p5 m1y c1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM1n4 m1y m1x m1d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1n5 m1d2 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1p6 m1 m1y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1n6 m1 m1y m1d3 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XM1n7 m1d3 c1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
* cell 2 clock gate
XI3p a1b a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI3n a1b a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* c2 = a1 & p3, and w3 changes only while a1 is low, so c2 has no runt edge
XG0p1 c2u a1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    ; 2-high p stack, 6 clock devices
XG0p2 c2 g3b c2u vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XG0n1 c2 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XG0n2 c2 g3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* fb flip-flop, clock c1
* fb+ = a1+ & (a2 | !p3), high for the c1 period (2 input periods) in which cell 1 starts its
* window and low for n - 2
XFp1 fu1 a1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1      ; 4-high p stack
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
* fb buffer
XI5p fqb fq vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XI5n fqb fq vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XI6p fb fqb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1      ; 100 ps edges into 35 fF of detector, logic and wire
XI6n fb fqb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* cell 2, clock c2
* while p3 = 0 c2 is stopped and the force devices hold (a2, m2) at (0, 1) statically, the state
* that cell 2 is in whenever p3 can change, so the chain is two cells long (4 to 7)
* a2+ = nor(a2, m2 & w2)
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
XA2f a2 g3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; holds a2 = 0 while p3 = 0
* m2+ = a2 (the last cell's mod input is high)
XM2p1 m2u1 a2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2p3 m2x c2 m2u1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2n1 m2x a2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2p5 m2y c2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XM2n4 m2y m2x m2d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2n5 m2d2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2p6 m2 m2y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2n6 m2 m2y m2d3 vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XM2n7 m2d3 c2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XM2f m2 g3r vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      ; holds m2 = 1 while p3 = 0
XI7p a2b a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI7n a2b a2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ratio registers
* r samples p when m0 falls, 3.2 to 3.9 input periods after fb rises at the pins, and w takes r
* over at the start of the next fb period, so the ratio set right after fb rise k gives the
* period from fb rise k+1 to k+2
XR0p1 r0u p0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; small, with n - 1 input periods to settle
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
* w0 to w2, transparent for the first input period of the fb period (s0 high)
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
* w3, transparent one input period later (m0 high) while a1 is low
XW3p1 w3u r3b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1    ; g3 carries about 10 fF
XW3p2 g3 m0b w3u vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XW3n2 g3 m0 w3d vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XW3n1 w3d r3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* every user of g3 reads it through I8, because w3 holds g3 on its node only. A level that
* powered up between the rails was read as 1 by the fb stage and as 0 by the clock gate, which
* stopped fb for good (ss, 1.14 V, 125 C, 1.5 GHz).
XI8p g3b g3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI8n g3b g3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI10p g3r g3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI10n g3r g3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire loads
* 5 fF and 2 fF a gate driven, none on the series nodes inside a stack
Cw_a0x a0x vss 7f     ; stage nodes drive one gate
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
* signal nets
Cw_a0 a0 vss 11f      ; a0 and s0 stage 1, I1
Cw_s0 s0 vss 7f       ; I0
Cw_s0b s0b vss 15f    ; m0 stage 1, I9, 3 latch clocks
Cw_s0d s0d vss 11f    ; 3 latch clocks
Cw_m0 m0 vss 13f      ; a0 and m0 stage 1, I4, w3 latch clock
Cw_a0b a0b vss 7f     ; c1 driver
Cw_c1 c1 vss 23f      ; 9 clocked stages
Cw_a1 a1 vss 11f      ; a1 and fb stage 1, I3
Cw_a1b a1b vss 7f     ; clock gate
Cw_m1 m1 vss 9f       ; a1 and fb stage 1
Cw_m0b m0b vss 31f    ; 12 clocked stages of r, w3 latch clock
Cw_c2 c2 vss 17f      ; 6 clocked stages of cell 2
Cw_fq fq vss 7f       ; I5
Cw_fqb fqb vss 11f    ; s0 and m1 stage 1, I6
Cw_a2 a2 vss 9f       ; a2 stage 1, I7
Cw_a2b a2b vss 9f     ; m2 and fb stage 1
Cw_m2 m2 vss 7f       ; a2 stage 1
Cw_r0b r0b vss 7f
Cw_r1b r1b vss 7f
Cw_r2b r2b vss 7f
Cw_r3b r3b vss 7f
Cw_w0 w0 vss 7f       ; a0 stage 1
Cw_w1 w1 vss 9f       ; a1 and fb stage 1
Cw_w2 w2 vss 7f       ; a2 stage 1
Cw_g3 g3 vss 7f       ; I8
Cw_g3b g3b vss 11f    ; clock gate, a2 force, I10
Cw_g3r g3r vss 11f    ; fb stage 1, m2 force
.ends div

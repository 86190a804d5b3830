* vco: four-stage pseudo-differential ring oscillator with a 6-bit switched-MIM band bank.
*
* Cell (A Low Phase Noise Ring Oscillator Phase-Locked Loop for Wireless Applications, section 4.3):
* two main inverters A, B carry the signal; a cross-coupled latch C, D between their outputs keeps
* them complementary and restores the edges. The latch is source-switched: the switch (gate on the
* opposite output) sits at the rail and the control device is the cascode at the output, so the
* control device's own noise is degenerated (section 4.3.1).
*
* Tuning. A stronger latch holds each output longer, so the ring SLOWS as the latch strengthens.
* For speed to rise with vd = vf - vr (the loop's polarity), the latch pull-up cascodes (PMOS) take
* their gate from vf and the pull-down cascodes (NMOS) from vr: raising vf and lowering vr both
* starve the latch. A small always-on device across each cascode keeps a minimum latch, so the cell
* never loses its differential mode, even with vf and vr at the rails. Starved lightly:
* the window spans about +-9 % of f; the range is set by the band bank.
*
* Ring: cells 1..3 take the previous pair straight, cell 0 takes cell 3's pair crossed (one
* crossing). Phases (later = larger): n0p 0, n1n 45, n2p 90, n3n 135, n0n 180, n1p 225, n2n 270,
* n3p 315 degrees.
*
* Start (st): the single-ended path through all eight inverters is an even ring, so the ring can rest
* with equal pairs (n0p = n0n). While st = 1, NMOS pull n0p and n3p low (each fights only a PMOS
* driver, so a modest NMOS wins): cell 0 then rests at n0p = 0, n0n = 1; on st = 0 it oscillates.
* Normal operation: st = 0. Every other ring node carries an identical off NMOS as a dummy.
*
* Band bank: b5..b0 = 0..63 (binary), a MIM through an NMOS switch on every ring node; the frequency
* falls as the code rises (code 0 is the fastest band). Six bits, not five: the ring's frequency
* spreads about 1.9:1 from ss_hot to ff_cold, so a 5-bit binary bank covering every corner steps by
* more than 4 % at its fast end (architecture, DR-3).

.subckt vco vf vr b0 b1 b2 b3 b4 b5 st n0p n0n n1p n1n n2p n2n n3p n3n vdd vss

* --- one delay cell: inputs ip, in; outputs op = not ip, on = not in
.subckt vco_cell ip in op on vf vr vdd vss
* main inverters: L = 0.16 um (flicker: longer than minimum; 0.26 um is too slow for the 0.8 GHz top
* band once the wire load is on); P/N = 2 for equal rise and fall
XMPa op ip vdd vdd sg13_lv_pmos w=16u l=0.16u ng=4
XMNa op ip vss vss sg13_lv_nmos w=8u l=0.16u ng=2
XMPb on in vdd vdd sg13_lv_pmos w=16u l=0.16u ng=4
XMNb on in vss vss sg13_lv_nmos w=8u l=0.16u ng=2
* latch pull-down on op: switch at vss (gate on), cascode at op on vr. Switch 10u sets the latch's
* full strength (about the main inverter's); the cascode is 3x wider, so over the window it runs at a
* small overdrive and its current follows vr nearly linearly, without cutting off at vr = 0.4 V
* (a 1:1 cascode gave slopes 2.1:1 across the window, this one 1.25:1)
XMNsp xnp on vss vss sg13_lv_nmos w=10u l=0.18u ng=2
XMNcp op vr xnp vss sg13_lv_nmos w=30u l=0.2u ng=6
XMNsn xnn op vss vss sg13_lv_nmos w=10u l=0.18u ng=2
XMNcn on vr xnn vss sg13_lv_nmos w=30u l=0.2u ng=6
* latch pull-up on op: switch at vdd (gate on), cascode at op on vf; P/N = 2
XMPsp xpp on vdd vdd sg13_lv_pmos w=20u l=0.18u ng=4
XMPcp op vf xpp vdd sg13_lv_pmos w=60u l=0.2u ng=12
XMPsn xpn op vdd vdd sg13_lv_pmos w=20u l=0.18u ng=4
XMPcn on vf xpn vdd sg13_lv_pmos w=60u l=0.2u ng=12
* minimum latch: always-on devices across the cascodes (2 % of the cascode width), enough to keep
* the pairs complementary with both cascodes off (vf at vdd, vr at vss, where a pump stuck on up
* drives them) at every corner. At 1 % the fastest bands fell to equal pairs there and stopped
* (bands 0, 2 and 4 at ss_hot).
XMFnp op vdd xnp vss sg13_lv_nmos w=0.6u l=0.18u
XMFnn on vdd xnn vss sg13_lv_nmos w=0.6u l=0.18u
XMFpp op vss xpp vdd sg13_lv_pmos w=1.2u l=0.18u
XMFpn on vss xpn vdd sg13_lv_pmos w=1.2u l=0.18u
.ends vco_cell

* --- band bank on one ring node: binary in effect, unit step about 12.6 fF. An off bit still hangs
* its MIM in series with the drawn bottom-plate net (its metal5 plate and via stack, 2-11 fF, and the
* switch junction), so each bit adds its MIM less that off-state part: the MIMs are sized on the
* extracted bank to keep every step binary within 1 % (otherwise code 15 -> 16 steps backwards).
* Switch 0.5 um per unit at L = 0.13 um: Ron x C about 15 ps, small against the 1.2 ns fastest
* period, with a small off-state junction.
.subckt vco_bank n b0 b1 b2 b3 b4 b5 vss
XC0 n x0 cap_cmim w=2.94u l=2.94u
XC1 n x1 cap_cmim w=3.37u l=5.01u
XC2 n x2 cap_cmim w=5.85u l=5.85u
XC3 n x3 cap_cmim w=6.0u l=11.43u
XC4 n x4 cap_cmim w=11.9u l=11.64u
XC5 n x5 cap_cmim w=11.9u l=23.55u
* fixed load keeps the fast-end band step under 4 % on the drawn ring
XCf n vss cap_cmim w=4.4u l=4.4u
XM0 x0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM1 x1 b1 vss vss sg13_lv_nmos w=1u l=0.13u
XM2 x2 b2 vss vss sg13_lv_nmos w=2u l=0.13u
XM3 x3 b3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM4 x4 b4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM5 x5 b5 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
.ends vco_bank

* --- the ring: one crossing at cell 0's input
X0 n3n n3p n0p n0n vf vr vdd vss vco_cell
X1 n0p n0n n1p n1n vf vr vdd vss vco_cell
X2 n1p n1n n2p n2n vf vr vdd vss vco_cell
X3 n2p n2n n3p n3n vf vr vdd vss vco_cell

* --- band bank on every ring node
XB0 n0p b0 b1 b2 b3 b4 b5 vss vco_bank
XB1 n0n b0 b1 b2 b3 b4 b5 vss vco_bank
XB2 n1p b0 b1 b2 b3 b4 b5 vss vco_bank
XB3 n1n b0 b1 b2 b3 b4 b5 vss vco_bank
XB4 n2p b0 b1 b2 b3 b4 b5 vss vco_bank
XB5 n2n b0 b1 b2 b3 b4 b5 vss vco_bank
XB6 n3p b0 b1 b2 b3 b4 b5 vss vco_bank
XB7 n3n b0 b1 b2 b3 b4 b5 vss vco_bank

* --- start: 8u at L = 0.13 um holds a node below 0.1 V against a 16u main PMOS at every corner
XMs0 n0p st vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMs3 n3p st vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* dummies (gate off) so every ring node carries the same junction
XMd1 n0n vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd2 n1p vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd3 n1n vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd4 n2p vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd5 n2n vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd7 n3n vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2

.ends vco

.subckt vco vf vr b0 b1 b2 b3 b4 b5 st n0p n0n n1p n1n n2p n2n n3p n3n vdd vss

* delay cell
* the latch between the outputs is source-switched, with the control device as the cascode at the
* output, so the control device's noise is degenerated. A stronger latch slows the ring, so the
* pull-up cascodes take vf and the pull-downs vr, and a rising vd = vf - vr starves the latch.
.subckt vco_cell ip in op on vf vr vdd vss
* main inverters
* l = 0.16 um against flicker noise, because 0.26 um is too slow for the 0.8 GHz top band
XMPa op ip vdd vdd sg13_lv_pmos w=16u l=0.16u ng=4   ; p/n = 2 for equal rise and fall
XMNa op ip vss vss sg13_lv_nmos w=8u l=0.16u ng=2
XMPb on in vdd vdd sg13_lv_pmos w=16u l=0.16u ng=4
XMNb on in vss vss sg13_lv_nmos w=8u l=0.16u ng=2
* latch pull-down, cascode on vr
* the cascode is 3x the switch, so it runs at a small overdrive and its current follows vr nearly
* linearly without cutting off at vr = 0.4 V (slopes 1.25:1 across the window, 2.1:1 at 1x)
XMNsp xnp on vss vss sg13_lv_nmos w=10u l=0.18u ng=2   ; full latch, about the main inverter
XMNcp op vr xnp vss sg13_lv_nmos w=30u l=0.2u ng=6
XMNsn xnn op vss vss sg13_lv_nmos w=10u l=0.18u ng=2
XMNcn on vr xnn vss sg13_lv_nmos w=30u l=0.2u ng=6
* latch pull-up, cascode on vf
XMPsp xpp on vdd vdd sg13_lv_pmos w=20u l=0.18u ng=4   ; p/n = 2
XMPcp op vf xpp vdd sg13_lv_pmos w=60u l=0.2u ng=12
XMPsn xpn op vdd vdd sg13_lv_pmos w=20u l=0.18u ng=4
XMPcn on vf xpn vdd sg13_lv_pmos w=60u l=0.2u ng=12
* minimum latch
* 2 % of the cascode, across it, keeps the pairs complementary at every corner with both cascodes
* off (vf at vdd and vr at vss, where a pump stuck on up drives them). At 1 % bands 0, 2 and 4 fell
* to equal pairs at ss_hot and stopped.
XMFnp op vdd xnp vss sg13_lv_nmos w=0.6u l=0.18u
XMFnn on vdd xnn vss sg13_lv_nmos w=0.6u l=0.18u
XMFpp op vss xpp vdd sg13_lv_pmos w=1.2u l=0.18u
XMFpn on vss xpn vdd sg13_lv_pmos w=1.2u l=0.18u
.ends vco_cell

* band bank on one node
* an off bit still hangs its mim in series with the drawn bottom plate and switch junction
* (2-11 fF), so the mims are sized on the extracted bank to keep every step binary within 1 %.
* Sized as plain binary, code 15 to 16 stepped backwards.
.subckt vco_bank n b0 b1 b2 b3 b4 b5 vss
XC0 n x0 cap_cmim w=2.94u l=2.94u   ; unit step about 12.6 fF
XC1 n x1 cap_cmim w=3.37u l=5.01u
XC2 n x2 cap_cmim w=5.85u l=5.85u
XC3 n x3 cap_cmim w=6.0u l=11.43u
XC4 n x4 cap_cmim w=11.9u l=11.64u
XC5 n x5 cap_cmim w=11.9u l=23.55u
XCf n vss cap_cmim w=4.4u l=4.4u    ; fast-end band step under 4 % on the drawn ring
* switches
XM0 x0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; 0.5 um a unit, ron x c 15 ps against a 1.2 ns period
XM1 x1 b1 vss vss sg13_lv_nmos w=1u l=0.13u
XM2 x2 b2 vss vss sg13_lv_nmos w=2u l=0.13u
XM3 x3 b3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM4 x4 b4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM5 x5 b5 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
.ends vco_bank

* ring, crossed at cell 0
* phases n0p 0, n1n 45, n2p 90, n3n 135, n0n 180, n1p 225, n2n 270, n3p 315 degrees
X0 n3n n3p n0p n0n vf vr vdd vss vco_cell
X1 n0p n0n n1p n1n vf vr vdd vss vco_cell
X2 n1p n1n n2p n2n vf vr vdd vss vco_cell
X3 n2p n2n n3p n3n vf vr vdd vss vco_cell

* band banks
* code 0 is the fastest band. Six bits, because the ring spreads 1.9:1 from ss_hot to ff_cold and a
* five-bit bank that covers every corner steps by more than 4 % at its fast end.
XB0 n0p b0 b1 b2 b3 b4 b5 vss vco_bank
XB1 n0n b0 b1 b2 b3 b4 b5 vss vco_bank
XB2 n1p b0 b1 b2 b3 b4 b5 vss vco_bank
XB3 n1n b0 b1 b2 b3 b4 b5 vss vco_bank
XB4 n2p b0 b1 b2 b3 b4 b5 vss vco_bank
XB5 n2n b0 b1 b2 b3 b4 b5 vss vco_bank
XB6 n3p b0 b1 b2 b3 b4 b5 vss vco_bank
XB7 n3n b0 b1 b2 b3 b4 b5 vss vco_bank

* start
* the eight inverters also form an even ring, which can rest with equal pairs. While st = 1 n0p and
* n3p are pulled low, which leaves cell 0 at n0p = 0 and n0n = 1, and the ring starts on st = 0.
* each st device fights a main inverter and the latch, so the held ring is not at rest and draws
* more supply current than the running one.
XMs0 n0p st vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; against a 16 um main pmos
XMs3 n3p st vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* dummies, for the same junction on every node
XMd1 n0n vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd2 n1p vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd3 n1n vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd4 n2p vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd5 n2n vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd7 n3n vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2

.ends vco

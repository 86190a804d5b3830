.subckt vco vf vr b0 b1 b2 b3 b4 b5 st n0p n0n n1p n1n n2p n2n n3p n3n vdd vss

* delay cell
* the latch between the outputs is source-switched, with the control device as the cascode at the
* output, so the control device's noise is degenerated. A stronger latch slows the ring, so the
* pull-up cascodes take vf and the pull-downs vr, and a rising vd = vf - vr starves the latch.
* The ring runs from the regulated supply (about 0.95 V), where the two cascodes' thresholds add up
* to more than the supply at ss and -40 C, so vcm must sit at 0.65 of that supply. The nmos half
* then stays in strong inversion over the whole window and sets the tuning, and the pmos half adds
* only at the negative end.
.subckt vco_cell ip in op on vf vr vdd vss
* main inverters
* l = 0.13 um, because at 0.16 um the fastest band lost 16 % at ss, 125 C on the regulated supply
XMPa op ip vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8   ; p/n = 2 for equal rise and fall
XMNa op ip vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XMPb on in vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
XMNb on in vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* latch pull-down, cascode on vr
* most of the tuning is the cascode's channel charge, which vr moves on the ring node, so the
* cascode's area sets a band's span where the bank loads the node. At 0.4 um a 0.5 GHz band spanned
* +-6 % over vd = +-0.3 V, at 1.2 um +-12 %, and the long channel keeps the lowest nmos threshold
* at ss and -40 C. The switch, a third of its width, degenerates it, for a slope within 1.2:1.
XMNsp xnp on vss vss sg13_lv_nmos w=17u l=0.18u ng=4   ; about the main inverter
XMNcp op vr xnp vss sg13_lv_nmos w=52u l=1.2u ng=13
XMNsn xnn op vss vss sg13_lv_nmos w=17u l=0.18u ng=4
XMNcn on vr xnn vss sg13_lv_nmos w=52u l=1.2u ng=13
* latch pull-up, cascode on vf
* narrow, because with vcm at 0.65 of the supply it only conducts below vd = 0 and a wide one
* bends the curve there
XMPsp xpp on vdd vdd sg13_lv_pmos w=20u l=0.18u ng=5
XMPcp op vf xpp vdd sg13_lv_pmos w=20u l=0.4u ng=5
XMPsn xpn op vdd vdd sg13_lv_pmos w=20u l=0.18u ng=5
XMPcn on vf xpn vdd sg13_lv_pmos w=20u l=0.4u ng=5
* minimum latch
* 5 % of the main inverter, across each cascode, keeps the pairs complementary with both cascodes
* off (vf at vdd and vr at vss, where a pump stuck on up drives them). Scaled with the main
* inverters: at the first release's 0.6 um the fastest band rested with equal pairs at vd = +0.4 V.
XMFnp op vdd xnp vss sg13_lv_nmos w=1.6u l=0.18u
XMFnn on vdd xnn vss sg13_lv_nmos w=1.6u l=0.18u
XMFpp op vss xpp vdd sg13_lv_pmos w=3.2u l=0.18u
XMFpn on vss xpn vdd sg13_lv_pmos w=3.2u l=0.18u
.ends vco_cell

* band bank on one node
* an off bit still hangs its mim in series with its drawn bottom plate and switch junction (2 to
* 11 fF), so the mims are sized on the extracted bank for a binary step of 13.6 fF within 0.1 %.
.subckt vco_bank n b0 b1 b2 b3 b4 b5 vss
XC0 n x0 cap_cmim w=3.05u l=3.05u
XC1 n x1 cap_cmim w=3.49u l=5.2u
XC2 n x2 cap_cmim w=6.06u l=6.06u
XC3 n x3 cap_cmim w=6.22u l=11.83u
XC4 n x4 cap_cmim w=12.32u l=12.05u
XC5 n x5 cap_cmim w=12.31u l=24.38u
* switches
XM0 x0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; 0.5 um a unit, ron x c about 15 ps against 1.8 ns at 0.55 GHz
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
* code 0 is the fastest band. On the drawn ring at ss, 125 C and a 0.95 V supply it centres at
* 0.62 GHz and reaches 0.73 GHz at vd = +0.3 V.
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
* n3p are held low, which leaves cell 0 at n0p = 0 and n0n = 1, and the ring starts on st = 0.
* 24 um holds n0p at 0.2 V against the 32 um main pmos even on a 1.26 V supply. At 8 um it stayed
* at 0.76 V on 1.2 V, and the ring rested with equal pairs.
XMs0 n0p st vss vss sg13_lv_nmos w=24u l=0.13u ng=6
XMs3 n3p st vss vss sg13_lv_nmos w=24u l=0.13u ng=6
* dummies, for the same junction on every node
XMd1 n0n vss vss vss sg13_lv_nmos w=24u l=0.13u ng=6
XMd2 n1p vss vss vss sg13_lv_nmos w=24u l=0.13u ng=6
XMd3 n1n vss vss vss sg13_lv_nmos w=24u l=0.13u ng=6
XMd4 n2p vss vss vss sg13_lv_nmos w=24u l=0.13u ng=6
XMd5 n2n vss vss vss sg13_lv_nmos w=24u l=0.13u ng=6
XMd7 n3n vss vss vss sg13_lv_nmos w=24u l=0.13u ng=6

.ends vco

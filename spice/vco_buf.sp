* vco_buf: one identical two-inverter buffer on each of the 8 ring nodes.
*
* Every ring node carries the same buffer input, so the band bank and the ring see equal loads and
* the phases stay 45 degrees apart. Non-inverting (two inverters), so an output keeps its node's
* phase. Ring phases (spice/vco.sp): n0p 0, n1n 45, n2p 90, n3n 135, n0n 180, n1p 225, n2n 270,
* n3p 315 degrees, hence
*   q0 = n0p, q90 = n2p, q180 = n0n, q270 = n2n (each rises 90 degrees after the last),
*   ckdiv = n1n (rail-to-rail CMOS into the divider's TSPC input),
*   n1p, n3p, n3n: dummies, their outputs loaded like an output net.

.subckt vco_buf n0p n0n n1p n1n n2p n2n n3p n3n q0 q90 q180 q270 ckdiv vdd vss

* --- one buffer: a small first inverter keeps the ring-node load light (8.9 fF measured, against the
* node's 0.3-1 pF); the second drives 50 fF + the output gate's input + 20 fF of wire with 10-90 %
* edges of 0.14 ns at ss_hot, short against the 1 ns half period at 0.50 GHz
.subckt vco_buf1 a y vdd vss
* first stage: 1.5u/3u at L = 0.13 um (P/N = 2 for a threshold near vdd/2, so duty stays 50 %)
XMP1 m a vdd vdd sg13_lv_pmos w=3u l=0.13u
XMN1 m a vss vss sg13_lv_nmos w=1.5u l=0.13u
* second stage: 4u/8u, fan-out about 5 from the first
XMP2 y m vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMN2 y m vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* wire load: internal net m drives 2 gates (5 fF + 2 x 2 fF)
Cm m vss 9f
.ends vco_buf1

XQ0   n0p q0    vdd vss vco_buf1
XQ90  n2p q90   vdd vss vco_buf1
XQ180 n0n q180  vdd vss vco_buf1
XQ270 n2n q270  vdd vss vco_buf1
XDIV  n1n ckdiv vdd vss vco_buf1
XD1   n1p yd1   vdd vss vco_buf1
XD2   n3p yd2   vdd vss vco_buf1
XD3   n3n yd3   vdd vss vco_buf1
* dummy outputs loaded alike: 50 fF + an output gate input (about 10 fF) + 20 fF of wire, as the
* four outputs carry in the loop
Cd1 yd1 vss 80f
Cd2 yd2 vss 80f
Cd3 yd3 vss 80f
.ends vco_buf

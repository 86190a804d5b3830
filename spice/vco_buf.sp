.subckt vco_buf n0p n0n n1p n1n n2p n2n n3p n3n q0 q90 q180 q270 ckdiv vdd vss

* one buffer
* two inverters, so an output keeps its node's phase
.subckt vco_buf1 a y vdd vss
XMP1 m a vdd vdd sg13_lv_pmos w=7u l=0.26u       ; 2 x lmin, 4 x the area, since its offset turns the ring's slow edges into skew
XMN1 m a vss vss sg13_lv_nmos w=3u l=0.26u       ; p/n = 2.33 for 50 % duty at this length, 32 fF on a 0.3-1 pF node
XMP2 y m vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; fan-out 5, 0.14 ns edges into 80 fF at ss_hot
XMN2 y m vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Cm m vss 9f                                      ; wire and 2 gates
.ends vco_buf1

* a buffer on every ring node
* equal loads keep the phases 45 degrees apart. n1n clocks the divider, and n1p, n3p and n3n are
* dummies.
XQ0   n0p q0    vdd vss vco_buf1
XQ90  n2p q90   vdd vss vco_buf1
XQ180 n0n q180  vdd vss vco_buf1
XQ270 n2n q270  vdd vss vco_buf1
XDIV  n1n ckdiv vdd vss vco_buf1
XD1   n1p yd1   vdd vss vco_buf1
XD2   n3p yd2   vdd vss vco_buf1
XD3   n3n yd3   vdd vss vco_buf1
Cd1 yd1 vss 80f   ; an output's 50 fF, gate input and 20 fF of wire
Cd2 yd2 vss 80f
Cd3 yd3 vss 80f
.ends vco_buf

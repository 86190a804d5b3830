.subckt lpf ap an vf vr preset vcm icp0 icp1 vdd vss

* loop values, differential
* r1 is rppd, the bias's reference kind, so icp x r1 tracks. It falls with the pump code about as
* 1 / sqrt(icp), so the damping holds. Code 01's keeps its crossover under 2 MHz at ss_hot, where
* the ring's gain is highest.
* c1 is set by the lowest-gain lock points (vd = +0.4 V, n near 8), where the crossover falls
* closest to the zero. c2 is small because below 1 / (r3 c3) the ring's load on vr acts as c2,
* and more lowers the pole that limits the highest-gain points.
.param r1code00=20.4k r1code01=13.8k r1code10=11.75k r1code11=10.15k
.param c1=72p c2=0.1p r3=3k c3=0.2p

* sizes from the values
* rppd is 257.1 Ohm/um with 50 Ohm of ends at w = 1 um and 507.8 Ohm/um with 140 Ohm of ends at
* w = 0.5 um, cap_cmim 1.5 fF/um^2. A branch joins r1 at each code step, and its switch's 2.6 kOhm
* at tt is taken off its rppd.
.param rsquare=257.1 rends=50 rnarrow=507.8 rnarrowends=140 rswitch=2.6k cmim=1.5f
.param rbase={r1code00 / 2}
.param rcode01={1 / (2 / r1code01 - 2 / r1code00) - rswitch}
.param rcode10={1 / (2 / r1code10 - 2 / r1code01) - rswitch}
.param rcode11={1 / (2 / r1code11 - 2 / r1code10) - rswitch}

* zero branch
* the switched branches are narrow, a quarter the area of w = 1 um, because each one's capacitance
* joins c2 with it and c2 is small
XR1A  ap x  vss rppd w=1u l={(rbase - rends) / rsquare * 1u}             ; 10.2 kOhm, alone at code 00
XR1AA xa x  vss rppd w=0.5u l={(rcode01 - rnarrowends) / rnarrow * 1u}   ; 18.7 kOhm with code 01 and up
XR1AB xb x  vss rppd w=0.5u l={(rcode10 - rnarrowends) / rnarrow * 1u}   ; 37 kOhm with code 10 and up
XR1AC xc x  vss rppd w=0.5u l={(rcode11 - rnarrowends) / rnarrow * 1u}   ; 34.7 kOhm with code 11
XR1B  y  an vss rppd w=1u l={(rbase - rends) / rsquare * 1u}
XR1BA y  ya vss rppd w=0.5u l={(rcode01 - rnarrowends) / rnarrow * 1u}
XR1BB y  yb vss rppd w=0.5u l={(rcode10 - rnarrowends) / rnarrow * 1u}
XR1BC y  yc vss rppd w=0.5u l={(rcode11 - rnarrowends) / rnarrow * 1u}
XC1   x  y  cap_cmim w={sqrt(c1 / cmim) * 1u} l={sqrt(c1 / cmim) * 1u}   ; 219 um square
Cw_x x vss 5f
Cw_y y vss 5f
Cw_xa xa vss 5f
Cw_xb xb vss 5f
Cw_xc xc vss 5f
Cw_ya ya vss 5f
Cw_yb yb vss 5f
Cw_yc yc vss 5f

* branch switches
* the switches sit at the pump's end, so an open branch hangs from c1's end, where its rppd
* capacitance is lost in c1. At x and y they would leave the open branches as stubs on ap and an,
* and the filter would fit its five values only within 2.3 %. A branch adds under 2 % to c2 as it
* joins, so the switches are small, to keep c2 within 5 % of code 01's (the loop model's) at every code.
* ap and an sit near vdd/2, where either device alone is weak, so each switch is a transmission gate.
XSAAN xa ena   ap vss sg13_lv_nmos w=2u l=0.13u ng=2   ; 2.6 kOhm at tt, 4.0 kOhm at ss_hot, 8.8 kOhm at ss, 1.14 V, -40 C
XSAAP xa enab  ap ap  sg13_lv_pmos w=2u l=0.13u ng=2   ; well on ap, free of body effect; gate equal to the nmos's, so their charge cancels
XSABN xb icp1  ap vss sg13_lv_nmos w=2u l=0.13u ng=2
XSABP xb icp1b ap ap  sg13_lv_pmos w=2u l=0.13u ng=2
XSACN xc enc   ap vss sg13_lv_nmos w=2u l=0.13u ng=2
XSACP xc encb  ap ap  sg13_lv_pmos w=2u l=0.13u ng=2
XSBAN ya ena   an vss sg13_lv_nmos w=2u l=0.13u ng=2
XSBAP ya enab  an an  sg13_lv_pmos w=2u l=0.13u ng=2
XSBBN yb icp1  an vss sg13_lv_nmos w=2u l=0.13u ng=2
XSBBP yb icp1b an an  sg13_lv_pmos w=2u l=0.13u ng=2
XSBCN yc enc   an vss sg13_lv_nmos w=2u l=0.13u ng=2
XSBCP yc encb  an an  sg13_lv_pmos w=2u l=0.13u ng=2
* both sides switch together, so the charge left at a code change is common mode: from 01 to 11 at
* vd = +0.2 V (tt) the common mode jumps under 10 mV and vd moves under 0.15 mV. No dc current
* flows in a switch, so it adds only the thermal noise of its resistance, at most 13 % of a branch.

* code decode
* enab = nor(icp0, icp1), low from code 01
XDA1 enab icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDA2 enab icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDA3 da3  icp0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      ; series pmos 2x
XDA4 enab icp1 da3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XDA5 ena enab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDA6 ena enab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDB1 icp1b icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDB2 icp1b icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* encb = nand(icp0, icp1), low at code 11
XDC1 dc1  icp0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; series nmos 2x
XDC2 encb icp1 dc1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XDC3 encb icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDC4 encb icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDC5 enc encb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDC6 enc encb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_enab  enab  vss 13f  ; wire and 4 gates
Cw_ena   ena   vss 9f   ; wire and 2 gates
Cw_icp1b icp1b vss 9f
Cw_encb  encb  vss 13f
Cw_enc   enc   vss 9f
Cw_da3   da3   vss 5f
Cw_dc1   dc1   vss 5f

* second pole
XC2  ap an cap_cmim w={sqrt(c2 / cmim) * 1u} l={sqrt(c2 / cmim) * 1u}   ; floating, a quarter the area of two grounded ones
XCMA ap vss cap_cmim w=18.2u l=18.2u            ; 0.5 pF, the cmfb's dominant pole
XCMB an vss cap_cmim w=18.2u l=18.2u            ; 0.5 pF

* third pole
* most of c3 is the ring's own load, 0.35 pF on vf and 3.3 pF on vr. The ring follows vr far more
* than vf through its common-mode gain, so vr's pole is the one that counts: 1.7 kOhm x 3.8 pF is
* 6.5 ns at ss_hot. The mim is there so the filter's own c3 can be fitted apart from the ring's
* loads, within 1 % at every code.
XR3A ap vf vss rppd w=1u l={(r3 / 2 - rends) / rsquare * 1u}   ; 1.5 kOhm
XR3B an vr vss rppd w=1u l={(r3 / 2 - rends) / rsquare * 1u}
XC3  vf vr cap_cmim w={sqrt(c3 / cmim) * 1u} l={sqrt(c3 / cmim) * 1u}   ; floating, 0.2 pF

* preset to vcm
* the gates are alike on both sides, so their charge at release (1 fC each) is common mode
XIP1 presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP2 presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_pb presetb vss 15f   ; wire and 5 gates
XTAN ap preset vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1   ; with XTAP 5 kOhm at tt, 50 kOhm at ss, 1.14 V, -40 C
XTAP ap presetb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
XTBN an preset vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1
XTBP an presetb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
XTFN vf preset vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1
XTFP vf presetb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
XTRN vr preset vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1
XTRP vr presetb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
* c1 is shorted as well, because through r1 and the gates above it empties in 8 us at ss, 1.14 V,
* -40 C, too slow for the bias wait
XTSN x preset y vss sg13_lv_nmos w=18u l=0.13u ng=4   ; 4 kOhm at ss, 1.14 V, -40 C: c1 empties in 0.29 us
XTSP x presetb y vdd sg13_lv_pmos w=18u l=0.13u ng=4  ; equal width, so the two channel charges about cancel

.ends lpf

* pfd: tristate phase-frequency detector with complementary up/dn pairs and a phase-error flag.
*
* ref fb        rising-edge inputs, full-swing CMOS
* up upb dn dnb complementary pairs for the fully differential current-steering pump
*               (each drives one switch pair and 20 fF of wire, about 30 fF)
* pe            1 when the last phase error (up width minus dn width) exceeded the window;
*               registered on the rising edge of ref, static CMOS level for the reference domain
* win           window select: 0 = 1.0 ns (integer mode), 1 = 6.0 ns (fractional mode)
*
* Core: two resettable D=1 flip-flops (true single-phase, 6 devices) with a weak latch on the
* output node, reset through an AND whose loop delay (five loaded gates, 245-475 ps over corners)
* covers the pump's switch time, so that up and dn both pulse for the reset time at zero error (no dead zone: "A Low Phase Noise Ring Oscillator Phase-Locked Loop for Wireless
* Applications", section 6.1). The pump's switches see up, upb, dn, dnb through identical paths,
* so up and dn match in delay ("Other Effects in PLLs", up and down skew).
* Phase-error flag: p = up or dn starts an RC delay (rppd into MIM) at the first rising edge; a
* flip-flop samples the delayed copy at the end of the pulse, and a second one, clocked by ref,
* presents it as pe for a whole reference cycle (it reports the pulse of the previous cycle).
* The window is a phase error: the reset time and the gate delays cancel to first order.
*
* Wire loads: nets inside the cell carry 5 fF + 2 fF per gate driven (architecture, section 4);
* nodes inside a series stack (shared diffusion) carry none.

.subckt pfd ref fb up upb dn dnb pe win vdd vss

* ---------------------------------------------------------------- reference flip-flop (up)
* x: armed node, precharged while ref is low, pulled low by rst
XMP1U n1u ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; precharge x, small: 10 ns to do it
XMP2U xu  rst n1u vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; blocks precharge during reset
XMN1U xu  rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; reset x
* y: active-low up; falls on ref's rise when armed, rises when x is reset
XMP3U yu  xu  vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1   ; reset edge of up, part of the reset time
XMN2U yu  ref n2u vss sg13_lv_nmos w=2.0u l=0.13u ng=1   ; stack sized for a fast leading edge
XMN3U n2u xu  vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
* a = not y, with a weak inverter back onto y: y is static while ref is low or fb stops
XMPAU au  yu  vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1   ; drives upb driver, reset AND, keeper
XMNAU au  yu  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPKU yu  au  vdd vdd sg13_lv_pmos w=0.3u l=1.0u  ng=1   ; keeper, long: the stack overrides it
XMNKU yu  au  vss vss sg13_lv_nmos w=0.3u l=1.0u  ng=1   ; keeper, long: MP3U overrides it
* outputs: up through a transmission gate that stands for au's inverter delay, upb from au
XMTNU yu  vdd ydu vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; always-on gate: matches a's delay, 0.5 um lags 27 ps at ss, -40 C
XMTPU yu  vss ydu vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPOU up  ydu vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1   ; drivers: 50-80 ps edges into 30 fF
XMNOU up  ydu vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMPOBU upb au vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1
XMNOBU upb au vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
CWXU  xu  vss 9f    ; wire load: 2 gates
CWYU  yu  vss 13f   ; wire load: 4 gates
CWAU  au  vss 17f   ; wire load: 6 gates
CWDU  ydu vss 9f    ; wire load: 2 gates

* ---------------------------------------------------------------- feedback flip-flop (dn), same as up
XMP1D n1d fb  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP2D xd  rst n1d vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1D xd  rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP3D yd  xd  vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
XMN2D yd  fb  n2d vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMN3D n2d xd  vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMPAD ad  yd  vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
XMNAD ad  yd  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPKD yd  ad  vdd vdd sg13_lv_pmos w=0.3u l=1.0u  ng=1
XMNKD yd  ad  vss vss sg13_lv_nmos w=0.3u l=1.0u  ng=1
XMTND yd  vdd ydd vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMTPD yd  vss ydd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPOD dn  ydd vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1
XMNOD dn  ydd vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMPOBD dnb ad vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1
XMNOBD dnb ad vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
CWXD  xd  vss 9f    ; wire load: 2 gates
CWYD  yd  vss 13f   ; wire load: 4 gates
CWAD  ad  vss 17f   ; wire load: 6 gates
CWDD  ydd vss 9f    ; wire load: 2 gates

* ---------------------------------------------------------------- reset: AND of up and dn
* rstb = nand(au, ad), rst = not rstb. The loop y -> a -> rstb -> rst -> x -> y is five gates with
* their wire loads, about 300 ps at tt and at least 150 ps at ff_cold: no separate delay line.
* rst also clocks the flag's catch flip-flop.
XMPR1 rstb au vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMPR2 rstb ad vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMNR1 rstb au nr  vss sg13_lv_nmos w=2.0u l=0.13u ng=1   ; series pair, twice the width
XMNR2 nr   ad vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMPC  rst rstb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; drives the 4 reset gates
XMNC  rst rstb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
CWRB  rstb vss 9f   ; wire load: 2 gates
CWRST rst  vss 13f  ; wire load: 4 gates

* ---------------------------------------------------------------- window delay
* p = up or dn = nand(yu, yd). While p is high, n discharges through R into the MIM, so pd rises
* a window after the first edge; the rppd and MIM corners set it. win connects the large MIM
* through a transmission gate (a floating bottom plate would clamp on its junction and add the
* large MIM in integer mode).
XMPP1 p   yu  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPP2 p   yd  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNP1 p   yu  np  vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMNP2 np  yd  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMPRE n   p   vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1   ; precharges both MIMs within 6 ns
XMDIS nrc p   vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1   ; wide: its on-resistance is small beside R
XRW   n   nrc vss rppd w=0.5u l=28u                      ; 15 kOhm
XCS   n   vss cap_cmim w=4.86u l=4.86u                   ; 35 fF, with wire and devices 57 fF: 1.0 ns
XMSN  n   win  nb vss sg13_lv_nmos w=2.0u l=0.13u ng=1   ; switch: a few kOhm, small beside R
XMSP  n   winb nb vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XCB   nb  vss cap_cmim w=19.32u l=19.32u                 ; 560 fF more: 6.0 ns
XMWP  winb win vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; static select, minimum size
XMWN  winb win vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPT  pdb n   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   ; threshold near vdd/2; wide enough that
XMNT  pdb n   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; the slow ramp still gives a clean edge
XMPT2 pd2 pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; second and third stages square the edge
XMNT2 pd2 pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPT3 pd  pd2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNT3 pd  pd2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
CWP   p   vss 17f   ; wire load: 6 gates
CWN   n   vss 9f    ; wire load: 2 gates
CWNR  nrc vss 5f    ; wire load
CWNB  nb  vss 5f    ; wire load
CWWB  winb vss 7f   ; wire load: 1 gate
CWPDB pdb vss 9f    ; wire load: 2 gates
CWPD2 pd2 vss 9f    ; wire load: 2 gates
CWPD  pd  vss 5f    ; wire load

* ---------------------------------------------------------------- catch flip-flop, clocked at the end of the pulse
* master open while p is high (during the pulse), slave open while p is low (between pulses, so
* it has the whole idle time to settle); weak long inverters keep each node. Sampling at the
* pulse's end, after the reset time, cancels the gate delays of p and of the detector chain
* against the reset time, so that the window is the RC ramp (rppd and MIM) almost alone.
XMPB  pb  p   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   ; catch clock, complement of p
XMNB  pb  p   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
CWPB  pb  vss 9f    ; wire load: 2 gates
XMCM1 pd  p    c1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMCM2 pd  pb   c1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMCI1 c2  c1  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMCI2 c2  c1  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCK1 c1  c2  vdd vdd sg13_lv_pmos w=0.3u l=1.5u  ng=1   ; weak keeper
XMCK2 c1  c2  vss vss sg13_lv_nmos w=0.3u l=1.5u  ng=1
XMCS1 c2  pb   c3 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMCS2 c2  p    c3 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMCJ1 c4  c3  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCJ2 c4  c3  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCL1 c3  c4  vdd vdd sg13_lv_pmos w=0.3u l=1.5u  ng=1   ; weak keeper
XMCL2 c3  c4  vss vss sg13_lv_nmos w=0.3u l=1.5u  ng=1
CWC1  c1  vss 9f    ; wire load: 2 gates
CWC2  c2  vss 9f    ; wire load: 2 gates
CWC3  c3  vss 9f    ; wire load: 2 gates
CWC4  c4  vss 9f    ; wire load: 2 gates

* ---------------------------------------------------------------- output register, clocked by ref rising
XMPRB refb ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNRB refb ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOM1 c4  refb o1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOM2 c4  ref  o1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMOI1 o2  o1  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMOI2 o2  o1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOK1 o1  o2  vdd vdd sg13_lv_pmos w=0.3u l=1.5u  ng=1   ; weak keeper
XMOK2 o1  o2  vss vss sg13_lv_nmos w=0.3u l=1.5u  ng=1
XMOS1 o2  ref  o3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOS2 o2  refb o3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMOJ1 pe  o3  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   ; drives the logic's input and 20 fF
XMOJ2 pe  o3  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOL1 o3  pe  vdd vdd sg13_lv_pmos w=0.3u l=1.5u  ng=1   ; weak keeper
XMOL2 o3  pe  vss vss sg13_lv_nmos w=0.3u l=1.5u  ng=1
CWRF  refb vss 9f   ; wire load: 2 gates
CWO1  o1  vss 9f    ; wire load: 2 gates
CWO2  o2  vss 9f    ; wire load: 2 gates
CWO3  o3  vss 9f    ; wire load: 2 gates

.ends pfd

.subckt pfd ref fb up upb dn dnb pe win vdd vss

* reference flip-flop
* x is precharged while ref is low and cleared by rst. y is the active-low up: it falls on ref's
* rise when x is set and rises when x is cleared.
XMP1U n1u ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; precharge, small: 10 ns to do it
XMP2U xu  rst n1u vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; blocks precharge during reset
XMN1U xu  rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP3U yu  xu  vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1   ; reset edge of up, part of the reset time
XMN2U yu  ref n2u vss sg13_lv_nmos w=2.0u l=0.13u ng=1   ; stack sized for a fast leading edge
XMN3U n2u xu  vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMPAU au  yu  vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1   ; drives upb, the reset and, the keeper
XMNAU au  yu  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPKU yu  au  vdd vdd sg13_lv_pmos w=0.3u l=1.0u  ng=1   ; keeper, long so the stack overrides it
XMNKU yu  au  vss vss sg13_lv_nmos w=0.3u l=1.0u  ng=1   ; keeper, long so MP3U overrides it
CWXU  xu  vss 9f
CWYU  yu  vss 13f
CWAU  au  vss 17f

* up and upb
* the always-on transmission gate stands for au's inverter delay, so both of a pair switch together
XMTNU yu  vdd ydu vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; 0.5 um lags 27 ps at ss, -40 C
XMTPU yu  vss ydu vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPOU up  ydu vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1   ; 50-80 ps edges into 30 fF
XMNOU up  ydu vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMPOBU upb au vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1
XMNOBU upb au vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
CWDU  ydu vss 9f

* feedback flip-flop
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
CWXD  xd  vss 9f
CWYD  yd  vss 13f
CWAD  ad  vss 17f

* dn and dnb
XMTND yd  vdd ydd vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMTPD yd  vss ydd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPOD dn  ydd vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1
XMNOD dn  ydd vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMPOBD dnb ad vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1
XMNOBD dnb ad vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
CWDD  ydd vss 9f

* reset
* the loop y, a, rstb, rst, x is five loaded gates, about 300 ps at tt and at least 150 ps at
* ff_cold, which covers the pump's switch time without a delay line
XMPR1 rstb au vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMPR2 rstb ad vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMNR1 rstb au nr  vss sg13_lv_nmos w=2.0u l=0.13u ng=1   ; series pair, twice the width
XMNR2 nr   ad vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
XMPC  rst rstb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; drives the 4 reset gates
XMNC  rst rstb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
CWRB  rstb vss 9f
CWRST rst  vss 13f

* window ramp
* p = up or dn discharges n through the resistor from the first edge, so pd rises a window later.
* The precharge waits for pdl as well, so pd holds until the catch has closed. A seventh of the
* resistance is rsil, whose positive temperature coefficient cancels the detector's extra delay
* at -40 C. win adds the large MIM through a transmission gate, because a switched bottom plate
* floats and clamps on its junction.
XMPP1 p   yu  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPP2 p   yd  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNP1 p   yu  np  vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMNP2 np  yd  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMPRE n   p   npre vdd sg13_lv_pmos w=4.0u l=0.13u ng=1  ; the pair precharges both MIMs in 6 ns
XMPRF npre pdl vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1
XMDIS nrc p   vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1   ; on-resistance small beside the resistor
XRW   n   nrs vss rppd w=0.5u l=30.4u                    ; 16 kOhm
XRS   nrs nrc vss rsil w=0.5u l=190u                     ; 2.7 kOhm, +3100 ppm/K
XCS   n   vss cap_cmim w=4.86u l=4.86u                   ; 35 fF, and the detector's gates
XMSN  n   win  nb vss sg13_lv_nmos w=2.0u l=0.13u ng=1   ; a few kOhm, small beside the resistor
XMSP  n   winb nb vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XCB   nb  vss cap_cmim w=16.7u l=16.7u                   ; 420 fF more: 6.0 ns
XMWP  winb win vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMWN  winb win vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
CWP   p   vss 17f
CWN   n   vss 9f
CWNPR npre vss 5f
CWNS  nrs vss 5f
CWNR  nrc vss 5f
CWNB  nb  vss 5f
CWWB  winb vss 7f

* window detector
* the ramp crosses the first stage's threshold slowly, so it is wide: its delay at ss, -40 C is
* the window's largest error
XMPT  pdb n   vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1  ; 8 um, not 1: 506 ps, not 815, at ss, -40 C
XMNT  pdb n   vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1
XMPT2 pd2 pdb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
XMNT2 pd2 pdb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMPT3 pd  pd2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNT3 pd  pd2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
CWPDB pdb vss 9f
CWPD2 pd2 vss 9f
CWPD  pd  vss 5f

* catch clock
* the catch closes on pdl, p's fall delayed by four plain gates. Their delay grows at the slow
* corners as the detector's does, so it cancels much of the detector's spread against the ramp.
XMPB  pb  p   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMNB  pb  p   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2P pc2 pb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMD2N pc2 pb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMD3P pdlb pc2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMD3N pdlb pc2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMD5P pdl pdlb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMD5N pdl pdlb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCD2  pc2  vss cap_cmim w=2.3u l=2.3u                    ; 8 fF: 0.6 ns from p to pdl at tt
XCD3  pdlb vss cap_cmim w=1.8u l=1.8u                    ; 5 fF
CWPB  pb  vss 7f
CWPC2 pc2 vss 7f
CWDLB pdlb vss 11f
CWDL  pdl vss 11f

* catch flip-flop
* the master is open during the pulse and the slave between pulses, so the slave has the whole
* idle time to settle
XMCM1 pd  pdl  c1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMCM2 pd  pdlb c1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMCI1 c2  c1  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMCI2 c2  c1  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCK1 c1  c2  vdd vdd sg13_lv_pmos w=0.3u l=1.5u  ng=1   ; weak keeper
XMCK2 c1  c2  vss vss sg13_lv_nmos w=0.3u l=1.5u  ng=1
XMCS1 c2  pdlb c3 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMCS2 c2  pdl  c3 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMCJ1 c4  c3  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCJ2 c4  c3  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCL1 c3  c4  vdd vdd sg13_lv_pmos w=0.3u l=1.5u  ng=1   ; weak keeper
XMCL2 c3  c4  vss vss sg13_lv_nmos w=0.3u l=1.5u  ng=1
CWC1  c1  vss 9f
CWC2  c2  vss 9f
CWC3  c3  vss 9f
CWC4  c4  vss 9f

* output register
* pe reports the previous cycle's pulse and moves only just after ref rises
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
XMOJ1 pe  o3  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   ; the logic's input and 20 fF of wire
XMOJ2 pe  o3  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOL1 o3  pe  vdd vdd sg13_lv_pmos w=0.3u l=1.5u  ng=1   ; weak keeper
XMOL2 o3  pe  vss vss sg13_lv_nmos w=0.3u l=1.5u  ng=1
CWRF  refb vss 9f
CWO1  o1  vss 9f
CWO2  o2  vss 9f
CWO3  o3  vss 9f

.ends pfd

.subckt lpf ap an vf vr preset vcm vdd vss

* zero branch
* r1 = 2 x 7.25 kOhm of rppd, the bias's reference kind, so icp x r1 tracks. r1 is 10 % and c1 20 %
* above a 2 MHz design, which holds the peaking at the window's fast end (n = 8.1).
XR1A ap x vss rppd w=1u l=28.0u                 ; 7.25 kOhm
XR1B y an vss rppd w=1u l=28.0u                 ; 7.25 kOhm
XC1  x y cap_cmim w=169u l=169u                 ; 43 pF floating (1.5 fF/um^2)
Cw_x x vss 5f
Cw_y y vss 5f

* second pole
XC2  ap an cap_cmim w=22.7u l=22.7u             ; 0.78 pF floating, a quarter the area of two grounded ones
XCMA ap vss cap_cmim w=18.2u l=18.2u            ; 0.5 pF, the cmfb's dominant pole
XCMB an vss cap_cmim w=18.2u l=18.2u            ; 0.5 pF

* third pole
* c3 is 0.32 pF differential in all, most of it the ring's own load on vf and vr. Trimming the
* mim to 0.30 pF in all would move the peaking by under 0.01 dB, so it stays.
XR3A ap vf vss rppd w=1u l=40.4u                ; 10.5 kOhm
XR3B an vr vss rppd w=1u l=40.4u                ; 10.5 kOhm
XC3  vf vr cap_cmim w=6.6u l=6.6u               ; 65 fF floating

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
* c1 is shorted as well, because through r1 and the gates above it empties in 5 us at ss, 1.14 V,
* -40 C, too slow for the bias wait
XTSN x preset y vss sg13_lv_nmos w=12u l=0.13u ng=4   ; 6 kOhm at ss, 1.14 V, -40 C: c1 empties in 0.25 us
XTSP x presetb y vdd sg13_lv_pmos w=12u l=0.13u ng=4  ; equal width, so the two channel charges about cancel

.ends lpf

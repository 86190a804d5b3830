* Hoira loop filter: third-order passive, differential.
*
*   ap --R1/2--x    x ==C1== y    y--R1/2-- an      zero branch, C1 floating
*   ap ==C2f== an, Ccm from ap and from an to vss   (C2 = C2f + Ccm/2 differential)
*   ap --R3/2-- vf, an --R3/2-- vr, vf ==C3f== vr   third pole; vf, vr carry the oscillator's
*                                                   cascode gates and 20 fF of wire each
* Differential totals: R1 = 14.5 kOhm, C1 = 43 pF, C2 = 1.03 pF, R3 = 21 kOhm, C3 = 0.32 pF with
* the ring's load (crossover near 2.2 MHz, zero near 0.26 MHz, third pole near 24 MHz).
* Floating MIM for C1, C2, C3: a floating C1 is a quarter of the area of two grounded ones.
* rppd for R1 and R3, of the kind of the bias's reference resistor, so Icp*R1 tracks (DR-8).
* preset = 1 ties ap, an, vf and vr to vcm through transmission gates (DR-5); the gates are alike
* on both sides, so their charge at release is common mode (the CMFB takes it), not vd.

.subckt lpf ap an vf vr preset vcm vdd vss

* zero branch: R1 = 2 x 7.25 kOhm, C1 = 43 pF. The loop model's peaking, worst at the fast end of
* the window at N = 8.1, set these: 10 % more R1 and 20 % more C1 than the first cut's 2 MHz design.
XR1A ap x vss rppd w=1u l=28.0u                 ; 7.25 kOhm
XR1B y an vss rppd w=1u l=28.0u                 ; 7.25 kOhm
XC1  x y cap_cmim w=169u l=169u                 ; 43 pF floating (1.5 fF/um^2)
Cw_x x vss 5f    ; wire load
Cw_y y vss 5f    ; wire load

* C2: 0.78 pF floating + 0.5 pF to vss a side (the CMFB's dominant pole)
XC2  ap an cap_cmim w=22.7u l=22.7u             ; 0.78 pF floating
XCMA ap vss cap_cmim w=18.2u l=18.2u            ; 0.5 pF common-mode, ap side
XCMB an vss cap_cmim w=18.2u l=18.2u            ; 0.5 pF common-mode, an side

* third pole: R3 = 2 x 10.5 kOhm, C3 = 0.32 pF differential in all. The drawn ring loads vf with
* 0.63-0.69 pF and vr with 0.39-0.43 pF over the corners, 0.26 pF differential in series with the
* 20 fF of wire on each, so the floating MIM makes up only the rest. It was sized for about 0.4 pF
* a side; trimming it to 0.30 pF in all would move peaking by under 0.01 dB, so it stays.
XR3A ap vf vss rppd w=1u l=40.4u                ; 10.5 kOhm
XR3B an vr vss rppd w=1u l=40.4u                ; 10.5 kOhm
XC3  vf vr cap_cmim w=6.6u l=6.6u               ; 65 fF floating

* preset: transmission gates to vcm, small (charge ~1 fC each, common mode)
XIP1 presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP2 presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_pb presetb vss 15f   ; wire load: 5 fF + 5 gates
XTAN ap preset vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1   ; with XTAP 5 kOhm at tt, 50 kOhm at ss, 1.14 V, -40 C
XTAP ap presetb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
XTBN an preset vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1
XTBP an presetb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
XTFN vf preset vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1
XTFP vf presetb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
XTRN vr preset vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1
XTRP vr presetb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
* C1 shorted: without it, C1 drains through R1 and the gates above, 50 kOhm each at mid-rail at
* ss, 1.14 V, -40 C, and 5 us is too slow for the bias wait
XTSN x preset y vss sg13_lv_nmos w=12u l=0.13u ng=4   ; 6 kOhm at ss, 1.14 V, -40 C: C1 empties in 0.25 us
XTSP x presetb y vdd sg13_lv_pmos w=12u l=0.13u ng=4  ; equal width: the two channel charges about cancel

.ends lpf

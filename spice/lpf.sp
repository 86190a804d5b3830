* Hoira loop filter: third-order passive, differential.
*
*   ap --R1/2--x    x ==C1== y    y--R1/2-- an      zero branch, C1 floating
*   ap ==C2f== an, Ccm from ap and from an to vss   (C2 = C2f + Ccm/2 differential)
*   ap --R3/2-- vf, an --R3/2-- vr, vf ==C3f== vr   third pole; vf, vr carry the oscillator's
*                                                   cascode gates and 20 fF of wire each
* Differential totals (set in benches/behavioural/loop_ideal.sp for fc = 2.0 MHz, zero at fc/6,
* pole at 6 fc, third pole at 25 MHz, 64 deg continuous-time, 57 deg with the sampling):
*   R1 = 13.2 kOhm, C1 = 36 pF, C2 = 1.03 pF, R3 = 21 kOhm, C3 = 0.30 pF (with the ring's load).
* Floating MIM for C1, C2, C3: a floating C1 is a quarter of the area of two grounded ones.
* rppd for R1 and R3, of the kind of the bias's reference resistor, so Icp*R1 tracks (DR-8).
* preset = 1 ties ap, an, vf and vr to vcm through transmission gates (DR-5); the gates are alike
* on both sides, so their charge at release is common mode (the CMFB takes it), not vd.

.subckt lpf ap an vf vr preset vcm vdd vss

* zero branch: R1 = 2 x 6.6 kOhm (rppd, ~260 Ohm/sq with heads), C1 = 36 pF
XR1A ap x vss rppd w=1u l=25.4u                 ; 6.6 kOhm
XR1B y an vss rppd w=1u l=25.4u                 ; 6.6 kOhm
XC1  x y cap_cmim w=154u l=154u                 ; 36 pF floating (1.5 fF/um^2)
Cw_x x vss 5f    ; wire load
Cw_y y vss 5f    ; wire load

* C2: 0.78 pF floating + 0.5 pF to vss a side (the CMFB's dominant pole)
XC2  ap an cap_cmim w=22.7u l=22.7u             ; 0.78 pF floating
XCMA ap vss cap_cmim w=18.2u l=18.2u            ; 0.5 pF common-mode, ap side
XCMB an vss cap_cmim w=18.2u l=18.2u            ; 0.5 pF common-mode, an side

* third pole: R3 = 2 x 10.5 kOhm, C3 = 0.30 pF differential in all. The ring's cascode gates load
* vf and vr with 0.36-0.63 pF each (0.22 pF differential with the 20 fF of wire), so the floating
* MIM makes up only the rest.
XR3A ap vf vss rppd w=1u l=40.4u                ; 10.5 kOhm
XR3B an vr vss rppd w=1u l=40.4u                ; 10.5 kOhm
XC3  vf vr cap_cmim w=6.6u l=6.6u               ; 65 fF floating

* preset: transmission gates to vcm, small (charge ~1 fC each, common mode)
XIP1 presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP2 presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_pb presetb vss 13f   ; wire load: 5 fF + 4 gates
XTAN ap preset vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1   ; ~3 kOhm on
XTAP ap presetb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
XTBN an preset vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1
XTBP an presetb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
XTFN vf preset vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1
XTFP vf presetb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
XTRN vr preset vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1
XTRP vr presetb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends lpf

* Hoira bias: the pump's reference current and the common mode vcm = vdd/2.
*
* ibias: SINKS Iref = vdd/4 / Rref = 10 uA (tt) from the pump's diode-connected PMOS (cp, XMPR).
*        Rref is rppd, the kind of R1, so Icp*R1 = const * vdd over corners (DR-8).
* vcm  : vdd/2 from a 4 x 10 kOhm rppd string (10 kOhm source): it presets ~1.5 pF of
*        common-mode load (the filter's caps are floating, vd is not charged) in tens of ns,
*        far inside the 1 us bias wait.
* en   : 1 turns it on; 0 opens the string and cuts the reference (ibias then draws nothing).
* Start-up: the amplifier's tail is a resistor from the switched supply, not a mirror of its own
* output, so the reference has no zero-current state; at en it starts from X = 0 with the
* amplifier driving XMO fully on (benches/coldstart.py checks the whole start within the wait).

.subckt bias ibias vcm en vdd vss

XIE1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIE2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_enb enb vss 9f        ; wire load: 5 fF + 2 gates
XMH vt enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4  ; supply switch, ~60 Ohm: < 1 mV on vcm
Cw_vt vt vss 7f          ; wire load

* divider vt - vcm - vq - vss (vdd/2 and vdd/4); rppd 10 kOhm each
XRD1 vt  v34 vss rppd w=1u l=37u                    ; 10 kOhm
XRD2 v34 vcm vss rppd w=1u l=37u                    ; 10 kOhm
XRD3 vcm vq  vss rppd w=1u l=37u                    ; 10 kOhm
XRD4 vq  vss vss rppd w=1u l=37u                    ; 10 kOhm
Cw_vq vq vss 7f          ; wire load
Cw_v34 v34 vss 5f        ; wire load

* reference: the amplifier holds X at vq, so Iref = vq / Rref through XMO, sunk from ibias
XMO  ibias g x vss sg13_lv_nmos w=4u l=0.5u ng=1    ; follower, Vgs ~0.4 V at 10 uA
XRR  x vss vss rppd w=1u l=112u                     ; Rref = 30 kOhm: 0.3 V / 30 k = 10 uA
Cw_x x vss 7f            ; wire load
* PMOS-input amplifier (inputs at 0.3 V, far from vdd), 4 uA resistor tail
XRT  vt tl vss rhigh w=0.5u l=62u                   ; ~100 kOhm tail: ~4 uA at Vs ~0.8 V
XMA  da vq tl vdd sg13_lv_pmos w=4u l=0.5u ng=1     ; + input (vq)
XMB  g  x  tl vdd sg13_lv_pmos w=4u l=0.5u ng=1     ; - input (X); its drain drives XMO
XMLA da da vss vss sg13_lv_nmos w=1u l=2u ng=1      ; mirror load, diode
XMLB g  da vss vss sg13_lv_nmos w=1u l=2u ng=1      ; mirror load
XCC  g vss cap_cmim w=8u l=8u                       ; 0.1 pF: dominant pole of the reference loop
XMOF g enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; en = 0: XMO held off
Cw_tl tl vss 9f          ; wire load
Cw_da da vss 9f          ; wire load
Cw_g  g vss 7f           ; wire load

.ends bias

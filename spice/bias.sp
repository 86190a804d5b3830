.subckt bias ibias vcm en vdd vss

* enable and supply switch
XIE1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIE2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_enb enb vss 9f        ; wire and 2 gates
XMH vt enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4  ; 60 ohm, under 1 mV on vcm
Cw_vt vt vss 7f

* vcm and vq divider
* 10 kohm source presets the 1.5 pf common-mode load in tens of ns
XRD1 vt  v34 vss rppd w=1u l=37u                    ; 10 kohm
XRD2 v34 vcm vss rppd w=1u l=37u
XRD3 vcm vq  vss rppd w=1u l=37u
XRD4 vq  vss vss rppd w=1u l=37u
Cw_vq vq vss 7f
Cw_v34 v34 vss 5f

* reference current, vq over rref
* rref is rppd like the filter's r1, so icp x r1 tracks over corners
XMO  ibias g x vss sg13_lv_nmos w=4u l=0.5u ng=1    ; vgs 0.4 v at 10 ua
XRR  x vss vss rppd w=1u l=112u                     ; 30 kohm, 10 ua from 0.3 v
Cw_x x vss 7f
* amplifier
* pmos inputs, since they sit at 0.3 v. the tail is a resistor from the switched supply, not a
* mirror of the amplifier's own output, so the reference has no zero-current state.
XRT  vt tl vss rhigh w=0.5u l=62u                   ; 100 kohm, 4 ua
XMA  da vq tl vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMB  g  x  tl vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMLA da da vss vss sg13_lv_nmos w=1u l=2u ng=1
XMLB g  da vss vss sg13_lv_nmos w=1u l=2u ng=1
XCC  g vss cap_cmim w=8u l=8u                       ; 0.1 pf, dominant pole
XMOF g enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds xmo off while en = 0
Cw_tl tl vss 9f
Cw_da da vss 9f
Cw_g  g vss 7f

.ends bias

.subckt bias ibias vcm vref ireg vreg en vdd vss

* enable
XIE1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIE2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_enb enb vss 13f      ; wire and 4 gates
XMH vt enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   ; switched supply of the amplifier and xrc, 5 ua
Cw_vt vt vss 5f

* ptat core
* a beta multiplier in weak inversion sets ic = n vt ln(8) over rs, about 12 ua
XM1  ng ng vss vss sg13_lv_nmos w=20u l=2u ng=2      ; unit
XM2  nc ng ns vss sg13_lv_nmos w=160u l=2u ng=16     ; 8 units
XRS  ns vss vss rppd w=1u l=25u                      ; 7 kohm
XM3  p3 pg vdd vdd sg13_lv_pmos w=48u l=1.5u ng=6    ; l = 1.5 um, so the core settles 0.5 us after en (0.25 us time constant at 3 um)
XM3C pg pc p3 vdd sg13_lv_pmos w=96u l=0.5u ng=6    ; every mirror on pg is cascoded from pc, so the core and vref do not follow vdd
XM4  p4 pg vdd vdd sg13_lv_pmos w=48u l=1.5u ng=6
XM4C ng pc p4 vdd sg13_lv_pmos w=96u l=0.5u ng=6    ; wide and short, for xm4's headroom
XRP  pg pc vss rppd w=1u l=30u                       ; 8.6 kohm, 0.1 v at ic, so the mirror devices keep about 0.12 v across them
XM2C pc vb nc vss sg13_lv_nmos w=40u l=1u ng=4       ; holds xm2's drain near xm1's
Cw_pg pg vss 17f
Cw_pc pc vss 17f
Cw_ng ng vss 13f
Cw_nc nc vss 5f
Cw_ns ns vss 5f

* cascode gate
* xm2c's gate has its own bias, because a gate taken from vref let the core rest at a tenth of
* its current with the start-up already off
XM8  p8 pg vdd vdd sg13_lv_pmos w=48u l=1.5u ng=6    ; ic
XM8C vb pc p8 vdd sg13_lv_pmos w=96u l=0.5u ng=6
XRC  vt vb vss rhigh w=0.5u l=620u                   ; 1 mohm, starts xm2c before the core runs
XMC1 vb vb vc vss sg13_lv_nmos w=8u l=1u ng=1        ; two vgs, about 0.65 v
XMC2 vc vc vss vss sg13_lv_nmos w=8u l=1u ng=1
Cw_vb vb vss 9f
Cw_vc vc vss 7f

* off with en = 0
XOFP pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOFN ng enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* start-up
* sn stays high until the core carries current, and then xs3 holds it low
XS1 pg sn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1    ; tens of ua, enough to start the core at ss, 125 c
XS2 sn enb vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1    ; under 1 ua pull-up
XS3 sn ng vss vss sg13_lv_nmos w=20u l=4u ng=2       ; sinks ic / 2
Cw_sn sn vss 7f

* vref
* vref is a ptat part, 4.5 ic across xr2 and ra || rb, on a ctat part, rb / (ra + rb) of the
* bipolar's vbe. r2 / rs sets the level and ra / rb the slope. ra is nearly shorted, because vbe
* and a ptat part cancel near 0.89 v only, so vref sits at 0.88 v with about -0.05 mV/C and reg
* divides vreg down to it. 58 ua keeps vref's source near 5 kohm, so reg's filter charges within
* the bias wait.
XM5  p5 pg vdd vdd sg13_lv_pmos w=216u l=1.5u ng=27 ; 4.5 ic
XM5C vref pc p5 vdd sg13_lv_pmos w=432u l=0.5u ng=27
XR2  vref vm vss rppd w=1u l=8.25u                   ; 2.3 kohm
XRA  vm q vss rppd w=1u l=1u                        ; 0.3 kohm
XRB  vm vss vss rppd w=1u l=60u                      ; 16.3 kohm
XM7  p7 pg vdd vdd sg13_lv_pmos w=48u l=1.5u ng=6    ; ic, and xra adds to it
XM7C q pc p7 vdd sg13_lv_pmos w=96u l=0.5u ng=6
XQ1  q q vss vss npn13G2 Nx=1
Cw_vm vm vss 5f
Cw_q  q vss 7f

* reg's bias
* ptat, so reg's input pair keeps its transconductance over temperature
XM9  p9 pg vdd vdd sg13_lv_pmos w=48u l=1.5u ng=6    ; ic
XM9C ireg pc p9 vdd sg13_lv_pmos w=96u l=0.5u ng=6

* vcm and vq divider on the ring's supply
* vcm = 0.65 vreg and vq = 0.25 vreg. the capacitors hold the same ratio as the resistors, cp's and
* lpf's 1.5 pf included, so vcm follows vreg at every frequency and the divider's own noise
* (9 kohm) is filtered above 0.9 mhz.
XRD1 vreg vcm vss rppd w=1u l=51.8u                 ; 14 kohm
XRD2 vcm vq vss rppd w=1u l=59.2u                   ; 16 kohm
XRD3 vq vss vss rppd w=1u l=37u                     ; 10 kohm
XCD1 vreg vcm cap_cmim w=93u l=93u                  ; 13 pf
XCD2 vcm vss cap_cmim w=60.5u l=60.5u               ; 5.5 pf, and 1.5 pf of load
Cw_vq vq vss 7f

* reference current, vq over rref
* rref is rppd like the filter's r1, and vq is a quarter of vreg, so icp x r1 tracks over corners
* and does not follow vdd
XMO  ibias g x vss sg13_lv_nmos w=4u l=0.5u ng=1    ; vgs 0.4 v at 10 ua
XRR  x vss vss rppd w=1u l=81u                      ; 21.7 kohm, 10 ua from 0.22 v
Cw_x x vss 7f
* amplifier
* pmos inputs, since they sit at 0.22 v. the tail is a resistor from the switched supply, not a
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

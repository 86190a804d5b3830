.subckt cp up upb dn dnb ap an hold icp0 icp1 ibias vcm vdd vss

* current code
* every mirror is built of equal fingers (2.8 um pmos, 1.6 um nmos tails, 0.4 um segments), so a
* ratio is a finger count and free of narrow-width error
XMPR  ibias ibias vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2   ; 10 uA sunk by the bias, vsg 0.55 V
XMPF  gnf   ibias vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2   ; copy of iref
XMNF  gnf   gnf   vss vss sg13_lv_nmos w=1.6u l=2u ng=4   ; 10 uA diode, shared with the cmfb tails
XMG0  gpm   gnf   vss vss sg13_lv_nmos w=0.8u l=2u ng=2   ; 5 uA, always on
XMG1  gpm   gnf   sg1 vss sg13_lv_nmos w=0.8u l=2u ng=2   ; 5 uA with icp0
XMG2  gpm   gnf   sg2 vss sg13_lv_nmos w=1.6u l=2u ng=4   ; 10 uA with icp1
XMS1  sg1   icp0  vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; under 5 mV at 5 uA, full gate drive
XMS2  sg2   icp1  vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; under 5 mV at 10 uA
XMPP  gpm   gpm   vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2   ; 5-20 uA, 2 of a pmos tail's 7 fingers
XMPN  gnm   gpm   vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2
XMNM  gnm   gnm   vss vss sg13_lv_nmos w=3.2u l=2u ng=2   ; 2 of an nmos tail's 7 fingers
Cw_gnf gnf vss 21f   ; wire, diode, 3 segments and 4 cmfb tails
Cw_gpm gpm vss 15f   ; wire, diode, copy and 2 tails
Cw_gnm gnm vss 11f   ; wire, diode and 2 tails
Cw_sg1 sg1 vss 5f
Cw_sg2 sg2 vss 5f

* tails
* about 40 uA at code 01 against the first release's 100 uA, because the ring's gain about
* doubled and the crossover must stay within 1.5-2 MHz. A larger pump would need c1 to grow with it.
XMPU  spu gpm vdd vdd sg13_lv_pmos w=19.6u l=1u ng=7      ; 3.5 x gpm, 41.9 uA at code 01 (tt)
XMPD  spd gpm vdd vdd sg13_lv_pmos w=19.6u l=1u ng=7
XMNU  snu gnm vss vss sg13_lv_nmos w=11.2u l=2u ng=7      ; l = 2 um holds icp within 3 % over +-0.2 V a side
XMND  snd gnm vss vss sg13_lv_nmos w=11.2u l=2u ng=7
Cw_spu spu vss 5f
Cw_spd spd vss 5f
Cw_snu snu vss 5f
Cw_snd snd vss 5f

* steering switches
* minimum length for speed, with under 0.1 V drop at 40 uA that leaves the tails saturated
XSPUO ap  upib spu vdd sg13_lv_pmos w=4u l=0.13u ng=1     ; up tail to ap while up
XSPUD dmp upi  spu vdd sg13_lv_pmos w=4u l=0.13u ng=1
XSNUO an  upi  snu vss sg13_lv_nmos w=2u l=0.13u ng=1     ; an to up tail while up
XSNUD dmp upib snu vss sg13_lv_nmos w=2u l=0.13u ng=1
XSPDO an  dnib spd vdd sg13_lv_pmos w=4u l=0.13u ng=1     ; dn tail to an while dn
XSPDD dmp dni  spd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XSNDO ap  dni  snd vss sg13_lv_nmos w=2u l=0.13u ng=1     ; ap to dn tail while dn
XSNDD dmp dnib snd vss sg13_lv_nmos w=2u l=0.13u ng=1

* dump node
* an idle tail runs into dmp, so its drain barely moves and up/dn mismatch acts only during a pulse
XRD1 vdd dmp vss rppd w=0.5u l=40u                         ; 21 kOhm, holds dmp near vdd/2
XRD2 dmp vss vss rppd w=0.5u l=40u                         ; against a few uA of tail mismatch
Cw_dmp dmp vss 10f

* switch drive with hold
* hold parks all four tails in dmp while the common-mode sources keep the cmfb working. Each of
* upi and upib is one gate from the detector's complementary pair, so the two cross together.
XIH1 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIH2 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_holdb holdb vss 13f  ; wire and 4 gates
* upi = nor(upb, hold)
XNU1 upi upb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNU2 upi hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNU3 nu3 hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1       ; series pmos 2x
XNU4 upi upb  nu3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
* upib = nand(up, holdb)
XAU1 au1 holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; series nmos 2x
XAU2 upib up   au1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XAU3 upib up   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XAU4 upib holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* dni = nor(dnb, hold)
XND1 dni dnb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XND2 dni hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XND3 nd3 hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XND4 dni dnb  nd3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
* dnib = nand(dn, holdb)
XAD1 ad1 holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XAD2 dnib dn  ad1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XAD3 dnib dn  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XAD4 dnib holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Cw_upi  upi  vss 9f   ; wire and 2 gates
Cw_upib upib vss 9f
Cw_dni  dni  vss 9f
Cw_dnib dnib vss 9f
Cw_nu3  nu3  vss 5f
Cw_nd3  nd3  vss 5f
Cw_au1  au1  vss 5f
Cw_ad1  ad1  vss 5f

* common mode, always on
* the sources copy the cmfb's reference side and the sinks its sensing side, so they balance at
* vcm whatever the tails carry, and the offset is only the mirrors' ratio error over the gain
XMPCA ap  gcm vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2        ; 10 uA into ap, 1x XMPL2
XMPCB an  gcm vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2
* XMPS is 3.5 % narrower than XMPL1 because the sinks sit 0.1 V higher than XMNS and would run a
* few % strong. The trim leaves the offset at +1, +3 and -2 mV (tt, ss_hot, ff_cold).
XMPS  nsk s1  vdd vdd sg13_lv_pmos w=5.4u l=1u ng=2
XMNS  nsk nsk vss vss sg13_lv_nmos w=1.6u l=2u ng=4
XMNCA ap  nsk vss vss sg13_lv_nmos w=1.6u l=2u ng=4        ; 10 uA out of ap, 1x XMNS
XMNCB an  nsk vss vss sg13_lv_nmos w=1.6u l=2u ng=4

* cmfb pairs
* ap and an each against vcm, every device on its own tail
XMTA1 ta1 gnf vss vss sg13_lv_nmos w=0.8u l=2u ng=2        ; 5 uA
XMTA2 ta2 gnf vss vss sg13_lv_nmos w=0.8u l=2u ng=2
XMTB1 tb1 gnf vss vss sg13_lv_nmos w=0.8u l=2u ng=2
XMTB2 tb2 gnf vss vss sg13_lv_nmos w=0.8u l=2u ng=2
XRA   ta1 ta2 vss rhigh w=0.5u l=12.5u                      ; 40 kOhm, linear over +-0.2 V a side
XRB   tb1 tb2 vss rhigh w=0.5u l=12.5u
XMA1  s1  ap  ta1 vss sg13_lv_nmos w=2u l=0.5u ng=1
XMA2  gcm vcm ta2 vss sg13_lv_nmos w=2u l=0.5u ng=1
XMB1  s1  an  tb1 vss sg13_lv_nmos w=2u l=0.5u ng=1
XMB2  gcm vcm tb2 vss sg13_lv_nmos w=2u l=0.5u ng=1
XMPL1 s1  s1  vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2         ; sensing side, 10 uA
XMPL2 gcm gcm vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2         ; reference side, 10 uA
Cw_gcm gcm vss 11f   ; wire and 3 gates
Cw_s1  s1  vss 11f   ; wire and 2 gates
Cw_nsk nsk vss 11f   ; wire and 3 gates
Cw_ta1 ta1 vss 5f
Cw_ta2 ta2 vss 5f
Cw_tb1 tb1 vss 5f
Cw_tb2 tb2 vss 5f

.ends cp

* Hoira charge pump: fully differential, current-steering, with a simple CMFB to vcm.
*
* up   : +Icp into ap (vf side) and -Icp out of an (vr side): vd = vf - vr rises.
* dn   : +Icp into an and -Icp out of ap: vd falls.
* Icp is the differential current: each of the four tails (Pu, Nu, Pd, Nd) carries Icp.
* When its pulse is off a tail is steered into the dump node dmp (held near vdd/2), so a tail's
* drain moves little between its two states, and up/dn mismatch acts only while a pulse lasts
* ("A Low Phase Noise Ring Oscillator Phase-Locked Loop for Wireless Applications", section
* 6.3.3, current-steering switches, and 6.3.4: every path the same for up and dn, so switching
* errors are common mode; section 6.3.2: long tails for output resistance).
* hold = 1 steers all four tails into dmp (the differential current is parked); the separate
* common-mode sources below keep the CMFB acting (DR-5).
* icp1,icp0 = 00/01/10/11: Icp = 50/100/150/200 uA, from the bias's reference current.
* ibias: the gate and drain of the diode-connected PMOS XMPR; the bias SINKS Iref = 10 uA from it
*        (Iref = vdd/4 over an rppd resistor of R1's kind, so Icp*R1 tracks; DR-8).
* vcm  : the common-mode target (vdd/2 from the bias), a gate input only.
* Ports added to the architecture's table: none.

.subckt cp up upb dn dnb ap an hold icp0 icp1 ibias vcm vdd vss

* ---------------------------------------------------------------- current code
* Iref (10 uA) is copied into the NMOS diode XMNF (gnf, shared with the CMFB's tails). NMOS
* segments of 5, 5 and 10 uA, the last two source-switched at vss by icp0 and icp1 (full gate
* drive at every corner), sum Im = 5/10/15/20 uA into the PMOS diode XMPP; XMPN copies Im into
* the NMOS diode XMNM. The tails mirror Im x10. L = 1 um PMOS / 2 um NMOS in every mirror for
* output resistance and matching; every mirror is built of equal fingers (2.8 um PMOS; 1.6 um
* NMOS for the tails, 0.4 um for the segments and the CMFB), so ratios are finger counts, free of
* narrow-width error.
XMPR  ibias ibias vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2   ; Iref diode, 10 uA sunk by bias, Vsg ~0.55 V
XMPF  gnf   ibias vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2   ; 10 uA copy of Iref
XMNF  gnf   gnf   vss vss sg13_lv_nmos w=1.6u l=2u ng=4   ; 10 uA diode, 4 fingers
XMG0  gpm   gnf   vss vss sg13_lv_nmos w=0.8u l=2u ng=2   ; segment 0: 5 uA, always on
XMG1  gpm   gnf   sg1 vss sg13_lv_nmos w=0.8u l=2u ng=2   ; segment 1: 5 uA, icp0
XMG2  gpm   gnf   sg2 vss sg13_lv_nmos w=1.6u l=2u ng=4   ; segment 2: 10 uA, icp1
XMS1  sg1   icp0  vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; source switch: < 5 mV at 5 uA
XMS2  sg2   icp1  vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; source switch: < 5 mV at 10 uA
XMPP  gpm   gpm   vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2   ; Im diode, 1/10 of a PMOS tail
XMPN  gnm   gpm   vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2   ; copies Im into the NMOS diode
XMNM  gnm   gnm   vss vss sg13_lv_nmos w=1.6u l=2u ng=1   ; Im diode, 1/10 of an NMOS tail
Cw_gnf gnf vss 21f   ; wire load: 5 fF + diode, 3 segments and 4 CMFB tails
Cw_gpm gpm vss 15f   ; wire load: 5 fF + diode, copy and two tail gates
Cw_gnm gnm vss 11f   ; wire load: 5 fF + diode and two tail gates
Cw_sg1 sg1 vss 5f    ; wire load
Cw_sg2 sg2 vss 5f    ; wire load

* ---------------------------------------------------------------- tails
* PMOS 100 uA at Vsg 0.55 V (tt); its drain sits 0.2 V above the output (switch drop), Vsd 0.4 V.
XMPU  spu gpm vdd vdd sg13_lv_pmos w=56u l=1u ng=20       ; up tail into ap
XMPD  spd gpm vdd vdd sg13_lv_pmos w=56u l=1u ng=20       ; dn tail into an
* NMOS 100 uA at Vgs 0.51 V (tt), L = 2 um: ro keeps Icp within 3 % over +-0.2 V a side.
XMNU  snu gnm vss vss sg13_lv_nmos w=16u l=2u ng=10       ; up tail out of an
XMND  snd gnm vss vss sg13_lv_nmos w=16u l=2u ng=10       ; dn tail out of ap
Cw_spu spu vss 5f    ; wire load
Cw_spd spd vss 5f    ; wire load
Cw_snu snu vss 5f    ; wire load
Cw_snd snd vss 5f    ; wire load

* ---------------------------------------------------------------- steering switches
* Minimum L for speed; ~0.2 V drop at 100 uA (tt), which leaves the tails saturated over the window.
XSPUO ap  upib spu vdd sg13_lv_pmos w=4u l=0.13u ng=1     ; Pu -> ap while up
XSPUD dmp upi  spu vdd sg13_lv_pmos w=4u l=0.13u ng=1     ; Pu -> dump otherwise
XSNUO an  upi  snu vss sg13_lv_nmos w=2u l=0.13u ng=1     ; an -> Nu while up
XSNUD dmp upib snu vss sg13_lv_nmos w=2u l=0.13u ng=1     ; dump -> Nu otherwise
XSPDO an  dnib spd vdd sg13_lv_pmos w=4u l=0.13u ng=1     ; Pd -> an while dn
XSPDD dmp dni  spd vdd sg13_lv_pmos w=4u l=0.13u ng=1     ; Pd -> dump otherwise
XSNDO ap  dni  snd vss sg13_lv_nmos w=2u l=0.13u ng=1     ; ap -> Nd while dn
XSNDD dmp dnib snd vss sg13_lv_nmos w=2u l=0.13u ng=1     ; dump -> Nd otherwise

* Dump node: the PMOS tails feed it and the NMOS tails drain it (2*Icp each way); two rppd hold
* it near vdd/2 against their mismatch (a few uA -> a few tens of mV).
XRD1 vdd dmp vss rppd w=0.5u l=40u                         ; ~21 kOhm
XRD2 dmp vss vss rppd w=0.5u l=40u                         ; ~21 kOhm
Cw_dmp dmp vss 10f   ; wire load

* ---------------------------------------------------------------- switch drive with hold
* upi = up & !hold (NOR of upb, hold); upib = !(up & !hold) (NAND of up, holdb): each one gate
* from the detector's complementary pair, so upi and upib cross together. dn alike.
XIH1 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; hold inverter
XIH2 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_holdb holdb vss 13f  ; wire load: 5 fF + 4 gates
* NOR(upb, hold) -> upi
XNU1 upi upb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNU2 upi hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNU3 nu3 hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1       ; series PMOS 2x for the NOR
XNU4 upi upb  nu3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
* NAND(up, holdb) -> upib
XAU1 au1 holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; series NMOS 2x for the NAND
XAU2 upib up   au1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XAU3 upib up   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XAU4 upib holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* NOR(dnb, hold) -> dni
XND1 dni dnb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XND2 dni hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XND3 nd3 hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XND4 dni dnb  nd3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
* NAND(dn, holdb) -> dnib
XAD1 ad1 holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XAD2 dnib dn  ad1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XAD3 dnib dn  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XAD4 dnib holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Cw_upi  upi  vss 9f   ; wire load: 5 fF + 2 gates
Cw_upib upib vss 9f   ; wire load
Cw_dni  dni  vss 9f   ; wire load
Cw_dnib dnib vss 9f   ; wire load
Cw_nu3  nu3  vss 5f   ; wire load
Cw_nd3  nd3  vss 5f   ; wire load
Cw_au1  au1  vss 5f   ; wire load
Cw_ad1  ad1  vss 5f   ; wire load

* ---------------------------------------------------------------- common mode (always on)
* 10 uA sources into ap and an mirror the CMFB's reference-side current; 10 uA sinks out of ap
* and an mirror its sensing-side current. Both sides come from the same tails, so they balance
* when the sensed common mode equals vcm, whatever the tails' exact current: the CMFB's offset
* is only the mirrors' ratio error over its gain.
XMPCA ap  gcm vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2        ; CM source into ap, 1 x XMPL2
XMPCB an  gcm vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2        ; CM source into an
* XMPS is 3.5 % narrower than XMPL1: its drain sits ~0.2 V lower and the sinks' ~0.1 V above
* XMNS, which would make the sinks a few % strong; the trim nulls the CMFB offset to
* +1 / +3 / -2 mV (tt / ss_hot / ff_cold).
XMPS  nsk s1  vdd vdd sg13_lv_pmos w=5.4u l=1u ng=2        ; copy of the sensing side
XMNS  nsk nsk vss vss sg13_lv_nmos w=1.6u l=2u ng=4        ; its diode
XMNCA ap  nsk vss vss sg13_lv_nmos w=1.6u l=2u ng=4        ; CM sink out of ap, 1 x XMNS
XMNCB an  nsk vss vss sg13_lv_nmos w=1.6u l=2u ng=4        ; CM sink out of an
* CMFB: two source-degenerated NMOS pairs, (ap vs vcm) and (an vs vcm), each device on its own
* 5 uA tail; the degeneration keeps each pair linear over +-0.2 V (the window's swing a side).
* A higher common mode moves tail current from the vcm side (gcm) to the sensing side (s1):
* the sources fall and the sinks rise, and the common mode comes back.
XMTA1 ta1 gnf vss vss sg13_lv_nmos w=0.8u l=2u ng=2        ; 5 uA tail
XMTA2 ta2 gnf vss vss sg13_lv_nmos w=0.8u l=2u ng=2        ; 5 uA tail
XMTB1 tb1 gnf vss vss sg13_lv_nmos w=0.8u l=2u ng=2        ; 5 uA tail
XMTB2 tb2 gnf vss vss sg13_lv_nmos w=0.8u l=2u ng=2        ; 5 uA tail
XRA   ta1 ta2 vss rhigh w=0.5u l=12.5u                      ; degeneration ~40 kOhm
XRB   tb1 tb2 vss rhigh w=0.5u l=12.5u                      ; degeneration ~40 kOhm
XMA1  s1  ap  ta1 vss sg13_lv_nmos w=2u l=0.5u ng=1         ; senses ap
XMA2  gcm vcm ta2 vss sg13_lv_nmos w=2u l=0.5u ng=1         ; reference side
XMB1  s1  an  tb1 vss sg13_lv_nmos w=2u l=0.5u ng=1         ; senses an
XMB2  gcm vcm tb2 vss sg13_lv_nmos w=2u l=0.5u ng=1         ; reference side
XMPL1 s1  s1  vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2         ; load of the sensing side, 10 uA
XMPL2 gcm gcm vdd vdd sg13_lv_pmos w=5.6u l=1u ng=2         ; load of the reference side, 10 uA
Cw_gcm gcm vss 11f   ; wire load: 5 fF + 3 gates
Cw_s1  s1  vss 11f   ; wire load: 5 fF + 2 gates
Cw_nsk nsk vss 11f   ; wire load: 5 fF + 3 gates
Cw_ta1 ta1 vss 5f    ; wire load
Cw_ta2 ta2 vss 5f    ; wire load
Cw_tb1 tb1 vss 5f    ; wire load
Cw_tb2 tb2 vss 5f    ; wire load

.ends cp

.subckt reg vref ireg vreg en st vdd vss

* enable and stop
XIE1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIE2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIS1 stb st vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIS2 stb st vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_enb enb vss 9f       ; wire and 2 gates
Cw_stb stb vss 7f

* reference filter
* 40 mohm and 10 pf put the corner near 400 hz and the resistor's own noise near 3 nV/rtHz at
* 100 khz. while st = 1 the switch shorts the resistor, so rf follows vref within the bias wait.
XRF  vref rf vss rhigh w=0.5u l=24800u                ; 40 mohm
XCF  rf vss cap_cmim w=82u l=82u                      ; 10 pf, which bias's 58 ua charges in 0.2 us
XSF  vref stb rf vdd sg13_lv_pmos w=8u l=0.13u ng=2   ; 1 kohm
Cw_rf rf vss 7f

* tail
* a small fixed sink from ireg and a share from the slow loop. the share's mirror is filtered at
* 4 khz, because the tail's noise reaches vreg at the loop's full gain, and the filter is shorted
* while st = 1. the fixed sink has no filter, so ireg carries no filter capacitor through the start.
XMB  ireg ireg bs vss sg13_lv_nmos w=4u l=1u ng=1
XRB  bs vss vss rppd w=1u l=55u                       ; 15 kohm, and every copy of xmb is degenerated alike
XMT  tl ireg ts vss sg13_lv_nmos w=4u l=1u ng=1       ; 1 x ireg, since it passes bias's core noise to the tail
XRT  ts vss vss rppd w=1u l=55u                       ; 15 kohm
XMQ  qn s qp vdd sg13_lv_pmos w=2400u l=1u ng=240    ; wide, so s stays above 0.75 v at 5.5 ma, ss, 125 c, and xms2 out of triode
XRQP vdd qp vss rppd w=4u l=4.3u                     ; 300 ohm, bounds the share while vreg starts. 625 ohm dropped 0.1 v at 5.5 ma, and xms2 left saturation at 1.14 v
XMQD qn qn qs vss sg13_lv_nmos w=16u l=1u ng=2
XRQS qs vss vss rppd w=4u l=11u                       ; 750 ohm, 10 x xrtq
XRQ  qn qt vss rhigh w=0.5u l=1240u                   ; 2 mohm
XCQ  qt vss cap_cmim w=116u l=116u                    ; 20 pf
XSQ  qn st qt vss sg13_lv_nmos w=10u l=0.13u ng=2
XSQP qn stb qt vdd sg13_lv_pmos w=10u l=0.13u ng=2    ; qn rises past xsq's reach while vreg starts
XMQT tl qt tq vss sg13_lv_nmos w=160u l=1u ng=16      ; 10 x xmqd, as at 40 x qn with xcq on it put a pole near 1.8 mhz in the boosted loop
XRTQ tq vss vss rppd w=2u l=0.6u                      ; 75 ohm
XMBO ireg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQO qn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; xmq leaks at 125 c with s at vdd, and the mirror would pass it on ten times
Cw_ireg ireg vss 11f
Cw_qn qn vss 7f
Cw_qt qt vss 7f
Cw_tl tl vss 5f
Cw_bs bs vss 5f
Cw_ts ts vss 5f
Cw_qs qs vss 5f
Cw_tq tq vss 5f

* slow loop
* an integrator on vref - fb trims the tail, so vreg sits on vref / 0.927 whatever the load. its
* tiny tail keeps the loop near 1 khz and its noise a few nV/rtHz at 100 khz. while st = 1 a wide
* pair with 6 x ireg takes over, so the loop settles within the bias wait. every path of that pair
* into s is opened while the ring runs, because its leakage at 125 c outweighs the 33 na pair.
XMS1 sa fb sx vss sg13_lv_nmos w=0.3u l=8u ng=1     ; narrow, so sx sits low and xms2 stays saturated with s near 0.7 v at 1.14 v (at 1 um it left saturation and vreg moved 0.45 % with vdd)
XMS2 s vref sx vss sg13_lv_nmos w=0.3u l=8u ng=1
XMSA sa sa vdd vdd sg13_lv_pmos w=1u l=12u ng=1     ; narrow and long, so sa sits near s (20/2 um left 3 to 7 mV of offset)
XMSB s sa vdd vdd sg13_lv_pmos w=1u l=12u ng=1
XMSL sx ireg sl vss sg13_lv_nmos w=0.5u l=50u ng=1    ; ireg / 400, 33 na
XRSL sl vss vss rhigh w=0.5u l=3720u                  ; 6 mohm
XMS3 sc fb sb vss sg13_lv_nmos w=32u l=1u ng=4
XMS4 se vref sb vss sg13_lv_nmos w=32u l=1u ng=4
XMSF s st se vss sg13_lv_nmos w=40u l=1u ng=4       ; wide, so xms4 keeps its headroom at ss, 1.14 v
XMSG se st vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; holds se above s while the ring runs, so xmsf is reverse biased
XMSC sc sc vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10   ; own mirror, wide for the pair's headroom at 1.14 v
XMSD sd sc vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10
XMSS s stb sd vdd sg13_lv_pmos w=40u l=1u ng=4       ; wide, as at 4 um xmsd sat in triode at ss, 125 c and the pair stood 11 mV off
XMSK sd stb vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; holds sd below s while the ring runs, so xmss is reverse biased
XMSE sc st vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMSH sb ireg sh vss sg13_lv_nmos w=24u l=1u ng=3      ; 6 x ireg while st = 1, 1.6 to 2 mhz and 80 to 103 degrees
XMSW sh st shr vss sg13_lv_nmos w=16u l=0.5u ng=2
XRSH shr vss vss rppd w=1u l=9.13u                    ; 2.5 kohm
XRZ  s sz vss rppd w=1u l=6u                          ; 1.6 kohm, the boosted loop's zero, without which it rang for 0.5 us at ss, 125 c
XSZ  s st sz vdd sg13_lv_pmos w=4u l=0.13u ng=1       ; shorts xrz while the ring runs
XCS  sz vdd cap_cmim w=163u l=163u                    ; 40 pf, to vdd, so xmq does not hear vdd
XMSO s en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1       ; s high while en = 0
Cw_sa sa vss 9f
Cw_sx sx vss 5f
Cw_sh sh vss 5f
Cw_sb sb vss 5f
Cw_sc sc vss 7f
Cw_sd sd vss 5f
Cw_se se vss 5f
Cw_sl sl vss 5f
Cw_shr shr vss 5f
Cw_s s vss 7f
Cw_sz sz vss 5f

* error pair
* the pass device's gate is a diode, so vreg's capacitor is the dominant pole. the pair's rf side
* sets the diode's current, a tenth of the load. the stopped ring draws 1.7 times its running
* current at every corner, so while st = 1 part of the diode is switched out and the mirror
* gives 17.2, and the pair's current does not step when st falls.
XMF1 g rf tl vss sg13_lv_nmos w=400u l=1u ng=40       ; wide, for the loop's gain, with the area of 200/2 um against flicker
XMF2 gr fb tl vss sg13_lv_nmos w=400u l=1u ng=40
XMD  g g vdd vdd sg13_lv_pmos w=930u l=1u ng=93       ; 1/17.2 of the pass device while st = 1
XMDB gb g vdd vdd sg13_lv_pmos w=670u l=1u ng=67      ; joins xmd while the ring runs, 1/10 in all
XSD  gb st g vdd sg13_lv_pmos w=20u l=0.13u ng=2
XMDR gr gr vdd vdd sg13_lv_pmos w=1600u l=1u ng=160    ; xmf2's drain follows vdd as xmf1's does, which cancels their output conductance
XMOF g en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      ; pass device off while en = 0
Cw_g g vss 9f
Cw_gb gb vss 5f

* feedback divider
XRFT vreg fb vss rppd w=1u l=2.6u                     ; vreg = vref / 0.927
XRFB fb vss vss rppd w=1u l=33u                       ; 100 ua, so its noise is 3.5 nV/rtHz at vreg
Cw_fb fb vss 9f

* pass device
XMP  vreg g vdd vdd sg13_lv_pmos w=16000u l=1u ng=1600  ; wide, so it stays saturated with 0.19 v across it at ss, 125 c

* supply capacitor
* thin-oxide nmos in inversion, 12.5 ff/um^2 at 0.95 v, 45 pa/um^2 of gate leakage at tt. l = 4 um keeps
* the channel's own rc near 1.5 ghz.
XCR  vss vreg vss vss sg13_lv_nmos w=20000u l=4u ng=2000  ; 1 nf, 0.08 mm^2

.ends reg

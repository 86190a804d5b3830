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
* a fixed sink from ireg and a share from the slow loop. both mirrors drive the tail through
* 8 khz filters, because the tail's noise reaches vreg at the loop's full gain, and both
* filters are shorted while st = 1, so the tail starts within the bias wait.
XMB  ireg ireg bs vss sg13_lv_nmos w=4u l=1u ng=1
XRB  bs vss vss rppd w=1u l=55u                       ; 15 kohm, 15 x xrt, and every copy of xmb is degenerated alike
XRTG ireg tg vss rhigh w=0.5u l=1240u                 ; 2 mohm
XCTG tg vss cap_cmim w=82u l=82u                      ; 10 pf
XSTG ireg st tg vss sg13_lv_nmos w=10u l=0.13u ng=2     ; wide, since ireg sits near 0.7 v
XMT  tl tg ts vss sg13_lv_nmos w=60u l=1u ng=6        ; 15 x ireg, 200 ua, under the lightest load's tail at 125 c
XRT  ts vss vss rppd w=1u l=3.6u                      ; 1 kohm, cuts the mirror's noise gain fourfold
XMQ  qn s vdd vdd sg13_lv_pmos w=1200u l=1u ng=120    ; weak inversion, so 40 ua needs under 0.4 v at ss, 125 c
XMQD qn qn qs vss sg13_lv_nmos w=4u l=1u ng=1
XRQS qs vss vss rppd w=1u l=11u                       ; 3 kohm, 20 x xrtq
XRQ  qn qt vss rhigh w=0.5u l=1240u                   ; 2 mohm
XCQ  qt vss cap_cmim w=82u l=82u                      ; 10 pf
XSQ  qn st qt vss sg13_lv_nmos w=10u l=0.13u ng=2
XMQT tl qt tq vss sg13_lv_nmos w=80u l=1u ng=8        ; 20 x xmq
XRTQ tq vss vss rppd w=1u l=0.6u                      ; 150 ohm
XMBO ireg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBT tg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw_ireg ireg vss 11f
Cw_tg tg vss 7f
Cw_qn qn vss 7f
Cw_qt qt vss 7f
Cw_tl tl vss 5f
Cw_bs bs vss 5f
Cw_ts ts vss 5f
Cw_qs qs vss 5f
Cw_tq tq vss 5f

* slow loop
* an integrator on vref - vreg trims the tail, so vreg sits on vref whatever the load. its tiny
* tail keeps the zero at a few khz and its noise a few nV/rtHz at 100 khz. while st = 1 the
* tail is raised 800 times, so the loop settles within the bias wait.
XMS1 sa vreg sx vss sg13_lv_nmos w=1u l=8u ng=1       ; narrow and long, so sx sits low enough for s to reach 0.6 v
XMS2 s vref sx vss sg13_lv_nmos w=1u l=8u ng=1
XMSA sa sa vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMSB s sa vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMSL sx ireg sl vss sg13_lv_nmos w=0.5u l=50u ng=1    ; ireg / 400, 33 na
XRSL sl vss vss rhigh w=0.5u l=3720u                  ; 6 mohm
XMSH sx ireg sh vss sg13_lv_nmos w=8u l=1u ng=1       ; 2 x ireg while st = 1
XMSW sh st shr vss sg13_lv_nmos w=4u l=0.13u ng=1
XRSH shr vss vss rppd w=1u l=27.5u                    ; 7.5 kohm
XCS  s vdd cap_cmim w=163u l=163u                     ; 40 pf, to vdd, so xmq does not hear vdd
XMSO s en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; s high while en = 0, so the tail starts at xmt alone
Cw_sa sa vss 9f
Cw_sx sx vss 5f
Cw_sh sh vss 5f
Cw_sl sl vss 5f
Cw_shr shr vss 5f
Cw_s s vss 7f

* error pair
* the pass device's gate is a diode, so its pole sits far above the loop's crossing (near 6 mhz
* at tt) and vreg's capacitor is the dominant pole. the pair's rf side sets the diode's current,
* a tenth of the load.
XMF1 g rf tl vss sg13_lv_nmos w=200u l=2u ng=20       ; l = 2 um against flicker noise
XMF2 vdd vreg tl vss sg13_lv_nmos w=200u l=2u ng=20
XMD  g g vdd vdd sg13_lv_pmos w=800u l=1u ng=80       ; 1/10 of the pass device, which halves its noise against 1/20
XMOF g en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      ; pass device off while en = 0
Cw_g g vss 9f

* pass device
XMP  vreg g vdd vdd sg13_lv_pmos w=8000u l=1u ng=800  ; l = 1 um for its output resistance, saturated at 0.17 v

* supply capacitor
XCR  vreg vss cap_cmim w=683u l=683u                  ; 0.7 nf, vreg's rejection above the loop's crossing, 0.47 mm^2

* dummy load while st = 1
* about 2.5 mA at 0.9 v, so the load does not step when st falls. it must match the ring's
* running current less what the ring draws while stopped.
XDA1 da st da2 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; da = nand(st, en)
XDA2 da2 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XDA3 da st vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDA4 da en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDB1 db da vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XDB2 db da vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XDP  dm da vreg vdd sg13_lv_pmos w=30u l=0.13u ng=6
XDN  dm db vss vss sg13_lv_nmos w=15u l=0.13u ng=3
Cw_da da vss 11f
Cw_db db vss 7f
Cw_da2 da2 vss 5f
Cw_dm dm vss 5f

.ends reg

* hoira loop on ideal blocks, for the filter values

* loop gain icp kv z(s) / (n s) with a 2 MHz crossover, the zero at fc/6 and the second pole at 6 fc
* (c1/c2 = 35). The third pole is at 25 MHz with c3 ten times the ring's gate and wire load a side,
* and r1, c1 and c2 are moved 2.5 % to bring the crossover back. r3's noise reaches the ring
* unfiltered above fc, 0.4 ps rms at 0.5 GHz.
.param vdd=1.2 icp=100u kv=100e6 f0=0.5e9 nd=10 fref=50e6
.param r1=13.2k c1=36p c2f=0.78p ccm=0.5p r3=21k c3f=0.275p cload=50f
* the oscillator starts one cycle ahead, fb 2 ns early at the detector
.param phi0=1.0

* reference
* edges of about 150 ps keep the time step sane
Bref ref 0 V = {vdd}/2*(1 + tanh(40*sin(2*pi*{fref}*time)))

* oscillator excess phase, in cycles
Bkv 0 phx I = {kv}*1e-9*(v(vf) - v(vr))
Cphx phx 0 1n ic={phi0}
* divider
Bfb fb 0 V = {vdd}/2*(1 + tanh(40*sin(2*pi*({f0}*time + v(phx))/{nd})))

* tristate detector
Vone one 0 {vdd}
Aadc [ref fb one] [dref dfb done] adcb
.model adcb adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
Aup done dref null rst up upb dffm
Adn done dfb null rst dn dnb dffm
.model dffm d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
Arst [up dn] rst andm
.model andm d_and(rise_delay=100p fall_delay=1p)
Adac [up dn] [upa dna] dacb
.model dacb dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* differential pump
Bcp an ap I = {icp}*(v(upa) - v(dna))

* differential filter
* the common mode is held by 1 GOhm to vdd/2, an ideal cmfb
R1a ap x {r1/2}
C1 x y {c1}
R1b y an {r1/2}
C2 ap an {c2f}
Ccma ap 0 {ccm}
Ccmb an 0 {ccm}
R3a ap vf {r3/2}
R3b an vr {r3/2}
C3 vf vr {c3f}
Cvf vf 0 {cload}
Cvr vr 0 {cload}
Vcm vcm 0 {vdd/2}
Rcma ap vcm 1g
Rcmb an vcm 1g

.ic v(ap)={vdd/2} v(an)={vdd/2} v(x)={vdd/2} v(y)={vdd/2} v(vf)={vdd/2} v(vr)={vdd/2}
.options method=trap
.tran 10p 6u 0 10p uic
.control
run
wrdata loop_ideal.dat v(ref) v(fb) v(vf)-v(vr) v(phx)
.endc
.end

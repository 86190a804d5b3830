* Hoira loop on ideal blocks: sets the differential loop filter (designer's bench, gates nothing)
*
* Run: python3 benches/behavioural/loop_ideal.py, which runs this deck, prints the phase error at
* each reference edge, the settling time and the overshoot, and the phase margin of these values.
*
* Blocks: excess-phase oscillator (B-source, Kvco = 100 MHz/V of vd = vf - vr at 0.50 GHz),
* ideal divide by N = 10 of the oscillator phase, tristate detector (XSPICE flip-flops, reset
* through 100 ps), differential pump of Icp = 100 uA (up: +Icp into ap, -Icp out of an), and the
* real passive differential filter as R and C (the topology of spice/lpf.sp).
*
* Chosen filter (differential totals; per side in spice/lpf.sp):
*   R1 = 13.2 kOhm   two rppd of 6.6 kOhm, one each side of the floating C1
*   C1 = 36 pF       floating MIM
*   C2 = 1.03 pF     0.78 pF floating MIM + two 0.5 pF common-mode MIM to ground (0.25 pF diff.)
*   R3 = 21 kOhm     two rppd of 10.5 kOhm
*   C3 = 0.30 pF     0.275 pF floating MIM + 50 fF to ground each side (oscillator gates, wire)
*
* Hand calculation (Icp = 100 uA, Kv = 100 MHz/V, N = 10, fref = 50 MHz, T = 20 ns):
*   Loop gain ("A Low Phase Noise Ring Oscillator Phase-Locked Loop for Wireless Applications",
*   section 1.3.1, eq. 1.4, with the pump gain Icp/2pi of section 6.3.1):
*   L(s) = Icp*Kv*Z(s)/(N*s), Kv in Hz/V, Z the differential transimpedance from pump current
*   to vf - vr.
*   Second-order part: Z = (1 + s*R1*C1) / (s*(C1+C2)*(1 + s*R1*C1*C2/(C1+C2))).
*   Zero wz = 1/(R1*C1) at fc/6 = 333 kHz, pole wp = (C1+C2)/(R1*C1*C2) at 6*fc = 12 MHz,
*   so C1/C2 = wp/wz - 1 = 35.
*   |L(j*wc)| = 1 at wc = 2*pi*2 MHz:
*     C1+C2 = Icp*Kv/N * |1 + j*6| / (wc^2 * |1 + j/6|) = 1e3 * 6.08 / (1.579e14 * 1.014) = 37.99 pF
*     C1 = 36.93 pF, C2 = 1.055 pF, R1 = 1/(wz*C1) = 12.9 kOhm
*   (the architecture's R1 ~ 12.6 kOhm, C1 ~ 38 pF, C2 ~ 1.1 pF takes |Z| ~ R1 at fc: within 3%).
*   Third pole R3*C3 at 25 MHz: C3 = 0.30 pF (10 x the oscillator's gate and wire load on each
*   side, about 4 x below C2 so it loads the second pole little), R3 = 1/(2*pi*25 MHz*0.30 pF)
*   = 21.2 kOhm. Its load moves the crossover down by 2%; R1 up 2.5% and C1, C2 down 2.5% bring
*   it back: R1 = 13.2 kOhm, C1 = 36.1 pF, C2 = 1.03 pF (numerically; loop_ideal.py prints it).
*   Phase margin: atan(6) - atan(1/6) - atan(2/25) = 80.5 - 9.5 - 4.6 = 66.4 deg asymptotic;
*   numerical with the exact filter: 64.0 deg continuous-time (>= 60), and with the reference
*   sampling taken as a delay of T/2 (wc*T/2 = 7.2 deg): 56.8 deg (>= 55).
*   Gain spread (DR-8): at 0.7x and 1.5x loop gain, 65.0 / 60.6 deg continuous, 60.0 / 50.6 deg
*   sampled; the 1.5x edge is where peaking reaches about 2 dB.
*   R3 noise: 21 kOhm differential is 18.7 nV/rtHz; above fc it reaches the oscillator
*   unfiltered: Kv^2*Sv/fc = 1.75e-6 rad^2, 0.4 ps rms at 0.5 GHz (budget cp/lpf 5 ps).
*
* Step: the oscillator's excess phase starts at +1 cycle (fb 2 ns early at the detector).
* Result at these values (loop_ideal.py, ngspice-45): fb 2 ns early at t = 0; the error crosses
* zero at 0.15 us, overshoots to +261 ps (13.1 %) at 0.28 us, and stays within 100 ps from
* 0.72 us on; peak |vd| 120 mV; residual error over the last 20 edges -3 ps.

.param vdd=1.2 icp=100u kv=100e6 f0=0.5e9 nd=10 fref=50e6
.param r1=13.2k c1=36p c2f=0.78p ccm=0.5p r3=21k c3f=0.275p cload=50f
.param phi0=1.0

* reference: ideal 50 MHz square wave (smooth edges of about 150 ps, so the step size stays sane)
Bref ref 0 V = {vdd}/2*(1 + tanh(40*sin(2*pi*{fref}*time)))

* oscillator: excess phase phx in oscillator cycles, d(phx)/dt = Kv*(vf - vr)
Bkv 0 phx I = {kv}*1e-9*(v(vf) - v(vr))
Cphx phx 0 1n ic={phi0}
* ideal divider: fb is the square wave of (f0*t + phx)/N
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

* differential pump: up pushes Icp into ap and pulls Icp out of an
Bcp an ap I = {icp}*(v(upa) - v(dna))

* differential passive filter (as spice/lpf.sp), common mode held by 1 GOhm to vdd/2 (ideal CMFB)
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

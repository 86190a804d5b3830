.subckt pll ref ckbyp b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 hold preset win sel icp0 icp1 en st rstb
+ fb pe dn ack ck0 ck90 ck180 ck270 vf vr vdd vss

xbias  ibias vcm vref ireg vreg en vdd vss bias
xreg   vref ireg vreg en st vdd vss reg
xpfd   ref fb up upb dn dnb pe win vdd vss pfd
xcp    up upb dn dnb ap an hold icp0 icp1 ibias vcm vdd vss cp
xlpf   ap an vf vr preset vcm icp0 icp1 vdd vss lpf
xvco   vf vr b0 b1 b2 b3 b4 b5 st n0p n0n n1p n1n n2p n2n n3p n3n vreg vss vco
xbuf   n0p n0n n1p n1n n2p n2n n3p n3n q0 q90 q180 q270 ckdiv vdd vss vco_buf
xdiv   ckdiv p0 p1 p2 p3 fb vdd vss div
xgate  q0 q90 q180 q270 ckbyp sel ack ck0 ck90 ck180 ck270 rstb vdd vss outgate

* wire between blocks
* the outputs' 50 fF loads and the logic side's drive are the bench's
cw_up   up   vss 20f
cw_n0p  n0p  vss 20f
cw_n0n  n0n  vss 20f
cw_n1p  n1p  vss 20f
cw_n1n  n1n  vss 20f
cw_n2p  n2p  vss 20f
cw_n2n  n2n  vss 20f
cw_n3p  n3p  vss 20f
cw_n3n  n3n  vss 20f
cw_upb  upb  vss 20f
cw_dn   dn   vss 20f
cw_dnb  dnb  vss 20f
cw_ap   ap   vss 20f
cw_an   an   vss 20f
cw_vf   vf   vss 20f
cw_vr   vr   vss 20f
cw_q0   q0   vss 20f
cw_q90  q90  vss 20f
cw_q180 q180 vss 20f
cw_q270 q270 vss 20f
cw_ckd  ckdiv vss 20f
cw_fb   fb   vss 20f
cw_pe   pe   vss 20f
cw_ack  ack  vss 20f
cw_ib   ibias vss 20f
cw_vcm  vcm  vss 20f
cw_vref vref vss 20f
cw_ireg ireg vss 20f
cw_vreg vreg vss 20f
cw_icp0 icp0 vss 20f
cw_icp1 icp1 vss 20f

.ends pll

.subckt vco_buf n0p n0n n1p n1n n2p n2n n3p n3n q0 q90 q180 q270 ckdiv vdd vss

* one cell's buffers
* the ring swings to its own regulated supply and the buffers run on vdd, so the first stage
* compares a cell's two nodes rather than one node against a threshold. Each side is a mirror
* stage that decides where p and n cross, whatever the two supplies.
.subckt vco_buf2 p n yp yn vdd vss
* p side, op falls as p rises
* the pair decides near mid-swing, where the ring's gates sit close to threshold and a small offset
* moves the edge by picoseconds, so the pair and mirror are sized for area. The worst of 20 mismatch
* samples read 4.9 deg at 2/0.13 um with a latch, and 2.5 deg as sized here.
XMAp op p vss vss sg13_lv_nmos w=4u l=0.26u      ; p and n each drive one XMA and one XMB
XMBp dp n vss vss sg13_lv_nmos w=4u l=0.26u
XMDp dp dp vdd vdd sg13_lv_pmos w=8u l=0.26u
XMOp op dp vdd vdd sg13_lv_pmos w=12u l=0.26u   ; 1.5 times XMD, see outputs
* n side
XMAn on n vss vss sg13_lv_nmos w=4u l=0.26u
XMBn dn p vss vss sg13_lv_nmos w=4u l=0.26u
XMDn dn dn vdd vdd sg13_lv_pmos w=8u l=0.26u
XMOn on dn vdd vdd sg13_lv_pmos w=12u l=0.26u
* no latch between op and on. A latch held each side until the ring's node was nearly at its
* rail, where it slews slowly, so the pair's offset became a large time skew.
* outputs
* op falls through XMA directly but rises through the mirror, a node later, which made q 53.3 %
* high. The mirror's gain of 1.5 and p/n = 1 bring it to 50.2 to 51.3 % (20 samples at tt).
XMP1 yp op vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XMN1 yp op vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMP2 yn on vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XMN2 yn on vss vss sg13_lv_nmos w=5u l=0.13u ng=2
* wire
Cop op vss 21f
Con on vss 21f
Cdp dp vss 9f
Cdn dn vss 9f
.ends vco_buf2

* a buffer pair on every cell
* equal loads keep the phases 45 degrees apart. n1n clocks the divider, and n1p, n3p and n3n are
* dummies, loaded with a mim of an output's 80 fF.
XB0 n0p n0n q0 q180 vdd vss vco_buf2
XB1 n1p n1n yd1 ckdiv vdd vss vco_buf2
XB2 n2p n2n q90 q270 vdd vss vco_buf2
XB3 n3p n3n yd2 yd3 vdd vss vco_buf2
XCd1 yd1 vss cap_cmim w=7.3u l=7.3u
XCd2 yd2 vss cap_cmim w=7.3u l=7.3u
XCd3 yd3 vss cap_cmim w=7.3u l=7.3u
.ends vco_buf

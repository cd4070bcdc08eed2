* channel start: operating-point guesses for XDUT, its envelope filter, R_IN and offset store

* hold E1, R_SUM and the dummy near their idle levels for the transient's operating point
* The res_xhigh_po body is behavioural. A Newton step far off its operating point overflows it, and
* its resistance turns negative at kilovolts, where a transient's operating point once settled (R_SUM
* at 5 kV, E1 at -1 V). The held nodes are released at the first step and settle within a few time
* constants. E1 idles near 55 mV on R_SUM's 8.57 Mohm.
.ic v(xdut.x10.e1)=0.055 v(xdut.x10.rsum1)=0.041 v(xdut.x10.rsum2)=0.0275 v(xdut.x10.rsum3)=0.014
+ v(xdut.x10.foot)=0
.ic v(xdut.x10.sds)=0 v(xdut.x10.sd)=0 v(xdut.x10.rd1)=0 v(xdut.x10.rd2)=0 v(xdut.x10.rd3)=0

* start every res_xhigh_po chain near its idle level
.nodeset v(xdut.x10.sds)=0 v(xdut.x10.sd)=0 v(xdut.x10.rd1)=0 v(xdut.x10.rd2)=0 v(xdut.x10.rd3)=0
.nodeset v(xdut.x10.e1)=0.055 v(xdut.x10.rsum1)=0.041 v(xdut.x10.rsum2)=0.0275
+ v(xdut.x10.rsum3)=0.014 v(xdut.x10.foot)=0
.nodeset v(xdut.x10.g2)=0.06 v(xdut.x10.r2_1)=0.06 v(xdut.x10.r2_2)=0.06 v(xdut.x10.e2)=0.06
+ v(xdut.x10.g3)=0.06 v(xdut.x10.r3_1)=0.06 v(xdut.x10.r3_2)=0.06 v(xdut.x10.e3)=0.06
+ v(xdut.x10.g4)=0.06 v(xdut.x10.r4_1)=0.06 v(xdut.x10.r4_2)=0.06 v(xdut.x10.e4)=0.06
+ v(xdut.x10.g5)=0.06 v(xdut.x10.r5_1)=0.06 v(xdut.x10.r5_2)=0.06 v(xdut.x10.e5)=0.06
+ v(xdut.x10.g6)=0.06 v(xdut.x10.r6_1)=0.06 v(xdut.x10.r6_2)=0.06 v(xdut.x10.e6)=0.06
+ v(xdut.x10.g7)=0.06 v(xdut.x10.r7_1)=0.06 v(xdut.x10.r7_2)=0.06 v(xdut.x10.e7)=0.06
+ v(xdut.x10.g8)=0.06 v(xdut.x10.r8_1)=0.06 v(xdut.x10.r8_2)=0.06 v(xdut.x10.e8)=0.06
+ v(xdut.x10.g9)=0.06 v(xdut.x10.r9_1)=0.06 v(xdut.x10.r9_2)=0.06 v(xdut.x10.e9)=0.06
+ v(xdut.x10.g10)=0.06 v(xdut.x10.r10_1)=0.06 v(xdut.x10.r10_2)=0.06 v(xdut.x10.env)=0.06

* start R_IN's ends and the offset store near the stages' common mode
* Without the guess a Newton step can overflow R_IN's res_xhigh_po body under mismatch and void
* the run, as it did in conformance at tt and ss_cold and in hold at ss_cold.
.nodeset v(inp)=1.1 v(inn)=1.1 v(xdut.x3.vcm)=1.1 v(xdut.x3.bp)=1.1 v(xdut.x3.bn)=1.1
+ v(xdut.x3.x6_cfp)=1.15 v(xdut.x3.x6_cfn)=1.15 v(xdut.x3.x6_as1)=0.65 v(xdut.x3.x6_as2)=0.65

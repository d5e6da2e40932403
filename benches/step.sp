Gunbiq follower steps: each DVCC+ X and the AGND buffer
.include cells/apinv.spice
.include cells/rbank_q.spice

* fcode and qcode, the trimmed codes of the corner, and the instant of each step (at_*) are
* set by benches/step_bench.py
.param step_y=0.02 step_vcm=0.02

* Rail, host reference with its step
vsup vdda 0 {vdd}
vvcm vcm_src 0 pulse({vcm} {vcm+step_vcm} {at_vcm} 1n 1n 10u)
rvcm vcm_src vcm 50

* Trim code pins, one bit each
vf0 f0 0 {vdd*(fcode-2*floor(fcode/2))}
vf1 f1 0 {vdd*(floor(fcode/2)-2*floor(fcode/4))}
vf2 f2 0 {vdd*(floor(fcode/4)-2*floor(fcode/8))}
vf3 f3 0 {vdd*(floor(fcode/8)-2*floor(fcode/16))}
vf4 f4 0 {vdd*floor(fcode/16)}
vfb0 fb0 0 {vdd*(1-fcode+2*floor(fcode/2))}
vfb1 fb1 0 {vdd*(1-floor(fcode/2)+2*floor(fcode/4))}
vfb2 fb2 0 {vdd*(1-floor(fcode/4)+2*floor(fcode/8))}
vfb3 fb3 0 {vdd*(1-floor(fcode/8)+2*floor(fcode/16))}
vfb4 fb4 0 {vdd*(1-floor(fcode/16))}
vq0 q0 0 {vdd*(qcode-2*floor(qcode/2))}
vq1 q1 0 {vdd*(floor(qcode/2)-2*floor(qcode/4))}
vq2 q2 0 {vdd*(floor(qcode/4)-2*floor(qcode/8))}
vq3 q3 0 {vdd*(floor(qcode/8)-2*floor(qcode/16))}
vq4 q4 0 {vdd*floor(qcode/16)}
vqb0 qb0 0 {vdd*(1-qcode+2*floor(qcode/2))}
vqb1 qb1 0 {vdd*(1-floor(qcode/2)+2*floor(qcode/4))}
vqb2 qb2 0 {vdd*(1-floor(qcode/4)+2*floor(qcode/8))}
vqb3 qb3 0 {vdd*(1-floor(qcode/8)+2*floor(qcode/16))}
vqb4 qb4 0 {vdd*(1-floor(qcode/16))}

* Reference and every block it feeds, each on its real load
xbias ib_d1 ib_d2 ib_ob ib_ap ib_ag vdda 0 bias
xagnd vcm agnd ib_ag vdda 0 agnd
xobuf agnd out_ob out_ob ib_ob vdda 0 opamp
cob out_ob 0 5p
xapinv agnd agnd out_ap ib_ap vdda 0 apinv

* Each conveyor's Y1, then its Y2, stepped alone through 50 ohm with 1 ns edges
* In the macro the signal enters each conveyor at Y2 (VS3 in low-pass, N2 always), and
* that path runs through the mirror, so the Y2 step is the one that shows the X loop.
vy1a y1a_src 0 pulse({vcm} {vcm+step_y} {at_y1a} 1n 1n 10u)
ry1a y1a_src y1a 50
vy2a y2a_src 0 pulse({vcm} {vcm+step_y} {at_y2a} 1n 1n 10u)
ry2a y2a_src y2a 50
vy1b y1b_src 0 pulse({vcm} {vcm+step_y} {at_y1b} 1n 1n 10u)
ry1b y1b_src y1b 50
vy2b y2b_src 0 pulse({vcm} {vcm+step_y} {at_y2b} 1n 1n 10u)
ry2b y2b_src y2b 50

* DVCC1 as placed: X on R2 and its wire, Z on C2
xd1 y1a y2a x1 agnd z1 ib_d1 vdda 0 dvcc
xr2 x1 agnd f0 f1 f2 f3 f4 fb0 fb1 fb2 fb3 fb4 vdda 0 rbank_f0
cw_x1 x1 0 30f
xc2 z1 agnd cfilt
rz1 z1 agnd 100k

* DVCC2 as placed: X on R3 and its wire, Z on C1 and R1
xd2 y1b y2b x2 agnd z2 ib_d2 vdda 0 dvcc
xr3 x2 agnd f0 f1 f2 f3 f4 fb0 fb1 fb2 fb3 fb4 vdda 0 rbank_f0
cw_x2 x2 0 30f
xc1 z2 agnd cfilt
xr1 z2 agnd q0 q1 q2 q3 q4 qb0 qb1 qb2 qb3 qb4 vdda 0 rbank_q

.control
set num_threads=1
set wr_singlescale
save v(x1) v(x2) v(agnd)
tran 0.2n 2u 0 0.2n
wrdata step.txt v(x1) v(x2) v(agnd)
.endc
.end

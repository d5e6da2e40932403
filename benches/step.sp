Gunbiq follower steps: each DVCC+ X and the AGND buffer
.include cells/apinv.spice
.include cells/rbank_f0.spice
.include cells/rbank_q.spice
.param step_y=0 step_vcm=0

* Rail, host reference with its step, trim code 15 held on the banks
vsup vdda 0 {vdd}
vvcm vcm_src 0 pulse({vcm} {vcm+step_vcm} 1u 1n 1n 10u)
rvcm vcm_src vcm 50
vhi hi 0 {vdd}
vlo lo 0 0

* Reference and every block it feeds, each on its real load
xbias ib_d1 ib_d2 ib_ob ib_ap ib_ag vdda 0 bias
xagnd vcm agnd ib_ag vdda 0 agnd
xobuf agnd out_ob out_ob ib_ob vdda 0 opamp
cob out_ob 0 5p
xapinv agnd agnd out_ap ib_ap vdda 0 apinv

* Y1 step through 50 ohm with 1 ns edges
vy y_src 0 pulse({vcm} {vcm+step_y} 1u 1n 1n 10u)
ry y_src y 50

* DVCC1 as placed: X on R2, Z on C2
xd1 y agnd x1 agnd z1 ib_d1 vdda 0 dvcc
xr2 x1 agnd hi hi hi hi lo lo lo lo lo hi vdda 0 rbank_f0
xc2 z1 agnd cfilt
rz1 z1 agnd 100k

* DVCC2 as placed: X on R3, Z on C1 and R1
xd2 y agnd x2 agnd z2 ib_d2 vdda 0 dvcc
xr3 x2 agnd hi hi hi hi lo lo lo lo lo hi vdda 0 rbank_f0
xc1 z2 agnd cfilt
xr1 z2 agnd hi hi hi hi lo lo lo lo lo hi vdda 0 rbank_q

.control
set wr_singlescale
save v(x1) v(x2) v(agnd)

* step on both conveyors' Y1
alterparam step_y=0.02
reset
tran 0.2n 2u 0 0.2n
wrdata step_dvcc.txt v(x1) v(x2)

* step on VCM
alterparam step_y=0
alterparam step_vcm=0.02
reset
tran 0.2n 2u 0 0.2n
wrdata step_agnd.txt v(agnd)
.endc
.end

* Gunbiq universal biquad macro

.include cells/apinv.spice
.include cells/rbank_q.spice
.include cells/steer.spice

* Core with one supply pin a block, so that a testbench can read each block's current.
* rbank_f0 is not included here: it is a listed cell, so that its extraction is the only
* definition. The wire loads below are estimates of the routing between the blocks, which
* is not drawn.
.subckt gunbiq_core VIN VCM VOUT SEL1 SEL2 SEL3 NEG2 F0 F1 F2 F3 F4 Q0 Q1 Q2 Q3 Q4
+ VDD_BIAS VDD_AGND VDD_CTL VDD_D1 VDD_D2 VDD_OBUF VDD_APINV VSSA

* reference and analog ground
xbias ib_d1 ib_d2 ib_ob ib_ap ib_ag VDD_BIAS VSSA bias
xagnd VCM agnd ib_ag VDD_AGND VSSA agnd

* mode and trim decode
xctl SEL1 SEL2 SEL3 NEG2 F0 F1 F2 F3 F4 Q0 Q1 Q2 Q3 Q4
+ s1 s1b s2p s2pb s2n s2nb s2g s2gb s3 s3b
+ fd0 fd1 fd2 fd3 fd4 fdb0 fdb1 fdb2 fdb3 fdb4
+ qd0 qd1 qd2 qd3 qd4 qdb0 qdb1 qdb2 qdb3 qdb4 VDD_CTL VSSA ctl

* input steering and all-pass inverter
xapinv VIN agnd vinv ib_ap VDD_APINV VSSA apinv
xsteer VIN vinv agnd vs1 vs2 vs3 s1 s1b s2p s2pb s2n s2nb s2g s2gb s3 s3b VDD_CTL VSSA steer

* C1 and R1 at the filter node, top plate on VF
xc1 vf vs1 cfilt
xr1 vf vs2 qd0 qd1 qd2 qd3 qd4 qdb0 qdb1 qdb2 qdb3 qdb4 VDD_CTL VSSA rbank_q

* DVCC1: X1 = VF - VS3 across R2, Z1 integrates on C2
xdvcc1 vf vs3 x1 agnd n2 ib_d1 VDD_D1 VSSA dvcc
xr2 x1 agnd fd0 fd1 fd2 fd3 fd4 fdb0 fdb1 fdb2 fdb3 fdb4 VDD_CTL VSSA rbank_f0
xc2 n2 agnd cfilt

* DVCC2: X2 = -N2 across R3, Z2 closes the loop into VF
xdvcc2 agnd n2 x2 agnd vf ib_d2 VDD_D2 VSSA dvcc
xr3 x2 agnd fd0 fd1 fd2 fd3 fd4 fdb0 fdb1 fdb2 fdb3 fdb4 VDD_CTL VSSA rbank_f0

* output buffer
xobuf vf VOUT VOUT ib_ob VDD_OBUF VSSA opamp

* estimated wire loads
cw_vf vf VSSA 60f
cw_n2 n2 VSSA 40f
cw_x1 x1 VSSA 30f
cw_x2 x2 VSSA 30f
cw_agnd agnd VSSA 150f
cw_vs1 vs1 VSSA 40f
cw_vs2 vs2 VSSA 30f
cw_vs3 vs3 VSSA 20f
cw_vinv vinv VSSA 20f
cw_vout VOUT VSSA 40f
.ends gunbiq_core

* The macro: every block on the one analog rail
.subckt gunbiq VIN VCM VOUT SEL1 SEL2 SEL3 NEG2 F0 F1 F2 F3 F4 Q0 Q1 Q2 Q3 Q4 VDDA VSSA
xcore VIN VCM VOUT SEL1 SEL2 SEL3 NEG2 F0 F1 F2 F3 F4 Q0 Q1 Q2 Q3 Q4
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VSSA gunbiq_core
.ends gunbiq

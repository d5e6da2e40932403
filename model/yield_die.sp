Gunbiq model die with plain passives

* Die parameters that the yield run draws: sheet and capacitor factors, the mismatch of
* each bank and capacitor, and every conveyor figure
.param vsup=3.3 fcode=15 qcode=15 lp=1 bp=0
.param runit=270 rfactor=1 cfactor=1 dr1=0 dr2=0 dr3=0 dc1=0 dc2=0
.param d1_alpha=1 d1_beta=1 d1_alpha_pole=67e6 d1_beta_pole=67e6 d1_gamma=1 d1_gamma_zero=40e6
+ d1_gamma_pole=130e6 d1_rx=60 d1_rz=7e6 d1_cy1=14f d1_cy2=17f d1_cz=31f
.param d2_alpha=1 d2_beta=1 d2_alpha_pole=67e6 d2_beta_pole=67e6 d2_gamma=1 d2_gamma_zero=40e6
+ d2_gamma_pole=130e6 d2_rx=60 d2_rz=7e6 d2_cy1=14f d2_cy2=17f d2_cz=31f
.param obuf_pole=30e6

* Code laws of the banks: R2 and R3 hold 43 fixed units and code units, R1 90 fixed
* units and two units a code step, each bypassed segment left with 0.047 of itself in
* its switch. The banks' own phase lead is not in this die.
.param rbank_f0={runit * rfactor * (43 + fcode + 0.047 * (31 - fcode))}
.param rbank_q={runit * rfactor * (90 + 2 * qcode + 0.094 * (31 - qcode))}

* Ideal analog ground, input on VS3 in low-pass and on VS2 in band-pass
vagnd agnd 0 dc 1
vs1 vs1 agnd dc 0 ac 0
vs2 vs2 agnd dc 0 ac {bp}
vs3 vs3 agnd dc 0 ac {lp}

* Filter as in the macro
c1 vf vs1 {10p * cfactor * (1 + dc1)}
r1 vf vs2 {rbank_q * (1 + dr1)}
ndvcc1 vf vs3 x1 agnd n2 0 dvcc1_element
r2 x1 agnd {rbank_f0 * (1 + dr2)}
c2 n2 agnd {10p * cfactor * (1 + dc2)}
ndvcc2 agnd n2 x2 agnd vf 0 dvcc2_element
r3 x2 agnd {rbank_f0 * (1 + dr3)}

* One-pole output buffer into the 5 pF load (0.159155 is 1/(2 pi))
ebuf lag 0 vf 0 1
rbuf lag hold 1k
cbuf hold 0 {0.159155 / (1k * obuf_pole)}
eout vout 0 hold 0 1
cload vout 0 5p

.model dvcc1_element dvcc_va alpha={d1_alpha} beta={d1_beta} alpha_pole={d1_alpha_pole}
+ beta_pole={d1_beta_pole} gamma={d1_gamma} gamma_zero={d1_gamma_zero} gamma_pole={d1_gamma_pole}
+ rx={d1_rx} rz={d1_rz} cy1={d1_cy1} cy2={d1_cy2} cz={d1_cz}
.model dvcc2_element dvcc_va alpha={d2_alpha} beta={d2_beta} alpha_pole={d2_alpha_pole}
+ beta_pole={d2_beta_pole} gamma={d2_gamma} gamma_zero={d2_gamma_zero} gamma_pole={d2_gamma_pole}
+ rx={d2_rx} rz={d2_rz} cy1={d2_cy1} cy2={d2_cy2} cz={d2_cz}
.end

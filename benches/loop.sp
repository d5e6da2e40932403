* Op amp loops by Tian probe

.include cells/apinv.spice

* Supplies and reference
Vdda vdda 0 {vdd}
Vcm vcm 0 {vcm}

* Bias cell; the DVCC+ outputs end on PMOS diodes like the DVCC+ input (5u/1u, five fingers)
Xbias ib_d1 ib_d2 ib_ob ib_ap ib_ag vdda 0 bias
Xd1 ib_d1 ib_d1 vdda vdda sg13_hv_pmos w=5u l=1u ng=5 m=1
Xd2 ib_d2 ib_d2 vdda vdda sg13_hv_pmos w=5u l=1u ng=5 m=1

* AGND buffer with a filter-like load
Xagnd vcm agnd ib_ag vdda 0 agnd
Cagnd agnd 0 3p
Ragnd agnd vcm 8k

* Output buffer: follower from VF into the 5 pF sampling load, probe between OUT and INN
Rvf vcm vf 31.8k
Cvf vf agnd 10p
Xobuf vf obuf_inn obuf_out ib_ob vdda 0 opamp
Cload obuf_out 0 5p
Vprobe_ob obuf_inn obuf_out dc 0 ac 0
Iprobe_ob 0 obuf_inn dc 0 ac 0

* All-pass inverter: probe between the amplifier output and its feedback resistor, R1 load
* to 1.0 V. Cr1 stands for the steering switch and the R1 bank's switches on VS2, and
* matches the phase margin of the loop opened inside the macro within a degree.
Xapinv vcm agnd ap_out ap_fb ib_ap vdda 0 apinv_loop
Rr1 ap_out vcm 31.8k
Cr1 ap_out 0 0.6p
Vprobe_ap ap_fb ap_out dc 0 ac 0
Iprobe_ap 0 ap_fb dc 0 ac 0

.control
save obuf_out obuf_inn ap_out ap_fb vprobe_ob#branch vprobe_ap#branch

* Inject voltage, then current, at each probe in turn
alter vprobe_ob acmag=1
ac dec 40 1k 1g
alter vprobe_ob acmag=0
alter iprobe_ob acmag=1
ac dec 40 1k 1g
alter iprobe_ob acmag=0
alter vprobe_ap acmag=1
ac dec 40 1k 1g
alter vprobe_ap acmag=0
alter iprobe_ap acmag=1
ac dec 40 1k 1g

* Combine the two injections: T = (Tv*Ti - 1)/(Tv + Ti + 2)
let tv_ob = -ac1.obuf_out/ac1.obuf_inn
let ret_ob = ac2.vprobe_ob#branch
let ti_ob = ret_ob/(1 - ret_ob)
let t_ob = (tv_ob*ti_ob - 1)/(tv_ob + ti_ob + 2)
let tv_ap = -ac3.ap_out/ac3.ap_fb
let ret_ap = ac4.vprobe_ap#branch
let ti_ap = ret_ap/(1 - ret_ap)
let t_ap = (tv_ap*ti_ap - 1)/(tv_ap + ti_ap + 2)

* Report the unity-gain frequency and the phase margin of each loop
let loop_db = db(t_ob)
let loop_deg = 180/pi*cph(t_ob)
meas ac f_unity_ob when loop_db=0
meas ac phase_ob find loop_deg at=f_unity_ob
let pm_deg = 180 + phase_ob
let gbw_mhz = f_unity_ob/1e6
print pm_deg gbw_mhz
let loop_db = db(t_ap)
let loop_deg = 180/pi*cph(t_ap)
meas ac f_unity_ap when loop_db=0
meas ac phase_ap find loop_deg at=f_unity_ap
let pm_deg = 180 + phase_ap
let gbw_mhz = f_unity_ap/1e6
print pm_deg gbw_mhz
.endc

.end

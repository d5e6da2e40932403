* Reference start-up from fast and slow rail ramps

.include cells/apinv.spice

* Bias cell with its loads on one rail; the DVCC+ inputs are PMOS diodes of 5u/1u in five fingers
.subckt loaded_bias vdda vcm ib_ob
Xbias ib_d1 ib_d2 ib_ob ib_ap ib_ag vdda 0 bias
Xd1 ib_d1 ib_d1 vdda vdda sg13_hv_pmos w=5u l=1u ng=5 m=1
Xd2 ib_d2 ib_d2 vdda vdda sg13_hv_pmos w=5u l=1u ng=5 m=1
Xagnd vcm agnd ib_ag vdda 0 agnd
Cagnd agnd 0 3p
Ragnd agnd vcm 8k
Xobuf agnd vout vout ib_ob_load vdda 0 opamp
Cload vout 0 5p
Vsense ib_ob_load ib_ob 0
Xapinv vcm agnd vinv ib_ap vdda 0 apinv
Rr1 vinv vcm 31.8k
.ends

* One copy per ramp, both from 0 V
Vfast vdd_fast 0 pwl(0 0 1u {vdd})
Vslow vdd_slow 0 pwl(0 0 1m {vdd})
Vcm vcm 0 {vcm}
Xfast vdd_fast vcm ib_fast loaded_bias
Xslow vdd_slow vcm ib_slow loaded_bias

.control
save v.xfast.vsense#branch v.xslow.vsense#branch
tran 10n 1.1m 0 100n uic

* Current sunk at IB_OB, its final value, and the last time it stood 2% away
let i_fast = v.xfast.vsense#branch
let i_slow = v.xslow.vsense#branch
let last = length(time) - 1
let final_fast = i_fast[last]
let final_slow = i_slow[last]
let away_fast = abs(i_fast - final_fast) gt 0.02*abs(final_fast)
let away_slow = abs(i_slow - final_slow) gt 0.02*abs(final_slow)
let t_fast = vecmax(time*away_fast)
let t_slow = vecmax(time*away_slow)

* Print the fast ramp first; settling is rounded up to the 0.1 us step and clamped at 0
let iref_ua = final_fast*1e6
let settle_us = (t_fast - 1u)*1e6
let settle_us = ceil(10*abs(settle_us*(settle_us gt 0)))/10
print iref_ua settle_us
let iref_ua = final_slow*1e6
let settle_us = (t_slow - 1m)*1e6
let settle_us = ceil(10*abs(settle_us*(settle_us gt 0)))/10
print iref_ua settle_us
.endc

.end

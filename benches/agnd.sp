* AGND buffer

* Supplies; the buffer has its own rail branch so that its current can be read
Vdda vdda 0 {vdd}
Vagnd_rail vdda vdda_ag 0

* Bias cell; outputs that feed no block here end on PMOS diodes sized as the inputs they stand for
Xbias ib_d1 ib_d2 ib_ob ib_ap ib_ag vdda 0 bias
Xd1 ib_d1 ib_d1 vdda vdda sg13_hv_pmos w=5u l=1u ng=5 m=1
Xd2 ib_d2 ib_d2 vdda vdda sg13_hv_pmos w=5u l=1u ng=5 m=1
Xd3 ib_ob ib_ob vdda vdda sg13_hv_pmos w=4u l=1u ng=1 m=1
Xd4 ib_ap ib_ap vdda vdda sg13_hv_pmos w=4u l=1u ng=1 m=1

* VCM through 50 ohm with a 20 mV step of 1 ns at 2 us
Vcm vcm_src 0 pwl(0 {vcm} 2u {vcm} 2.001u {vcm+0.02})
Rcm vcm_src vcm 50
Vref ref 0 {vcm}
Xagnd vcm agnd ib_ag vdda_ag 0 agnd

* Filter-like load, a test current, and a 10 kohm resistor to a 0.8 Vpp 1 MHz source from 6 us
Cagnd agnd 0 3p
Ragnd agnd ref 8k
Itest 0 agnd dc 0 ac 0
Rsine agnd sine 10k
Vsine sine 0 dc {vcm} sin({vcm} 0.4 1meg 6u)

.control
save agnd vcm xagnd.gp vagnd_rail#branch

* Quiescent current of the buffer, its diode included
op
let iq_ua = vagnd_rail#branch*1e6
print iq_ua

* Output impedance from a 1 A test current
alter itest acmag=1
ac dec 20 10k 10meg
let zmag = mag(agnd)
meas ac zout_ohm find zmag at=100k
meas ac zout_ohm find zmag at=2meg
meas ac zout_max_ohm max zmag from=10k to=2meg

* Rail rejection at 100 kHz and 10 MHz, and the share of the ripple left on the VSG of XMP
alter itest acmag=0
alter vdda acmag=1
ac dec 20 10k 20meg
let gain_db = db(agnd)
meas ac rail_gain_db find gain_db at=100k
let psrr_db = -rail_gain_db
print psrr_db
meas ac rail_gain_10m_db find gain_db at=10meg
let psrr_10m_db = -rail_gain_10m_db
print psrr_10m_db
let vsg_db = db(1 - v(xagnd.gp))
meas ac vsg_10m_db find vsg_db at=10meg
print vsg_10m_db

* Closed-loop response from VCM and its peaking
alter vdda acmag=0
alter vcm acmag=1
ac dec 40 1k 1g
let follow_db = db(agnd/vcm)
meas ac follow_lf_db find follow_db at=1k
meas ac follow_max_db max follow_db from=1k to=100meg
let peaking_db = follow_max_db - follow_lf_db
print peaking_db

* Loop gain of the follower from the same response, T = H/(1 - H), at the same DC point.
* The feedback gate is wired to AGND inside the cell, so no probe fits into the loop. The
* ratio treats VCM and AGND as acting alike on the input pair; the mirror pole makes the
* margin read about 1 degree high against a probe at the gate of XM1.
let loop_gain = (agnd/vcm)/(1 - agnd/vcm)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac agnd_unity when loop_db=0
if agnd_unity = 0
  echo "agnd: the loop gain does not cross 0 dB"
  quit 1
end
meas ac agnd_phase find loop_deg at=agnd_unity
let agnd_pm_deg = 180 + agnd_phase
let agnd_gbw_mhz = agnd_unity/1e6
print agnd_pm_deg agnd_gbw_mhz
alter vcm acmag=0

* Load current at which AGND moves by 10 mV
* Sweep far past the 120 uA budget, because the class-AB output sources over 60 mA at
* fast and cold corners before it moves by 10 mV.
dc itest 0 -150m -50u
let shift = agnd - agnd[0]
meas dc source_limit when shift=-10m
let isource_ua = -source_limit*1e6
print isource_ua
dc itest 0 150m 50u
let shift = agnd - agnd[0]
meas dc sink_limit when shift=10m
let isink_ua = sink_limit*1e6
print isink_ua

* Step overshoot, then the deviation under the sine load
tran 0.5n 10u 0 0.5n
meas tran before avg agnd from=1u to=2u
meas tran peak max agnd from=2u to=5u
meas tran after avg agnd from=4.5u to=5u
let overshoot_pct = 100*(peak - after)/(after - before)
print overshoot_pct
meas tran sine_low min agnd from=7u to=10u
meas tran sine_high max agnd from=7u to=10u
let sine_dev_mv = 1e3*max(after - sine_low, sine_high - after)
print sine_dev_mv
.endc

.end

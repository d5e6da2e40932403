Gunbiq supply current after power-up, all-pass mode with every pin high
.include cells/gunbiq.spice
.include benches/harness.spice

* Rail ramp, read block by block
vramp rail 0 pwl(0 0 1u {vdd})
vi_bias rail vdd_bias 0
vi_agnd rail vdd_agnd 0
vi_ctl rail vdd_ctl 0
vi_dvcc1 rail vdd_d1 0
vi_dvcc2 rail vdd_d2 0
vi_obuf rail vdd_obuf 0
vi_apinv rail vdd_apinv 0
xdut vin vcm vout sel1 sel2 sel3 neg2 f0 f1 f2 f3 f4 q0 q1 q2 q3 q4
+ vdd_bias vdd_agnd vdd_ctl vdd_d1 vdd_d2 vdd_obuf vdd_apinv 0 gunbiq_core
cload vout 0 5p

.control
save i(vi_bias) i(vi_agnd) i(vi_ctl) i(vi_dvcc1) i(vi_dvcc2) i(vi_obuf) i(vi_apinv)
+ i(vsel1) i(vsel2) i(vsel3) i(vneg2) i(vf0) i(vf1) i(vf2) i(vf3) i(vf4) i(vq0) i(vq1) i(vq2) i(vq3) i(vq4)

* all-pass with every trim pin high too, so that every pull-down draws
alterparam sel1=1
alterparam sel2=1
alterparam sel3=1
alterparam neg2=1
alterparam fcode=31
alterparam qcode=31
reset
tran 10n 40u 0 20n uic

* average each block over the last 10 us
let blocks = 0
foreach block bias agnd ctl dvcc1 dvcc2 obuf apinv
  meas tran i_$block avg i(vi_$block) from=30u to=40u
  let blocks = blocks + i_$block
  let ua = 1e6 * i_$block
  echo "i_{$block}_ua = $&ua"
end
let pins = 0
foreach pin sel1 sel2 sel3 neg2 f0 f1 f2 f3 f4 q0 q1 q2 q3 q4
  meas tran i_$pin avg i(v$pin) from=30u to=40u
  let pins = pins - i_$pin
end
let pins_ua = 1e6 * pins
let total_ma = 1e3 * (blocks + pins)
echo "i_pins_ua = $&pins_ua"
echo "idd_ma = $&total_ma"
.endc
.end

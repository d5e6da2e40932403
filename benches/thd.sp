Gunbiq distortion of full-scale tones
.include cells/gunbiq.spice
.include benches/harness.spice
.include benches/nodeset.spice

xdut vin vcm vout sel1 sel2 sel3 neg2 f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 vdda 0 gunbiq
cload vout 0 5p

.control
set wr_singlescale
save v(vout) v(xdut.xcore.agnd)

* 400 mVpp at 100 kHz, low-pass
alterparam tone_amp=0.2
alterparam tone_hz=100k
reset
tran 5n 100u 0 5n
wrdata thd_lp_100k.txt v(vout) v(xdut.xcore.agnd)

* 400 mVpp at 1 MHz, low-pass then high-pass
alterparam tone_hz=1meg
reset
tran 1n 20u 0 1n
wrdata thd_lp_f0.txt v(vout) v(xdut.xcore.agnd)
alterparam sel1=1
alterparam sel3=0
reset
tran 1n 20u 0 1n
wrdata thd_hp_f0.txt v(vout) v(xdut.xcore.agnd)
.endc
.end

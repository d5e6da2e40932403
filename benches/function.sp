Gunbiq function: five modes at codes 15/15
.include cells/gunbiq.spice
.include benches/harness.spice
.include benches/nodeset.spice

xdut vin vcm vout sel1 sel2 sel3 neg2 f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 vdda 0 gunbiq
cload vout 0 5p

.control
save v(vout)

* low-pass (SEL3)
alterparam sel1=0
alterparam sel2=0
alterparam sel3=1
alterparam neg2=0
reset
ac dec 50 1k 20meg
wrdata function_lp.txt v(vout)

* high-pass (SEL1)
alterparam sel1=1
alterparam sel3=0
reset
ac dec 50 1k 20meg
wrdata function_hp.txt v(vout)

* band-pass (SEL2)
alterparam sel1=0
alterparam sel2=1
reset
ac dec 50 1k 20meg
wrdata function_bp.txt v(vout)

* band-stop (SEL1 and SEL3), finer so that the notch is sampled at any corner
alterparam sel1=1
alterparam sel2=0
alterparam sel3=1
reset
ac dec 200 1k 20meg
wrdata function_bs.txt v(vout)

* all-pass (every pin)
alterparam sel2=1
alterparam neg2=1
reset
ac dec 50 1k 20meg
wrdata function_ap.txt v(vout)
.endc
.end

Gunbiq rail rejection in low-pass mode
.include cells/gunbiq.spice
.include benches/harness.spice
.include benches/nodeset.spice

xdut vin vcm vout sel1 sel2 sel3 neg2 f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 vdda 0 gunbiq
cload vout 0 5p

.control
save v(vout) v(vcm)

* ripple on the rail, input quiet
alterparam acin=0
alterparam acsup=1
reset

* output offset from VCM at the operating point of the sweep
op
let vout_offset = 1e3*(v(vout) - v(vcm))
echo "vout_offset_mv = $&vout_offset"

ac dec 50 10k 20meg
let rej = -db(v(vout))
wrdata psrr_curve.txt v(vout)
meas ac psrr_100k find rej at=100k
meas ac psrr_10m find rej at=10meg
if psrr_100k = 0 or psrr_10m = 0
  echo "psrr: a measure did not run"
  quit 1
end
echo "psrr_db = $&psrr_100k"
echo "psrr_10m_db = $&psrr_10m"
.endc
.end

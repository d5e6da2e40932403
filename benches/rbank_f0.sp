* R2/R3 trim bank over all codes

.include cells/tgate.spice
.include cells/rbank_f0.spice

* bank under test, B on AGND and T 0.1 V above
XR2 t2 b d0 d1 d2 d3 d4 db0 db1 db2 db3 db4 vdd 0 rbank_f0
Vt2 t2 b 0.1
Vb b 0 {vcm}
Vdd vdd 0 {vdd}

* code pins, set from the control loop
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vdb0 db0 0 0
Vdb1 db1 0 0
Vdb2 db2 0 0
Vdb3 db3 0 0
Vdb4 db4 0 0

.control
set num_threads=1
save v(vdd) v(b) i(vt2) v(xr2.tap1) v(xr2.tap2) v(xr2.tap3) v(xr2.tap4) v(xr2.tap5)

* Keep every result in the constant plot and drop each op plot after reading it, so
* that the loop state stays visible to alter.
let r2 = vector(32)*0
let tap2 = vector(6)
let par2 = vector(5)*0
let seg2 = vector(5)*0
let vsup = 0
let fresh = 0
let code = 0
let rest = 0
let k = 0
let bit = 0
let hi = 0
let lo = 0

* read the rail
op
let vsup = v(vdd)
destroy $curplot

* step through the codes
while code lt 32
  let rest = code
  let k = 0
  while k lt 5
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let hi = bit*vsup
    let lo = (1 - bit)*vsup
    set k = "$&k"
    alter vd{$k} dc = $&hi
    alter vdb{$k} dc = $&lo
    let k = k + 1
  end
  let fresh = 0
  op
  let fresh = v(vdd)
  let r2[code] = 0.1/(-i(vt2))
  let tap2[0] = v(b)
  let tap2[1] = v(xr2.tap1)
  let tap2[2] = v(xr2.tap2)
  let tap2[3] = v(xr2.tap3)
  let tap2[4] = v(xr2.tap4)
  let tap2[5] = v(xr2.tap5)
  if code eq 0
    let par2 = (tap2[1,5] - tap2[0,4])/(-i(vt2))
  end
  if code eq 31
    let seg2 = (tap2[1,5] - tap2[0,4])/(-i(vt2))
  end
  if fresh gt 0
    destroy $curplot
  end
  let code = code + 1
end

* figures, only when every code solved
if vecmin(r2) gt 0 and vecmin(seg2) gt 0 and vecmin(par2) gt 0
  let step2 = 100*(r2[1,31] - r2[0,30])/r2[0,30]
  let ron2 = par2*seg2/(seg2 - par2)
  let rmin = r2[0]/1000
  let rmid = r2[15]/1000
  let rmax = r2[31]/1000
  let smin = vecmin(step2)
  let smax = vecmax(step2)
  let ratio = vecmax(ron2/seg2)
  echo "r_min_kohm = $&rmin"
  echo "r_mid_kohm = $&rmid"
  echo "r_max_kohm = $&rmax"
  echo "step_min_pct = $&smin"
  echo "step_max_pct = $&smax"
  echo "ron_ratio_max = $&ratio"
else
  echo "rbank_f0: an operating point failed, no figures"
end
.endc
.end

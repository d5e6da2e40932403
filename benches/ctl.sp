* Mode and trim decoder with the steering matrix

.include cells/steer.spice

* decoder under test
XCTL sel1 sel2 sel3 neg2 f0 f1 f2 f3 f4 q0 q1 q2 q3 q4
+ s1 s1b s2p s2pb s2n s2nb s2g s2gb s3 s3b
+ fd0 fd1 fd2 fd3 fd4 fdb0 fdb1 fdb2 fdb3 fdb4
+ qd0 qd1 qd2 qd3 qd4 qdb0 qdb1 qdb2 qdb3 qdb4 vdd 0 ctl

* second decoder with every pin left open, which must mute
XOPEN osel1 osel2 osel3 oneg2 of0 of1 of2 of3 of4 oq0 oq1 oq2 oq3 oq4
+ os1 os1b os2p os2pb os2n os2nb os2g os2gb os3 os3b
+ ofd0 ofd1 ofd2 ofd3 ofd4 ofdb0 ofdb1 ofdb2 ofdb3 ofdb4
+ oqd0 oqd1 oqd2 oqd3 oqd4 oqdb0 oqdb1 oqdb2 oqdb3 oqdb4 vdd 0 ctl

* steering matrix on the decoder, with a test current into VS1 and VS2
XSTEER vin vinv agnd vs1 vs2 vs3 s1 s1b s2p s2pb s2n s2nb s2g s2gb s3 s3b vdd 0 steer
Itest1 0 vs1 0
Itest2 0 vs2 0
Vin vin 0 {vcm}
Vinv vinv 0 {vcm}
Vagnd agnd 0 {vcm}
Vdd vdd 0 {vdd}

* static pins, set from the control loop
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vneg2 neg2 0 0
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 0
Vq0 q0 0 0
Vq1 q1 0 0
Vq2 q2 0 0
Vq3 q3 0 0
Vq4 q4 0 0

.control
set num_threads=1
save v(vdd) i(vsel1) v(vs1) v(vs2) v(vs3) v(s1) v(s1b) v(s2p) v(s2pb) v(s2n) v(s2nb) v(s2g) v(s2gb)
+ v(s3) v(s3b) v(fd0) v(fd1) v(fd2) v(fd3) v(fd4) v(fdb0) v(fdb1) v(fdb2) v(fdb3) v(fdb4)
+ v(qd0) v(qd1) v(qd2) v(qd3) v(qd4) v(qdb0) v(qdb1) v(qdb2) v(qdb3) v(qdb4)
+ v(os1) v(os2p) v(os2n) v(os2g) v(os3)

* Vectors: mute, LP, HP, BP, BS, AP, NEG2 alone. Every result stays in the constant
* plot and each op plot is dropped after reading, so that alter sees the loop state.
compose sel1v values 0 0 1 0 1 1 0
compose sel2v values 0 0 0 1 0 1 0
compose sel3v values 0 1 0 0 1 1 0
compose neg2v values 0 0 0 0 0 1 1
compose fcodev values 0 15 31 21 10 21 31
compose qcodev values 0 15 31 21 10 0 21
let nvec = length(sel1v)
let want = vector(30)*0
let got = vector(30)*0
let bad = 0
let errors = 0
let routed = 0
let ipd = -1
let ron = 0
let solved = 0
let fresh = 0
let fresh2 = 0
let vsup = 0
let vcm0 = 0
let n = 0
let k = 0
let fbit = vector(5)*0
let qbit = vector(5)*0
let level = 0
let vs1want = 0
let vs2want = 0
let vs3want = 0

* read the rail and the common mode, and check the open decoder
op
let vsup = v(vdd)
let vcm0 = v(vs1)
let errors = (v(os1) gt 0.1*vsup) + (v(os2p) gt 0.1*vsup) + (v(os2n) gt 0.1*vsup)
let errors = errors + (v(os2g) lt 0.9*vsup) + (v(os3) gt 0.1*vsup)
destroy $curplot

while n lt nvec
  * mode pins
  let level = sel1v[n]*vsup
  alter vsel1 dc = $&level
  let level = sel2v[n]*vsup
  alter vsel2 dc = $&level
  let level = sel3v[n]*vsup
  alter vsel3 dc = $&level
  let level = neg2v[n]*vsup
  alter vneg2 dc = $&level

  * code pins
  let k = 0
  while k lt 5
    let fbit[k] = floor(fcodev[n]/2^k) - 2*floor(fcodev[n]/2^(k+1))
    let qbit[k] = floor(qcodev[n]/2^k) - 2*floor(qcodev[n]/2^(k+1))
    set k = "$&k"
    let level = fbit[k]*vsup
    alter vf{$k} dc = $&level
    let level = qbit[k]*vsup
    alter vq{$k} dc = $&level
    let k = k + 1
  end

  * expected decoder outputs
  let want[0] = sel1v[n]
  let want[2] = sel2v[n]*(1 - neg2v[n])
  let want[4] = sel2v[n]*neg2v[n]
  let want[6] = 1 - sel2v[n]
  let want[8] = sel3v[n]
  let want[10] = fbit[0]
  let want[12] = fbit[1]
  let want[14] = fbit[2]
  let want[16] = fbit[3]
  let want[18] = fbit[4]
  let want[20] = qbit[0]
  let want[22] = qbit[1]
  let want[24] = qbit[2]
  let want[26] = qbit[3]
  let want[28] = qbit[4]
  let k = 0
  while k lt 15
    let want[2*k+1] = 1 - want[2*k]
    let k = k + 1
  end

  * on-resistance: every source at the common mode, 10 uA into VS1 and VS2
  alter vin dc = $&vcm0
  alter vinv dc = $&vcm0
  alter itest1 dc = 10u
  alter itest2 dc = 10u
  let fresh = 0
  op
  let fresh = v(vdd)
  let got[0] = v(s1)
  let got[1] = v(s1b)
  let got[2] = v(s2p)
  let got[3] = v(s2pb)
  let got[4] = v(s2n)
  let got[5] = v(s2nb)
  let got[6] = v(s2g)
  let got[7] = v(s2gb)
  let got[8] = v(s3)
  let got[9] = v(s3b)
  let got[10] = v(fd0)
  let got[11] = v(fdb0)
  let got[12] = v(fd1)
  let got[13] = v(fdb1)
  let got[14] = v(fd2)
  let got[15] = v(fdb2)
  let got[16] = v(fd3)
  let got[17] = v(fdb3)
  let got[18] = v(fd4)
  let got[19] = v(fdb4)
  let got[20] = v(qd0)
  let got[21] = v(qdb0)
  let got[22] = v(qd1)
  let got[23] = v(qdb1)
  let got[24] = v(qd2)
  let got[25] = v(qdb2)
  let got[26] = v(qd3)
  let got[27] = v(qdb3)
  let got[28] = v(qd4)
  let got[29] = v(qdb4)
  let bad = ((want gt 0.5) and (got lt 0.9*vsup)) or ((want lt 0.5) and (got gt 0.1*vsup))
  let errors = errors + mean(bad)*length(bad)
  let ron = max(ron, max((v(vs1) - vcm0)/10u, (v(vs2) - vcm0)/10u))
  if sel1v[n] gt 0.5
    let ipd = -i(vsel1)*1e6
  end
  if fresh gt 0
    destroy $curplot
  end

  * routing: VIN, VINV and AGND apart by 0.1 V, no test current
  let level = vcm0 + 0.1
  alter vin dc = $&level
  let level = vcm0 - 0.1
  alter vinv dc = $&level
  alter itest1 dc = 0
  alter itest2 dc = 0
  let fresh2 = 0
  op
  let fresh2 = v(vdd)
  let vs1want = vcm0 + 0.1*sel1v[n]
  let vs2want = vcm0 + 0.1*sel2v[n]*(1 - 2*neg2v[n])
  let vs3want = vcm0 + 0.1*sel3v[n]
  if abs(v(vs1) - vs1want) gt 5m or abs(v(vs2) - vs2want) gt 5m or abs(v(vs3) - vs3want) gt 5m
    let routed = routed + 1
  end
  if fresh2 gt 0
    destroy $curplot
  end
  if fresh gt 0 and fresh2 gt 0
    let solved = solved + 1
  end
  let n = n + 1
end

* figures, only when every vector solved
if solved eq nvec and ipd gt 0
  echo "ctl_errors = $&errors"
  echo "ipd_ua = $&ipd"
  echo "steer_ron_ohm = $&ron"
  echo "steer_errors = $&routed"
else
  echo "ctl: an operating point failed, no figures"
end
.endc
.end

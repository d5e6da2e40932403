* Gunbiq testbench harness

* Parameters that the benches alter: supply, stimulus, mode pins and trim codes
.param vsup={vdd} acin=1 acsup=0 tone_amp=0 tone_hz=100k
.param sel1=0 sel2=0 sel3=1 neg2=0 fcode=15 qcode=15

* Rail and host reference
vsup vdda 0 dc {vsup} ac {acsup}
vvcm vcm 0 dc {vcm}

* Signal from a 50 ohm source
vsrc src 0 dc {vcm} ac {acin} sin({vcm} {tone_amp} {tone_hz} 0 0 0)
rsrc src vin 50

* Static mode pins
vsel1 sel1 0 {vsup*sel1}
vsel2 sel2 0 {vsup*sel2}
vsel3 sel3 0 {vsup*sel3}
vneg2 neg2 0 {vsup*neg2}

* Trim code pins, one bit each
vf0 f0 0 {vsup*(fcode-2*floor(fcode/2))}
vf1 f1 0 {vsup*(floor(fcode/2)-2*floor(fcode/4))}
vf2 f2 0 {vsup*(floor(fcode/4)-2*floor(fcode/8))}
vf3 f3 0 {vsup*(floor(fcode/8)-2*floor(fcode/16))}
vf4 f4 0 {vsup*floor(fcode/16)}
vq0 q0 0 {vsup*(qcode-2*floor(qcode/2))}
vq1 q1 0 {vsup*(floor(qcode/2)-2*floor(qcode/4))}
vq2 q2 0 {vsup*(floor(qcode/4)-2*floor(qcode/8))}
vq3 q3 0 {vsup*(floor(qcode/8)-2*floor(qcode/16))}
vq4 q4 0 {vsup*floor(qcode/16)}

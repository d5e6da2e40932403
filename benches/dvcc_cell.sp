DVCC+ cell alone with its R2 load

* set supply and analog ground
vdd vdda 0 dc {vdd}
vagnd agnd 0 dc {vcm}

* sink IB at the bias cell's output for this corner
ib ib 0 dc {ib}

* drive Y1, hold Y2 at AGND
vy1 y1 0 dc {vcm} ac 1
vy2 y2 0 dc {vcm}

xdut y1 y2 x agnd z ib vdda 0 dvcc

* load X with R2 and its wire, hold Z at AGND
rx x agnd 15.9k
cwx x 0 30f
iinj 0 x dc 0 ac 0
vz z agnd dc 0

.control
set num_threads=1
save x

* gain from Y1 to X at 1 kHz
ac lin 1 1k 1k
let alpha = abs(v(x))
print alpha

* inject current into X, then take R2 out of the result
alter @vy1[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 1k 1k
let rx_ohm = 1 / (1 / abs(v(x)) - 1 / 15.9k)
print rx_ohm
.endc
.end

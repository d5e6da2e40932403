DVCC+ cell with its macro loads

* set supply and analog ground
vdd vdda 0 dc {vdd} ac 0
vagnd agnd 0 dc {vcm}

* take IB from the macro's bias cell, the other outputs loaded by their cells' input diodes
* An ideal 10 uA would read the conveyor at another operating point, since the
* reference gives 7.5 uA at ss_cold and the input pairs sit near weak inversion.
xbias ib ib_d2 ib_ob ib_ap ib_ag vdda 0 bias
xdiode_d2 ib_d2 ib_d2 vdda vdda sg13_hv_pmos w=5u l=1u ng=5 m=1
xdiode_ob ib_ob ib_ob vdda vdda sg13_hv_pmos w=4u l=1u ng=1 m=1
xdiode_ap ib_ap ib_ap vdda vdda sg13_hv_pmos w=4u l=1u ng=1 m=1
xdiode_ag ib_ag ib_ag vdda vdda sg13_hv_pmos w=4u l=1u ng=1 m=1

* drive the inputs in turn
vy1 y1 0 dc {vcm} ac 0
vy2 y2 0 dc {vcm} ac 0

* feed the conveyor through its own supply and bias senses
vddut vdda vdut dc 0
vib ib_dut ib dc 0
xdut y1 y2 x agnd z ib_dut vdut 0 dvcc

* load X with R2 and its wire, sensing IX at the pin
vix x xl dc 0
rx xl agnd 15.9k
cwx xl 0 30f
iinj 0 xl dc 0 ac 0

* hold Z at AGND through a current sense, since the 10 pF of the macro would only sit across it
vz z agnd dc 0 ac 0

* copy the Z current into a voltage for the noise analysis (1 V per A)
hzn zn 0 vz 1

.control
set num_threads=1
save x xl zn vix#branch vz#branch vy1#branch vy2#branch vddut#branch vib#branch inoise_spectrum onoise_spectrum onoise_total

* take the conveyor's supply current and its bias from the operating point
op
let idd_ua = i(vddut) * 1e6
let ib_ua = i(vib) * 1e6
print idd_ua
print ib_ua

* drive Y1 for alpha and gamma
alter @vy1[acmag] = 1
ac dec 40 1k 10g
let alpha_mag = abs(v(x))
let gamma_mag = abs(i(vz) / i(vix))
let alpha = alpha_mag[0]
let gamma = gamma_mag[0]
print alpha
print gamma

* find the -3 dB points
* |IZ/IX| rises above a few tens of MHz, so gamma_mhz is where it leaves its low-frequency value by 3 dB.
let alpha_norm = alpha_mag / alpha
let gamma_dev = abs(db(gamma_mag / gamma))
let alpha_hz = -1
let gamma_hz = -1
meas ac alpha_hz when alpha_norm=0.7071 fall=1
meas ac gamma_hz when gamma_dev=3 rise=1
if alpha_hz > 0
  let alpha_mhz = alpha_hz / 1e6
  print alpha_mhz
else
  echo "dvcc: alpha_mhz not measured"
end
if gamma_hz > 0
  let gamma_mhz = gamma_hz / 1e6
  print gamma_mhz
else
  echo "dvcc: gamma_mhz not measured"
end

* convert the phase at f0 into an equivalent single pole (negative for a lead)
ac lin 1 1meg 1meg
let alpha_ph_mhz = 1 / tan(-cph(v(x)))
let gamma_ph_mhz = 1 / tan(-cph(i(vz) / i(vix)))
print alpha_ph_mhz
print gamma_ph_mhz

* read the Y1 input capacitance from the current that the source supplies at 1 MHz
let cy1_ff = -imag(i(vy1)) / (2 * pi * 1e6) * 1e15
print cy1_ff
alter @vy1[acmag] = 0

* drive Y2 for beta
alter @vy2[acmag] = 1
ac dec 40 1k 10g
let beta_mag = abs(v(x))
let beta = beta_mag[0]
print beta
let beta_norm = beta_mag / beta
let beta_hz = -1
meas ac beta_hz when beta_norm=0.7071 fall=1
if beta_hz > 0
  let beta_mhz = beta_hz / 1e6
  print beta_mhz
else
  echo "dvcc: beta_mhz not measured"
end
ac lin 1 1meg 1meg
let beta_ph_mhz = 1 / tan(-cph(-v(x)))
print beta_ph_mhz
let cy2_ff = -imag(i(vy2)) / (2 * pi * 1e6) * 1e15
print cy2_ff
alter @vy2[acmag] = 0

* inject current into X, then take R2 out of the result
alter @iinj[acmag] = 1
ac lin 1 1k 1k
let rx_ohm = 1 / (1 / abs(v(xl)) - 1 / 15.9k)
print rx_ohm
alter @iinj[acmag] = 0

* drive Z for its output resistance
alter @vz[acmag] = 1
ac lin 1 1k 1k
let rz_mohm = 1e-6 / abs(i(vz))
print rz_mohm
ac lin 1 1meg 1meg
let cz_ff = -imag(i(vz)) / (2 * pi * 1e6) * 1e15
print cz_ff
alter @vz[acmag] = 0

* ripple VDDA and read X at 100 kHz
alter @vdd[acmag] = 1
ac lin 1 100k 100k
let psrr_x_db = -20 * log10(abs(v(x)))
print psrr_x_db
alter @vdd[acmag] = 0

* refer the noise at X to Y1
noise v(x) vy1 lin 1 100k 100k
let vn_nv = inoise_spectrum * 1e9
print vn_nv

* take the Z current noise, white and flicker, as the macro sees it
* X carries every X-stage device's noise current to Z through node a, and R2 then turns Z's
* current into the filter's noise, so the figure that counts is the Z current, not vn_nv.
noise v(zn) vy1 lin 1 1k 1k
let inz_1k_pa = onoise_spectrum * 1e12
print inz_1k_pa
noise v(zn) vy1 lin 1 100k 100k
let inz_100k_pa = onoise_spectrum * 1e12
print inz_100k_pa
noise v(zn) vy1 dec 20 1k 1meg
let inz_na = onoise_total * 1e9
print inz_na
.endc
.end

* Filter capacitor at 1 MHz

* Supply with a 10 mV tone on top, fed through 1 kohm
Vdd vdd 0 {vdd}
Vtone tone vdd dc 0 ac 10m

* TOP driven, BOT returned to ground through an ammeter
Rtop tone top 1k
Xplates top bot cfilt
Vbot bot 0 0

* BOT driven, TOP returned to ground through an ammeter
Rbot tone bot2 1k
Xsubstrate top2 bot2 cfilt
Vtop2 top2 0 0

.control
set num_threads=1
save tone top bot bot2 i(vbot) i(vtop2)

ac lin 1 1meg 1meg

* Take TOP to BOT from the BOT current, and BOT to substrate from what is left of
* the drive current once the TOP return is taken away.
let omega = 2*pi*real(frequency)
let c_pf = 1e12*imag(i(vbot)/(v(top) - v(bot)))/omega
let idrive = (v(tone) - v(bot2))/1k
let c_bot_pf = 1e12*imag((idrive - i(vtop2))/v(bot2))/omega
print c_pf
print c_bot_pf
.endc

.end

* Ortblend sensitivity at 1 kHz, nominal codes
.include channel.spice

vdd vdd 0 {vdd}
iprim 0 ip dc 0 ac 1

.control
option numdgt=8

* Three linear points, because ngspice returns a single row for two.
ac lin 3 1k 2k
let gain = abs(v(outp)-v(outn))
let sens_mv_a = gain[0]*1000
print sens_mv_a
.endc

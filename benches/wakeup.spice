* Ortblend wake-up with a 100 kHz tone running
.include channel.spice

vdd vdd 0 {vdd}
iprim 0 ip dc 0 sin(0 1 100k)

* en rises with the supply long up
.param enable_at=2u

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save outp outn xdut.vhp xdut.vhn xdut.vcp xdut.vcn xdut.xout.sump xdut.xout.sumn xdut.vcm
tran 80n 92u 2u
let out = v(outp)-v(outn)
let hall_cm = (v(xdut.vhp)+v(xdut.vhn))/2-v(xdut.vcm)
let coil_cm = (v(xdut.vcp)+v(xdut.vcn))/2-v(xdut.vcm)
let sum_cm = (v(xdut.xout.sump)+v(xdut.xout.sumn))/2-v(xdut.vcm)
wrdata wake.txt out hall_cm coil_cm sum_cm

* reference, enabled from the operating point
alterparam enable_at=-1
reset
tran 80n 60u
let out = v(outp)-v(outn)
wrdata wake_reference.txt out out out out
.endc

* Ortblend start-up with a 100 kHz tone running
.include channel.spice
.param vcstart=0

vdd vdd 0 pwl(0 0 10u {vdd})
iprim 0 ip dc 0 sin(0 1 100k)
.ic v(xdut.vcp)={vcstart*vdd}
.ic v(xdut.vcn)={vcstart*vdd}

* code pins rise with the supply
.param code_start=0 code_rise=10u

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* coil node starting at vss
tran 80n 160u uic
let out = v(outp)-v(outn)
let hall_cm = (v(xdut.vhp)+v(xdut.vhn))/2-v(xdut.vcm)
let coil_cm = (v(xdut.vcp)+v(xdut.vcn))/2-v(xdut.vcm)
let sum_cm = (v(xdut.xout.sump)+v(xdut.xout.sumn))/2-v(xdut.vcm)
wrdata start_vss.txt out hall_cm coil_cm sum_cm

* coil node starting at vdd
alterparam vcstart=1
reset
tran 80n 160u uic
let out = v(outp)-v(outn)
let hall_cm = (v(xdut.vhp)+v(xdut.vhn))/2-v(xdut.vcm)
let coil_cm = (v(xdut.vcp)+v(xdut.vcn))/2-v(xdut.vcm)
let sum_cm = (v(xdut.xout.sump)+v(xdut.xout.sumn))/2-v(xdut.vcm)
wrdata start_vdd.txt out hall_cm coil_cm sum_cm
.endc

* Ortblend start-up with a 100 kHz tone running
.include channel.spice
.param vcstart=0 supply_start=0 sharestart=0

vdd vdd 0 pwl(0 {vdd*supply_start} 10u {vdd})
iprim 0 ip dc 0 sin(0 1 100k)

* start values, taken only by the uic runs
* A capacitor's ic is ignored when the transient starts from its operating point, so the
* reference run below keeps the same netlist.
cstart_p xdut.vcp 0 1f ic={vcstart*vdd}
cstart_n xdut.vcn 0 1f ic={vcstart*vdd}
cstart_share xdut.xbias.pg 0 1f ic={sharestart*vdd}

* code pins rise with the supply
.param code_start={supply_start} code_rise=10u

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save outp outn xdut.vhp xdut.vhn xdut.vcp xdut.vcn xdut.xout.sump xdut.xout.sumn xdut.vcm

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

* supply up, every node at zero and the share's PMOS gate at vdd, its resting state
alterparam vcstart=0
alterparam supply_start=1
alterparam sharestart=1
reset
tran 80n 160u uic
let out = v(outp)-v(outn)
let hall_cm = (v(xdut.vhp)+v(xdut.vhn))/2-v(xdut.vcm)
let coil_cm = (v(xdut.vcp)+v(xdut.vcn))/2-v(xdut.vcm)
let sum_cm = (v(xdut.xout.sump)+v(xdut.xout.sumn))/2-v(xdut.vcm)
wrdata start_share.txt out hall_cm coil_cm sum_cm

* reference, the same deck from its operating point
tran 80n 60u
let out = v(outp)-v(outn)
let hall_cm = (v(xdut.vhp)+v(xdut.vhn))/2-v(xdut.vcm)
let coil_cm = (v(xdut.vcp)+v(xdut.vcn))/2-v(xdut.vcm)
let sum_cm = (v(xdut.xout.sump)+v(xdut.xout.sumn))/2-v(xdut.vcm)
wrdata start_reference.txt out hall_cm coil_cm sum_cm
.endc

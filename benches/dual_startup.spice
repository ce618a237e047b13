* Ortblend dual start-up with a 100 kHz tone on each channel
.include dual.spice

vsupply vsupply 0 pwl(0 0 10u {vdd})
iprim_x 0 ip_x dc 0 sin(0 1 100k)
iprim_y 0 ip_y dc 0 sin(0 1 100k)

* The channels are identical, so x starts its coil integrator outputs at vss and y at vdd, and one run covers both.
.ic v(xdut.vcp_x)=0 v(xdut.vcn_x)=0
.ic v(xdut.vcp_y)={vdd} v(xdut.vcn_y)={vdd}

* code pins rise with the supply
.param code_start=0 code_rise=10u

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save outp_x outn_x xdut.vhp_x xdut.vhn_x xdut.vcp_x xdut.vcn_x xdut.xout_x.sump xdut.xout_x.sumn xdut.vcm_x
save outp_y outn_y xdut.vhp_y xdut.vhn_y xdut.vcp_y xdut.vcn_y xdut.xout_y.sump xdut.xout_y.sumn xdut.vcm_y
tran 80n 140u uic

* record channel x
let out = v(outp_x)-v(outn_x)
let hall_cm = (v(xdut.vhp_x)+v(xdut.vhn_x))/2-v(xdut.vcm_x)
let coil_cm = (v(xdut.vcp_x)+v(xdut.vcn_x))/2-v(xdut.vcm_x)
let sum_cm = (v(xdut.xout_x.sump)+v(xdut.xout_x.sumn))/2-v(xdut.vcm_x)
wrdata start_x.txt out hall_cm coil_cm sum_cm

* record channel y
let out = v(outp_y)-v(outn_y)
let hall_cm = (v(xdut.vhp_y)+v(xdut.vhn_y))/2-v(xdut.vcm_y)
let coil_cm = (v(xdut.vcp_y)+v(xdut.vcn_y))/2-v(xdut.vcm_y)
let sum_cm = (v(xdut.xout_y.sump)+v(xdut.xout_y.sumn))/2-v(xdut.vcm_y)
wrdata start_y.txt out hall_cm coil_cm sum_cm
.endc

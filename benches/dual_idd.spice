* Ortblend dual supply current at rest
.include dual.spice

vsupply vsupply 0 {vdd}
iprim_x 0 ip_x 0
iprim_y 0 ip_y 0

* Start the operating point from its design levels. Without them ngspice finds it only by
* gmin stepping, which takes several times as long. The guess at iref is the one that matters.
.nodeset v(iref)=0.8
.nodeset v(xdut.vcm_x)=1 v(xdut.gp_x)=1 v(xdut.gn_x)=1 v(xdut.vhp_x)=1 v(xdut.vhn_x)=1
+ v(xdut.vcp_x)=1 v(xdut.vcn_x)=1 v(outp_x)=1 v(outn_x)=1
.nodeset v(xdut.vcm_y)=1 v(xdut.gp_y)=1 v(xdut.gn_y)=1 v(xdut.vhp_y)=1 v(xdut.vhn_y)=1
+ v(xdut.vcp_y)=1 v(xdut.vcn_y)=1 v(outp_y)=1 v(outn_y)=1

.tran 100n 40u
.control
save i(vsupply)
run
meas tran idd_avg avg i(vsupply) from=20u to=40u
let idd_ma = -idd_avg*1000
print idd_ma
.endc

* Ortblend dual small-signal crosstalk at nominal codes
.include dual.spice

vsupply vsupply 0 {vdd}
iprim_x 0 ip_x dc 0 ac 1
iprim_y 0 ip_y dc 0 ac 0

* Start the operating point from its design levels. Without them ngspice finds it only by
* gmin stepping, which takes several times as long. The guess at iref is the one that matters.
.nodeset v(iref)=0.8
.nodeset v(xdut.vcm_x)=1 v(xdut.gp_x)=1 v(xdut.gn_x)=1 v(xdut.vhp_x)=1 v(xdut.vhn_x)=1
+ v(xdut.vcp_x)=1 v(xdut.vcn_x)=1 v(outp_x)=1 v(outn_x)=1
.nodeset v(xdut.vcm_y)=1 v(xdut.gp_y)=1 v(xdut.gn_y)=1 v(xdut.vhp_y)=1 v(xdut.vhn_y)=1
+ v(xdut.vcp_y)=1 v(xdut.vcn_y)=1 v(outp_y)=1 v(outn_y)=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save outp_x outn_x outp_y outn_y

* drive x
ac dec 5 100 1meg
let out = v(outp_x)-v(outn_x)
wrdata x_from_x.txt out
let out = v(outp_y)-v(outn_y)
wrdata y_from_x.txt out

* drive y
* alter keeps the parsed circuit, which saves the second parse that reset costs
alter iprim_x acmag=0
alter iprim_y acmag=1
ac dec 5 100 1meg
let out = v(outp_y)-v(outn_y)
wrdata y_from_y.txt out
let out = v(outp_x)-v(outn_x)
wrdata x_from_y.txt out
.endc

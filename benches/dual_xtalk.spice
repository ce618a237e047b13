* Ortblend dual small-signal crosstalk at nominal codes
.include dual.spice

vsupply vsupply 0 {vdd}
iprim_x 0 ip_x dc 0 ac 1
iprim_y 0 ip_y dc 0 ac 0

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

* Ortblend supply rejection at nominal codes and at the highest gain code
.include channel.spice

vdd vdd 0 dc {vdd} ac 1
iprim 0 ip 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* nominal codes
ac dec 20 10k 2meg
let ripple = v(outp)-v(outn)
wrdata ripple_nominal.txt ripple

* highest gain code
alter vgcode dc = 63
ac dec 20 10k 2meg
let ripple = v(outp)-v(outn)
wrdata ripple_top.txt ripple
.endc

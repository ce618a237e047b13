* Ortblend supply current with the channel disabled
.include channel.spice
.param enable=0

vdd vdd 0 {vdd}
iprim 0 ip 0

.tran 100n 40u
.control
run
meas tran idd_avg avg i(vdd) from=20u to=40u
let idd_off_ua = -idd_avg*1e6
print idd_off_ua
.endc

* Ortblend supply current at rest
.include channel.spice

vdd vdd 0 {vdd}
iprim 0 ip 0

.tran 100n 40u
.control
run
meas tran idd_avg avg i(vdd) from=20u to=40u
let idd_ma = -idd_avg*1000
print idd_ma
.endc

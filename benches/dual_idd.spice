* Ortblend dual supply current at rest
.include dual.spice

vsupply vsupply 0 {vdd}
iprim_x 0 ip_x 0
iprim_y 0 ip_y 0

.tran 100n 40u
.control
save i(vsupply)
run
meas tran idd_avg avg i(vsupply) from=20u to=40u
let idd_ma = -idd_avg*1000
print idd_ma
.endc

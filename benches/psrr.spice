* Ortblend supply rejection at nominal codes and at the highest gain code
.include channel.spice

vdd vdd 0 dc {vdd} ac 1
iprim 0 ip 0

.control
ac dec 20 10k 2meg
meas ac nominal_100k find vdb(outp,outn) at=100k
meas ac nominal_1m find vdb(outp,outn) at=1meg
alterparam gcode=63
reset
ac dec 20 10k 2meg
meas ac top_100k find vdb(outp,outn) at=100k
meas ac top_1m find vdb(outp,outn) at=1meg
let psrr_100k_db = -nominal_100k
if top_100k > nominal_100k
  let psrr_100k_db = -top_100k
end
let psrr_1m_db = -nominal_1m
if top_1m > nominal_1m
  let psrr_1m_db = -top_1m
end
print psrr_100k_db psrr_1m_db
.endc

* Ortblend supply rejection at nominal codes and at the highest gain code
.include channel.spice

vdd vdd 0 dc {vdd} ac 1
iprim 0 ip 0

.control
ac dec 20 10k 2meg
let ripple_db = db(v(outp)-v(outn))
meas ac nominal_100k find ripple_db at=100k
meas ac nominal_1m find ripple_db at=1meg
set nominal_100k = "$&nominal_100k"
set nominal_1m = "$&nominal_1m"
alterparam gcode=63
reset
ac dec 20 10k 2meg
let ripple_db = db(v(outp)-v(outn))
meas ac top_100k find ripple_db at=100k
meas ac top_1m find ripple_db at=1meg
let psrr_100k_db = -1*($nominal_100k)
if top_100k > ($nominal_100k)
  let psrr_100k_db = -top_100k
end
let psrr_1m_db = -1*($nominal_1m)
if top_1m > ($nominal_1m)
  let psrr_1m_db = -top_1m
end
print psrr_100k_db psrr_1m_db
.endc

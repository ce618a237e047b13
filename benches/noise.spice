* Ortblend output noise at the highest gain code
.include channel.spice
.param gcode=63

vdd vdd 0 {vdd}
iprim 0 ip dc 0 ac 1

.control
noise v(outp,outn) iprim dec 40 100 1meg
setplot noise2
let vn_uv = onoise_total*1e6
print vn_uv

* again with the whole offset code's current, whose own noise the row at code 0 leaves out
alter vocode dc=-127
noise v(outp,outn) iprim dec 40 100 1meg
let vn_offset_uv = onoise_total*1e6
print vn_offset_uv
.endc

* Ortblend output noise density and bandwidth at the highest gain code
.include channel.spice
.param gcode=63

vdd vdd 0 {vdd}
iprim 0 ip dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* density from 10 Hz to 10 MHz
noise v(outp,outn) iprim dec 40 10 10meg
setplot noise1
wrdata density.txt onoise_spectrum

* response of the same channel
ac dec 40 10 10meg
wrdata response.txt v(outp)-v(outn)
.endc

* Ortblend step response at nominal codes
.include channel.spice

vdd vdd 0 {vdd}

* 1 A raised-cosine step over 200 ns at 20 us
bprim 0 ip i={time < 20u ? 0 : (time > 20.2u ? 1 : 0.5*(1 - cos(pi*(time - 20u)/200n)))}

.tran 10n 80u
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata step.txt v(outp)-v(outn)
.endc

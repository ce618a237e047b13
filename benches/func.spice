* Ortblend step response at nominal codes
.include channel.spice

vdd vdd 0 {vdd}

* 1 A raised-cosine step over 200 ns at 5 us
* The run starts from its operating point, so the step needs no lead-in, and 40 us after it
* give the final value.
bprim 0 ip i={time < 5u ? 0 : (time > 5.2u ? 1 : 0.5*(1 - cos(pi*(time - 5u)/200n)))}

.tran 10n 45u
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata step.txt v(outp)-v(outn)
.endc

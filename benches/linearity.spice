* Ortblend linearity at 10 A of primary current, nominal codes
.include channel.spice
.param iamp=10 ftone=300k

vdd vdd 0 {vdd}
iprim 0 drive dc 0 ac 1 sin(0 {iamp} {ftone})
vprobe drive ip 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* small-signal gain at both tones
ac lin 3 100k 300k
wrdata small_signal.txt v(outp)-v(outn)

* 300 kHz tone, settled for 60 us
tran 10n 120u 60u 10n
wrdata tone_300k.txt v(outp)-v(outn) i(vprobe)

* 100 kHz tone
alterparam ftone = 100k
reset
tran 10n 120u 60u 10n
wrdata tone_100k.txt v(outp)-v(outn) i(vprobe)
.endc

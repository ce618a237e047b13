* Ortblend distortion at 0.8 V peak-to-peak differential, 100 kHz
.include channel.spice
.param iamp=1

vdd vdd 0 {vdd}
iprim 0 ip dc 0 ac 1 sin(0 {iamp} 100k)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Bisect the gain code until the 300 kHz gain meets the 1 kHz gain. The codes move by alter on
* their sources, which keeps the parsed circuit.
* Each sweep takes three linear points, because ngspice returns a single row for two.
set low = 0
set high = 63
let span = 63
while span > 1
  let middle = floor(($low + $high)/2)
  alter vgcode dc = $&middle
  ac lin 3 1k 300k
  let gain = abs(v(outp)-v(outn))
  let ratio = gain[2]/gain[0]
  if ratio < 1
    set low = "$&middle"
  else
    set high = "$&middle"
  end
  let span = $high - $low
end

* nearer of the two bracketing codes
alter vgcode dc = $low
ac lin 3 1k 300k
let gain = abs(v(outp)-v(outn))
let error = abs(gain[2]/gain[0] - 1)
set error_low = "$&error"
alter vgcode dc = $high
ac lin 3 1k 300k
let gain = abs(v(outp)-v(outn))
let error = abs(gain[2]/gain[0] - 1)
set error_high = "$&error"
set chosen = $high
if ($error_low) < ($error_high)
  set chosen = $low
end
let thd_gain_code = $chosen
print thd_gain_code

* drive level for 0.4 V differential peak at 100 kHz
alter vgcode dc = $chosen
ac lin 3 1k 100k
let gain = abs(v(outp)-v(outn))
let drive = 0.4/gain[2]
alter @iprim[sin] = [ 0 $&drive 100k ]
tran 10n 110u 60u 10n
wrdata tone.txt v(outp)-v(outn)
.endc

* Coil protection alone under a 10 A step with a 50 ns edge
.include sensors.spice
.param spread=1.3 edge=50n amps=10

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 1.0

* coil on the primary current, step as in the clamp bench
bprim 0 ip i={time < 1u ? 0 : (time > 1u + edge ? amps : amps/2*(1 - cos(pi*(time - 1u)/edge)))}
xcoil ip 0 cp cn pickup_coil spread={spread}

xdut vdd vss cp cn gp gn coil_clamp

* core's side of the gates: the 250 kOhm bias resistors and the input pair's gate capacitance
rbp vcm gp 250k
rbn vcm gn 250k
cgp gp vss 0.2p
cgn gn vss 0.2p

.save v(vdd) v(gp) v(gn) v(cp) v(cn) i(vdd) i(vss)

.tran 1n 3u
.control
option numdgt=8
option method=gear
run

* gates against the rails
meas tran gate_p_high max v(gp) from=0.9u to=3u
meas tran gate_n_high max v(gn) from=0.9u to=3u
meas tran gate_p_low min v(gp) from=0.9u to=3u
meas tran gate_n_low min v(gn) from=0.9u to=3u
let gate_high = max(gate_p_high, gate_n_high)
let gate_low = min(gate_p_low, gate_n_low)
let supply = v(vdd)
meas tran supply_volts find supply at=0.9u
let gate_margin_mv = 1000*min(supply_volts + 0.3 - gate_high, gate_low + 0.3)

* clamp current into vdd and out of vss
* A source's current is positive into its positive terminal, so current that the clamp drives into
* vdd is positive and current that it draws from vss is negative.
let into_vdd = i(vdd)
let from_vss = -i(vss)
meas tran vdd_peak max into_vdd from=0.9u to=3u
meas tran vss_peak max from_vss from=0.9u to=3u
let vdd_clamp_ma = 1000*vdd_peak
let vss_clamp_ma = 1000*vss_peak

* coil EMF across the pins
let emf = v(cp) - v(cn)
meas tran emf_peak max emf from=0.9u to=3u

print gate_high gate_low gate_margin_mv vdd_clamp_ma vss_clamp_ma emf_peak
.endc

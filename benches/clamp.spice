* Ortblend coil input protection under a primary current step
.include channel.spice
.param spread=1.3 edge=50n amps=10 reversal=0
.param rise={edge} start={-reversal*amps} step={amps*(1 + reversal)}

vdd vdd 0 {vdd}

* Step to amps from zero, or with reversal = 1 from -amps (a full-scale reversal), raised-cosine
* edge at 1 us
* The run starts from its operating point with the primary current at its start, so 1 us of
* lead-in is enough.
bprim 0 ip i={start + (time < 1u ? 0 : (time > 1u + rise ? step : step/2*(1 - cos(pi*(time - 1u)/rise))))}

.save v(vdd) i(vdd) v(cp) v(cn) v(xdut.gp) v(xdut.gn) v(xdut.xclamp.ap) v(xdut.xclamp.an)
.save @r.xcoil.rcoil[i] @c.xcoil.ccoil[i]

.tran 1n 3u
.control
option numdgt=8

* Gear integration, because the trapezoidal rule rings on the clamp diodes' edges and
* stalled for minutes at ff_cold with a 200 ns edge.
option method=gear

* A 1 TOhm shunt on every node, because the inner nodes of the clamp's junction strings have no
* path but junction leakage, and ngspice lost its timestep there at ff_cold on a 200 ns
* reversal. It draws 1 pA a volt.
option rshunt=1e12
run

* gates of the coil input pair against the rails
let supply = v(vdd)
meas tran supply_volts find supply at=0.9u
meas tran gate_p_high max v(xdut.gp) from=0.9u to=3u
meas tran gate_n_high max v(xdut.gn) from=0.9u to=3u
meas tran gate_p_low min v(xdut.gp) from=0.9u to=3u
meas tran gate_n_low min v(xdut.gn) from=0.9u to=3u
let gate_high = max(gate_p_high, gate_n_high)
let gate_low = min(gate_p_low, gate_n_low)
let gate_margin_mv = 1000*min(supply_volts + 0.3 - gate_high, gate_low + 0.3)

* supply current against its level before the edge
* The clamp's current into vdd shows as a fall, and the chain's own current moves with the
* overload too.
let supply_current = -i(vdd)
meas tran supply_before find supply_current at=0.9u
let supply_rise = supply_current - supply_before
let supply_fall = supply_before - supply_current
meas tran supply_rise_peak max supply_rise from=0.9u to=3u
meas tran supply_fall_peak max supply_fall from=0.9u to=3u
let supply_rise_ma = 1000*supply_rise_peak
let supply_fall_ma = 1000*supply_fall_peak

* coil EMF across the pins, either sign
let emf_size = abs(v(cp) - v(cn))
meas tran emf_peak max emf_size from=0.9u to=3u

* current and power in each series resistor
* The current into cp is what the coil's 10 Ohm and 10 pF, both ideal parts of the fixture, send
* into the pin, so no probe depends on how the clamp's devices are named after extraction. The
* same loop current leaves through cn, so one figure serves both lines.
* signoff shows 30 figures of a run, so the bench measures no more than it prints.
let pin_p = -@r.xcoil.rcoil[i] - @c.xcoil.ccoil[i]
let line = abs(pin_p)
let power_p = pin_p*(v(cp) - v(xdut.xclamp.ap))
let power_n = -pin_p*(v(cn) - v(xdut.xclamp.an))
meas tran line_peak max line from=0.9u to=3u
meas tran power_p_peak max power_p from=0.9u to=3u
meas tran power_n_peak max power_n from=0.9u to=3u
meas tran energy_p integ power_p from=0.9u to=3u
meas tran energy_n integ power_n from=0.9u to=3u
let line_ma = 1000*line_peak
let res_p_peak_mw = 1000*power_p_peak
let res_n_peak_mw = 1000*power_n_peak
let res_peak_mw = max(res_p_peak_mw, res_n_peak_mw)
let res_p_energy_nj = 1e9*energy_p
let res_n_energy_nj = 1e9*energy_n
let res_energy_nj = max(res_p_energy_nj, res_n_energy_nj)

print gate_high gate_low gate_margin_mv supply_rise_ma supply_fall_ma
print line_ma res_p_peak_mw res_n_peak_mw res_peak_mw res_p_energy_nj res_n_energy_nj res_energy_nj
.endc

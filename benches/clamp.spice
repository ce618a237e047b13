* Ortblend coil input protection under a 10 A edge of 50 ns
.include channel.spice
.param spread=1.3 edge=50n amps=10
.param rise={edge} step={amps}

vdd vdd 0 {vdd}

* 10 A raised-cosine step over 50 ns at 1 us
* The run starts from its operating point, so 1 us of lead-in is enough.
bprim 0 ip i={time < 1u ? 0 : (time > 1u + rise ? step : step/2*(1 - cos(pi*(time - 1u)/rise)))}

.save v(vdd) v(cp) v(cn) v(xdut.gp) v(xdut.gn)
.save @r.xdut.xclamp.xdpp.rsky130_fd_pr__diode_pd2nw_05v5_esd[i] @r.xdut.xclamp.xdpn.rsky130_fd_pr__diode_pd2nw_05v5_esd[i]
.save @r.xdut.xclamp.xdnp.rsky130_fd_pr__diode_pw2nd_05v5_esd[i] @r.xdut.xclamp.xdnn.rsky130_fd_pr__diode_pw2nd_05v5_esd[i]
.save @r.xdut.xclamp.xr1p.rhead[i] @r.xdut.xclamp.xr1n.rhead[i]
.save @r.xdut.xclamp.xr1p.rhead[p] @r.xdut.xclamp.xr1p.rbody[p] @r.xdut.xclamp.xr1n.rhead[p] @r.xdut.xclamp.xr1n.rbody[p]

.tran 1n 3u
.control
option numdgt=8

* Gear integration, because the trapezoidal rule rings on the clamp diodes' edges and
* stalled for minutes at ff_cold with a 200 ns edge.
option method=gear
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

* clamp currents into vdd and out of vss
let into_vdd = @r.xdut.xclamp.xdpp.rsky130_fd_pr__diode_pd2nw_05v5_esd[i] + @r.xdut.xclamp.xdpn.rsky130_fd_pr__diode_pd2nw_05v5_esd[i]
let from_vss = @r.xdut.xclamp.xdnp.rsky130_fd_pr__diode_pw2nd_05v5_esd[i] + @r.xdut.xclamp.xdnn.rsky130_fd_pr__diode_pw2nd_05v5_esd[i]
meas tran vdd_peak max into_vdd from=0.9u to=3u
meas tran vss_peak max from_vss from=0.9u to=3u
let vdd_clamp_ma = 1000*vdd_peak
let vss_clamp_ma = 1000*vss_peak

* coil EMF across the pins
let emf = v(cp) - v(cn)
meas tran emf_peak max emf from=0.9u to=3u

* current and power in each series resistor
* The kit's res_high_po is a head and a body in series, so its power is the sum of the two.
* The line current is read in the head, so it leaves out only the current of the resistor's
* small capacitance to the substrate at the pin.
let line_p = abs(@r.xdut.xclamp.xr1p.rhead[i])
let line_n = abs(@r.xdut.xclamp.xr1n.rhead[i])
let power_p = @r.xdut.xclamp.xr1p.rhead[p] + @r.xdut.xclamp.xr1p.rbody[p]
let power_n = @r.xdut.xclamp.xr1n.rhead[p] + @r.xdut.xclamp.xr1n.rbody[p]
meas tran line_p_peak max line_p from=0.9u to=3u
meas tran line_n_peak max line_n from=0.9u to=3u
meas tran power_p_peak max power_p from=0.9u to=3u
meas tran power_n_peak max power_n from=0.9u to=3u
meas tran energy_p integ power_p from=0.9u to=3u
meas tran energy_n integ power_n from=0.9u to=3u
let line_p_ma = 1000*line_p_peak
let line_n_ma = 1000*line_n_peak
let line_ma = max(line_p_ma, line_n_ma)
let res_p_peak_mw = 1000*power_p_peak
let res_n_peak_mw = 1000*power_n_peak
let res_peak_mw = max(res_p_peak_mw, res_n_peak_mw)
let res_p_energy_nj = 1e9*energy_p
let res_n_energy_nj = 1e9*energy_n
let res_energy_nj = max(res_p_energy_nj, res_n_energy_nj)

print gate_high gate_low gate_margin_mv vdd_clamp_ma vss_clamp_ma emf_peak
print line_p_ma line_n_ma line_ma res_p_peak_mw res_n_peak_mw res_peak_mw
print res_p_energy_nj res_n_energy_nj res_energy_nj
.endc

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
print gate_high gate_low gate_margin_mv vdd_clamp_ma vss_clamp_ma emf_peak
.endc

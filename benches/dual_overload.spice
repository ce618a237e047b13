* Ortblend dual overload and enable crosstalk, and coil gates
.include dual.spice
.param spread_x=1.3
.param event=1 burst_start=2u burst_hz=100k burst_periods=3 step_start=45u step_edge=50n

vsupply vsupply 0 {vdd}

* Each channel carries 1 A at 1 kHz from its crest, where the coil's EMF is zero, so that the run
* starts at rest. Each is the victim of the other's events.
iprim_x 0 ip_x dc 0 sin(0 1 1k 0 0 90)
iprim_y 0 ip_y dc 0 sin(0 1 1k 0 0 90)

* x takes a 15 A burst, then a 10 A raised-cosine step
bburst_x 0 ip_x i={event}*(time > burst_start && time < burst_start + burst_periods/burst_hz
+ ? 15*sin(2*pi*burst_hz*(time - burst_start)) : 0)
bstep_x 0 ip_x i={event}*(time < step_start ? 0 : (time > step_start + step_edge ? 10
+ : 5*(1 - cos(pi*(time - step_start)/step_edge))))

* Mark the events and every tenth of the edge as breakpoints, because a behavioural source sets none.
vmark mark 0 pwl(0 0 {burst_start} 0 {burst_start + burst_periods/burst_hz} 0
+ {step_start} 0 {step_start + 0.1*step_edge} 0 {step_start + 0.2*step_edge} 0 {step_start + 0.3*step_edge} 0
+ {step_start + 0.4*step_edge} 0 {step_start + 0.5*step_edge} 0 {step_start + 0.6*step_edge} 0
+ {step_start + 0.7*step_edge} 0 {step_start + 0.8*step_edge} 0 {step_start + 0.9*step_edge} 0
+ {step_start + step_edge} 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save outp_x outn_x outp_y outn_y xdut.gp_x xdut.gn_x vdd vss

* x takes both events
tran 50n 60u
let out_y = v(outp_y)-v(outn_y)
let gate_p = v(xdut.gp_x)
let gate_n = v(xdut.gn_x)
let supply_high = v(vdd)
let supply_low = v(vss)
wrdata overload_event.txt out_y gate_p gate_n supply_high supply_low

* no event, the reference of both
alterparam event=0
reset
tran 50n 60u
let out_x = v(outp_x)-v(outn_x)
let out_y = v(outp_y)-v(outn_y)
wrdata overload_reference.txt out_x out_y

* y disabled and enabled again while x runs
alterparam off_y=5u
alterparam on_y=25u
reset
tran 50n 60u
let out_x = v(outp_x)-v(outn_x)
wrdata enable_event.txt out_x
.endc

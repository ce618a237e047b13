# Ortblend datasheet

Ortblend is an analog macro in SKY130 that turns two isolated magnetic pickups into one differential voltage proportional to a primary current, for the current sense of a motor-drive controller. A Hall plate carries DC and the low frequencies, and a pick-up coil, whose output is dB/dt, carries the fast part. The macro filters the Hall signal with a first-order gm-C low-pass and integrates the coil signal with a lossy gm-C integrator of the same corner, nominally 37 kHz, and sums the two. When both paths have the same gain and the same corner, the sum is flat, so after a one-time trim of the coil path's gain and the Hall path's corner, you get 40 mV/A from DC to beyond 1 MHz.

Every figure below names the run that made it and whether it comes from the extracted layout, the schematic or the Verilog-A model. In the CI run every leaf is simulated from its extracted layout (capacitance only); the records ran on the extracted core with the other leaves from their schematics. "CI run" means `signoff run signoff/ortblend.toml` in the project's CI (a whole run on a clean clone of commit 72aa3a3), and "record" names a file under doc/records, written by `make records`.

## Block diagram

```
 Hall plate  hp,hn  +-------------------------------+ vh  +------------------------------+
 ------------------>| Hall low-pass      (ota_hall) |---->| Hall input: gain array,      |
                    | Gm1 in, Gm2 feedback, Ch+bank |     |   code tied                  | outp
                    +-------------------------------+     | output amplifier, gain 2:    |----->
 Pick-up coil cp,cn +-------------------------------+ vc  |   two-stage Miller, Rf, CMFB | outn
 ------------------>| coil integrator (2 x ota_deg) |---->| coil input: gain array by gc |----->
                    | Gm1 input, Gm2 loss, Cc       |     |                              |
                    +-------------------------------+     +------------------------------+
                           ^ fc[3:0] corner code                 ^ gc[5:0] gain code
 iref --> bias: mirrors, cascode voltages, VCM (1.0 V), temperature share --> every block
```

## Pins

| Pin | Type | Direction | Range and use |
|---|---|---|---|
| vdd | supply | input | 1.62 to 1.98 V |
| vss | supply | input | ground |
| iref | analog | input | 10 uA sunk by the macro, from a reference that is flat with temperature |
| hp, hn | analog | input | Hall plate, +-100 mV differential at full scale, common mode 0.95 to 1.1 V, gate inputs |
| cp, cn | analog | input | pick-up coil, through the coil protection (1 kOhm in series, diodes to both rails and across the pins) and biased to VCM inside the macro through 250 kOhm each; linear to about +-0.47 V differential at ff and +-0.54 V at tt (see Limits of operation and Absolute maximum ratings) |
| outp, outn | analog | output | +-0.4 V differential at full scale (0.8 Vpp), common mode VCM (about 1.0 V); for 5 pF on each pin and 50 kOhm across |
| fc0 to fc3 | static digital | input | corner code, 0 to 15, CMOS levels of vdd |
| gc0 to gc5 | static digital | input | gain code, 0 to 63, CMOS levels of vdd |
| oc0 to oc7 | static digital | input | offset code, -127 to +127 in sign and magnitude, CMOS levels of vdd: oc0 to oc6 the magnitude, oc7 set for a negative code |
| en | static digital | input | enable, active high, CMOS level of vdd |

The code pins and en are static. Drive them from the trim register below, or from any register whose outputs rise with vdd.

The two-axis macro ortblend_xy (cells/ortblend_xy.spice) holds two such channels, x and y, on one bias. Its pins are the single channel's, each channel's with the suffix _x or _y.

| Pin | Use |
|---|---|
| vdd, vss, iref | shared by both channels, as on the single channel |
| hp_x, hn_x, cp_x, cn_x, outp_x, outn_x | channel x's Hall plate, coil and output |
| fc0_x to fc3_x, gc0_x to gc5_x, oc0_x to oc7_x | channel x's corner, gain and offset codes |
| en_x | channel x's enable |
| hp_y, hn_y, cp_y, cn_y, outp_y, outn_y | channel y's Hall plate, coil and output |
| fc0_y to fc3_y, gc0_y to gc5_y, oc0_y to oc7_y | channel y's corner, gain and offset codes |
| en_y | channel y's enable |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference current into iref | | 10 | | uA |
| Primary current, full scale | | +-10 | | A |
| Hall plate sensitivity (bench sensor) | | 10 | | mV/A |
| Coil mutual inductance (bench sensor) | 30.1 | 43.0 | 55.9 | nH |

The coil's mutual inductance may lie anywhere within +-30% of nominal, and the trim takes it up. The bench sensors are the four-resistor Hall bridge with a 500 kHz pole and the 1 uH coil with 10 Ohm in series and 10 pF across, as in benches/sensors.spice.

## Absolute maximum ratings

A short circuit in the motor drive steps the primary current by about 10 A in some tens of ns, and the coil then delivers M di/dt, 17.6 V for a 50 ns raised-cosine edge with the coil 30% above nominal. Each coil input passes through its own protection cell (cells/coil_clamp.spice, drawn by layout/coil_clamp.py) on its way to the coil input pair. A 1 kOhm res_high_po in each line (16 segments of 5 um in parallel) limits the current, n+ junction diodes clamp each line to vss, p+ junctions clamp each gate to vdd, two p+ junctions in series each way clamp the lines to each other, and a 1.6 kOhm resistor in each line with 9.3 pF across the gates holds the gates back for the length of the edge. Each p+ junction is drawn as a pfet with its gate, source and drain on the anode and its well as the cathode, because the kit's plain p+ diode cannot be solved on a line by ngspice and its ESD variant is not extracted by Magic (design review M4).

The ratings below keep the coil input pair's gates within vss - 0.3 V and vdd + 0.3 V. They come from the clamp bench (a 10 A step of primary current with the coil at 1.3 times its nominal M) and from the clamp record, which repeats it over edges of 20 to 500 ns, steps of +10 A and -10 A and full-scale reversals from -10 A to +10 A, at ss_cold and ff_cold, the corners where the gates come closest to their limits. The record simulates the drawn clamp from its extraction.

| Rating | Value | Worst corner | Source |
|---|---|---|---|
| 10 A step, 50 ns raised-cosine edge (314 A/us at its steepest), coil EMF 17.8 V | gates held, 160.8 mV to spare | ss_cold | clamp record, and the clamp row of the CI run |
| 10 A step, 20 ns edge (785 A/us at its steepest), coil EMF 67 V | gates held, 355.1 mV to spare | ss_cold | clamp record |
| Full-scale reversal, 50 ns edge | gates held, 71.5 mV to spare | ss_cold | clamp record |
| 10 A step, 500 ns edge | gates held, 61.6 mV to spare | ss_cold | clamp record |
| 10 A step, edge of 200 to 300 ns | not held, up to 24.1 mV beyond vdd + 0.3 V | ss_cold | clamp record |
| Full-scale reversal, edge of 100 to 500 ns | not held, up to 86.8 mV beyond vdd + 0.3 V (200 ns) | ss_cold | clamp record |
| Full-scale reversal, 20 ns edge (about 1570 A/us at its steepest, 132 V of EMF) | not held, 338.1 mV beyond vdd + 0.3 V | ff_cold | clamp record |
| Largest linear di/dt, THD at -40 dBc, 300 kHz | 14.5 A/us | ff_cold | model linearity record (see Limits of operation) |

Steps of -10 A give the same margins as +10 A within 1 mV. At ff_cold every step and every reversal of 50 ns or slower is held with at least 163.8 mV to spare. The slower edges at -40 C and 1.62 V give a few volts of EMF for longer than the gate filter holds, and the junctions across the lines then set the gates just above the limit. The 20 ns reversal drives each junction through its model's fixed body resistance (about 25 Ohm a junction). These cases stay on the list of open items (signoff/pending).

The current driven by the coil flows through the series resistor of one line, through the junctions across the lines and back through the other line's resistor. The clamp record gives that current and each series resistor's peak power and energy (ff_cold, where the resistors sit at their low end):

| Case | Peak current in each series resistor | Peak power in each series resistor | Energy in each series resistor |
|---|---|---|---|
| 10 A step, 20 ns edge (coil EMF 67 V) | 38.1 mA | 1.17 W | 13.2 nJ |
| 10 A step, 50 ns edge (17.8 V) | 9.41 mA | 72.9 mW | 1.86 nJ |
| 10 A step, 100 ns edge (9.0 V) | 4.12 mA | | |
| Full-scale reversal, 50 ns edge | 20.0 mA | 330 mW | 8.49 nJ |
| Full-scale reversal, 20 ns edge | 77.3 mA | 4.86 W | 54.7 nJ |

The kit's documents give no pulse current, current density, power or energy rating for res_high_po, its contacts or its junctions. The only limit found is in the SkyWater SKY130 Process Design Rules, Device Details, section P+ poly precision resistors, which gives the range where the resistor's SPICE model is valid: 0 to 5.0 V across the resistor and currents up to 500 uA per um of width. The series resistors are 80 um wide in all, so the 38.1 mA of a 20 ns step is 0.48 mA/um, inside that range, while the 20 ns reversal (0.97 mA/um) and the voltage across each resistor at edges of 50 ns and faster lie beyond it. The line current runs on at least 6 um of met3 and met4, with at least 80 vias at every change of layer. The ratings for edges of 50 ns and faster speak for the gates only: whether the resistors, their contacts and the junctions withstand such pulses is established neither by the kit nor by the simulation.

## Electrical characteristics

Rows named "CI run" come from the CI run of commit 72aa3a3 on the drawn leaves' extracted layouts. The supply rejection rows hold at offset code 0 and, with each sample at the offset code that its trim sets and every code pin and en driven from vdd, at the trimmed code. At 1 MHz both keep less than 1 dB of margin: the channel's own ripple at 1 MHz spreads by about 2.5 mV/V from one mismatch sample to the next, and a second set of 30 samples (seed 2, psrr bench of 72aa3a3) gave 44.1 dB at code 0 and 40.3 dB at the trimmed code.

Conditions: after trim at 27 C and 1.8 V, codes held, over the five corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V, -40 C) and ff_hot (1.62 V, 125 C), with res and cap high at ss and low at ff, unless stated. Min and max are the worst of those corners, typ is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Sensitivity | 1 kHz | 38.75 | 39.91 | 40.10 | mV/A | trim record, extracted core, other leaves from their schematics (not run again on the drawn leaves) |
| Flatness | 100 Hz to 500 kHz, relative to 1 kHz | | 0.18 | 0.62 | dB | CI run, trim bench, extracted leaves |
| -3 dB bandwidth | relative to 1 kHz | 1.47 | | | MHz | CI run, trim bench, extracted leaves |
| Step settling | 1 A step, 200 ns raised-cosine edge, to within 10% | | 0.32 | 0.43 | us | CI run, trim bench, extracted leaves |
| Step settling | as above, to within 1% | | 2.73 | 10.6 | us | trim record, extracted core |
| Output noise | 100 Hz to 1 MHz, gc = 63, offset code 0 | | | 349.80 | uV rms | CI run, noise bench (.noise), extracted leaves |
| Output noise | 100 Hz to the -3 dB bandwidth, gc = 63, ss_hot | | | 508.9 | uV rms | noise_spectrum record, extracted core |
| Total harmonic distortion | 0.8 Vpp differential at 100 kHz | | | -63.6 | dBc | CI run, thd bench, extracted leaves |
| Supply rejection | 100 kHz, offset code 0, nominal codes and gc = 63, 30 mismatch samples at tt | 56.0 | | | dB | CI run, psrr bench, extracted leaves |
| Supply rejection | 1 MHz, as above | 40.8 | | | dB | CI run, psrr bench, extracted leaves |
| Supply rejection | 100 kHz, each sample at the offset code that its trim sets, code pins and en driven from vdd, as above | 53.9 | | | dB | CI run, psrr bench, extracted leaves |
| Supply rejection | 1 MHz, as above | 40.2 | | | dB | CI run, psrr bench, extracted leaves |
| Supply current | tt, enabled | | 0.720 | | mA | CI run, idd bench, extracted leaves |
| Start-up | 10 us supply ramp, 100 kHz tone running | | 9.8 | 19.8 | us | CI run, startup bench, extracted leaves |
| Final amplitude after start-up | against the same deck started from its operating point, worst of the three starts | 0.9998 | | 1.0001 | | CI run, startup bench, extracted leaves |
| Sensitivity drift | 1 kHz, corner against 27 C and 1.8 V of its process, nominal codes | -2.18 | 0 | +0.70 | % | CI run, drift bench, extracted leaves |
| Gain code range | coil path over Hall path, gc = 0 to 63, tt | 0.444 | | 2.197 | | model card, from outamp's block runs (schematic) |
| Corner code range | Hall corner relative to fc = 8, fc = 15 to 0, tt | -14.8 | | +25.2 | % | model card, from the core's block runs (extracted) |
| Nominal codes | typical chain, nominal sensors | | gc = 24, fc = 7, offset code 0 | | | benches/codes.spice |

The start-up bench starts the channel three ways with a 1 A, 100 kHz tone running: from a 10 us supply ramp with the coil nodes at vss, the same with them at vdd, and with the supply already up, every node at zero and the share's PMOS gate at vdd, its resting state. A start is settled from the end of the last tone period whose amplitude lies more than 10% from the final amplitude, or in which a stage's common mode lies more than 50 mV from its final level. A common mode that ends more than 150 mV from VCM never settles. The Hall stage's outputs settle about 60 mV below VCM by design (see Sensitivity over temperature). The final amplitude of each start is compared with the same deck started from its operating point, which shows a bias share left at zero.

The output noise includes the gain arrays' thermal noise at gc = 63, the largest code, where it is highest. The kit's poly resistors carry no flicker noise in its models, so the noise below a few kHz rests on the transistors' flicker noise alone, and a real part can show more.

The 1 A step reaches 10% of its final value within a few hundred ns at every corner, but away from 27 C the held trim leaves the Hall and coil paths' gains and corners slightly apart, so the output then creeps to its final value with the gm-C stages' time constant. A control loop that needs 1% should allow for the slower figure.

| Corner | Within 10% (us) | Within 1% (us) |
|---|---|---|
| tt | 0.280 | 2.73 |
| ss_cold | 0.300 | 8.48 |
| ss_hot | 0.375 | 10.6 |
| ff_cold | 0.225 | 3.78 |
| ff_hot | 0.262 | 5.81 |

These come from the trim record (extracted core with the other leaves from their schematics, trimmed at 27 C and 1.8 V of each corner's process, 1 A step with a 200 ns raised-cosine edge). The records were not run again on the drawn leaves, whose 11 um feedback capacitors slow the typical 10% settling from 0.280 to 0.321 us (CI run, trim bench).

![Response after trim at five corners](plots/trim_response.png)

![1 A step after trim](plots/trim_step.png)

![Output noise density at ss_hot](plots/noise_density.png)

## Enable

Each channel has its own enable, en on the single channel and en_x and en_y on the two-axis macro. Drive it rail to rail from logic on the same vdd, like the code pins. With en low the channel's branch currents, its VCM leg and its offset code stop, its outputs are pulled to vss, so the reading is zero, and its code pins draw nothing but leakage. When every channel is off, the bias also stops its reference mirror and lets the iref pin go, so your reference source stops at its own compliance, and it disarms its start-up circuit. Raising en starts the channel as a supply ramp does, the bias share included.

| Parameter | Conditions | Value | Limit | Source |
|---|---|---|---|---|
| Supply current, every channel disabled | tt, single channel, the reference source included | 0.0155 uA | at most 1 uA | CI run, idd_off bench, extracted leaves |
| Wake-up | en rises 2 us after the supply is up, 1 A, 100 kHz tone running; settled as the start-up row | 9.8 us at every corner | at most 50 us | CI run, wakeup bench |
| Final amplitude after wake-up | against the same deck enabled from its operating point | 0.9998 to 1.0000 | 0.98 to 1.02 | CI run, wakeup bench |
| Other channel disabled and enabled | two-axis macro, y off for 20 us while x carries 1 A at 1 kHz; x's output against a run without it, tt and ss_hot | 2.97 mV (tt), 2.01 mV (ss_hot), which misses the limit | at most 2 mV | CI run, dual_overload bench, extracted leaves |

## Output offset

At zero primary current the output sits away from zero by the mismatch that the common-mode loops do not remove: the load and tail resistors of each gm-C stage and their thresholds, and the output amplifier's input pair and loads times its noise gain. Each channel therefore has an offset code (oc0 to oc7), a signed current DAC into the output amplifier's summing nodes, fed from its own 10 uA output of the bias, on iref alone. Its binary sinks are whole units of one NMOS, switched at their gates, on a gate line that an NMOS diode holds from vss, so the supply's ripple does not reach their gate drive; the gate line carries a decap of about 20 pF, and an off copy of their drains on the other summing node keeps their junction leakage and capacitance common mode. A positive code raises outp - outn. One step is about 0.94 mV at the output at tt, 23.5 mA of primary current, and it follows the feedback resistors over process. The gm-C stages' offsets grow with the bias share as the part warms, while the Hall plate's offset and the threshold mismatch stay flat, so a source resistor on the DAC's reference diode lowers the units' current as the part warms by part of the feedback resistors' rise, and a code held from the trim keeps most of its correction. The trim sets the code (see Trim).

| Parameter | Conditions | Value | Limit | Source |
|---|---|---|---|---|
| Output offset before the offset trim | zero primary current, bench sensors (the Hall plate's own 2 mV gives 0.2 A), 30 mismatch samples at tt, worst | 1.079 A | printed | CI run, offset bench |
| Output offset after the offset trim | the same samples, each trimmed at 27 C and 1.8 V | 11.5 mA | at most 25 mA | CI run, offset bench |
| Offset drift | code held, -40 C and 125 C against 27 C, the same samples | 49.8 mA (125 C) | at most 50 mA | CI run, offset bench |
| Largest step between neighbouring codes | at 27 C and 1.8 V of the tt, ss and ff processes | 23.5 mA at tt, 26.8 mA worst (ss) | at most 40 mA | CI run, offdac bench |
| Reach of the code | the shorter of the two signs, as above | 2.98 A at tt, 2.53 A worst (ff) | at least 2 A | CI run, offdac bench |
| Output noise with the code at -127 | 100 Hz to 1 MHz, gc = 63 | 309.3 uV at tt, 375.2 uV at ss_hot | 350 uV at code 0 | CI run, noise bench |

The worst drift comes from a sample trimmed to code -12, at 125 C. The code's sinks add their own noise at the output, growing with the code's magnitude: at gc = 63 and ss_hot code 0 keeps 0.2 uV of the 350 uV, and code -127 reads 375.2 uV, so at that corner the noise row holds only near code 0, and it is taken at code 0. All figures simulate every leaf from its extracted layout.

## Two-axis macro

ortblend_xy holds two channels, x and y, each exactly the single channel with its coil protection, its gm-C core and its output amplifier, on one bias. The bias has one reference mirror from iref and, for each channel, its own four branch currents (Hall OTA, coil input OTA, loss OTA and output amplifier) and its own VCM leg from the shared PMOS gate, so one channel reaches the other only through the shared mirror gates and the supply. The single channel uses the same bias cell with the second channel's enable tied low, so the second set of branches and its VCM leg draw nothing.

Each channel is trimmed alone by the same procedure, through a device that selects the channel and holds the other channel's codes, and the trim register holds both channels' codes (see Trim register).

Crosstalk through a shared supply only shows when the supply has an impedance, so every two-axis figure below is measured with the macro behind the supply network that a chip gives it: 1 Ohm in series with 1 nH in each of vdd and vss, shared by both channels. Each channel has its own bench Hall plate and coil on its own primary current, and the references, code drivers and loads sit on the bench's ground.

| Parameter | Conditions | Value | Limit | Source |
|---|---|---|---|---|
| Supply current | both channels at rest, tt | 1.382 mA | at most 1.5 mA | CI run, dual_idd bench |
| Start-up | 10 us supply ramp, 100 kHz tone on each channel, one coil pair from vss and the other from vdd | 9.8 us at tt, 19.8 us worst (ss_cold and ss_hot) | at most 100 us | CI run, dual_startup bench |
| Crosstalk, small signal | each channel's output from the other's primary current over its own 1 kHz sensitivity, 100 Hz to 1 MHz, nominal codes, 30 mismatch samples at tt and at ss_hot | -143.0 dB worst (ss_hot) | at most -60 dB | CI run, dual_xtalk bench |
| Crosstalk, overload | y's output against a run without x's event, while x takes a 15 A, 100 kHz burst and then a 10 A step with a 50 ns edge, coil x at 1.3 times M, tt and ss_hot | 0.04 uV worst (tt) | at most 2 mV | CI run, dual_overload bench |
| Coil gates of x during that run | within vss - 0.3 V and vdd + 0.3 V of the macro's own pins | 378 mV to spare (ss_hot) | at least 0 | CI run, dual_overload bench |
| Flatness after trim | each channel trimmed alone, tt | 0.18 dB (x and y) | at most 1.5 dB | CI run, dual_trim bench |
| -3 dB bandwidth after trim | as above | 2.32 MHz (x and y) | at least 1 MHz | CI run, dual_trim bench |
| 1 A step, within 10% | as above | 0.32 us (x and y) | at most 1 us | CI run, dual_trim bench |

All of these simulate the core of each channel from its extracted layout and the rest from the schematics. The trim set the same codes on both channels. The coupling is this small because a fully differential channel draws almost no signal current from the shared supply, so the supply network carries little of one channel's signal, and the other channel rejects what reaches it by its own supply rejection (56 dB at 100 kHz). At the crest of a 1 A tone on channel y, its output is 40 mV, so the overload figure is about 5 ppm of that.

## Sensitivity over temperature

The trim is applied once at 27 C and 1.8 V and held, so the sensitivity drifts with temperature and supply. Each stage's gain is its input transconductance over the conductance of its output node. The input transconductance is 1/(R + 2/gm), and under a flat bias 2/gm grows with absolute temperature, while about 80% of the node conductance is the gain array, a plain resistor with no 2/gm term. To hold gm R flat, the bias gives each gm-C stage a share of its current from a weak-inversion beta multiplier, whose current n kT/q ln 8 / Rb rises with temperature and follows the res_high_po of the degeneration over process. The share is a quarter of each stage's bias at 27 C and tt. A larger share flattens the temperature part further, but the stage offsets then grow with it after the 27 C offset trim, and the offset drift of a held code leaves its 50 mA row (see Output offset). The output amplifier and the VCM legs stay on iref alone, and so does the offset code. Your reference current must itself be flat with temperature.

| Corner | Share per stage, against the 10 uA of iref alone | Whole stage bias, against 10 uA |
|---|---|---|
| tt | 0.25 | 1.00 |
| ss_cold | 0.18 | 0.93 |
| ss_hot | 0.26 | 1.01 |
| ff_cold | 0.26 | 1.01 |
| ff_hot | 0.34 | 1.09 |

These are operating points of the idd bench (extracted core). The share's start-up is a kick on the multiplier's PMOS gate, released once the share's own diode conducts, and the enable stops the share with the rest of the bias.

The supply is the larger part of what remains. At 1.62 V the Hall stage's PMOS loads keep only about 0.4 V across them, and their output conductance rises as the part warms. The Hall stage's outputs therefore settle about 60 mV below VCM, set by sense devices four times as wide as their references in its common-mode loop, and its loads are 24/6 units. At 125 C the output amplifier's loop gain also falls, by about half at ff, which lowers its closed-loop gain by 0.6%.

| Corner | Sensitivity at the corner (mV/A) | At 27 C and 1.8 V of its process (mV/A) | Drift |
|---|---|---|---|
| tt | 39.91 | 39.91 | 0 |
| ss_cold | 40.11 | 40.10 | +0.03% |
| ss_hot | 39.41 | 40.10 | -1.72% |
| ff_cold | 39.85 | 39.57 | +0.70% |
| ff_hot | 38.71 | 39.57 | -2.18% |

These come from the drift bench in the CI run (extracted core, nominal codes). The project's own row asks for +-1%, and ss_hot and ff_hot miss it. They stay on the list of open items (signoff/pending), with the attempts in Design failures (Bias share and sensitivity drift). Before the share the same bench gave -3.35% at ss_hot and -2.63% at ff_hot.

Over the whole temperature range, at each corner's process, supply and passives, the sensitivity is:

| Temperature | tt (mV/A) | ss, 1.62 V (mV/A) | ff, 1.98 V (mV/A) | ff, 1.62 V (mV/A) |
|---|---|---|---|---|
| -40 C | 40.09 | 40.11 | 39.85 | 39.70 |
| 0 C | 40.00 | 40.02 | 39.75 | 39.59 |
| 27 C | 39.91 | 39.92 | 39.64 | 39.48 |
| 85 C | 39.65 | 39.65 | 39.29 | 39.12 |
| 125 C | 39.42 | 39.41 | 38.90 | 38.71 |
| Drift, -40 to 125 C | -1.67% | -1.75% | -2.37% | -2.49% |

These come from the sensitivity record (extracted core, nominal codes, temperature swept at each corner's process, supply and passives). ss_cold and ss_hot share a process, supply and passives, so they make one column. Before the share the same record gave -2.39% at tt and -3.22% with the ss process at 1.62 V.

![Sensitivity over temperature](plots/sensitivity.png)

If your system needs a tighter gain, calibrate the drift out with the chip's temperature and supply readings.

## Limits of operation

The coil input transconductor is linear to about +-0.5 V differential (1% compression at 0.47 V at ff and 0.60 V at ss_cold, model cards), and the coil's EMF is proportional to di/dt, so the coil path limits the slew of the primary current that the macro follows. The figures below come from the model linearity record, in which the model of each corner carries the coil input's large-signal limit fitted to a swept transfer of the extracted core. The model leaves out the coil protection. Against the channel's transistors before the protection was added, its THD at 10 A and 300 kHz lay within 1.1 to 1.6 dB, and on the pessimistic side (model linearity record against the linearity_point record of commit 57e79c3, extracted core). The transistor rows below are from the linearity record with the protection and the bias share. The model linearity record was not run again for the share.

| Limit | Worst corner | tt | Unit |
|---|---|---|---|
| Largest linear di/dt, THD at -40 dBc | 14.5 (ff_cold) | 17.1 | A/us |
| Full-scale frequency, 10 A sine at -40 dBc | 238 (ff_cold) | 275 | kHz |
| THD at 10 A, 300 kHz, transistors | -30.8 (ff_cold) | -37.0 | dBc |
| THD at 10 A, 100 kHz, transistors | -63.7 (ff_cold) | -66.9 | dBc |
| Recovery after a 10 A step with a 50 ns edge (200 A/us), to within 10% | 13.2 (ss_hot) | 10.2 | us |

The coil protection does not narrow this range. With it in the channel, THD at 10 A and 300 kHz on the transistors moved by -0.3 to -0.8 dB at tt, ss_cold, ff_cold and ff_hot and by +1.1 dB at ss_hot (linearity record before and after, extracted core), where the diodes across the lines start to conduct at 125 C. At ss_hot THD reaches -40 dBc at 10.79 A of a 300 kHz sine with the protection and at 10.99 A without it (linearity bench at 10 and 11 A, interpolated on log amplitude), so the linear di/dt there falls by 1.8%, from 20.7 to 20.3 A/us.

Small signals are flat to 500 kHz, but a full-scale sine is only linear to about 240 kHz. A faster edge saturates the coil path, and the output then recovers with the gm-C stages' time constant, so an overload shows as a slow tail of about 10 us rather than a wrong steady value.

## Trim

You trim each part once, at 27 C and 1.8 V, with a sine on the primary current and the output captured. The procedure (trim/procedure.py) takes the 1 kHz amplitude as the reference, then searches the gain code until the 300 kHz amplitude equals it, then searches the corner code until the 37 kHz amplitude equals it. It repeats the pair until neither code moves, in three passes at most, stepping each code by secant on its monotonic law, so a part takes at most ten captures. A capture that is not finite, is shorter than four periods, clips, holds no tone at the asked frequency or fits with more than 5% residual stops the trim with an error and leaves the codes as they were. The procedure also takes the mean of the 1 kHz capture as the output offset and sets the offset code from it before the gain search. The coil stage's offset passes through the coil gain array, so the offset moves with the gain code, and the procedure sets the offset code again at the final gain code from the mean of a capture there, with the part's own step once two captures at one gain code give it. That costs no capture when both exist, and two at most. Store the three codes of each channel in the chip's non-volatile memory. On the two-axis macro each channel is trimmed alone, with the other channel's codes held.

The trim record over many parts ran the procedure on the model for 1000 parts, with the coil spread uniformly over +-30% and the Hall and coil corners spread as in the core's mismatch run, trimmed at 27 C and 1.8 V of each corner's process and measured at the corner, 200 parts a corner. Every part trimmed, in 3 to 9 captures (4 or 5 for 82% of them), and met the 1.5 dB flatness limit: the worst part reached 0.74 dB at ff_hot and the median 0.44 dB. The gain codes ran from 8 to 54 and the corner codes from 6 to 8 (trim_parts record, model built from the extracted core before the bias share; it was not run again for the share).

![Trim over 1000 model parts](plots/trim_parts.png)

## Trim register

The trim codes of both channels are held in a small register (rtl/trim_register.sv) that your chip writes from its register bus at 50 MHz. It has a synchronous, active-high reset, a 3-bit address and an 8-bit data bus, and its read data follow the address without a clock. Reset loads the nominal codes into both channels and clears LOCK, LOADED and REFUSED. After every reset, your logic must reload the codes from non-volatile memory and set LOCK before readings are used, and LOADED tells it that the reload is complete. The single-channel macro uses addresses 0 to 3 and 6, and its channel is channel x. Reset loads offset code 0.

| Address | Name | Bits | Access |
|---|---|---|---|
| 0 | GAIN | 5:0 gain code of channel x | read and write, writes refused while locked |
| 1 | CORNER | 3:0 corner code of channel x | read and write, writes refused while locked |
| 2 | CONTROL | 0 LOCK | writing 1 sets it and writing 0 has no effect, only reset clears it |
| 3 | STATUS | 0 LOADED, 1 REFUSED | read only |
| 4 | GAIN_Y | 5:0 gain code of channel y | read and write, writes refused while locked |
| 5 | CORNER_Y | 3:0 corner code of channel y | read and write, writes refused while locked |
| 6 | OFFSET | 7:0 offset code of channel x, bit 7 the sign, 6:0 the magnitude | read and write, writes refused while locked |
| 7 | OFFSET_Y | 7:0 offset code of channel y, as OFFSET | read and write, writes refused while locked |

LOADED is 1 while the register is locked, if all six codes (GAIN, CORNER, OFFSET, GAIN_Y, CORNER_Y and OFFSET_Y) were written since reset. REFUSED is set by a write to any of the six codes while locked and stays set until reset. Unused bits read 0. The register closes timing on sky130hd with a 20 ns clock at the slow and fast corners with a 5% derate, with at least 8.34 ns of setup and 0.18 ns of hold slack (flow bench, CI run).

## Layout

Every leaf of the channel is drawn, and every figure in this datasheet that names a CI run comes from the channel simulated on the leaves' extracted layouts (capacitance only). The leaves are not yet assembled into the macro, so the wiring between them is ideal in those runs.

| Leaf | Size | Area |
|---|---|---|
| gm-C core | 682.22 x 759.95 um | 0.518 mm2 |
| Output amplifier, with both gain arrays and the offset DAC | 260.06 x 840.56 um | 0.219 mm2 |
| Offset DAC (inside the amplifier) | 191.87 x 314.84 um | 0.060 mm2 |
| Bias, both channels | 847.85 x 123.20 um | 0.105 mm2 |
| Coil protection | 216.00 x 470.19 um | 0.102 mm2 |

One channel's leaves with the bias take 0.94 mm2 before assembly, so the two-axis macro will exceed its 1.3 mm2 design target unless the core's stage region is packed and the bias row folded.

![Drawn gm-C core](gmc_core_layout.png)
![Drawn output amplifier](outamp_layout.png)
![Drawn bias](bias_layout.png)
![Drawn coil protection](coil_clamp_layout.png)

## Model

model/ortblend.va is a Verilog-A model for OpenVAF with the macro's pins, for system simulation in ngspice. It reads the code pins against vdd/2 and carries the Hall low-pass, the coil integrator with its input limit, the bank and gain-array laws, the output amplifier's closed-loop poles, white and flicker output noise, the supply current and the coil bias. model/characterise.py takes every parameter from block runs of the bias, the core and the output amplifier at a corner. At 37 kHz and the nominal codes, the model is within 0.032 dB of the transistors at every corner, against the 0.3 dB that the specification allows (model bench, CI run, worst at ss_hot). Before the coil protection was added it was within 0.020 dB there, and within 0.07 dB from 100 Hz to 1 MHz at every corner (model record, 0.061 dB at ss_hot). Trimmed for coils from 0.7 to 1.3 times nominal, the model stays within 0.75 dB of flat at every corner (model_trim bench, CI run). The model carries the offset code's law (its step fitted from the output amplifier's operating points at the single-bit codes) and the enable, which pulls both outputs to vss through 1 kOhm and draws no current. It has no supply rejection, no offset of its own and no large-signal limit other than the coil input's. It also leaves out the coil protection (2.6 kOhm in each line against the 250 kOhm bias resistors, and a pole near 5 MHz). With the protection in the transistors, the 37 kHz agreement moved from 0.011 to 0.032 dB at ss_hot and from 0.020 to 0.015 dB at ff_hot. Over 100 Hz to 1 MHz the model bench now prints 0.52 dB at tt and 0.85 dB at ss_hot as the model's worst distance from the transistors (CI run). The model leaves out the protection's pole and the offset code's capacitance on the summing nodes, and no run has yet split this distance between them. This band is not a row.

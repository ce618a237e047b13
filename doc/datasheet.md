# Ortblend datasheet

Ortblend is an analog macro in SKY130 that turns two isolated magnetic pickups into one differential voltage proportional to a primary current, for the current sense of a motor-drive controller. A Hall plate carries DC and the low frequencies, and a pick-up coil, whose output is dB/dt, carries the fast part. The macro filters the Hall signal with a first-order gm-C low-pass and integrates the coil signal with a lossy gm-C integrator of the same corner, nominally 37 kHz, and sums the two. When both paths have the same gain and the same corner, the sum is flat, so after a one-time trim of the coil path's gain and the Hall path's corner, you get 40 mV/A from DC to beyond 1 MHz.

Every figure below names the run that made it and whether it comes from the extracted layout, the schematic or the Verilog-A model. In every transistor run the gm-C core is simulated from its extracted layout (capacitance only) and the bias and output amplifier from their schematics. "CI run" means `signoff run signoff/ortblend.toml` in the project's CI (a whole run on a clean clone of commit 0372fce), and "record" names a file under doc/records, written by `make records`.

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
 iref --> bias: mirrors, cascode voltages, VCM (1.0 V) --> every block
```

## Pins

| Pin | Type | Direction | Range and use |
|---|---|---|---|
| vdd | supply | input | 1.62 to 1.98 V |
| vss | supply | input | ground |
| iref | analog | input | 10 uA sunk by the macro, from a reference that is flat with temperature |
| hp, hn | analog | input | Hall plate, +-100 mV differential at full scale, common mode 0.95 to 1.1 V, gate inputs |
| cp, cn | analog | input | pick-up coil, biased to VCM inside the macro through 250 kOhm each; linear to about +-0.47 V differential at ff and +-0.54 V at tt (see Limits of operation) |
| outp, outn | analog | output | +-0.4 V differential at full scale (0.8 Vpp), common mode VCM (about 1.0 V); for 5 pF on each pin and 50 kOhm across |
| fc0 to fc3 | static digital | input | corner code, 0 to 15, CMOS levels of vdd |
| gc0 to gc5 | static digital | input | gain code, 0 to 63, CMOS levels of vdd |

The code pins are static. Drive them from the trim register below, or from any register whose outputs rise with vdd.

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

## Electrical characteristics

Conditions: after trim at 27 C and 1.8 V, codes held, over the five corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V, -40 C) and ff_hot (1.62 V, 125 C), with res and cap high at ss and low at ff, unless stated. Min and max are the worst of those corners, typ is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Sensitivity | 1 kHz | 38.27 | 39.75 | 39.95 | mV/A | trim record, extracted core |
| Flatness | 100 Hz to 500 kHz, relative to 1 kHz | | 0.13 | 0.58 | dB | CI run, trim bench, extracted core |
| -3 dB bandwidth | relative to 1 kHz | 2.92 | 4.75 | | MHz | CI run, trim bench, extracted core |
| Step settling | 1 A step, 200 ns raised-cosine edge, to within 10% | | 0.21 | 0.26 | us | CI run, trim bench, extracted core |
| Output noise | 100 Hz to 1 MHz, gc = 63 | | 285 | 348 | uV rms | CI run, noise bench (.noise), extracted core |
| Output noise | 100 Hz to the -3 dB bandwidth, gc = 63, ss_hot | | | 549 | uV rms | noise_spectrum record, extracted core |
| Total harmonic distortion | 0.8 Vpp differential at 100 kHz | | -66.1 | -62.7 | dBc | CI run, thd bench, extracted core |
| Supply rejection | 100 kHz, nominal codes and gc = 63, 30 mismatch samples at tt | 54.8 | | | dB | CI run, psrr bench, extracted core |
| Supply rejection | 1 MHz, as above | 48.7 | | | dB | CI run, psrr bench, extracted core |
| Supply current | tt | | 0.69 | | mA | CI run, idd bench, extracted core |
| Start-up | 10 us supply ramp, 100 kHz tone running | | 19.8 | 19.8 | us | CI run, startup bench, extracted core |
| Gain code range | coil path over Hall path, gc = 0 to 63, tt | 0.444 | | 2.197 | | model card, from outamp's block runs (schematic) |
| Corner code range | Hall corner relative to fc = 8, fc = 15 to 0, tt | -14.8 | | +25.2 | % | model card, from the core's block runs (extracted) |
| Nominal codes | typical chain, nominal sensors | | gc = 24, fc = 7 | | | benches/codes.spice |

The output noise includes the gain arrays' thermal noise at gc = 63, the largest code, where it is highest. The kit's poly resistors carry no flicker noise in its models, so the noise below a few kHz rests on the transistors' flicker noise alone, and a real part can show more.

![Response after trim at five corners](plots/trim_response.png)

![1 A step after trim](plots/trim_step.png)

![Output noise density at ss_hot](plots/noise_density.png)

## Sensitivity over temperature

The trim is applied once at 27 C and 1.8 V and held, so the sensitivity drifts with temperature. It falls from -40 to 125 C because the input pairs' 2/gm, about a tenth of the degeneration, grows with temperature under a flat bias. Your reference current must itself be flat with temperature.

| Temperature | tt (mV/A) | ss_hot process and supply (mV/A) | ff_cold process and supply (mV/A) |
|---|---|---|---|
| -40 C | 40.05 | 39.96 | 39.67 |
| 27 C | 39.75 | 39.59 | 39.31 |
| 125 C | 39.09 | 38.67 | 38.44 |
| Drift, -40 to 125 C | -2.39% | -3.22% | -3.10% |

These come from the sensitivity record (extracted core, nominal codes, each corner's process, supply and passives with the temperature swept). If your system needs a tighter gain, calibrate the drift out with the chip's temperature sensor.

## Limits of operation

The coil input transconductor is linear to about +-0.5 V differential (1% compression at 0.47 V at ff and 0.60 V at ss_cold, model cards), and the coil's EMF is proportional to di/dt, so the coil path limits the slew of the primary current that the macro follows. The figures below come from the model linearity record, in which the model of each corner carries the coil input's large-signal limit fitted to a swept transfer of the extracted core. The model's THD at 10 A and 300 kHz lies within 1.1 to 1.6 dB of the transistors' (linearity_point record, extracted core), and on the pessimistic side.

| Limit | Worst corner | tt | Unit |
|---|---|---|---|
| Largest linear di/dt, THD at -40 dBc | 14.5 (ff_cold) | 17.1 | A/us |
| Full-scale frequency, 10 A sine at -40 dBc | 238 (ff_cold) | 275 | kHz |
| THD at 10 A, 300 kHz, transistors | -30.1 (ff_cold) | -36.4 | dBc |
| THD at 10 A, 100 kHz, transistors | -62.9 (ff_cold) | -66.5 | dBc |
| Recovery after a 10 A step with a 50 ns edge (200 A/us), to within 10% | 13.2 (ss_hot) | 10.2 | us |

Small signals are flat to 500 kHz, but a full-scale sine is only linear to about 240 kHz. A faster edge saturates the coil path, and the output then recovers with the gm-C stages' time constant, so an overload shows as a slow tail of about 10 us rather than a wrong steady value.

## Trim

You trim each part once, at 27 C and 1.8 V, with a sine on the primary current and the output captured. The procedure (trim/procedure.py) takes the 1 kHz amplitude as the reference, then searches the gain code until the 300 kHz amplitude equals it, then searches the corner code until the 37 kHz amplitude equals it. It repeats the pair until neither code moves, in three passes at most, stepping each code by secant on its monotonic law, so a part takes at most ten captures. A capture that is not finite, is shorter than four periods, clips, holds no tone at the asked frequency or fits with more than 5% residual stops the trim with an error and leaves the codes as they were. Store the two codes in the chip's non-volatile memory.

The trim record over many parts ran the procedure on the model for 1000 parts, with the coil spread uniformly over +-30% and the Hall and coil corners spread as in the core's mismatch run, trimmed at 27 C and 1.8 V of each corner's process and measured at the corner, 200 parts a corner. Every part trimmed, in 3 to 9 captures (4 or 5 for 82% of them), and met the 1.5 dB flatness limit: the worst part reached 0.74 dB at ff_hot and the median 0.44 dB. The gain codes ran from 8 to 54 and the corner codes from 6 to 8 (trim_parts record, model built from the extracted core).

![Trim over 1000 model parts](plots/trim_parts.png)

## Trim register

The trim codes are held in a small register (rtl/trim_register.sv) that your chip writes from its register bus at 50 MHz. It has a synchronous, active-high reset, a 2-bit address and an 8-bit data bus, and its read data follow the address without a clock. Reset loads the nominal codes and clears LOCK, LOADED and REFUSED. After every reset, your logic must reload both codes from non-volatile memory and set LOCK before readings are used, and LOADED tells it that the reload is complete.

| Address | Name | Bits | Access |
|---|---|---|---|
| 0 | GAIN | 5:0 gain code | read and write, writes refused while locked |
| 1 | CORNER | 3:0 corner code | read and write, writes refused while locked |
| 2 | CONTROL | 0 LOCK | writing 1 sets it and writing 0 has no effect, only reset clears it |
| 3 | STATUS | 0 LOADED, 1 REFUSED | read only |

LOADED is 1 while the register is locked, if both GAIN and CORNER were written since reset. REFUSED is set by a write to GAIN or CORNER while locked and stays set until reset. Unused bits read 0. The register closes timing on sky130hd with a 20 ns clock at the slow and fast corners with a 5% derate (flow bench, CI run).

## Layout

The gm-C core is drawn in common centroid, 682.22 by 738.14 um. The capacitor array with its trim bank sits above the two gm-C stages, whose input pairs are cross-coupled quads placed as mirror images on either side of the axis. The bias and the output amplifier are not drawn yet.

![Drawn gm-C core](gmc_core_layout.png)

## Model

model/ortblend.va is a Verilog-A model for OpenVAF with the macro's pins, for system simulation in ngspice. It reads the code pins against vdd/2 and carries the Hall low-pass, the coil integrator with its input limit, the bank and gain-array laws, the output amplifier's closed-loop poles, white and flicker output noise, the supply current and the coil bias. model/characterise.py takes every parameter from block runs of the bias, the core and the output amplifier at a corner. At 37 kHz and the nominal codes, the model is within 0.020 dB of the transistors at every corner, against the 0.3 dB that the specification allows (model bench, CI run, worst at ff_hot), and within 0.07 dB from 100 Hz to 1 MHz at every corner (0.061 dB at ss_hot). Trimmed for coils from 0.7 to 1.3 times nominal, the model stays within 0.75 dB of flat at every corner (model_trim bench, CI run). The model has no supply rejection, no offset and no large-signal limit other than the coil input's.

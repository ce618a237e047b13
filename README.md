# Ortblend

Ortblend is an analog macro in SKY130 that turns two isolated magnetic pickups into one differential voltage proportional to a primary current. A Hall plate carries DC and the low frequencies, and a pick-up coil, which gives dB/dt, carries the fast part. The two paths are joined by a complementary-filter crossover at 37 kHz, so the output is flat from 100 Hz to 500 kHz and passes beyond 1 MHz. It is intended for the current sense of a motor-drive controller, and it ships with a production trim of the coil path's gain and the Hall path's corner.

The Hall path is a first-order gm-C low-pass, A/(1 + s tau). The coil path is a lossy gm-C integrator of the coil's dB/dt, A s tau/(1 + s tau). When both paths have the same A and the same tau, their sum is A at every frequency. Both stages use the same transconductors, the same capacitor type and the same node load, so their corners track over process and temperature, and the trim removes what is left.

```
 Hall plate  hp,hn  +-------------------------------+ vh  +------------------------------+
 ------------------>| Hall low-pass      (ota_hall) |---->| Hall input: garray6, code 20 |
                    | Gm1 in, Gm2 feedback, Ch+bank |     |                              | outp
                    +-------------------------------+     | output amplifier, gain 2:    |----->
 Pick-up coil cp,cn +-------------------------------+ vc  |   two-stage Miller, Rf, CMFB | outn
 ------------------>| coil integrator (2 x ota_deg) |---->| coil input: garray6 by gc    |----->
                    | Gm1 input, Gm2 loss, Cc       |     |   (unselected legs to dump)  |
                    +-------------------------------+     +------------------------------+
                           ^ fc[3:0] corner code                 ^ gc[5:0] gain code
 iref --> bias: mirrors, cascode voltages, VCM (1.0 V) --> every block
```

## Results

All figures below come from one whole run of `.ci/run` on a clean clone of commit b332b76, with shared/ beside it, in which `signoff run signoff/ortblend.toml` and `signoff run signoff/gmc_core.toml` both ended SIGNOFF PASS (the commits after it change documents and one open item's wording, and 3cb205d adds an operating-point guard to the offset bench, run green on a clean clone too). The gm-C core is simulated from its extracted layout (capacitance only), and the bias, the coil protection, the output amplifier and the offset code from their schematics, since they are not drawn yet (signoff prints such rows as met on the schematic). The model rows use the Verilog-A model characterised from those same netlists at each corner. Every run uses fixed seeds, so CI repeats these figures. Each row gives its worst value over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, or over 30 mismatch samples where a row says so. The trimmed rows are measured after the trim procedure ran at 27 C and 1.8 V of each corner's process. Every channel runs with en high and its offset code at 0 unless a row says otherwise.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Flatness after trim, 100 Hz to 500 kHz | at most 1.5 dB (stretch 0.75) | 0.13 dB | 0.49 dB | ff_hot |
| -3 dB bandwidth after trim | at least 1 MHz | 2.87 MHz | 1.83 MHz | ss_hot |
| 1 A step settled within 10%, nominal codes | at most 1 us | 0.28 us | 0.28 us | tt only |
| 1 A step settled within 10%, after trim | at most 1 us | 0.28 us | 0.36 us | ss_hot |
| Supply rejection at 100 kHz, nominal codes and gc = 63 | at least 40 dB (stretch 50) | | 54.8 dB | tt, 30 mismatch samples |
| Supply rejection at 1 MHz, nominal codes and gc = 63 | at least 40 dB (stretch 50) | | 47.3 dB | tt, 30 mismatch samples |
| Output noise, 100 Hz to 1 MHz, gc = 63 | at most 350 uV | 285.7 uV | 348.95 uV | ss_hot |
| THD at 0.8 Vpp differential, 100 kHz | at most -40 dBc | -66.5 dBc | -63.0 dBc | ff_cold |
| Supply current | at most 1.3 mA | 0.697 mA | 0.697 mA | tt only |
| Phase margin, output amplifier, differential loop | at least 45 deg | 70.6 deg | 60.5 deg | ff_hot |
| Phase margin, output amplifier, common-mode loop | at least 45 deg | 78.0 deg | 68.1 deg | ff_hot |
| Phase margin, Hall OTA common-mode loop | at least 45 deg | 73.9 deg | 71.5 deg | ff_hot |
| Phase margin, coil input OTA common-mode loop | at least 45 deg | 83.2 deg | 81.0 deg | ff_hot |
| Phase margin, loss OTA common-mode loop | at least 45 deg | no crossing | no crossing | every corner |
| Start-up with a 100 kHz tone, after a 10 us supply ramp | at most 100 us | 19.8 us | 19.8 us | every corner |
| Model flatness after its trim, coil at 0.7 to 1.3 times nominal (model) | at most 1.5 dB | 0.20 dB | 0.75 dB | ff_hot |
| Model against transistors, gain at 37 kHz (model and transistors) | at most 0.3 dB | 0.014 dB | 0.032 dB | ss_hot |
| Trim register testbench failures | 0 | 0 | | no analog corner |
| Trim register testbench checks | at least 100 | 56196 | | no analog corner |
| Unknown output bits after reset, Icarus | 0 | 0 | | no analog corner |
| Routing violations of the trim register | 0 | 0 | | sky130hd |
| Setup and hold slack, slow corner, 5% derate | at least 0 ns | 8.34 and 0.76 ns | | ss, 100 C, 1.60 V |
| Setup and hold slack, fast corner, 5% derate | at least 0 ns | 10.79 and 0.18 ns | | ff, -40 C, 1.95 V |

The project's own rows follow. The two-axis rows drive ortblend_xy through 1 Ohm and 1 nH in each supply line, shared by both channels, with each channel on its own primary current and its own 1 A, 1 kHz tone while the other is the aggressor.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Margin beyond saturation, every tail and load at full scale | at least 50 mV | 97.4 mV | 57.4 mV | ff_hot |
| Overdrive of every closed analog switch | at least 100 mV | 492 mV | 364 mV | ss_cold |
| Coil gates within vss - 0.3 V and vdd + 0.3 V, 10 A step with a 50 ns edge, coil at 1.3 times M | at least 0 mV | 381.0 mV | 111.8 mV | ss_cold |
| Model parts whose trim did not finish | 0 | 0 | 0 | every corner |
| Coil corner over Hall corner at fc = 8, core alone | 0.9 to 1.1 | 1.0052 to 1.0082 | 1.0082 | tt, 30 mismatch samples |
| Supply current with every channel disabled, iref included | at most 1 uA | 0.012 uA | | tt only |
| Wake-up, en rising with the supply up and a 1 A, 100 kHz tone running | at most 50 us | 9.8 us | 9.8 us | every corner |
| Output offset before the offset trim, bench Hall plate included | printed | | 0.856 A | tt, 30 mismatch samples |
| Output offset after the offset trim | at most 25 mA | | 11.6 mA | tt, 30 mismatch samples |
| Offset drift, -40 C and 125 C against 27 C, code held | at most 50 mA | | 45.8 mA | tt, 30 mismatch samples |
| Largest step between neighbouring offset codes | at most 40 mA | 22.2 mA | 26.0 mA | ss process, at 27 C and 1.8 V |
| Reach of the offset code, the shorter sign | at least 2 A | 2.82 A | 2.34 A | ff process, at 27 C and 1.8 V |
| Output noise with the offset code at -127, gc = 63 | 350 uV, stretch | 303.4 uV | 370.9 uV | ss_hot, missed |
| Two-axis supply current | at most 1.5 mA | 1.361 mA | 1.361 mA | tt only |
| Two-axis start-up, both channels, one coil pair from vss and the other from vdd | at most 100 us | 19.8 us | 19.8 us | every corner |
| Two-axis crosstalk, small signal, 100 Hz to 1 MHz, over the victim's 1 kHz sensitivity | at most -60 dB | | -160.3 dB | tt and ss_hot, 30 mismatch samples each |
| Two-axis overload, y's reading against a run without x's 15 A burst and 10 A, 50 ns step | at most 2 mV | 0.00019 mV | 0.00019 mV | tt and ss_hot |
| Two-axis enable, x's reading against a run without y disabled and enabled again | at most 2 mV | 0.42 mV | 0.42 mV | tt and ss_hot |
| Two-axis overload, x's coil gates within vss - 0.3 V and vdd + 0.3 V of the macro's pins | at least 0 mV | 380 mV | 380 mV | tt and ss_hot |
| Two-axis flatness after trim, channel x and channel y | at most 1.5 dB | 0.127 and 0.127 dB | | tt only |
| Two-axis bandwidth after trim, channel x and channel y | at least 1 MHz | 2.87 and 2.87 MHz | | tt only |
| Two-axis 1 A step after trim, channel x and channel y | at most 1 us | 0.28 and 0.28 us | | tt only |

The trim set gc = 24, 34, 34, 16 and 16, fc = 7, 8, 8, 7 and 7 and offset code -9, -8, -8, -11 and -11 at tt, ss_cold, ss_hot, ff_cold and ff_hot, in three to seven captures, and gc = 24, fc = 7 and offset code -9 on both channels of the two-axis macro at tt. The offset code at the nominal part cancels the bench Hall plate's own 2 mV (0.2 A). The stretch row for supply rejection at 1 MHz is missed (47.3 dB against 50), and so is the noise with the offset code at its end, 370.9 uV at ss_hot, because the code's sources add their shot noise (see the datasheet). Start-up is judged one tone period (10 us) at a time, so it reads as the end of the second period at every corner, and wake-up as the end of the first. The loss OTA's own common-mode loop stays below unity gain at every frequency, because the coil input OTA's loop holds the same node, so it has no crossing and cannot oscillate.

The seven planted faults are all caught in that run: the output amplifier's common-mode sense swapped (function_typ row), the bias start-up kick held off (wakeup row), the start-up pull-up left armed with every channel disabled (idd_off row), one Hall capacitor unit drawn on the coil node (LVS of the core), the coil gain array's top bit wired to gc4 (model_trim row), a reset that keeps the trim register's lock (logic_failures row), and channel y's coil protection on swapped supply pins (two-axis supply current).

Each channel's enable stops its branch currents, VCM leg and offset code and pulls its outputs to vss. With every channel off the bias also stops its reference mirror, lets iref go through a transmission gate, turns its start-up pull-up off and holds the kick node at vss (design review, findings P1 and P3). The offset code is a signed 7-bit current DAC from the output amplifier's own bias into its summing nodes, with 0.88 mV a step at the output at tt (model characterisation), and a source resistor on its reference diode holds its correction nearly flat over temperature. The supply current at tt rose from 0.696 to 0.697 mA: the single channel's second VCM leg is now off (-10 uA) and the DAC's reference takes 10.6 uA. The output noise at ss_hot rose from 348.2 to 348.95 uV with the DAC's switches and drains on the summing nodes.

The records were not run again for this work. The crossings (doc/crossings.md), the sensitivity, noise spectrum and linearity records predate the coil protection and the enable, and the trim and clamp records predate the enable. The records (`make records`) add figures that no row holds, on the same netlists and with the same seeds. From -40 to 125 C the 1 kHz sensitivity at the nominal codes falls 2.39% at tt (40.05 to 39.09 mV/A), 3.22% at ss_hot and 3.10% at ff_cold (design review, finding D5). At a 10 A primary current, the full scale, THD at 300 kHz is -37.0 dBc at tt and -30.6 dBc at ff_cold, with the fundamental 8.0% and 15.5% below its small-signal value, because the coil input leaves its linear range there (design review, finding D6). After trim, the 1 A step settles within 1% in 2.25 us at tt and 10.3 us at ss_hot, the slowest corner (trim record). The clamp record sweeps the 10 A step's edge from 20 to 500 ns: the coil gates stay in range at every corner for 20 and 50 ns edges and for 500 ns, but at ss_cold edges of 100 to 300 ns take them up to 108 mV beyond vdd + 0.3 V, which stays listed in signoff/pending.

At ss_hot, the worst noise corner, the five largest contributors to the output noise (.noise of the noise bench on the extracted core before the coil protection, 347.7 uV in all) are the four 56 kOhm pieces of the coil array's bit-5 leg (65.7 uV each), the coil array's two bit-5 series arms (63.7 uV each), the output amplifier's input pair (46.3 uV each), the Hall array's bit-4 leg pieces (45.7 uV each) and the coil array's termination-leg pieces (42.7 uV each). The two arrays carry 71% of the noise power. The kit's poly resistors carry no flicker noise in its models, so the noise below a few kHz rests on the transistors' flicker noise alone.

signoff/pending now holds the check that signoff cannot make (the two MIM rules, with the own check that stands in), the coil gates' excursion for 100 to 300 ns edges at ss_cold, and the two listed misses of the trim procedure's own tests on random synthetic parts. The datasheet is doc/datasheet.md.

## Drawn core

The gm-C core (gmc_core) is drawn by layout/gmc_core.py, a klayout.db script that writes build/gds/gmc_core.gds from the kit's layers, and no GDS is committed. It measures 682.22 by 738.14 um, 0.504 mm2 (signoff's gmc_core.area_um2). The capacitor array sits above the two gm-C stages, on one vertical axis.

![Drawn gm-C core](doc/gmc_core_layout.png)

The picture is made by layout/picture.py (`make picture`) from the drawn core.

The array holds the Hall and coil capacitors (15 units each), the Hall trim bank (30 units) and the coil copy of its bit 3 (16 units), all 39.38 um MIM units, in an 11 by 7 grid in common centroid, with a ring of 40 dummy units. Each group's centroid is on the array's centre, and the bottom plates alternate between the p and n sides. Top plates are routed on met5 and bottom plates on met2 in a channel beside each column, and the bank switches sit in a row below the array, so nothing but substrate lies under a unit. The Hall OTA sits left of the axis and the coil input OTA right of it, with their devices placed as mirror images (their wiring is not mirrored). The loss OTA takes the mirror places of the Hall OTA's feedback pair. The input pairs are cross-coupled quads, and the degeneration resistors of the two stages are interdigitated on the axis with a dummy segment at each end (the input ones as D A B B A D, the feedback and loss ones as D ABBA ABBA ABBA D). Every current-source unit of the schematic is one drawn device, with dummies at the row ends. Well and substrate taps lie inside the block, vss is its only ground, and every port is labelled on metal in the top cell.

signoff checks the core with the kit's KLayout deck and Magic's full rules (zero errors), matches it in netgen against cells/gmc_core.spice, and extracts its capacitance, which every channel bench then simulates in place of the schematic. The kit's two MIM rules that its deck leaves out (capm.6 and capm.10) are checked by layout/check_capm.py in `make layout`. signoff/gmc_core.toml also holds the core's own row: at fc = 8 the coil corner over the Hall corner stays within 0.9 to 1.1 over 30 mismatch samples, measured by benches/gmc_core.spice on the extracted core.

## Model

model/ortblend.va is a Verilog-A model of the channel for OpenVAF, with the same pins as the ortblend subcircuit, so the channel fixture (benches/fixture.spice) holds either. It reads the code pins against vdd/2 and follows the transfer equations of the blocks: the Hall stage as a gain with one zero over its main pole, set by the bank law of fc, and a late pole; the coil integrator as an input transconductance with a soft limit, a loss conductance and a capacitor, with the same zero and late pole; the gain-array law of gc; and the output amplifier's weights and second-order closed-loop poles, which move with gc. Noise enters as white and flicker sources at each stage node and at the output, the supply draws a fixed current, and the coil pins see the core's bias resistors. The offset code adds its signed code times a characterised step at the output amplifier's input, and with en low the model draws nothing and pulls both outputs to vss through 1 kOhm. The model has no supply rejection, no offset of its own and no other large-signal limit.

model/characterise.py takes every parameter from three block runs at the bench's corner through signoff's header and netlist: bias with the drawn core driving both gain arrays into held summing nodes (AC at the bank's single-bit codes, .noise at both stage outputs, the operating point), bias with the core's coil outputs held while the coil input is swept (the input transconductor's limit and the bias resistance), and bias with the output amplifier driven by ideal stage outputs (AC at gc = 0, every single-bit code and 63, .noise at gc = 0 and 63, and the operating point at offset code 0, each single-bit code and -64, from which the offset step is fitted and a code more than half a step off its binary share fails the run). Each response is fitted by linear least squares on its relative error and each noise density by a white term plus a flicker term with its own exponent, and a fit whose residual exceeds 2% (25% for noise) fails the run. The model bench builds the model at each corner and compares its gain at 37 kHz with the transistors'. The model_trim bench builds it at 27 C and 1.8 V of the corner's process, trims it for coil sensitivities of 0.7 to 1.3 times nominal, and measures the flatness of the model built at the corner with the held codes.

## Trim register

The trim codes of both channels are held in a small register (rtl/trim_register.sv) that the chip writes from its register bus at 50 MHz. It has a synchronous, active-high reset, a 3-bit address and an 8-bit data bus. Its read data follow the address and the registers without a clock, so a read has no side effects. Reset loads the nominal codes of benches/codes.spice into both channels (GAIN_RESET, CORNER_RESET and OFFSET_RESET are parameters of the register) and clears LOCK, LOADED and REFUSED. After a reset, the chip's logic must reload the codes from its non-volatile storage and set LOCK again before readings are used, and LOADED tells it that the reload is complete.

| Address | Name | Bits | Access |
|---|---|---|---|
| 0 | GAIN | 5:0 gain code of channel x | read and write, writes refused while locked |
| 1 | CORNER | 3:0 corner code of channel x | read and write, writes refused while locked |
| 2 | CONTROL | 0 LOCK | writing 1 sets it and writing 0 has no effect, only reset clears it |
| 3 | STATUS | 0 LOADED, 1 REFUSED | read only |
| 4 | GAIN_Y | 5:0 gain code of channel y | read and write, writes refused while locked |
| 5 | CORNER_Y | 3:0 corner code of channel y | read and write, writes refused while locked |
| 6 | OFFSET | 7:0 offset code of channel x, bit 7 the sign and 6:0 the magnitude | read and write, writes refused while locked |
| 7 | OFFSET_Y | 7:0 offset code of channel y, as OFFSET | read and write, writes refused while locked |

LOADED is 1 while the register is locked, if all six codes were written since reset. REFUSED is set by a write to any of the six codes while locked, and stays set until reset. Unused bits read 0. The single channel uses addresses 0 to 3 and 6 alone. The offset bytes go to the pins as written, so 0x80 (minus zero) gives no offset, as 0x00 does.

| Port | Direction | Width | Use |
|---|---|---|---|
| clk | input | 1 | bus clock, 50 MHz |
| reset | input | 1 | synchronous reset, active high |
| address | input | 3 | register address |
| wdata | input | 8 | write data |
| write_enable | input | 1 | writes wdata to the addressed register at the rising clock edge |
| rdata | output | 8 | read data of the addressed register |
| gc | output | 6 | gain code, to gc0 to gc5 |
| fc | output | 4 | corner code, to fc0 to fc3 |
| gc_y | output | 6 | channel y's gain code, to gc0_y to gc5_y |
| fc_y | output | 4 | channel y's corner code, to fc0_y to fc3_y |
| oc | output | 8 | offset code, to oc0 to oc7 |
| oc_y | output | 8 | channel y's offset code, to oc0_y to oc7_y |
| locked | output | 1 | LOCK |
| loaded | output | 1 | LOADED |

The logic bench (tb/logic_bench.py) compiles two testbenches with Icarus Verilog. The first compares every output in every cycle with a reference model of its own, over directed sequences and then about 6000 cycles of random bus traffic with resets mixed in, from a fixed seed. It also checks that the register resets to the nominal codes of benches/codes.spice. The second starts from an unknown state, applies reset and counts the unknown output bits at every address over four cycles. A third part runs the register with ngspice's d_cosim (Icarus Verilog) on the code pins of two instances of the Verilog-A model, one a channel, built at tt, each with a 300 kHz tone on its primary current. The register resets to the nominal codes, then takes gain code 40 and offset code +40 for channel x and gain code 12 and offset code -25 for channel y from the bus and locks. Each channel's 300 kHz output amplitude before and after the writes must lie within 1% of the model's AC gain at those codes, each channel's output mean must move by its offset code times the model's offset step within 1%, and every code pin must sit at its written level. Its 42 checks join the testbench's. The co-simulation gives each channel's codes their own 18-bit port, because d_cosim stalls on a port wider than 32 bits. The flow bench (flow/trim_flow.py) runs the register through OpenROAD-flow-scripts on sky130hd with a 20 ns clock, repairing at a slow (ss, 100 C, 1.60 V) and a fast (ff, -40 C, 1.95 V) corner. OpenSTA then times the routed netlist with its extracted parasitics at each corner alone, with a 5% derate on cells and nets.

| Row | Limit | Value |
|---|---|---|
| Testbench failures | 0 | 0 |
| Testbench checks | at least 100 | 56196 |
| Unknown output bits after reset | 0 | 0 |
| Routing violations | 0 | 0 |
| Setup slack, slow corner | at least 0 ns | 8.34 ns |
| Hold slack, slow corner | at least 0 ns | 0.76 ns |
| Setup slack, fast corner | at least 0 ns | 10.79 ns |
| Hold slack, fast corner | at least 0 ns | 0.18 ns |

These figures come from the CI run of commit b332b76. The flow's die is 80 by 80 um, because the six codes no longer place at 60 by 60 um, and the flow takes about two minutes. The planted fault tests/faults/reset_keeps_lock.patch, a reset that leaves LOCK set, is caught by the logic bench.

## Using it

The tools must be on the path: ngspice 45 with its d_cosim code model, OpenVAF, Magic and netgen (which signoff runs), Python 3.11 with NumPy, pytest and the klayout module (and matplotlib for the datasheet plots), the SKY130 kit (sky130A) under `PDK_ROOT`, and `signoff`, the sign-off command. The trim register also needs Icarus Verilog, Yosys, OpenROAD, OpenSTA and KLayout, with OpenROAD-flow-scripts under `FLOW_HOME`. signoff is required: it runs every bench at every corner, checks the drawn core's DRC and LVS, extracts it, and holds each figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

On a fresh clone, two commands do the main work. To draw the core (build/gds/gmc_core.gds), check the two MIM rules that signoff's deck leaves out, and then trim the channel at tt and print its response and step figures, run

```
make channel
```

To run the tests, which are the unit tests of the measurements, the trim procedure, the MIM check and the logic and flow benches' report readers, then the layout, then `signoff run` on each configuration in signoff/ (the channel and the drawn core), run

```
make check
```

To draw the core alone, run `make layout`. To run the trim register's testbenches, or its flow and timing alone, once the core is drawn, run

```
signoff sim signoff/ortblend.toml logic --corner tt
signoff sim signoff/ortblend.toml flow --corner tt
```

CI runs `.ci/run`, which installs pytest, NumPy and the klayout module, checks that the simulators and the flow's tools are present, and then runs `make check`. The run whose figures are above (commit b332b76, on a clean clone with shared/ beside it, on an 8-core AMD EPYC machine as lscpu names it) took 17.9 minutes and 92.8 minutes of CPU time, user and system time of the whole run from /usr/bin/time. Three earlier whole runs on the same machine took 12.5 and 69.5 (commit 304a51a), 20.6 and 117.9 (d201877) and 18.5 and 106.5 minutes (2b0e9fc, the same code as d201877), so the machine's own speed moves by tens of percent between runs. A last run on commit 3cb205d, which adds an operating-point guard to the offset bench, ended green with the same verdicts in 20.9 minutes and 110.7 CPU minutes. At about twice the CPU time on the slower 2.0 GHz kind of machine, the last run comes to about 185 CPU minutes there, at or just over the 180 that CI must stay under, and it stays listed in signoff/pending.

The channel and two-axis fixtures start every operating point from the typical one, written as nodesets in benches/channel_nodesets.spice and benches/dual_nodesets.spice by `python3 benches/nodesets.py`. It solves each fixture again with every gain and corner bit flipped and the offset code at -127 and +127, and the channel fixture also at -40 C and 125 C. It leaves out each node that those codes move by more than 0.2 V or those temperatures by more than 0.15 V, together with the resistors' head nodes and the extraction's position-named nets. Run it again after you change a cell or the drawn core. ngspice ignores a nodeset on a node that no longer exists, with a warning, and a stale file then lets the operating points fall back to gmin stepping again, at several times the CPU time.

`make crossings` runs the trim, headroom, stab, startup and idd benches at the seven crossings of the specification's ranges that no locked corner covers, and writes doc/crossings.md. It takes about 37 minutes on 8 cores with two simulations at a time, and is not part of CI. `make picture` redraws doc/gmc_core_layout.png from the layout.

`make records` runs the long records that CI does not make and writes them to doc/records/. They are the trimmed response and the 1 A step at the five corners, the 1 kHz sensitivity from -40 to 125 C at tt, ss_hot and ff_cold, the linearity at a 10 A primary current at the five corners, the output noise spectrum at ss_hot, and, on the model built at each corner, the linearity over 1 to 15 A and 1 kHz to 1 MHz with the overload recovery, checked against the transistor points, and the trim of 1000 model parts. Each record is one entry in the table of records/run.py, which runs its benches through `signoff sim` with signoff/records/ortblend_records.toml (never read by make check), two simulations at a time and with signoff's fixed seeds, and keeps each run in build/records/. Every file written begins with a line that names the command, the runs and the commit, and a run that fails is written down with its reason. To run some records only, use `python3 -m records.run NAME ...`. The records on the transistors took 25 minutes on 8 cores shared with other work (49 minutes of CPU time), and the model record 18.3 minutes on its own (model cards at the five corners, two at a time, then the linearity sweeps, the core's mismatch run and the 1000 parts, four at a time).

`make datasheet` draws the datasheet plots in doc/plots/ (640 by 400 pixels) from the committed CSVs alone, and installs matplotlib first if it is missing. The datasheet itself is doc/datasheet.md.

### CI time

The table gives each bench's CPU time for one run and the number of runs that `make check` makes of it, from the rows' corners and samples, the locked corners and the faults. Each bench was run through `signoff sim` on the 8-core machine, on commit 79de4f4 and on the changes below side by side at the same time, so that both saw the same load, and the 13 s that each `signoff sim` spends on its netlists, which a whole run spends once, is left out. A bench's time is the mean of the corners that were run (tt with ss_hot, ss_cold or ff_cold for the trim, the model benches, the headroom, the clamp and the noise), and the mismatch rows are timed over four samples. Other sessions, a whole CI run among them, shared the machine, so a figure moves by about 10% between runs. The benches whose decks and fixtures did not change (the distortion, the start-up benches, the loop stability, the logic and the flow) were run once and keep that figure.

| Bench | Runs | CPU s a run, 79de4f4 | CPU s a run, now | CPU min in CI, 79de4f4 | CPU min in CI, now |
|---|---|---|---|---|---|
| trim | 5 | 157 | 113 | 13.1 | 9.4 |
| dual_xtalk | 60 | 12 | 9 | 11.8 | 9.2 |
| dual_trim | 1 | 687 | 525 | 11.4 | 8.8 |
| offset | 30 | 23 | 8 | 11.4 | 4.0 |
| thd | 5 | 95 | 95 | 7.9 | 7.9 |
| model_trim | 10 | 35 | 21 | 5.9 | 3.5 |
| dual_startup | 5 | 64 | 64 | 5.3 | 5.3 |
| dual_overload | 2 | 138 | 134 | 4.6 | 4.5 |
| headroom | 5 | 40 | 33 | 3.3 | 2.8 |
| startup | 5 | 32 | 32 | 2.6 | 2.6 |
| flow | 1 | 157 | 157 | 2.6 | 2.6 |
| wakeup | 10 | 15 | 15 | 2.6 | 2.6 |
| psrr | 30 | 5 | 5 | 2.4 | 2.3 |
| model | 5 | 23 | 19 | 2.0 | 1.6 |
| clamp | 5 | 21 | 21 | 1.7 | 1.7 |
| func | 2 | 41 | 41 | 1.4 | 1.4 |
| stab | 5 | 11 | 11 | 0.9 | 0.9 |
| offdac | 3 | 10 | 9 | 0.5 | 0.4 |
| dual_idd | 2 | 15 | 15 | 0.5 | 0.5 |
| logic | 2 | 15 | 15 | 0.5 | 0.5 |
| noise | 5 | 4 | 3 | 0.4 | 0.3 |
| idd_off | 2 | 7 | 7 | 0.2 | 0.2 |
| idd | 1 | 6 | 6 | 0.1 | 0.1 |
| All benches | | | | 93.1 | 73.0 |

The benches take 22% less CPU time. The tests take 17 s, the layout 2 s and the core's own mismatch row about a minute, and the rest of a whole run (signoff's DRC, LVS and extraction of the core in both configurations, and the copies of the project that the faults run in) was not timed alone. Against the 92.8 CPU minutes of the run of b332b76 that rest comes to about 7 minutes, which puts a whole run at about 74 CPU minutes at that run's speed and about 88 at the speed of the run of 3cb205d (110.7), so 148 to 177 on the slower kind of machine. A whole run has not been made on these changes, and the estimate leaves out the benches added after 79de4f4.

Most of the saving comes from the operating points. The nodesets no longer hold the nodes that the codes drive, nor on the channel the one node that the temperature range moves far, so the trim captures and the trim's runs at ff_cold, the offset bench at -40 C and 125 C and the noise run at code -127 no longer fall back to gmin stepping, and with fewer nodesets each Newton iteration before they are released costs less (see the failure notes). The characterisation starts its amplifier deck from its own levels at the ss process, model_trim builds one model at tt where it built two identical ones, the clamp bench starts from the fixture's nodesets, the headroom transient runs four tone periods before the two it judges, and the supply rejection deck moves its gain code by alter. Every figure of these benches is unchanged at tt and at a second corner, the two-axis crosstalk on all eight samples tried, except where an operating point now converges by another path. There the offset bench's best samples moved by up to 0.0011 mA and the supply rejection's best sample at 1 MHz by 0.02 dB, while the worst of each row is unchanged.

signoff starts a run's benches in the order of their rows, eight at a time. The two-axis trim takes about 4 minutes of wall time here, with its two channels in two ngspice processes, and its rows stood late in signoff/ortblend.toml. In a model of that schedule from the times above, it started about 7 minutes into the spec rows and ran alone for the last 2. Its rows now come first among the project's own rows, where it starts after about 3.5 minutes and ends before the others, and the spec rows take about 8.6 minutes of wall time here in place of 10.4 (twice that on the slower kind of machine).

## Pins

| Pin | Type | Range and use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 125 C |
| iref | analog input | 10 uA sunk by the macro from a reference that is flat with temperature |
| hp, hn | analog input | Hall plate, +-100 mV differential at full scale, common mode 0.95 to 1.1 V |
| cp, cn | analog input | pick-up coil, through the coil protection (cells/coil_clamp.spice) and biased to VCM inside the macro through 250 kOhm res_high_po |
| outp, outn | analog output | +-0.4 V differential at full scale, common mode VCM, for 5 pF on each pin and 50 kOhm across |
| fc0 to fc3 | static digital input | corner code, 0 to 15 |
| gc0 to gc5 | static digital input | gain code, 0 to 63 |
| oc0 to oc7 | static digital input | offset code, -127 to +127 in sign and magnitude: oc0 to oc6 the magnitude, oc7 set for a negative code, which lowers outp - outn |
| en | static digital input | enable, active high; low turns the channel off and pulls outp and outn to vss |

The nominal codes are gc = 24, fc = 7 and offset code 0. They are the codes that the trim sets on the typical chain with the nominal bench sensors, and they are stated once, in benches/codes.spice.

The two-axis macro ortblend_xy (cells/ortblend_xy.spice) has the same pins for each of its channels, with the suffix _x or _y (hp_x, cp_y, gc0_x, en_y and so on), and shares vdd, vss and iref. The bias's reference mirror and iref stop only when both en_x and en_y are low. Its benches use benches/fixture_xy.spice, which puts 1 Ohm and 1 nH in each supply line, and benches/codes_xy.spice, which holds both channels' nominal codes.

## Trim

The trim runs once per part at 27 C and 1.8 V and drives a tone on the primary current. It takes the 1 kHz amplitude as the reference and the capture's mean as the output offset, and sets the offset code from that mean before the gain search. It then searches the gain code until the 300 kHz amplitude equals the reference, then the corner code until the 37 kHz amplitude equals it, and repeats the pair until neither code moves, in three passes at most, each search stepping by secant on the code's monotonic law. The coil stage's offset passes through the coil gain array, so the offset moves with the gain code, and the procedure sets the offset code again at the final gain code from the newest capture there, with the part's own step once two captures at one gain code give it. That costs no capture when both exist, and two at most. A capture that is not finite, is shorter than four periods, clips, holds no tone at the asked frequency or fits with more than 5% residual raises an error, and the codes are left as they were. The procedure (trim/procedure.py) reaches the part through a device interface with four back ends: the transistor channel in ngspice (trim/spice_device.py), one channel of the two-axis macro in ngspice with the other channel's codes held (trim/dual_device.py), the Verilog-A model in ngspice (trim/model_device.py) and a synthetic device for the tests. Where a gain code comes back with another corner code, the procedure takes the 300 kHz error at that pair from a capture at the same gain code and its learned slope, so that a part lying half way between two gain codes does not spend its captures swapping both codes.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, coil_clamp, ota_hall, ota_deg, capbank4, gmc_core, garray6, offdac, outamp and the top levels ortblend and ortblend_xy |
| layout/ | the klayout.db script of the drawn core: unit devices, the gm-C stages, the capacitor array and their assembly, with the MIM rule check and the picture |
| benches/ | ngspice decks, the bench sensors, the channel fixture, the core's own bench, the record benches, the trim and model benches, short post scripts with the loop-gain and start-up measurements, the headroom bench and the crossings runner |
| records/ | the records runner, the records on the model and the datasheet plots |
| trim/ | the trim procedure, its measurements and its device back ends |
| model/ | the Verilog-A model of the channel and its characterisation from block runs |
| signoff/ | the configurations of the channel and of the drawn core, the copies of the locked limits, the crossings and records configurations and pending |
| rtl/ | the trim register in SystemVerilog |
| tb/ | the trim register's testbench, its reset test and the logic bench |
| flow/ | the trim register's ORFS configuration, constraints, timing script and the flow bench |
| tests/ | pytest tests, with planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the failure log, the crossings record, the layout picture, the records (doc/records/) and the datasheet plots (doc/plots/) |

The design review, with the test or run that covers each finding, is in doc/design_review.rst. Design failures met on the way, with cause and fix, are in doc/failures.md.

## References

Galvanically Isolated, Wide-Band Current Sensors (doctoral dissertation), chapter 4, Readout Circuit, section 4.2.1, Frequency Response, and chapter 5, section 5.1.1, Input models.

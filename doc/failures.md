# Design failures

Each entry gives what failed, its cause and its fix, in the order met. The figures come from the block and channel testbenches run on the schematic while each block was designed, at tt unless a corner is named.

## Bias

- **PMOS diode near the supply rail.** A pfet_01v8 diode of w = 4, l = 4 needed a source-gate voltage of 1.55 V at 10 uA, so the PMOS reference sat at 0.25 V and had no room at 1.62 V. The kit's pfet_01v8 has a threshold near 1 V at long channels. Every PMOS mirror in the bias now uses pfet_01v8_lvt (w = 8, l = 2, about 0.6 V).
- **Common-mode reference low.** A 31 kOhm resistor over the lvt diode gave 0.94 V instead of 1.0 V. The resistor is now 120 um long (39 kOhm).

## gm-C stages

- **Mirror ratios off by 12 to 22%.** Mirrors mixed widths that fall into different model bins (w = 2 against w = 8), so the output common mode sat at 0.92 V. Every mirror is now built from one unit geometry, as separate instances.
- **Common-mode sense tail in triode.** The sense pair had one tail and split resistors, whose 0.14 V drop left the tail at 0.26 V. Each sense pair now has two tails with the resistor between the sources.
- **Flicker noise.** vh noise was 100 uV, mostly flicker from small tail and load units (NMOS w = 1, l = 4, PMOS w = 1, l = 2). The units are now NMOS w = 10, l = 8 and PMOS w = 8, l = 4.
- **Thermal noise floor.** The floor stayed near 31 uV, because the kit's MOS channel noise is about 2.1 times 4kT gm on one unit. Every current source now has a source resistor, and the input pair was widened to w = 120 to free tail headroom.
- **Stage gain drifting.** The Hall gain came out at 1.77 and then 1.88, because each change moved the output conductance and so the node conductance. The degeneration resistor was retuned after each change.
- **False common-mode loop gain.** Voltage injection alone showed a plateau of about 8 above 10 MHz, because the load-gate capacitance at the loop's gate side is not much larger than the degenerated diode impedance at its driver. Loops are now measured by double injection (voltage and current).
- **Loss loop without a crossing.** The loss OTA's own common-mode loop has a peak gain of 0.08, because the coil input OTA's loop holds the shared node. It cannot oscillate and has no unity crossing, so its phase margin is printed as 180 degrees, and the measurement fails if the peak gain is below 0.01 (no loop found).
- **Load headroom at ss_hot.** The first full run gave 30.9 mV beyond saturation on the Hall OTA's PMOS loads at ss_hot (res high, 125 C, 1.62 V), against 50 mV, and 351 uV of output noise against 350 uV. The PMOS units went from w = 8 to w = 16 (lower Vdsat) and the NMOS units from w = 10, l = 8 to w = 20, l = 16 (same Vdsat, a quarter of the flicker noise power), for 83.6 mV and 348 uV there.

## Output amplifier and gain array

- **PMOS in triode.** The first cut used pfet_01v8, whose threshold is about 1.0 V in this kit, so the common-mode pair fell into triode and the output sat at 1.16 V. Every PMOS is now pfet_01v8_lvt.
- **Output common mode off by 40 to 80 mV.** The tail ran 6 to 9% high against its loads. The loads were re-ratioed so that the common-mode loop's share sits near the balance of its pair, with matching lengths on diodes and mirrors. The offset is now about 1 mV at tt and 21 mV at ss_cold.
- **Low loop gain.** The DC loop gain was 53 dB (closed-loop gain about 1.98), from short PMOS loads near triode and a short output PMOS. Loads went to l = 2 and the output PMOS to w = 80, l = 1, for about 60 dB.
- **Phase margin at gc = 0.** The differential margin was 46 degrees, from a summing-node pole near crossover, since each array adds up to 1.2 pF of switch capacitance per side. A 0.13 pF capacitor across each feedback resistor brings it to 73 degrees.
- **Amplifier noise.** The amplifier's own noise was 98 uV at gc = 63. The tail went from 120 to 200 uA and the input pair to w = 120, l = 0.6, in weak inversion, for 58 uV.
- **Array top code short.** Switch resistance pulled code 63 below 2.2 of nominal. The 2R legs now include the switch, a dummy switch sits in the termination leg, and the ladder arm is 55.8 kOhm, for 0.444 to 2.208.

## Benches

- **ngspice returns one row for a two-point linear sweep.** `ac lin 2 1k 300k` gave only 1 kHz, so the gain search saw no 300 kHz point. The searches take three linear points.
- **Vectors lost between analyses.** A vector made with `let` lives in the plot of its analysis, so the next analysis hid it and the gain search failed. Values that outlive an analysis are held in control variables.
- **Initial condition on a port node.** `.ic v(xdut.xcore.vcp)` failed with a syntax error, because a subcircuit port takes the name of the net it joins (xdut.vcp). The benches probe port nets by their parent names.

## Corners and the drawn core

- **Output amplifier loads in triode at ff_hot.** At ff, 125 C, 1.62 V the first-stage PMOS loads sat 43 mV inside triode (headroom bench, schematic), because the output stage's source-gate voltage is smallest there. Doubling the width of every load and its diode brought the margin to 53 mV but cost the output common-mode loop 7 degrees (57.6 to 50.4 at ff_hot), since the wider mirror gates slowed its diode node. The fixed loads and their reference are now twice as wide and the common-mode loads and their diodes half as long, for 53.4 mV and 68 degrees at ff_hot on the schematic.
- **Device probes on an extracted block.** The headroom deck read vds and vdsat of schematic instances, and a drawn block's netlist renumbers its devices. The headroom bench now finds each listed device in the simulated netlist by its model, gate and drain-source nets.
- **A bench hid a cell.** With benches/gmc_core.spice present, ngspice found it in place of cells/gmc_core.spice when the channel fixture included the top level, and the bench's second iref source stopped the run. The top level includes its blocks by their path under cells/.
- **First DRC runs of the stages.** met1 below its minimum area on the tap landings, diffusion more than 15 um from a tap (LU.2, LU.3) and a gate contact too close to p-diffusion (licon.9 with psdm.5a). Tap columns now stand in every gap between MOS units, the landings are larger and the diffusion moved 50 nm.
- **Gate contacts short of licon.15.** The MOS unit drew npc only as wide as its gate, and 0.27 um across the shared pad of short gates, so it reached 0.05 um beyond a gate's poly licon (0.09 um at l = 0.35) where the kit's rules ask 0.1 um (licon.15). The kit's sky130A.lydrc holds that rule in its front-end part, which it ships switched off; the deck that signoff runs checks npc around poly licons at 0.045 um and inside areaid:core only, and Magic reads no npc from a GDS and makes its own when it writes one. Each gate contact's npc now reaches 0.1 um beyond its licon on every side, and tests/test_units.py checks that for every branch of the gate contact.
- **MIM rules not run.** The kit's sky130A.lydrc holds capm.6 and capm.10 in its front-end part, which it ships switched off, and signoff's deck has neither, so a known-answer test of an oversized unit passed through the kit's deck. layout/check_capm.py checks both rules directly and has its own known-answer tests.
- **Two libraries for one resistor.** The kit's libs.tech/ngspice library makes res_high_po_0p35, which Magic extracts for every 0.35 um resistor, a discrete model about 14% above res_high_po at w = 0.35. The combined library that signoff loads wraps res_high_po, so the drawn segment lengths follow it. LVS compares the summed length of a series chain within 1%, so each chain is shortened by at most 0.9% to make up its extra heads.
- **Noise margin not freed (design review D3).** At ss_hot and gc = 63 the output noise is 347.7 uV on the extracted core (CI run of the drawn core, .noise of the noise bench). The two gain arrays carry 71% of the noise power (coil array 232.8 uV, Hall array 178.8 uV), then the core's resistors (109.2 uV), the feedback resistors (100.4 uV), the core's transistors (85.0 uV) and the amplifier's transistors (73.6 uV). Raising the output amplifier's tail from 200 to 300 uA gave 346.9 uV on the schematic. The arrays' noise current is set by the signal current they carry from a +-100 mV swing at vh and vc, so freeing 30 uV needs about 30% more swing there, with the arrays, the loss transconductors and the capacitors rescaled to keep the corners. The headroom at ff_hot (57.6 mV against 50 mV) does not allow that in the present core. The arrays also make up about 80% of each stage node's conductance (11.2 of 13.9 uS differential, model card at tt), so wider arrays load the node they read and raise the noise over the signal, and narrower ones need the core's transconductors and capacitors rescaled and redrawn. Taking the output amplifier's transistors and feedback resistors out of the sum entirely would leave 324.7 uV, so no change to the output amplifier alone frees 30 uV. The finding stays closed without a fix, and the noise row is met.
- **Bias that needed an ideal reference to start.** With the reference current given a PMOS mirror's compliance, so that iref can no longer rise above vdd, the channel never started at any corner: the loop through vpb and vcasn rests with no current. The ideal current source had charged iref far above vdd until leakage started the loop, which also made the start-up deck's time steps collapse near the end of the supply ramp at ff_cold, ss_cold and sf, -40 C. The bias now has a start-up branch (a weak pull-up, a kick device on vpb, and a device that turns the kick off once vcasn rises, about 2.5 uA), and the code pins rise with the supply through 1 kOhm, as a register's outputs would.

## Model and trim register

- **Stage fits with a negative late term.** A gain over two real poles fitted the Hall and coil stages with a negative second-order term and 0.8% residual, because their phase turns back above a few MHz. The stages have a zero near 14 MHz from the input pairs' feed-forward, so the form is now a gain with one zero over two poles, which fits within 0.25% from 10 Hz to 5 MHz.
- **Output amplifier fit above 2 MHz.** A gain over a second-order denominator missed the output amplifier's response by 2.15% at ff_hot when fitted up to 3 MHz, past the 2% the characterisation allows. The fit band ends at 2 MHz, twice the bandwidth row's frequency, where it stays within 0.9%.
- **Noise fits with a fixed 1/f term.** The output amplifier's low-frequency noise falls as f^-1.16, so a 1/f term missed it by 32%. Each noise source now fits its own exponent.
- **Operating point lost at fractional knees.** The model's coil input took pow(abs(x), k), whose derivative is not finite at zero drive for a k that is not whole, so ngspice's operating point failed at ss_cold (k = 7.25). The power now takes x^2 plus a floor of 1e-12.
- **Trim out of captures on the model.** At ff_hot with the coil 15% above nominal, the part lies half way between gain codes 11 and 12 (300 kHz errors of -1.96% and +1.91%), and one gain code moves the best corner code by about 1.6. The trim swapped both codes between passes and stopped at its tenth capture. When a gain code returns with another corner code, the procedure now takes the 300 kHz error at the new pair from a capture at the same gain code and its learned slopes, in place of a new capture, and finishes in nine.
- **Co-simulated code bits reversed.** d_cosim takes the first node of a vector as its most significant bit, so the register's gain code reached the pins backwards. The deck lists the code pins from fc3 down to gc0.
- **One analog time point a clock edge.** A 50 MHz clock through the whole 300 us co-simulation forced 320,000 time points (3 minutes). The clock runs in bursts around reset and the write, and the run takes seconds.
- **A capture a hair short of four periods.** One of the 1000 model parts failed its trim because a 37 kHz capture held 4.00 periods by the fit's count and less than four by its floor. ngspice's first saved point after the start time can fall up to one time step late, and the stop time was written with six digits. Captures now run two steps past four periods, and the stop time is written with nine digits.
- **A planted fault that the sign-off did not count.** With the coil array's top bit wired to gc4, the model_trim bench stopped on the first part whose trim did not finish, so the row gave no value at any corner, and signoff counts a fault as caught only when a measured row goes from pass to fail. A part whose trim does not finish is a real outcome, so the bench now measures such a part with the codes it kept and counts it in a row of its own (model_trim_finished, at most 0). Under the fault the bench gives 6.62 dB at tt, with four of five parts unfinished.
- **Coil input sweep taking minutes.** Under signoff's start-up file, which selects ngspice's HSPICE compatibility mode, the coil input's dc sweep needed gmin stepping at each of its 201 points and took about 3 minutes a build, twice in every model_trim run, where the same deck without that mode takes 8 s. The sweep is now a 2 ms ramp in a transient, about 5 s in that mode with the same fit (27.61 uS and 20.34 uA), and the coil outputs are shorted together rather than each held at the common mode, so both common-mode loops keep their node.

## Coil input protection and the second channel

- **Clamp diode that ngspice cannot solve.** With the kit's plain pd2nw diode on each coil line, the operating point either failed or settled both lines near 0.08 V and pulled VCM from 1.0 to 0.75 V, although the diode's own current printed as picoamps. The kit gives that model a 600 pOhm series resistance, so ngspice adds an internal node with about 1.7 GS to ground through the junction, and its currents are lost to rounding. A 250 kOhm source into the diode alone shows it. The kit's ESD variants of both diodes carry their 1.1 Ohm series resistor outside the junction model and solve normally, so coil_clamp uses them.
- **Gate filter that cost half the bandwidth.** The first cut held the gates back with 1.6 kOhm and 18.6 pF across them (60 ns) behind rail diodes alone. It kept the gates in range at every corner (104 mV to spare at ff_cold), but cut the trimmed bandwidth at ss_hot from 2.92 to 1.09 MHz and raised the flatness there to 0.88 dB (trim bench, schematic clamp). The rail diodes leave each line about 1.0 V beyond its rail at -40 C, so the filter had to hold a 2 V step for the whole edge, and with 9.3 pF the gates went 349 mV out of range at ff_cold. Two diodes in series each way across the lines now hold the lines within about 2.1 V of each other, so a 9.3 pF filter suffices: 110.7 mV to spare at ss_cold and 1.79 MHz at ss_hot. The same diodes placed across the gates instead of the lines left only 29 mV.
- **Gates out of range for slower edges.** A 10 A step with an edge of 100 to 400 ns at -40 C and 1.62 V takes the highest gate up to 108 mV above vdd + 0.3 V (clamp bench with the edge swept, coil at 1.3 times M). Such an edge gives 2 to 9 V of EMF for long enough that the filter passes it, and the clamp across the lines then sets the gates at about VCM plus 1.05 V, while the limit at 1.62 V is VCM plus 0.92 V. One diode each way would hold them, but at 125 C it conducts within the coil input's linear range (0.87 V of EMF at ss_hot), and larger diodes do the same. The 50 ns edge of the specification's fault case and faster ones are held at every corner, as is any EMF below about 1.9 V. It stays listed in signoff/pending.
- **Supply current of the single channel.** The second VCM leg in the bias runs in the single channel too, because it has no pin to turn it off, and adds its 10 uA (0.686 to 0.696 mA at tt, idd bench). The per-channel enable of the next piece of work turns it off.
- **Clamp run that stalled.** In the clamp record, the run at ff_cold with a 200 ns edge was still in its transient after 11 CPU minutes, where the other runs take under one, and was stopped. The trapezoidal rule rings on the clamp diodes' edges and ngspice kept cutting its step. With Gear integration the same run takes 1.3 minutes, so the clamp bench uses Gear at every corner, and the record was run again whole.
- **Two-axis start-up too costly for CI.** The first two-axis start-up deck ran both coil-node starts of the single channel's bench, two 160 us runs at a 20 ns step, and took 3.9 CPU minutes at tt, 20 over five corners. The two channels are identical, so one run now starts channel x's coil nodes at vss and channel y's at vdd, for 140 us at a 40 ns step, 1.0 to 1.4 CPU minutes a corner with the same 19.84 us at tt and ss_cold.

## Enable and offset code

- **Offset code leaking at 125 C.** The first offset DAC switched each bit's drain onto the bus through an lvt PMOS. At 125 C the seven off switches leaked about 240 nA into the summing node, which moved the zero-code output from 8 mV at 27 C to 57 mV (channel operating points at tt). The bit sources are now regular-threshold devices switched at the gate, with their drains tied to the bus, so an off bit sits at zero gate drive and leaks nothing.
- **Bit weights off by half.** With each bit drawn as one device of 2^k times the least significant width, bit 0 weighed 1.5 steps, because the kit's narrow-width effect gives a 2 um device about twice the current per um of a wide one (a 2 um and an 8 um PMOS at the same gate voltage, 4.8 and 9.6 nA). Every ratio in the DAC is now a count of identical units (m and mult on one unit device), and the bits are binary within 0.003 of a step at every corner (model characterisation).
- **Step that drifted by half over temperature.** The DAC's reference first copied the output amplifier's 10 uA diode at four times its length, for 2.5 uA. That length ratio moved the step from 0.66 mV at ss_cold to 1.00 mV at ss_hot. The copy now repeats the diode exactly (10 uA) and the division is by unit counts, so the step follows the feedback resistors alone: 0.96 mV at tt, 0.84 mV at ff_hot and 1.16 mV at ss_hot.
- **Supply rejection lost to the DAC's drains.** The 127 source drains on the bus put their junction capacitance to the well, which sits at vdd, on one summing node only, and the bus carried about 2.5 nA of junction leakage at 125 C into the same node. Supply rejection fell to 35.8 dB at 100 kHz and 16.6 dB at 1 MHz over mismatch, and code 0 read +0.45 mV at ff_hot. An off copy of the array's drains now sits on the other summing node, switched with the sign, so both the capacitance and the leak are common mode (56.8 and 57.0 dB at tt without mismatch).
- **Reference starved at ss, -40 C.** The power-down switch in the iref path was first a single NMOS. Its source sits at the mirror's 0.8 V, so at ss, -40 C and 1.62 V its gate drive was near its threshold, the pin rose to 1.58 V and the chip's reference source delivered 6.8 uA instead of 10 uA. The supply current fell to 0.475 mA and the clamp row read 264 mV where it had read 112 mV. The switch is now a transmission gate, and the pin sits 25 mV above the mirror at ss_cold.
- **Enable edge kicking the other channel.** The holds that pull a disabled channel's cascode and VCM gates to their rails conduct against the transmission gates for a moment at each edge of en, and a strong hold pulled the shared vcasn down. Channel x's reading jumped by 1.28 mV when channel y was disabled (dual_overload bench at tt, limit 2 mV). The holds are now long, weak devices, and the jump is 0.42 mV.
- **Co-simulation that stalled.** With all 36 code bits of both channels on one Icarus output port, ngspice's d_cosim stalled and the logic bench ran into its 20 minute limit. The link stalls once a port is wider than 32 bits, so each channel has its own 18-bit port.
- **Operating points found in a dozen gmin steps.** Every channel deck and every trim capture reached its operating point only through gmin stepping, about 1600 Newton iterations each, because the channel fixture set no starting levels (the two-axis decks set their own). Nine levels at the channel's main nodes brought tt to 64 iterations, but ss_cold, ss_hot, ff_cold and most mismatch samples still fell back to gmin stepping, 45 of the 60 two-axis crosstalk runs among them, and no other small set of levels helped. The fixtures now start from the whole typical operating point, every node inside the macro, which benches/nodesets.py writes. A mismatch sample at ss_hot then converges in 12 iterations where it took 1689, and none of the 60 crosstalk runs falls back.
- **Enable low during a DC sweep.** The enable drive first rose with a function of time, and ngspice hands time the sweep value during a DC sweep, so the headroom bench's sweep of the primary from -10 to 10 A turned the channel off at its middle point and printed margins of -428 mV. The edge is now a PWL source.
- **Offset trim steps a millivolt apart.** With the default relative tolerance, successive operating points of a mismatch sample differed by about 1 mV at the output, more than a code step, so the offset bench's trim of one sample jumped 3 mV between two neighbouring codes and left 54 mA. The bench runs at a relative tolerance of 1e-5, where the steps are 1 mV each.
- **Offset drift of one sample.** With the code's current flat, from iref, its step at the output follows the feedback resistors and grows 7.7% in A at 125 C, while the raw offset of most samples barely moves (sample 3 of the offset bench moves -8 mA in A with the code at 0). Sample 3, trimmed to code -26, then drifted 61.7 mA at 125 C against the 50 mA row. From the same samples' operating points, a step flat in volts would leave at most 23.3 mA, but the macro has no voltage reference to make one. The DAC's PMOS diode instead got a source resistor, which lifts the units' current by exp(I R / n kT/q) and lifts it less as the part warms. Three drops were run over the 30 samples, with the diode's unit count raised to keep the step: 6.7 mV (54.4 mA worst), 11.7 mV (51.0 mA) and 16 mV (48.0 mA). The cell keeps 19 mV, 45.4 mA worst (sample 3 at 125 C; 45.8 mA in the CI run of b332b76), where the cold side of the samples with the largest codes starts to grow (sample 9, -31 mA at -40 C).
- **Noise of the offset code's sources.** The code's sources run in weak inversion, so their shot noise goes to the output through the 200 kOhm feedback resistors. At ss_hot and gc = 63 the output noise is 348.95 uV at code 0 and 370.9 uV at code -127 (noise bench), so only codes within about +-5 keep the noise under 350 uV there. Any current source that carries the correction adds about as much, and a resistive one that stays on adds more at code 0, so the noise row is held at the nominal code 0 and the figure at the full code is printed beside it.

## Bias share and sensitivity drift

- **Share alone leaves the low-supply corners.** With two thirds of each gm-C bias from the share, the Hall stage's gain over temperature at 1.8 V became flat within 0.2% at every process, but the drift row still read -2.52% at ss_hot and -1.70% at ff_hot (drift bench, extracted core, before the changes below), against -3.35% and -2.63% without the share. Feeding the Hall stage alone from 1.8 V while the rest ran at 1.62 V removed 0.85% of it, and feeding its PMOS loads and their mirror alone removed all of that. At 1.62 V the loads keep only about 0.37 V across them, and their output conductance at 125 C rises from 5.5e-8 to 1.3e-7 S a unit.
- **Wider loads made it worse.** Doubling the load width at the same length (32/4) moved ss_hot from -2.52% to -3.22%, because the output conductance grows with the width faster than the saturation voltage falls. Doubling both (32/8) gave -1.47%, and 48/12 no more (-1.45%), since the units then sit at the edge of saturation, where length no longer helps.
- **Less degeneration on the loads.** Two thirds of the loads' source resistors gave the loads 60 mV more, but lost more of their (1 + gm R) boost: -2.10% at ss_hot, and 350.48 uV of noise. Four thirds gave -1.19% at ss_hot and -2.24% at ff_hot, where the loads then ran short.
- **Share through the whole stage bias cost headroom at ff_hot.** The share reaches each stage through its ib pin, so the sense and feedback tails carry it too. At ff_hot (share 1.52 times its 27 C tt value) the share outputs in the bias read -35 mV, the common-mode sense tails 0 mV and the feedback and loss tails 27 to 32 mV (headroom bench, schematic). The sense and reference devices were widened from 4 to 16 um and the feedback and loss devices from 10 to 40 um, which lowers their gate-source voltage by about n kT/q ln 4. The share outputs got 90 mV of source drop, and the bias cascode gate was raised.
- **Higher VCM for the coil tails.** Raising VCM by 20 mV gave the coil input tails their 50 mV at ff_hot but moved ss_hot to -3.24%, so it was taken back. The input pairs were widened from 120 to 180 um instead.
- **Hall output common mode moved below VCM.** The Hall stage's sense devices are now four times as wide as their reference devices, so its outputs settle about n kT/q ln 4 (45 to 60 mV) below VCM and the loads gain that much. The feedback devices were widened to 160 um to keep their tails' margin. That took ss_hot from -2.68% to -1.54%.
- **Longer loads and the Hall common-mode loop.** Loads of 32/8 then reached -1.02% at ss_hot, but their gate capacitance cut the Hall common-mode loop's phase margin to 45.0 degrees at ff_hot. Loads of 24/6 keep 54.2 degrees and give -1.10% (schematic) and -1.13% (extracted).
- **Output amplifier's loop gain.** At ff and 125 C the amplifier's closed-loop gain falls 0.63%, because its loop gain falls from about 160 to 86 (an ideal amplifier in its place gives 0.00%). A first stage of 200/1 input devices and loads twice as long moved ff_hot from -1.55% to -1.42% and cut the differential phase margin at ff_hot from 60 to 51 degrees, so it was not kept.
- **Share that starts alone.** From the supply-up start with every node at zero and the share's PMOS gate at vdd, the share cell starts within 10 us with its start-up branch disabled, because at these currents the eight-unit device leaks eight times more than the diode. A held-off start-up therefore shows only when the cell rests in its zero state at the operating point, which it does while disabled: after en rises, the share stays off and the amplitude reads 0.88 at ss_cold. The planted fault is judged on the wake-up amplitude row.
- **Offset drift under the share.** With two thirds of each bias from the share and the offset code fed from the same mix, the offset drift of a held code reached 136.8 mA (sample 8 at 125 C, offset bench, 16 of 30 samples over 50 mA). The stage offsets grow with the share, but part of each sample's offset stays flat: the bench Hall plate's 0.2 A and the thresholds. Replaying each sample's offset and code step at the three temperatures, no single temperature law of the code's step brought the worst sample under 107 mA. With a third of each bias from the share the best law reached 46.9 to 49.7 mA depending on the sample draw, and the runs gave 99.6 mA (mix-fed code), 104.0 mA (mix-fed, 25 mV source resistor) and 57.5 mA (iref-fed, 9.6 mV source resistor). The share is now a quarter of each bias, with the code on iref and the 9.6 mV resistor: 38.6 mA in that run, and 44.1 mA in the CI run of 40e250d, whose redrawn core gives other mismatch draws.
- **Start-up measure and the Hall common mode.** The start-up and wake-up measures judged each stage's common mode against VCM, so with the Hall outputs settling 60 to 80 mV below VCM every start read as never settled (160 us). Each common mode is now judged against its own final level, and a final level more than 150 mV from VCM counts as a stuck loop.
- **Enable edge with the share.** The share's diode line is shared by both channels, and each channel's share outputs stop with its cascode gate. Disabling and enabling channel y now moves channel x's reading by 1.45 mV at tt (0.42 mV before the share, dual_overload bench, limit 2 mV).
- **Wide devices drawn as one tall finger.** With the sense devices at 64 um, the Hall feedback devices at 160 um and the loads at 24 um, the core's script drew each as a single finger as tall as its width, and the core grew from 738 to 1049 um in height (0.715 mm2). The script now draws any device wider than 20 um as fingers of at most 20 um, which gives 759.95 um (0.518 mm2), DRC and LVS clean.
- **Trim record past its step.** The trim record's writer still read the 1 A step on a grid from 0 to 80 us with the edge at 20 us, after the trim bench's step had been moved to start at 5 us and stop at 45 us, so every corner of the record failed ("the grid 0 to 80 runs past the record 0 to 45", and ff_hot never settled to 1% within 40 us). The writer now takes the step window from the trim bench, and the step runs to 85 us, so the 1% settling has 80 us after the edge.
- **Headroom list after a unit was removed.** The headroom bench named xbias.xms6, the share output of the offset code, after the offset code went back to iref, and a whole signoff run of the channel before the CI run gave no headroom figure at any corner. The list now names the bias devices that remain.

## Drawn leaves

- **Short gates with touching pins.** The unit drawing put the source, gate and drain pins of a 0.15 um gate 0.23 um apart, so their met1 overlapped and a drawn inverter would have shorted its input to its output. A gate shorter than 0.52 um now keeps its contacts far enough out for the three pins to sit 0.415 um apart at the bottom edge. The core has no such device and its geometry did not change.
- **Offset DAC ports in one net.** The DAC's port pins were 1.0 um wide at a 0.8 um pitch, so they merged at the top edge and LVS found every port on one net. The port risers are now 2.0 um apart.
- **Implant gaps between small devices.** Logic devices 0.6 um apart left 0.35 um between their implants, under the 0.38 um rule (KLayout nsdm.1 and psdm.1). They are 0.7 um apart.
- **Supply rejection lost to the DAC's bus.** In the first drawn DAC the bus ran beside the gate lines of the bit rows, and it reached them and vdd with about 119 fF more than its leakage copy reached vdd. The bus joins one summing node through the sign switch, so on the extracted amplifier the supply rejection at tt fell to 35.2 dB at 100 kHz and 16.3 dB at 1 MHz (psrr bench, no mismatch). The bus and its copy now run on the top track of their rows over a vss shield, the summing nodes' risers sit between vss and each other, away from ib, and one copy row runs its copy four slots above a vdd track, which makes up the gate lines' remaining few fF. At code 0 the supply-following capacitance of the two summing sides now differs by 1.8 fF (extracted DAC), and the channel read 54.1 and 37.1 dB at tt before the amplifier's own routing was balanced.
- **Faults that stopped at the schematic.** Five planted faults patch the bias or the output amplifier schematic. Once those leaves have layout keys the benches simulate the layout's extraction, and the patch no longer reached the simulation: share_startup_off read a wake-up amplitude of 0.9999 at ss_cold and passed. Each of them now rebuilds its leaf's layout, whose script reads the patched schematic, and the rebuilt layout still matches it.
- **The kit's antenna script prints nothing.** libs.tech/magic/check_antenna.py leaves Magic's findings in feedback areas and prints no count, so a 3000 um met1 wire on a 0.15 um gate passed it in silence. layout/antenna.py repeats its steps in debug mode and counts the violations it prints. The core then showed three, on the trim code buses (ratios 424 to 1357 on met3 against 400), which its antenna diodes removed.

- **Bias resistor heads.** Drawing each long bias resistor as four segments of at most 30 um added three heads of about 300 Ohm each, which follow neither temperature nor the resistor corner, and LVS lets the body shrink by only 1% to make up for them. VCM rose about 6 mV and the drift at ss_hot went from -1.72% to -1.77%. Two segments of at most 60 um give -1.719%.
- **VCM legs shorted through MIM leads.** The first bias drawing crossed the two MIM units' met4 leads, and LVS found vcm and vcm_y shorted. The units are now stacked beside the tiers, each lead at its own height.
- **A plan slip that nothing sees.** Swapping two units between twin branches of the bias keeps every unit count, so neither LVS nor the branch currents show it; only the script's centroid test does. The planted fault therefore moves a Hall unit to the loss branch, which LVS catches.
- **Clamp junctions that ngspice cannot solve.** The kit's plain junction diodes put a series conductance of area/rs (about 7e11 S for 400 um2) on the line, so the line's own 1.6e-3 S is lost to rounding and the operating point stalls or settles at -0.066 V. Splitting the diode, KLU and the lvt and hvt variants do the same. The n+ diodes to vss solve, because their series node sits on vss. The p+ junctions are drawn as pfets with gate, source and drain on the anode and the well as cathode, which Magic extracts and ngspice solves.
- **Zero-area fingers.** With several gates on one anode net, Magic puts the net's whole diffusion on one finger and writes as=0 for the others, and BSIM4 then makes those junctions about 1.7e6 times too strong (an 8-finger clamp read 451 mV at ss_cold against 277 mV on its schematic). Each junction is one gate, and each anode net carries one junction, so the vdd clamp moved from the lines to the gates.
- **Clamp bench probing device names.** Extraction renumbers devices, so the clamp bench now takes the line current from the fixture's 10 Ohm and the resistor power from the line voltages, and prints the supply current's swing in place of the rail currents.
- **Clamp record past signoff's figure list.** signoff shows 30 figures of a run and no more, and the first record run could not read the rest. The bench prints 26.
- **Timestep too small on a reversal.** At ff_cold the 200 ns reversal stalled at the inner nodes of the junction strings, which have no path but leakage, and the measures ran on the 1.09 us that existed. The clamp bench sets rshunt = 1e12, 1 pA per volt.
- **Amplifier phase margin and noise lost to wiring.** With 8 um feedback capacitors the extracted amplifier gave 58.1 degrees of differential phase margin at tt (71.1 on the schematic) and 356.7 uV of noise at ss_hot, because each summing node carries about 460 fF of wiring and the array resistors their own distributed capacitance. The feedback capacitors are 11 um a side.
- **Amplifier supply rejection lost to one-sided routing.** The first routing put nets on whichever track was free, so sumn ran beside xp for the whole channel (20 fF). With the DAC's coupling deleted from the netlist, 49.6 and 32.2 dB remained at tt. Shielding each channel's differential tracks with vss first made 1 MHz worse (27.8 dB), because the supply coupling on sumn had been cancelling part of the leg nodes' own: the arrays' leg nodes, routed like ordinary nets, carried up to 45 fF of supply-side imbalance, and through the on switches they count as much as the summing nodes. Every mirror pair of nets (summing nodes, leg and series nodes, xp/xn, the feedback and output nets, the Miller nodes) is now routed as one, at the top of its channel between vss shields, with vss spines beside each pair's spines, so each side's pin drops cross the same tracks. With the balanced DAC that gives 57.4 and 47.3 dB at tt, 54.4 and 43.6 dB worst over 30 samples, and 57.0 and 45.8 dB at ss_hot (psrr bench, extracted amplifier).
- **A met2 cover over the resistor row raised the noise.** Covering the resistor row with vss met2 under the crossing spines lifted 1 MHz to 48.1 dB, but added capacitance to ground along every resistor, which raised the amplifier's noise gain and took the noise at ss_hot to 353.4 uV against 350. The cover is gone, and the summing and leg pairs keep a free track to their shields, which leaves 349.5 uV.
- **MIM spacing and plates.** Via pads 1.24 um above a MIM row broke the 1.34 um rule, and spines run through the MIM row shorted the DAC's ports to vdd and vss through the plates. The MIM rows keep a 2 um gap, and spines that cross them pass beside them.

- **Characterisation with no gain array.** The model's core block drives both gain arrays by name, and with the amplifier drawn the channel's netlist holds them only inside the amplifier's extraction, so the model, model_trim and logic benches stopped on an unknown subcircuit. The core block now includes the arrays' schematic when the netlist lacks them.
- **Operating points of the drawn clamp at -40 C and 125 C.** The two junctions in series across the coil lines leave a node between them that only junction leakage sets, and in the offset bench 9 of 30 samples reached their -40 C and 125 C operating points by the transient fallback, in a state whose sensitivity read 1.5 V/A in place of 0.04 V/A. A shunt of 1 TOhm on every node (ngspice's rshunt, in the channel configuration) gives that node a level, and sample 3 then read 0.0401 and 0.0395 V/A at -40 C and 125 C with no fallback.
- **The amplifier's pole law at 125 C.** The model's characterisation fits the amplifier's closed-loop responses to its pole law within 2%, and on the drawn amplifier the residual is 2.18% at ss_hot and 2.16% at ff_hot, so the model is not built there (CI run of 08ef217). The drawn wiring and the larger feedback capacitors add poles that the law does not carry. It is listed in signoff/pending.
- **A fault that grinds.** With channel y's clamp rails swapped, the drawn clamp's junctions conduct from vdd to vss, and the two-axis supply-current operating point took more than 14 CPU minutes in the CI run of 08ef217, where the clamp's ESD diodes had given it in seconds.
- **Supply ripple through the offset DAC.** The supply rejection bench read only offset code 0 and drove the code pins from a clean source. At the codes that the trim sets, with the code pins on vdd, the channel read 38.7 dB at 100 kHz and 28.2 dB at 1 MHz (psrr bench of e9b4526, tt, 30 samples). The DAC's PMOS sources ran in weak inversion from a gate line vg that had to follow vdd, and the drawn gate lines also reached the code and inverter tracks of the logic rows, the bus and the substrate, all of which hold still or swing the wrong way. In an AC run of the DAC alone at code 43 (tt), the drawn DAC passed 218 nA/V of differential ripple current at 1 MHz, against 11.7 on its schematic. Grouping the gate tracks under a vdd shield left 97.5 nA/V, because the gate lines' coupling to the bus and the substrate stayed. The DAC now sinks from vss: NMOS units on a gate line that an NMOS diode holds from vss, fed by a 16:1 lvt PMOS mirror, nfet gate switches, the gate tracks beside the switches over a vss shield, and a decap of about 20 pF (pfet gates over a vss-tied n-well) on vg. A first NMOS drawing with CMOS gate switches and no decap passed 40 nA/V. This one passed 5.0 nA/V at code 43 (DAC alone, extracted, tt, before the balance below). The DAC-alone figures are AC runs of an experiment deck, not kept, on the extracted DAC of e9b4526, on its schematic where said, and on drawings between e9b4526 and 72aa3a3 that were not committed.
- **The amplifier's supply imbalance, hidden by the PMOS DAC.** With the NMOS DAC, code 0 fell to 36.2 dB at 1 MHz (psrr bench, tt, 30 samples) against 43.6 dB with the PMOS DAC. Capacitance deleted from the extracted amplifier in one sample's deck showed why: the coil array's, the core's and the Hall array's wiring give the channel a ripple of its own, about 3 + 7j mV/V at gc = 63 over the 30 samples' mean, and the PMOS DAC's bus, whose gate lines sat at vdd at code 0, had been cancelling about 5 mV/V of it. Most of it is the coil array's leg nodes: at gc = 63 the p legs reach vdd 4.8 fF more than the n legs, 2.7 fF of it on leg 1 (extracted amplifier), and that part follows gc. A stretch of sumn over the DAC's vdd track now gives sumn about 8 fF more to vdd than sump. Run first beside the ib track, the stretch took the other channel's enable kick into sumn through ib (dual_enable 3.55 mV at tt against 3.16 before); with those 4.8 fF deleted from the deck it read 3.02 mV, so the stretch now runs over vdd with a vss shield between it and ib. The rest of the channel's ripple at 1 MHz spreads by about 2.5 mV/V from sample to sample, so no length of the stretch leaves much margin: the chosen length gives the best worst case over 60 samples (seeds 1 and 2) and the four records, 40.76 and 40.21 dB at 1 MHz at code 0 and at the trimmed codes with seed 1, 44.06 and 40.29 dB with seed 2 (psrr bench of 72aa3a3, tt). Packing the sign switches' row tracks and the buses' shields had put 350.17 uV of noise at ss_hot against 350, and a slot between them brought it to 349.80 uV (noise bench, CI run of 72aa3a3). The 36.2 dB, 3.55 mV, 3.02 mV and 350.17 uV figures come from the psrr, dual_overload and noise benches on drawings between e9b4526 and 72aa3a3 that were not committed, all on the extracted leaves.

## CI time

- **Nodesets that held the codes.** The first generated nodesets set every node of the typical operating point, the code logic's among them (the coil array's bit drivers and the offset code's bit and gate nodes). At any other code such a nodeset holds its node against the driver, and the operating point fell back to gmin stepping, about 1800 Newton iterations on the channel: every trim capture after the first (the offset code moves after the reference capture), the noise run at code -127, the offset bench at a negative code, the wake-up run with en low, and 8 of the 10 decks of the two-axis trim. benches/nodesets.py now also solves the fixture with every gain and corner bit flipped and the offset code at -127 and at +127, and leaves out each node that those move by more than 0.2 V (21 nodes of each channel). The trim at ss_hot then reaches each of its 9 operating points in about 15 iterations, where 8 of them took about 1800.
- **Nodesets that cost a pass over every node.** ngspice applies each nodeset by clearing its row against every node of the circuit, in each iteration until it releases the nodesets, so the 1069 nodesets of the two-axis fixture (5337 equations) took about 3 s of each of the crosstalk bench's two operating points. Resistor head nodes and the extraction's position-named nets follow their neighbours and are now left out too, which leaves 249 nodes of the channel and 463 of the two-axis fixture.
- **KLU on the two-axis fixture.** The default solver takes 1.2 s to order the two-axis matrix for a run's first operating point and 0.7 s for its second, where KLU takes 0.02 s and gave the same crosstalk on two samples at tt. On the third sample at tt, though, KLU's operating points fell back to gmin stepping (3822 iterations, 37 s) where the default solver took 22 iterations (9 s). In the other decks KLU moved the disabled supply current from 0.012477 to 0.014363 uA, sent the supply rejection deck's operating point to the transient fallback, failed the distortion deck and slowed the transients. No deck uses it.
- **Amplifier characterisation at the ss process.** The characterisation's amplifier deck starts from four design levels, and at the ss process every one of its 22 operating points (the offset codes and the gain codes) fell back to gmin stepping, 39399 iterations and 26 s at ss_cold. Where its first operating point needs gmin stepping, characterise now takes the deck's own levels at the nominal and two flipped codes and starts the deck from the nodes that the codes do not drive, which converges directly.
- **Nodesets that the temperature moves.** The offset code's gate bias sits at 0.905 V at 27 C and moves 0.14 V at -40 C and 0.20 V at 125 C. Held at its typical level, it sent the offset bench's operating points at -40 C and 125 C into gmin stepping whenever the sample was trimmed to a positive code (sample 2, code +11, 15 s of its 19 s), and a temperature sweep from 27 C fell back at each of its points. It did the same to the trim's corner runs at ff_cold. benches/nodesets.py now also solves the channel fixture at -40 C and 125 C and leaves out a node that moves by more than 0.15 V there, which drops that node alone, and both converge directly. The two-axis fixture keeps it, because its benches solve their operating points at 27 C and at ss_hot only, and there a crosstalk run with the node left free took 46 Newton iterations in place of 22.
- **Levels at ss_cold.** The typical levels do not bring the channel's operating point at ss_cold within reach of Newton's method, even with each level moved with the supply. ss_cold's own levels do, but a deck holds the same netlist at every corner, so ss_cold's operating points keep their gmin stepping.
- **Lead-ins at their limit.** The distortion deck's record starting 50 us after the tone, in place of 60 us, gave the same THD at tt and ff_cold but moved ss_cold's from -72.426 to -72.424 dBc, so the deck keeps 60 us. The headroom transient needs four tone periods before the two it judges (tt, ss_cold and ff_hot unchanged).

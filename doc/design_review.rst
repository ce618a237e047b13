Design review
=============

The plan was reviewed before any circuit was drawn, independently of its design and against the
requirements alone. Concrete cases were worked through it at the worst corner and its budgets were
recomputed. Each finding below has its fix, or the reason for none, and the test or run that covers it.

A second reading of the plan and the specification added cases S1 and S2. A review of the first channel,
from its netlists, waveforms and extra runs at the crossings and outside the locked corners, added D1 to D11.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A gain array with a 0.5 to 2.0 span and constant load puts twice the conductance of a plain Hall
       input resistor on the coil node, so the coil corner sits 24% to 50% above the Hall corner, beyond
       the corner bank's reach (about -1.3 dB after the best trim at tt).
     - blocks
     - Each array leg is steered to its summing node or to a dump node shared by both sides, and the Hall
       input is the same array with its code tied. Both nodes then carry the same load at every code, and
       the corners at fc = 8 differ by at most 5% before trim.
     - The gmc_core block bench prints both corners at fc = 8. The trim bench at every corner.
   * - R2
     - A binary array whose least significant leg is a single resistor needs about 4 MOhm of res_high_po
       (4 mm, about 0.6 pF), a distributed RC that loses 2.4 dB at 500 kHz. The kit model lumps that
       capacitance at the ends, so no schematic bench would show it.
     - blocks
     - No signal-path resistor above 500 kOhm. The array is a fixed leg in parallel with an R-2R ladder.
     - The trim bench (bw_mhz, ripple_db). The garray6 bench prints its largest resistor.
   * - R3
     - No input pair had tail headroom at ss, -40 C, 1.62 V: with VCM at 0.9 V and +-200 mV per side, the
       lowest loss-pair gate sat near 0.70 V and its source near 0.0 to 0.1 V.
     - blocks
     - Gain 2 in each gm-C stage and in the output amplifier, so vh and vc swing +-100 mV per side.
       nfet_01v8_lvt pairs with plain tails, VCM 1.0 V following the pairs' threshold, Hall bridge common
       mode 1.0 V.
     - The headroom bench at every corner. The thd bench at ss_cold.
   * - R4
     - Analog switches at VCM lose their overdrive at ss, -40 C, 1.62 V (below 0.1 V at VCM 0.9 V), so the
       gain code set at 27 C no longer holds.
     - blocks
     - Switches sit only at swing-free nodes (summing node, dump, capacitor bottom plate at vss), with
       on-resistance at most 0.3% of the branch at tt and 1% at ss_cold.
     - The headroom bench (switch_mv). The trim bench at ss_cold.
   * - R5
     - Current sources whose gate-source voltage carries the whole supply ripple, with 1% gm mismatch, give
       about -23 dB of supply rejection at 100 kHz against the 40 dB required.
     - blocks
     - Bias currents and common-mode set points do not follow vdd. PMOS mirror and cascode gates come from
       PMOS diodes at vdd.
     - The psrr bench over 30 mismatch samples.
   * - R6
     - The start-up row could pass with a dead coil path. With no primary current the coil path adds nothing
       at DC, so a latched coil integrator still gives the Hall offset at the output.
     - blocks
     - The startup bench runs a 1 A, 100 kHz tone through the supply ramp and checks vh, vc and the summing
       node common modes, from vc at vss and at vdd. Its reference current has a PMOS mirror's compliance
       and its code pins rise with the supply, so no ideal source starts the bias, which has its own
       start-up branch. Small-signal decks fail on ngspice's transient fallback for the operating point.
     - The startup bench. The planted output CMFB polarity fault.
   * - R7
     - A trim held from 27 C drifts more than budgeted: the coil gain falls 0.52 dB with the resistor's
       temperature coefficient and 3 to 5% more with the MOS part of Gm at 125 C.
     - costs margin
     - gm R >= 8 at tt, drift budgeted at -0.7 dB at 125 C. The model's trim row trims the model built at
       27 C and 1.8 V of the corner's process and measures the model built at the corner. ss, 125 C, res
       low is one of the crossings.
     - The trim bench at ss_hot. The model_trim bench at every corner (row model_trim).
   * - R8
     - The gain span had about 2% to spare at its top once the 300 kHz trim makes up for the Hall plate's
       500 kHz pole, and the step row lost about 6% of its 10% band to that pole.
     - costs margin
     - Gain law from 0.45 or less to 2.2 or more. The nominal codes are the typical chain's trim result,
       pole included.
     - The trim bench's codes at every corner. The model_trim bench at 0.7 to 1.3 times M at every corner,
       whose trim at ss_cold takes gc = 54 for 0.7 times M.
   * - R9
     - Noise at nominal codes understates trimmed parts, whose coil path and amplifier noise grow with the
       gain code (about 354 uV at a gain of 1.9 with the first allocation).
     - costs margin
     - The noise row is measured at gc = 63, and the coil path's share was cut.
     - The noise bench.
   * - R10
     - At nominal codes the THD deck needs 12 to 13 A at ss corners to reach 0.8 Vpp, which drives the coil
       input past its linear range.
     - costs margin
     - The thd deck first sets gc by an AC search at 300 kHz in the same run.
     - The thd bench at every corner.
   * - R11
     - A linear 200 ns current ramp rings the coil's 50 MHz resonance (Q about 32) to 420 mV at the input
       pair.
     - costs margin
     - Steps are raised-cosine edges.
     - The func and trim benches.
   * - R12
     - A trim bench with binary searches takes 21 to 31 transient captures, 10 to 25 minutes a corner, which
       breaks CI's 30 minutes once a fault reruns it.
     - costs margin
     - Secant searches, at most ten captures a corner, each its settling time plus four periods long. No
       fault reruns the trim rows.
     - The trim procedure tests (capture count). CI's wall time, recorded in the README.
   * - R13
     - The output amplifier's feedback factor changes with the gain code, so its phase margin is lowest at
       gc = 0.
     - costs margin
     - The stab bench reports the worse of gc = 0 and 63.
     - The stab bench.
   * - S1
     - A part trimmed for a coil at -30% and locked returns to the nominal codes after a reset, so its coil
       path is 3.1 dB low. The plan named no reload step and did not say whether reset clears the lock.
     - costs margin
     - Reset clears the lock. The chip's logic reloads both codes from its non-volatile storage and locks
       them again before readings are used, and a trim-loaded status bit tells it so.
     - The trim register's testbench, with reset after lock, reload and relock, and lock without a reload
       (the logic bench). The planted fault of a reset that keeps the lock.
   * - S2
     - Supply rejection measured at nominal codes only passes a part that, trimmed to 1.43 to 1.81 times
       the nominal coil gain, loses 3 to 5 dB of it.
     - costs margin
     - The psrr bench runs at the nominal codes and at gc = 63 and reports the worse for each sample.
     - The psrr bench.
   * - D1
     - At ff, 125 C, 1.62 V (res and cap low) the output amplifier's first-stage PMOS loads sat 43 mV inside
       triode with no signal, because fast thresholds and the low supply leave the output stage the least
       source-gate voltage. No locked corner reached it then.
     - breaks a row
     - ff_hot is a locked corner now. The fixed loads and their reference diode are twice as wide (w = 48
       and 8, l = 2), and the common-mode loads and their diodes are half as long (l = 1), which lowers both
       overdrives and moves the common-mode mirror pole up. Doubling the common-mode loads' width instead
       cost 7 degrees of that loop's margin at ff_hot. With the drawn core the smallest margin is 57.6 mV
       at ff_hot, on the loss OTA's common-mode sense tails, and that loop keeps 68.1 degrees (CI run of
       the drawn core, extracted core).
     - The headroom bench at five corners (row headroom_tail). The stab bench.
   * - D2
     - The table named a gmc_core block bench for R1 and a garray6 bench for R2, and neither existed.
     - false coverage
     - benches/gmc_core.spice drives the core alone from sensor-like source impedances into both arrays'
       inputs and prints both corners at fc = 8, their ratio and the stage gains. R2 is covered by the trim
       bench's bandwidth and flatness at every corner and by the array netlist itself, whose largest
       signal-path resistor is a 56 kOhm unit. No garray6 bench exists.
     - Row corner_ratio of the core's configuration, 30 mismatch samples on the extracted core (1.0053 to
       1.0080 at tt in the CI run of the drawn core).
   * - D3
     - Output noise was 348.2 uV at ss_hot against 350 uV, mostly the thermal noise of the two gain arrays.
       On the extracted core it is 347.7 uV (CI run of the drawn core).
     - thin margin
     - Not freed, because no change short of a new core does it. The arrays make up about 80% of each
       stage node's conductance (11.2 of 13.9 uS, model card at tt), so their noise over the signal grows
       as the node conductance over the root of their own: wider arrays are worse, and narrower ones need
       the core's transconductors and capacitors rescaled and the core redrawn. The output amplifier cannot
       free it alone: without its transistors and feedback resistors the total would still be 324.7 uV,
       and a 300 uA tail gave 346.9 uV. The contributors and attempts are in doc/failures.md.
     - The noise bench at five corners (row noise, met with 2.3 uV to spare at ss_hot).
   * - D4
     - At the crossings with nominal codes the 1 A step settled in 3.0 to 4.1 us, because an untrimmed part
       at an RC extreme has its coil gain up to 39% off.
     - method
     - Parts are always trimmed, so the crossings run the trim bench.
     - make crossings (doc/crossings.md).
   * - D5
     - The 1 kHz sensitivity falls 2.8% (tt) to 3.9% (ff) from -40 to 125 C, because the input pairs' 2/gm
       grows with temperature under a flat bias.
     - hazard
     - The datasheet states the drift, -2.39% at tt, -3.22% with ss_hot's process and supply and -3.10%
       with ff_cold's, on the extracted core.
     - The sensitivity record at tt, ss_hot and ff_cold from -40 to 125 C (make records), and the datasheet.
   * - D6
     - The coil path is linear to about +-0.55 V at its input, so at 10 A full scale THD is -36 dBc at 300 kHz.
     - hazard
     - The datasheet states the linear di/dt (14.5 A/us at ff_cold, 17.1 at tt), the full-scale frequency
       (238 kHz at ff_cold) and the overload recovery (13.2 us at ss_hot). The model carries the input OTA's
       limit, fitted to a swept transfer of the extracted core.
     - The linearity record on the transistors at 300 kHz and 100 kHz and five corners, and the model's
       linearity record, whose THD at 10 A and 300 kHz lies within 1.1 to 1.6 dB of it (make records).
   * - D7
     - Fourteen coil-bank MIM units were never switched on and only copied the Hall bank's off-state
       parasitics.
     - area
     - Dropped. The coil node keeps bit 3 of the bank, held on. The corner ratio at fc = 8 on the schematic
       moved from 0.99994 to 1.00000 at tt, 1.0005 to 1.0006 at ss_hot and 0.99941 to 0.99946 at ff_cold.
     - The gmc_core bench.
   * - D8
     - A MIM unit above 40 um a side breaks capm.6 of the kit's KLayout rules, and Magic's generator stops
       at 30 um. The output amplifier's 59 um Miller capacitors exceeded both.
     - hazard for layout
     - Core units stay at 39.38 um. The Miller capacitors are four 29.5 um units a side.
     - layout/check_capm.py on the drawn core, in make check. signoff runs the kit's sky130A_mr.drc, which
       has no capm.6 or capm.10, and the kit's sky130A.lydrc keeps both in its front-end part, which it
       ships switched off (listed in signoff/pending).
   * - D9
     - The kit's res_high_po model has no flicker noise.
     - hazard
     - Stated beside the noise figures in the README.
     - None possible in simulation.
   * - D10
     - Bank bottom plates whose switch is off have no DC path.
     - cosmetic
     - They float by design. An off plate only sees its unit and the switch's junction, and a keeper would
       add a leakage path and a second device to every plate.
     - LVS of the drawn core.
   * - D11
     - Most poly resistors are 1 um wide, which is none of the widths that Magic extracts as a device of
       its own.
     - hazard for layout
     - One 1 um resistor was drawn and extracted first. Magic extracts it as res_high_po with w = 1 and its
       body length, and netgen matched it, so the widths stay. The 0.35 um ones extract as res_high_po_0p35,
       which the kit's models define as res_high_po at w = 0.35.
     - LVS of the drawn core.

These were also worked through and found sound: the 10 A level chain and 40 mV/A, the coil
model's Q and resonance, the separation of the three trim tones and the convergence of the searches in either
order, the disagreement current between the two common-mode controls on vc (about 0.35 uA), the supply current
split, the Hall offset's effect on the tone fits, and the MIM area of floating capacitors within the core budget.

Second and third reviews
------------------------

A review of the drawn core, the model and the trim register added E1 to E6. A review of the plan for the
second channel, the enable and the offset trim, read against the landed netlists and the kit's mismatch
coefficients, added P1 to P5. Each of them changed the plan before that work began.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - On a fresh clone, ``make channel`` stopped at once because the core's layout did not exist yet. Only
       ``make check`` drew it.
     - blocks a new user
     - The channel target draws the core first. The README's set-up is ``make channel`` and then
       ``make check``, each of which works on a fresh clone.
     - Both commands run in that order on a fresh clone.
   * - E2
     - No figure states the output offset at zero primary current.
     - missing figure
     - The offset bench prints it over 30 samples at tt, before and after the offset trim, and the
       datasheet states both with the drift (P1).
     - The offset_before, offset_after and offset_drift rows.
   * - E3
     - The datasheet explained the sensitivity drift by the input pairs' 2/gm alone. About 80% of each stage
       node's conductance is the gain array, a plain resistor, so equal 2/(gm R) fractions cannot cancel it.
     - wrong explanation
     - The datasheet now gives that cause.
     - Reading the datasheet.
   * - E4
     - The core measures 682 by 738 um, about twice the plan's area, and the stage region under the array is
       about half empty.
     - area
     - None yet. The output amplifier, the bias and the input protection go into that space when they are
       drawn, a later piece of work.
     - The drawn macro's area, once drawn.
   * - E5
     - CI took 124 CPU minutes before any two-axis bench, about an hour on two cores.
     - budget
     - Every new bench was timed at tt before it was added. The README states CI's wall and CPU time.
     - CI's time in the README.
   * - E6
     - After the 1 A step the output dips about 4% below its final value at 125 C and creeps back, and no
       document gave the 1% settling that a control loop sees.
     - missing figure
     - The trim record takes the 1% settling at every corner beside the 10% figure, and the datasheet
       states both. The drift work later shrinks it.
     - The trim record.
   * - P1
     - An output offset limit of 0.1 A cannot be met. Tail and load mismatch in each stage and the output
       amplifier's pair give about 0.4 A at one sigma, and 12 samples at tt spanned -0.92 to +0.64 A.
     - blocks
     - Each channel has an offset code, a signed 7-bit current DAC from the output amplifier's own bias
       into its summing nodes, about 24 mA of primary current a step and +-3 A of reach. The trim sets it
       from the mean of its 1 kHz capture before the gain search and again at the final gain code. A
       source resistor on the DAC's diode cancels most of the feedback resistors' temperature drift,
       which first left one sample 61.7 mA off at 125 C against the 50 mA drift row. The code's
       sinks add their noise, 375 uV at code -127 against 350 uV at code 0 (ss_hot, gc = 63).
     - The offset rows over 30 samples at tt (offset, trimmed offset, drift), the offset code's reach
       and largest step at three processes (offdac bench), and the trim bench's offset code.
   * - P2
     - A sensitivity drift within 0.5% cannot be reached by matching 2/(gm R) between the pairs, because the
       gain array carries most of each node's conductance.
     - blocks
     - The drift row is left out of the next two pieces of work. A later one keeps 2/gm flat with a share of
       each pair's current proportional to absolute temperature.
     - The sensitivity record, and a drift row later.
   * - P3
     - With every channel disabled, the bias start-up branch stays armed, and its kick either sinks 0.1 to
       0.2 mA against a power-down hold or restarts the bias.
     - blocks
     - With every channel off, the start-up pull-up is turned off and the kick node held at vss, the PMOS
       gate is held at vdd, the cascode gate at vss, and the iref pin is let go through a transmission
       gate. Enabling releases them in one edge, so the bias starts as from a supply ramp.
     - The idd_off row (every channel disabled, at most 1 uA) with its planted fault, the pull-up left
       armed (startup_armed_off), and the wakeup row at every corner, on which the planted fault with
       the kick held off is caught.
   * - P4
     - On ideal supplies, two mirror-image channels turn a shared disturbance into common mode, so no
       crosstalk row could fail. A 10 A edge of 50 ns gives 17.6 V of coil EMF at 1.3 times M, which the
       bias resistors alone split to about +7.8 and -5.8 V on 1.8 V gates.
     - blocks
     - Every two-axis bench drives the macro through 1 Ohm and 1 nH in each supply line, with channel y
       carrying its own tone, and the crosstalk row runs over 30 samples. Each channel has a coil protection
       cell (series res_high_po, the kit's ESD diodes to both rails and across the lines, a gate filter).
     - The clamp row at five corners, the overload and gate rows, the crosstalk row over samples.
   * - P5
     - The two-axis benches would cost about 100 CPU minutes over five corners, near 250 for CI.
     - costs margin
     - One two-axis start-up run was timed at tt first. The interaction rows run at tt and ss_hot only, the
       overload run shares one reference run between both events, and the start-up bench starts the two
       channels' coil nodes from opposite rails in one run.
     - CI's CPU time in the README.

Reviews of the coil protection and of the drift plan
----------------------------------------------------

A review of the landed second channel and coil protection, with its CI run on a clean clone, added F1 to F5.
A review of the plan for the temperature-rising bias share and the drawn leaves, read against the netlists,
the kit's models and the sign-off command's help, added M1 to M5. Supply rejection at the trimmed offset
code added M6.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The datasheet rated the 10 A step with a 20 ns edge (67 V of coil EMF) as held and gave only the
       0.64 mA into the rails. Most of the current crosses between the lines and returns through the two
       1 kOhm series resistors.
     - hazard
     - The clamp bench prints each series resistor's peak current, peak power and energy, and the clamp
       record tabulates them: 37.2 mA, 1.17 W and 12.7 nJ a resistor on the 20 ns edge (ff_cold). The kit's
       documents give the resistor's model only to 5 V and 500 uA/um and no pulse rating, so the datasheet
       rates edges of 100 ns and faster for the gates alone.
     - The clamp record at five corners. The drawn clamp of the next work is sized from it.
   * - F2
     - A clean clone's CI took 47.7 minutes and 193.5 CPU minutes on a 2.0 GHz Xeon.
     - budget
     - The fixtures' nodesets leave out the nodes that the codes and the temperature range move, so
       trim captures, offset samples and code changes no longer fall back to gmin stepping. The two-axis
       trim's rows come first, so it no longer ends alone, and the model, supply rejection, headroom and
       clamp benches were made cheaper with their figures unchanged. No row, corner or sample was dropped.
       That cut the benches from about 84 to 68 CPU minutes on the netlist before the share, but the
       clean-clone runs of 40e250d and 6c1fc54 took 144.3 and 125.4 CPU minutes on the 8-core AMD EPYC here
       (26.5 and 19.6 minutes of wall time), about 250 to 290 on the slower kind, so the budget is still missed.
     - CI's wall and CPU time with the CPU model in the README. Open in signoff/pending.
   * - F3
     - The crossings and the sensitivity, noise spectrum and linearity records predated the coil protection.
     - missing run
     - All of them were run again with the protection and the bias share, and the sensitivity record now
       covers the five corners' processes and supplies.
     - make records and make crossings, with their commits in the documents they write.
   * - F4
     - The crosstalk row reads about -160 dB, because only the supply network and the shared mirror gates
       couple the channels in the schematic.
     - blind spot
     - None yet. The coupling between the channels' wires appears only in the assembled macro's extraction.
     - Open in signoff/pending until the two-axis macro is assembled.
   * - F5
     - The gate filter cut the trimmed bandwidth at ss_hot from 2.92 to 1.79 MHz.
     - costs margin
     - None now. The bandwidth row keeps its margin, and the 3 MHz goal stays with later work on the clamp.
     - The bandwidth row at five corners.
   * - M1
     - A share of the form T/R is about 1.5 times its 27 C value at ff_hot. Through each stage's ib it also
       reaches the common-mode sense tails, and with two thirds of each bias from the share the sense tails
       kept 0 mV and the share outputs -35 mV at ff_hot.
     - blocks
     - The share is a quarter of each bias, the sense and reference devices are four times as wide, the
       feedback and loss devices and the input pairs wider, and each share output has 90 mV of source drop
       at 27 C. The share's ratio is stated at every corner in the bias cell and the datasheet.
     - The headroom bench, which prints every device's margin at every corner, and the noise row at ss_hot.
   * - M2
     - Stage offsets grow with the share over temperature after the 27 C trim.
     - blocks
     - An offset code fed from the share was tried and does not hold, because part of each sample's
       offset stays flat (the bench Hall plate's 0.2 A and the thresholds): 136.8 mA worst with two thirds
       of each bias from the share and 99.6 mA with a third. The share is a quarter of each bias, and the
       code's reference stays on iref, with a source resistor that cancels about half of the feedback
       resistors' rise.
     - The offset drift row over its 30 samples with the share in place.
   * - M3
     - With the share stuck at zero the output settles about 11% low, which a settling measure passes.
     - blocks
     - Start-up and wake-up amplitude rows against the same deck from its operating point, one start-up
       run from the supply up with the share's PMOS gate at vdd, and a planted fault holding the share's
       start-up off. From a start with every node at zero the share starts alone, so the fault shows when
       the channel is enabled from its disabled operating point.
     - The startup_amplitude and wakeup_amplitude rows at five corners, and the share_startup_off fault on
       the wake-up amplitude.
   * - M4
     - The clamp's ESD diode wrappers are not extracted by Magic, so LVS of a drawn clamp would fail.
     - blocks
     - One diode of each candidate went through extraction and an operating point at ss_cold and ff_hot.
       The plain pd2nw diode, whole or split, and its lvt and hvt variants stall or settle wrong; the plain
       pw2nd diode solves. The clamp uses pw2nd diodes to vss and, for every p+ junction, a pfet with gate,
       source and drain on the anode and its well as the cathode, one gate a junction. The series resistors
       are 16 segments of 5 um (0.48 mA/um at the record's 38.1 mA). The failure notes give the trials.
     - LVS of the drawn clamp, its own gate-margin row at five corners, and the clamp row on its extraction.
   * - M5
     - Code and enable pins drive gates alone, and signoff runs no antenna rules.
     - degrades
     - A 0.25 to 1 um2 pw2nd diode on every code and enable pin of every leaf, in the schematic and the layout:
       fc0 to fc3 (core), gc0 to gc5 and en (output amplifier), oc0 to oc7 (offset DAC), en and en_y (bias).
       make layout runs the kit's Magic antenna script on every drawn leaf and counts its violations, which
       found three on the core's code buses before the diodes. The signal and bias nets that drive gates
       alone inside a leaf (hp, hn, vcm, cmi) are driven by other leaves' diffusion once assembled and have
       no diode. No LEF exists yet, so antenna areas wait for the assembled macro.
     - The antenna check in make layout, zero violations on every leaf. The macro's check waits for its
       assembly, with a tool row in signoff/pending.
   * - M6
     - A PMOS offset DAC's gate line must follow vdd; drawn wiring held it back (28.2 dB, 1 MHz, trimmed
       codes, psrr bench of e9b4526, extracted).
     - blocks
     - NMOS sinks from vss, shielded gate tracks, 20 pF vg decap.
     - The psrr bench.

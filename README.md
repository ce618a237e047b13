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
 iref --> bias: mirrors, cascode voltages, VCM (1.0 V), temperature share --> every block
```

## Results

All figures below come from a whole run of `.ci/run` on a clean clone of commit 72aa3a3, with shared/ beside it, in which every channel and two-axis bench simulated the drawn leaves from their extracted layouts (capacitance only; the wiring between leaves is still ideal). It ended with exit 0. Every leaf's own configuration ended SIGNOFF PASS, and `signoff run signoff/ortblend.toml` ended SIGNOFF OPEN: its spec check met 48 of 53 rows, and the five it missed are on the list in signoff/pending: the model rows (model_match, model_trim and its finished count), whose characterisation stops at ss_hot and ff_hot on the drawn amplifier's fit residual (2.17% and 2.18% against 2%), dual_enable (2.97 mV against 2) and sensitivity_drift (-2.18% at ff_hot). Its fault stage caught 4 of the 7 planted faults of the channel configuration. bias_kick_off was not caught by its wake-up settling row, which reads 0 us for a channel that never wakes; gain_msb_on_gc4 could not be judged, because its row (model_trim) fails without it; and clamp_rails_swapped_y, whose swapped rails forward-bias the drawn clamp's junctions, ran its two-axis supply-current operating point past ngspice's 30 minutes. All three are listed in signoff/pending. Each leaf's own fault (the core's and the bias's) was caught. Every run uses fixed seeds. Each row gives its worst value over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, or over 30 mismatch samples where a row says so. The trimmed rows are measured after the trim procedure ran at 27 C and 1.8 V of each corner's process.

The table is signoff's own (build/signoff/ortblend/spec/table.md of that run), copied unchanged. "not measured" marks the model rows whose characterisation stopped at ss_hot and ff_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain within 1.5 dB of its 1 kHz value, 100 Hz to 500 kHz, after trim | at most 1.5 | 0.6248 | dB | ss_hot | 0.1795 | 0.6248 | met |
| Gain within 0.75 dB of its 1 kHz value, 100 Hz to 500 kHz, after trim | at most 0.75 | 0.6248 | dB | ss_hot | 0.1795 | 0.6248 | met (stretch) |
| -3 dB bandwidth after trim | at least 1 | 1.4697 | MHz | ss_hot | 1.4697 | 3.5907 | met |
| 1 A current step, settled within 10% at typical with nominal codes | at most 1 | 0.3206 | us | tt | 0.3206 | 0.3206 | met |
| 1 A current step, settled within 10% after trim | at most 1 | 0.433 | us | ss_hot | 0.2521 | 0.433 | met |
| Supply rejection to the differential output at 100 kHz, worst of the mismatch run | at least 40 | 55.989 | dB | tt sample 25 | 55.989 | 62.601 | met |
| Supply rejection to the differential output at 1 MHz, worst of the mismatch run | at least 40 | 40.755 | dB | tt sample 20 | 40.755 | 52.197 | met |
| Supply rejection at 100 kHz, stretch | at least 50 | 55.989 | dB | tt sample 25 | 55.989 | 62.601 | met (stretch) |
| Supply rejection at 1 MHz, stretch | at least 50 | 40.755 | dB | tt sample 20 | 40.755 | 52.197 | missed (stretch) |
| Output noise from 100 Hz to 1 MHz, rms, by .noise, at the highest gain code | at most 350 | 349.8 | uV | ss_hot | 238.39 | 349.8 | met |
| THD at 0.8 V peak-to-peak differential output, 100 kHz | at most -40 | -63.59 | dBc | ff_cold | -75.005 | -63.59 | met |
| Differential output level of the THD row | at least 0.79, at most 0.81 | 0.7958 | V | ff_hot | 0.7958 | 0.79736 | met |
| Supply current at typical | at most 1.3 | 0.71993 | mA | tt | 0.71993 | 0.71993 | met |
| Phase margin, output amplifier differential loop | at least 45 | 60.04 | deg | ff_hot | 60.04 | 80.2 | met |
| Phase margin, output amplifier common-mode loop | at least 45 | 57.13 | deg | ff_hot | 57.13 | 80.35 | met |
| Phase margin, Hall OTA common-mode loop | at least 45 | 56.51 | deg | ff_hot | 56.51 | 63.51 | met |
| Phase margin, coil input OTA common-mode loop | at least 45 | 80.3 | deg | ff_hot | 80.3 | 85.57 | met |
| Phase margin, loss OTA common-mode loop | at least 45 | 180 | deg | tt | 180 | 180 | met |
| Outputs and internal common modes settled, with a 100 kHz tone running, after a 10 us supply ramp | at most 100 | 19.844 | us | ss_cold | 9.844 | 19.844 | met |
| With the model, flatness after trim for a coil sensitivity spread of 30% | at most 1.5 |  | dB |  |  |  | not measured |
| Model against transistors, gain at 37 kHz | at most 0.3 |  | dB |  |  |  | not measured |
| Trim register testbench mismatches against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim register testbench comparisons made | at least 100 | 56196 |  | tt | 56196 | 56196 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the trim register | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at the slow corner with a 5% derate | at least 0 | 8.3419 | ns | tt | 8.3419 | 8.3419 | met |
| Hold slack at the slow corner with a 5% derate | at least 0 | 0.7625 | ns | tt | 0.7625 | 0.7625 | met |
| Setup slack at the fast corner with a 5% derate | at least 0 | 10.79 | ns | tt | 10.79 | 10.79 | met |
| Hold slack at the fast corner with a 5% derate | at least 0 | 0.1841 | ns | tt | 0.1841 | 0.1841 | met |
| Channel x of the dual, gain within 1.5 dB of its 1 kHz value, 100 Hz to 500 kHz, both channels trimmed | at most 1.5 | 0.1799 | dB | tt | 0.1799 | 0.1799 | met |
| Channel y of the dual, gain within 1.5 dB of its 1 kHz value, 100 Hz to 500 kHz, both channels trimmed | at most 1.5 | 0.1799 | dB | tt | 0.1799 | 0.1799 | met |
| Channel x of the dual, -3 dB bandwidth, both channels trimmed | at least 1 | 2.3173 | MHz | tt | 2.3173 | 2.3173 | met |
| Channel y of the dual, -3 dB bandwidth, both channels trimmed | at least 1 | 2.3173 | MHz | tt | 2.3173 | 2.3173 | met |
| Channel x of the dual, 1 A current step settled within 10%, both channels trimmed | at most 1 | 0.3192 | us | tt | 0.3192 | 0.3192 | met |
| Channel y of the dual, 1 A current step settled within 10%, both channels trimmed | at most 1 | 0.3192 | us | tt | 0.3192 | 0.3192 | met |
| Smallest drain-source margin beyond saturation of every tail and load, at full-scale peaks | at least 50 | 59.5 | mV | ff_hot | 59.5 | 140.7 | met |
| Coil input pair's gates within vss - 0.3 V and vdd + 0.3 V during a 10 A step with a 50 ns edge, coil at 1.3 times its M | at least 0 | 160.87 | mV | ss_cold | 160.87 | 409.85 | met |
| Parts of the model_trim bench whose trim did not finish, each measured with the codes it kept | at most 0 |  |  |  |  |  | not measured |
| Smallest gate overdrive of every closed analog switch at the nominal codes | at least 100 | 340.6 | mV | ss_cold | 340.6 | 680 | met |
| Supply current of the two-axis macro at rest, through the supply network | at most 1.5 | 1.3819 | mA | tt | 1.3819 | 1.3819 | met |
| Start-up of both channels with a 100 kHz tone after a 10 us supply ramp, one coil pair starting at vss and the other at vdd | at most 100 | 19.844 | us | ss_cold | 9.844 | 19.844 | met |
| Small-signal crosstalk, each channel's output from the other's primary over its own 1 kHz sensitivity, worst from 100 Hz to 1 MHz | at most -60 | -143.02 | dB | ss_hot sample 12 | -158.13 | -143.02 | met |
| Channel y's reading against a reference run while x takes a 15 A, 100 kHz burst and a 10 A step with a 50 ns edge | at most 2 | 3.8e-05 | mV | tt | 1.7e-05 | 3.8e-05 | met |
| Channel x's reading against a reference run while channel y is disabled and enabled again | at most 2 | 2.9719 | mV | tt | 2.0077 | 2.9719 | missed |
| Channel x's coil gates within vss - 0.3 V and vdd + 0.3 V of the macro's own pins during the overload | at least 0 | 377.57 | mV | ss_hot | 377.57 | 408.44 | met |
| Supply current with every channel disabled, iref included | at most 1 | 0.015476 | uA | tt | 0.015476 | 0.015476 | met |
| Settling after en rises with the supply up and a 1 A, 100 kHz tone running, judged as the start-up row | at most 50 | 9.844 | us | tt | 9.844 | 9.844 | met |
| Final 100 kHz amplitude of each start-up run, the share's zero state among them, over the same deck started from its operating point | at least 0.98, at most 1.02 | 0.9998 |  | ss_hot | 0.9998 | 1.0001 | met |
| Final 100 kHz amplitude after en rises, over the same deck enabled from its operating point | at least 0.98, at most 1.02 | 0.9998 |  | ss_hot | 0.9998 | 1 | met |
| Output noise, 100 Hz to 1 MHz, gc = 63, with the offset code at -127, where its sinks carry their whole current | at most 350 | 375.2 | uV | ss_hot | 256.64 | 375.2 | missed (stretch) |
| Output offset at zero primary current before the offset trim, bench Hall plate included, in A of primary current | no limit | 0.0103 | A | tt sample 1 | 0.0103 | 1.0786 | measured (stretch) |
| Output offset after the offset trim at 27 C and 1.8 V, in mA of primary current | at most 25 | 11.451 | mA | tt sample 29 | 0.0755 | 11.451 | met |
| Supply rejection at 100 kHz with each sample at the offset code that its trim sets at 27 C and 1.8 V, code pins and en driven from vdd | at least 40 | 53.946 | dB | tt sample 25 | 53.946 | 65.477 | met |
| Supply rejection at 1 MHz with each sample at the offset code that its trim sets at 27 C and 1.8 V, code pins and en driven from vdd | at least 40 | 40.211 | dB | tt sample 25 | 40.211 | 48.8 | met |
| Offset at -40 C and 125 C against 27 C, with the code held, in mA of primary current | at most 50 | 49.785 | mA | tt sample 28 | 3.0092 | 49.785 | met |
| Reach of the offset code from code 0 in either sign, in A of primary current | at least 2 | 2.5345 | A | ff_hot | 2.5345 | 3.4044 | met |
| Largest step between neighbouring offset codes, in mA of primary current | at most 40 | 26.828 | mA | ss_hot | 19.969 | 26.828 | met |
| Sensitivity at 1 kHz at the corner's temperature and supply against 27 C and 1.8 V of its process, nominal codes | at least -1, at most 1 | -2.1755 | % | ff_hot | -2.1755 | 0.6975 | missed |

The supply rejection rows at the trimmed code (psrr_trim_100k and psrr_trim_1m) put each sample at the offset code that its trim sets and drive the code pins and en from vdd. At 1 MHz both they and the code-0 row keep less than 1 dB of margin, because the channel's own ripple at 1 MHz spreads by about 2.5 mV/V from one mismatch sample to the next; a second set of 30 samples (seed 2, psrr bench of 72aa3a3 at tt) gave 44.1 dB at code 0 and 40.3 dB at the trimmed code. The offset DAC sinks from vss, so a set bit no longer carries the supply's ripple, and a stretch of its sumn wiring beside vdd balances the amplifier's gain arrays, which reach sump from vdd a few fF more than sumn (design failures, Drawn leaves).

### What extraction moved

The same rows on the schematic leaves (CI run of 6c1fc54, core extracted, everything else from its schematic) and on the extracted leaves (CI run of 72aa3a3):

| Row | Schematic leaves | Extracted leaves | Cause |
|---|---|---|---|
| Flatness after trim | 0.549 dB | 0.625 dB (ss_hot) | feedback capacitors 8 to 11 um for the amplifier's summing-node wiring |
| -3 dB bandwidth after trim | 1.773 MHz | 1.470 MHz (ss_hot) | as above |
| Step settling within 10%, typical / after trim | 0.280 / 0.375 us | 0.321 / 0.433 us | as above |
| Supply rejection, 100 kHz / 1 MHz, worst of 30 samples | 55.6 / 45.7 dB | 56.0 / 40.8 dB | amplifier wiring, the gain arrays' legs reaching sump a few fF more than sumn, balanced by the DAC's sumn stretch |
| Output noise at ss_hot | 348.87 uV | 349.80 uV | summing-node, array and DAC wiring |
| Phase margins: amplifier differential, common mode, Hall, coil input | 60.6 / 67.9 / 55.3 / 79.0 deg | 60.3 / 57.1 / 56.5 / 80.3 deg | amplifier wiring |
| Gate margin on the 50 ns edge | 117.0 mV | 160.9 mV | the drawn clamp's junctions |
| Two-axis crosstalk | -163.3 dB | -143.0 dB | not split between the leaves |
| Two-axis enable | 1.45 mV | 2.97 mV (missed) | bias and amplifier wiring (each extracted alone adds part, dual_overload bench at tt) |
| Disabled supply current | 0.013 uA | 0.015 uA | not split between the leaves |
| Offset drift, worst of 30 samples | 44.1 mA | 49.8 mA | the extracted devices draw other mismatch samples, and the DAC's units fall faster as the part warms; not split further |
| Offset code reach / largest step | 2.60 A / 27.7 mA | 2.53 A / 26.8 mA | the DAC's NMOS sinks (4.68 nA a unit at tt against about 5 nA); not split |

### Bias share and sensitivity drift

The trim is held from 27 C and 1.8 V, so the sensitivity's drift over temperature and supply is the gain error that a chip team reads. The bias now gives each gm-C stage (Hall, coil input and loss) a quarter of its current at 27 C from a weak-inversion beta multiplier, whose current n kT/q ln 8 / Rb rises with temperature and follows the res_high_po of the degeneration, so gm R of each pair stays flatter. The rest of each stage's bias stays on iref, and so do the output amplifier, the VCM legs and the offset code. The share has its own start-up kick, stops with the enable, and feeds each output through 90 mV of source resistor at 27 C. Its ratio to the 10 uA of iref alone is 0.25 at tt, 0.18 at ss_cold, 0.26 at ss_hot and ff_cold and 0.34 at ff_hot (idd bench operating points).

The drift row misses at the hot, low-supply corners: -1.72% at ss_hot and -2.18% at ff_hot against +-1%, from -3.35% and -2.63% before this work (drift bench, extracted core). ss_cold (+0.03%) and ff_cold (+0.70%) meet it. At 1.8 V the share flattens the Hall stage's gain over temperature, but at 1.62 V the Hall stage's PMOS loads keep only about 0.4 V and their output conductance rises as the part warms, and at 125 C the output amplifier's loop gain falls by about half at ff. The Hall stage's outputs now settle about 60 mV below VCM (sense devices four times as wide as their references), its loads are longer (24/6), and its feedback devices, the sense devices and the input pairs are wider to keep every tail's margin at ff_hot. A share of two thirds brought the drift to -1.13% and -1.50%, but it took the offset drift of a held code to 136.8 mA against 50, because part of each sample's offset (the bench Hall plate's and the thresholds') stays flat while the stage offsets grow with the share, so no temperature law of the offset code's step can follow both. The share is held at a quarter, where the offset drift is 44.1 mA. The attempts are in the design failures (Bias share and sensitivity drift) and the row stays in signoff/pending with its best figures.

The records were run again for this work, with the coil protection and the share (`make records` for the trim, sensitivity, linearity and noise spectrum records, and `make crossings`). From -40 to 125 C the 1 kHz sensitivity at the nominal codes falls 1.67% at tt, 1.75% with the ss process at 1.62 V, 2.37% with the ff process at 1.98 V and 2.49% with the ff process at 1.62 V (sensitivity record, against 2.39%, 3.22% and 3.10% before). After trim, the 1 A step settles within 1% in 2.73 us at tt and 10.6 us at ss_hot (trim record). At a 10 A primary current THD at 300 kHz is -37.0 dBc at tt and -30.8 dBc at ff_cold (linearity record), and the noise at ss_hot from 100 Hz to the bandwidth is 508.9 uV (noise spectrum record). The crossings (doc/crossings.md) now also run the clamp bench, and no row is missed at any of the seven crossings. The clamp record gives each line's series resistor current, peak power and energy: on a 20 ns edge they reach 37.2 mA, 1.17 W and 12.7 nJ (ff_cold), beyond the range that the kit gives for its resistor model (see the datasheet's absolute maximum ratings). The clamp record ran on commit 0af2a70, before the share, which the clamp does not use. The model records (model linearity and the trim of 1000 model parts) were not run again.

The headroom bench now prints every listed device's margin at every corner, not only the smallest.

signoff/pending holds the check that signoff cannot make (the two MIM rules, with the own check that stands in), the sensitivity drift row, the coil gates' excursion for 100 to 300 ns edges at ss_cold, the crosstalk bench on the assembled macro's extraction (design review, finding F4), and the two listed misses of the trim procedure's own tests on random synthetic parts. The datasheet is doc/datasheet.md.

## Drawn blocks

Every leaf of the channel is drawn by its own klayout.db script in layout/, which places the unit devices of layout/units.py in the order its matching needs, writes that order out as a plan in the script, and draws each net's wires. `make layout` runs the scripts into build/gds (no GDS is committed), checks the kit's two MIM rules that signoff's deck leaves out (layout/check_capm.py), and runs the kit's Magic antenna script on every leaf (layout/antenna.py, which counts the violations that the kit's script leaves unprinted). signoff checks each leaf against the kit's KLayout deck and Magic's full rules, matches it in netgen against its schematic in cells/, and extracts its capacitance, and every channel and two-axis bench in signoff/ortblend.toml simulates those extractions. Each leaf also has its own configuration, signoff/NAME.toml, with the locked corners of every drawn block and one row on the leaf alone.

| Leaf | Script | Size | Area | Wiring | Own row, on the leaf alone | Limit | Worst, extracted |
|---|---|---|---|---|---|---|---|
| gmc_core | layout/gmc_core.py | 682.22 x 759.95 um | 0.518 mm2 | 22.2 pF | coil corner over Hall corner at fc = 8, 30 mismatch samples | 0.9 to 1.1 | 1.0136 (tt sample 24) |
| outamp (with both garray6 and offdac) | layout/outamp.py | 260.06 x 840.56 um | 0.219 mm2 | 14.5 pF | coil-input gain at gc = 0 and 63 against the drawn resistor units, every corner | -3 to +0.5% | -2.42% (ff_hot) |
| offdac | layout/offdac.py | 191.87 x 314.84 um | 0.060 mm2 | 3.64 pF | largest step between neighbouring codes, 30 mismatch samples | at most 2 LSB | 1.391 LSB (tt sample 27) |
| bias | layout/bias.py | 847.85 x 123.20 um | 0.105 mm2 | 2.97 pF | worst branch of channel x over its twin in y, 30 samples at every corner | 0.985 to 1.015 | 0.9912 (ff_cold sample 18) |
| coil_clamp | layout/coil_clamp.py | 216.00 x 470.19 um | 0.102 mm2 | 1.89 pF | gate margin on the 50 ns edge, clamp alone, every corner | at least 100 mV | 234.3 mV (ss_cold) |

Sizes are the bounding boxes of the written GDS, and area and wiring are signoff's figures (NAME.area_um2, NAME.wiring_fF). Every row and figure in this table comes from the CI run named under Results, in which each leaf's configuration ended SIGNOFF PASS (DRC clean in the kit's KLayout deck that signoff runs and in Magic's full rules, LVS match, its row met). The gain arrays and the offset DAC are not leaves of signoff's library: the output amplifier's layout holds them, and its extraction carries them into every channel bench.

The offset DAC is drawn as its own cell and placed inside the output amplifier, whose layout holds both gain arrays and the DAC, so the channel simulates the amplifier's extraction with the DAC in it. The DAC's own configuration checks the same cell alone.

| Leaf | Matching |
|---|---|
| gmc_core | Capacitor array in common centroid with a dummy ring, input pairs as cross-coupled quads, degeneration resistors interdigitated on the axis |
| outamp | Input pair as a cross-coupled quad, loads, sinks and CMFB devices interdigitated with end dummies, both gain arrays and Rf in one resistor block with p and n units interleaved and dummies at the ends, Miller MIM units interleaved between p and n, differential nets routed as mirror pairs between vss shields |
| offdac | NMOS sink units in common centroid (bit 6 on a checkerboard, each smaller bit on a pattern symmetric about the centre), the reference diode's rows on both sides of the bits, the bus and its leakage copy on matched tracks over vss shields, the gate lines beside their switches over a vss shield, a pfet decap on vg in its own vss-tied n-well, and a stretch of sumn beside vdd that balances the amplifier's gain arrays |
| bias | Every mirror unit of both channels and the share's units in one common-centroid row with end dummies, x and y interleaved, cascodes and the VCM legs in the next tier |
| coil_clamp | The p and n lines as mirror images about the axis, each junction in its own guard ring, series resistors as 16 segments of 5 um and wires of at least 6 um of met3 and met4 for the record's 38.1 mA |

![Drawn gm-C core](doc/gmc_core_layout.png)
![Drawn output amplifier](doc/outamp_layout.png)
![Drawn offset DAC](doc/offdac_layout.png)
![Drawn bias](doc/bias_layout.png)
![Drawn coil protection](doc/coil_clamp_layout.png)

The pictures are made by layout/picture.py (`make picture`) from the drawn leaves.

The array holds the Hall and coil capacitors (15 units each), the Hall trim bank (30 units) and the coil copy of its bit 3 (16 units), all 39.38 um MIM units, in an 11 by 7 grid in common centroid, with a ring of 40 dummy units. Each group's centroid is on the array's centre, and the bottom plates alternate between the p and n sides. Top plates are routed on met5 and bottom plates on met2 in a channel beside each column, and the bank switches sit in a row below the array, so nothing but substrate lies under a unit. The Hall OTA sits left of the axis and the coil input OTA right of it, with their devices placed as mirror images (their wiring is not mirrored). The loss OTA takes the mirror places of the Hall OTA's feedback pair. A device wider than 20 um is drawn as fingers of at most 20 um.

Every code and enable pin of a leaf carries a small pw2nd antenna diode, in its schematic and its layout (fc0 to fc3, gc0 to gc5, en, oc0 to oc7 and en_y). signoff runs no antenna rules, which signoff/pending lists as a tool item with the antenna check in `make layout` in its place.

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

These figures come from the CI runs of commits 40e250d and 6c1fc54. The flow's die is 80 by 80 um, because the six codes no longer place at 60 by 60 um, and the flow takes about two minutes. The planted fault tests/faults/reset_keeps_lock.patch, a reset that leaves LOCK set, is caught by the logic bench.

## Using it

The tools must be on the path: ngspice 45 with its d_cosim code model, OpenVAF, Magic and netgen (which signoff runs), Python 3.11 with NumPy, pytest and the klayout module (and matplotlib for the datasheet plots), the SKY130 kit (sky130A) under `PDK_ROOT`, and `signoff`, the sign-off command. The trim register also needs Icarus Verilog, Yosys, OpenROAD, OpenSTA and KLayout, with OpenROAD-flow-scripts under `FLOW_HOME`. signoff is required: it runs every bench at every corner, checks each drawn leaf's DRC and LVS, extracts it, and holds each figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

On a fresh clone, two commands do the main work. To draw the core (build/gds/gmc_core.gds), check the two MIM rules that signoff's deck leaves out, and then trim the channel at tt and print its response and step figures, run

```
make channel
```

To run the tests, which are the unit tests of the measurements, the trim procedure, the MIM check and the logic and flow benches' report readers, then the layout, then `signoff run` on each configuration in signoff/ (the channel and each drawn leaf, side by side, each into build/logs), run

```
make check
```

To draw the core alone, run `make layout`. To run the trim register's testbenches, or its flow and timing alone, once the core is drawn, run

```
signoff sim signoff/ortblend.toml logic --corner tt
signoff sim signoff/ortblend.toml flow --corner tt
```

CI runs `.ci/run`, which installs pytest, NumPy and the klayout module, checks that the simulators and the flow's tools are present, and then runs `make check`, whose signoff step runs every configuration side by side. On the drawn leaves it is far over its time budget. In the clean-clone run of 72aa3a3 (8-core AMD EPYC as lscpu names it) the leaves' configurations each passed within a few minutes, while the channel configuration's spec check alone took 39 minutes of wall time and its fault stage 30, most of that the clamp fault's 30-minute time-out. In the run of 08ef217 the channel's benches took 246 minutes of run time summed over their runs, against 110 on the schematic leaves of 6c1fc54. The extracted output amplifier holds 916 devices (the offset DAC's cell alone extracts to 569 units and switches, which its schematic writes as a few m lines) and 4803 capacitors, which make each channel bench two to four times slower. The whole run of 72aa3a3 took 73.4 minutes of wall time and 331.6 CPU minutes (19514 s user and 383 s sys, /usr/bin/time), about 660 on the slower kind. The runs before the drawn leaves, of 40e250d and 6c1fc54, took 26.5 and 19.6 minutes and 144.3 and 125.4 CPU minutes here, about 250 to 290 on the slower 2.0 GHz kind, already over the 180 that CI must stay under. It stays listed in signoff/pending.

The channel and two-axis fixtures start every operating point from the typical one, written as nodesets in benches/channel_nodesets.spice and benches/dual_nodesets.spice by `python3 benches/nodesets.py`. It solves each fixture again with every gain and corner bit flipped, the offset code at -127 and +127, and at -40 C and 125 C, and leaves out each node that those codes move by more than 0.2 V or those temperatures by more than 0.15 V, together with the resistors' head nodes and the extraction's position-named nets. Run it again after you change a cell or the drawn core. ngspice ignores a nodeset on a node that no longer exists, with a warning, and a stale file then lets the operating points fall back to gmin stepping again, at several times the CPU time.

The table gives each bench's CPU time for one run and the number of runs that `make check` makes of it, from the rows' corners and samples, the locked corners and the faults. Each bench was run through `signoff sim` on the 8-core machine, on commit 79de4f4 and with the CI-time changes of this work, before the bias share, the two side by side at the same time so that both saw the same load, and the 13 s that each `signoff sim` spends on its netlists is left out. A bench's time is the mean of the corners that were run (tt with ss_hot, ss_cold or ff_cold for the trim, the model benches, the headroom, the clamp and the noise), and the mismatch rows are timed over four samples. The machine was shared with other work, so a figure moves by about 10% between runs. The benches whose decks and fixtures did not change (the distortion, the start-up benches, the loop stability, the logic and the flow) were run once and keep that figure. The drift bench (about 3 s of ngspice a corner) and the longer start-up and wake-up benches came with the share.

| Bench | Runs | CPU s a run, 79de4f4 | CPU s a run, after | CPU min in CI, 79de4f4 | CPU min in CI, after |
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

Most of the saving comes from the operating points. The nodesets no longer hold the nodes that the codes drive, nor on the channel the one node that the temperature range moves far, so the trim captures and the trim's runs at ff_cold, the offset bench at -40 C and 125 C and the noise run at code -127 no longer fall back to gmin stepping, and with fewer nodesets each Newton iteration before they are released costs less (see the failure notes). The characterisation starts its amplifier deck from its own levels at the ss process, model_trim builds one model at tt where it built two identical ones, the clamp bench starts from the fixture's nodesets, the headroom transient runs four tone periods before the two it judges, and the supply rejection deck moves its gain code by alter. Every figure of these benches is unchanged at tt and at a second corner, the two-axis crosstalk on all eight samples tried, except where an operating point now converges by another path. There the offset bench's best samples moved by up to 0.0011 mA and the supply rejection's best sample at 1 MHz by 0.02 dB, while the worst of each row is unchanged.

The two-axis fixture keeps the node that the temperature range moves (the offset code's gate bias), because its benches solve their operating points at 27 C and at ss_hot only, and with that node free the crosstalk's operating points took twice the Newton iterations. On the netlist with the share, a crosstalk sample then takes 11 s of CPU time at tt and 9 s at ss_hot, against 20 s and 18 s from the nodesets of commit 40e250d, with the same crosstalk (two samples at each corner, run alone after the CI run on a loaded machine).

signoff starts a run's benches in the order of their rows, eight at a time. The two-axis trim takes about 4 minutes of wall time here, with its two channels in two ngspice processes, and its rows stood late in signoff/ortblend.toml. In a model of that schedule from the times above, it started about 7 minutes into the spec rows and ran alone for the last 2. Its rows now come first among the project's own rows, where it starts after about 3.5 minutes and ends before the others, and the spec rows take about 8.6 minutes of wall time here in place of 10.4 (twice that on the slower kind of machine).

`make crossings` runs the trim, headroom, stab, startup, idd and clamp benches at the seven crossings of the specification's ranges that no locked corner covers, and writes doc/crossings.md. It took 26 minutes on 8 cores shared with other work, two simulations at a time, and is not part of CI. `make picture` redraws doc/gmc_core_layout.png from the layout.

`make records` runs the long records that CI does not make and writes them to doc/records/. They are the trimmed response and the 1 A step at the five corners, the 1 kHz sensitivity from -40 to 125 C at the five corners, the linearity at a 10 A primary current at the five corners, the output noise spectrum at ss_hot, and, on the model built at each corner, the linearity over 1 to 15 A and 1 kHz to 1 MHz with the overload recovery, checked against the transistor points, and the trim of 1000 model parts. Each record is one entry in the table of records/run.py, which runs its benches through `signoff sim` with signoff/records/ortblend_records.toml (never read by make check), two simulations at a time and with signoff's fixed seeds, and keeps each run in build/records/. Every file written begins with a line that names the command, the runs and the commit, and a run that fails is written down with its reason. To run some records only, use `python3 -m records.run NAME ...`. For this work the trim, linearity, sensitivity and noise spectrum records took 23 minutes on 8 cores shared with other work (43 minutes of CPU time). The model record took 18.3 minutes on its own when it was last run (model cards at the five corners, two at a time, then the linearity sweeps, the core's mismatch run and the 1000 parts, four at a time).

`make datasheet` draws the datasheet plots in doc/plots/ (640 by 400 pixels) from the committed CSVs alone, and installs matplotlib first if it is missing. The datasheet itself is doc/datasheet.md.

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

The nominal codes are gc = 24, fc = 7 and offset code 0, stated once in benches/codes.spice. They are the codes that the trim sets on the typical chain with the nominal bench sensors.

The two-axis macro ortblend_xy (cells/ortblend_xy.spice) has the same pins for each of its channels, with the suffix _x or _y (hp_x, cp_y, gc0_x, en_y and so on), and shares vdd, vss and iref. The bias's reference mirror and iref stop only when both en_x and en_y are low. Its benches use benches/fixture_xy.spice, which puts 1 Ohm and 1 nH in each supply line, and benches/codes_xy.spice, which holds both channels' nominal codes.

## Trim

The trim runs once per part at 27 C and 1.8 V and drives a tone on the primary current. It takes the 1 kHz amplitude as the reference and the capture's mean as the output offset, and sets the offset code from that mean before the gain search. It then searches the gain code until the 300 kHz amplitude equals the reference, then the corner code until the 37 kHz amplitude equals it, and repeats the pair until neither code moves, in three passes at most, each search stepping by secant on the code's monotonic law. The coil stage's offset passes through the coil gain array, so the offset moves with the gain code, and the procedure sets the offset code again at the final gain code from the newest capture there, with the part's own step once two captures at one gain code give it. That costs no capture when both exist, and two at most. A capture that is not finite, is shorter than four periods, clips, holds no tone at the asked frequency or fits with more than 5% residual raises an error, and the codes are left as they were. The procedure (trim/procedure.py) reaches the part through a device interface with four back ends: the transistor channel in ngspice (trim/spice_device.py), one channel of the two-axis macro in ngspice with the other channel's codes held (trim/dual_device.py), the Verilog-A model in ngspice (trim/model_device.py) and a synthetic device for the tests. Where a gain code comes back with another corner code, the procedure takes the 300 kHz error at that pair from a capture at the same gain code and its learned slope, so that a part lying half way between two gain codes does not spend its captures swapping both codes.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, coil_clamp, ota_hall, ota_deg, capbank4, gmc_core, garray6, offdac, outamp and the top levels ortblend and ortblend_xy |
| layout/ | one klayout.db script for each drawn leaf (gmc_core with its stages and capacitor array, outamp, offdac, bias, coil_clamp) on the unit devices of units.py, with the MIM rule check, the antenna check and the pictures |
| benches/ | ngspice decks, the bench sensors, the channel fixture, the core's own bench, the record benches, the trim and model benches, short post scripts with the loop-gain and start-up measurements, the headroom bench and the crossings runner |
| records/ | the records runner, the records on the model and the datasheet plots |
| trim/ | the trim procedure, its measurements and its device back ends |
| model/ | the Verilog-A model of the channel and its characterisation from block runs |
| signoff/ | the configurations of the channel and of each drawn leaf, the copies of the locked limits, the crossings and records configurations and pending |
| rtl/ | the trim register in SystemVerilog |
| tb/ | the trim register's testbench, its reset test and the logic bench |
| flow/ | the trim register's ORFS configuration, constraints, timing script and the flow bench |
| tests/ | pytest tests, with planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the failure log, the crossings record, the layout picture, the records (doc/records/) and the datasheet plots (doc/plots/) |

The design review, with the test or run that covers each finding, is in doc/design_review.rst. Design failures met on the way, with cause and fix, are in doc/failures.md.

## References

Galvanically Isolated, Wide-Band Current Sensors (doctoral dissertation), chapter 4, Readout Circuit, section 4.2.1, Frequency Response, and chapter 5, section 5.1.1, Input models.

* Coil input protection

.subckt coil_clamp vdd vss cp cn gp gn

* series limit
* A 10 A step with a 20 ns edge drives up to 38.1 mA through each line (clamp record, ff_cold).
* The kit's model of res_high_po holds to 500 uA per um of width, so each line needs at least
* 77 um of width: sixteen parallel segments of 5 um, 16 kOhm each.
xr1p cp ap vss sky130_fd_pr__res_high_po w=5 l=245.1 m=16 $ 1 kOhm, 2.4 mA a segment at 38.1 mA
xr1n cn an vss sky130_fd_pr__res_high_po w=5 l=245.1 m=16 $ 1 kOhm

* junctions
* Every p+ junction is a pfet with its gate, source and drain on the anode and its well the
* cathode. The kit's plain diode models give ngspice a series node of about 1 pOhm, which it
* cannot solve on a line; the pfet's own junction model has none. One gate each, because Magic
* puts a net's whole diffusion on one source and leaves the others with zero area, which the
* BSIM4 model reads as a junction about 1e6 times too strong. The figures are Magic's for the
* drawn device, diffusion counted on both source and drain.

* clamps to the rails
* The n+ diodes' series node sits on vss, where ngspice solves it.
xdpp gp gp gp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=12 as=24 pd=80.6 ps=161.2 $ on the gate, its diffusion the only one on gp
xdpn gn gn gn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=12 as=24 pd=80.6 ps=161.2
xdnp vss ap sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80 $ 20 um square
xdnn vss an sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80

* clamp across the lines
* Two junctions in series each way hold the lines within about 2 V of each other at -40 C and
* pass 0.55 V of coil EMF with under 1 uA at 125 C. Each sits in its own well.
xdf0 ap ap ap dfp sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=24 as=48 pd=160.6 ps=321.2 $ 80 um for the line current at -40 C
xdf1 dfp dfp dfp an sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=24 as=48 pd=160.6 ps=321.2
xdr0 an an an dfn sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=24 as=48 pd=160.6 ps=321.2
xdr1 dfn dfn dfn ap sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=24 as=48 pd=160.6 ps=321.2

* gate filter
* The clamped lines still step by more than a volt for the length of the edge, so a second
* resistor and a differential capacitor hold the gates back for that time.
xr2p ap gp vss sky130_fd_pr__res_high_po w=5 l=23.7 $ 1.6 kOhm, 30 ns with the capacitor, pole near 5 MHz
xr2n an gn vss sky130_fd_pr__res_high_po w=5 l=23.7 $ 1.6 kOhm
xcf0 gp gn sky130_fd_pr__cap_mim_m3_1 w=34.1 l=34.1 $ four units, 9.3 pF, plates alternated
xcf1 gn gp sky130_fd_pr__cap_mim_m3_1 w=34.1 l=34.1
xcf2 gp gn sky130_fd_pr__cap_mim_m3_1 w=34.1 l=34.1
xcf3 gn gp sky130_fd_pr__cap_mim_m3_1 w=34.1 l=34.1

.ends coil_clamp

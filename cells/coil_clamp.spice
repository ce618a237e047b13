* Coil input protection

.subckt coil_clamp vdd vss cp cn gp gn

* series limit
xr1p cp ap vss sky130_fd_pr__res_high_po w=5 l=14.4 $ 1 kOhm, about 8 mA into the clamps at 17.6 V of coil EMF
xr1n cn an vss sky130_fd_pr__res_high_po w=5 l=14.4 $ 1 kOhm

* clamps to the rails
* The kit's plain pd2nw model puts a 600 pOhm series node in ngspice's matrix, which it cannot
* solve (the operating point fails or settles the line near 0.08 V), so both sides use the kit's
* ESD diodes, which keep their series resistance outside the junction.
xdpp ap vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=400 perim=80 $ 20 um square, 1.0 V at 8 mA at -40 C
xdpn an vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=400 perim=80
xdnp vss ap sky130_fd_pr__diode_pw2nd_05v5_esd area=400 perim=80 $ 20 um square, 0.83 V at 8 mA at -40 C
xdnn vss an sky130_fd_pr__diode_pw2nd_05v5_esd area=400 perim=80

* clamp across the lines
* Two diodes in series each way hold the lines within about 2.4 V of each other at -40 C,
* well inside the rail clamps' 4 V, and still pass 0.9 V of coil EMF with under 3 uA at 125 C.
* Each diode sits in its own nwell.
xdfp0 ap dfp sky130_fd_pr__diode_pd2nw_05v5_esd area=25 perim=20 $ 5 um square, small for leakage at 125 C
xdfp1 dfp an sky130_fd_pr__diode_pd2nw_05v5_esd area=25 perim=20
xdfn0 an dfn sky130_fd_pr__diode_pd2nw_05v5_esd area=25 perim=20
xdfn1 dfn ap sky130_fd_pr__diode_pd2nw_05v5_esd area=25 perim=20

* gate filter
* The clamped lines still step by more than a volt for the length of the edge, so a second
* resistor and a differential capacitor hold the gates back for that time.
xr2p ap gp vss sky130_fd_pr__res_high_po w=5 l=23.7 $ 1.6 kOhm, 30 ns with the capacitor, pole near 5 MHz
xr2n an gn vss sky130_fd_pr__res_high_po w=5 l=23.7 $ 1.6 kOhm
xcf0 gp gn sky130_fd_pr__cap_mim_m3_1 w=34.1 l=34.1 $ four units, 9.3 pF, plates alternated
xcf1 gn gp sky130_fd_pr__cap_mim_m3_1 w=34.1 l=34.1
xcf2 gp gn sky130_fd_pr__cap_mim_m3_1 w=34.1 l=34.1
xcf3 gn gp sky130_fd_pr__cap_mim_m3_1 w=34.1 l=34.1

* estimated wire loads
cwire_ap ap vss 30f
cwire_an an vss 30f
cwire_gp gp vss 30f
cwire_gn gn vss 30f

.ends coil_clamp

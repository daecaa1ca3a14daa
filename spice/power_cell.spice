* Eight-switch series-parallel power cell, 1/2 and 1/3 ratios

.subckt power_cell vin vss vout g1_n g2_lead g2_lead_n g2 g2_n g3 g4 g4_n g5_lead g5_lead_n g5 g5_n g6 g6_n g7 g8 g8_n
+ sink

* Switch widths come from the on-resistance tables at 27 C (W = 1 um, minimum L):
* nfet 827 ohm um at a 0 V source and 4.2 kohm um at 0.775 V (ron_nfet_01v8_27C),
* pfet 3.8 kohm um at 1.75 V (ron_pfet_01v8_27C).
* The pfet halves of the mid-rail transmission gates are 1 um, because a pfet with its body on vin
* does not conduct at 0.5 to 0.8 V (450 kohm um at 0.775 V, ron_pfet_01v8_27C) and only costs gate charge.
* nfet_01v8_lvt at L = 0.35 um gives no gain there (4.2 kohm um at 0.775 V, ron_nfet_01v8_lvt_27C) for
* 2.3 times the gate capacitance (2.0 against 0.86 fF/um, gmid_nfet_01v8_lvt_27C and gmid_nfet_01v8_27C).

* Sw1, vin to a1
xsw1 a1 g1_n vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=11 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 55 um, 70 ohm at a 1.75 V source

* Sw2, a1 to vout, a lead finger then the main device
xsw2_lead_n a1 g2_lead vout vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw2_lead_p a1 g2_lead_n vout vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lead 20 um, 210 ohm at vout = 0.775 V, about 8 mA in saturation from an empty output
xsw2_n a1 g2 vout vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=11 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw2_p a1 g2_n vout vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* main 55 um, 56 ohm with the lead at 0.775 V

* Sw3, b1 to vss
xsw3 b1 g3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=26 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 130 um, 6 ohm, so that the 12 mA start-up current of Sw2 at ff_hot moves b1 less than 0.075 V

* Sw4, b1 to a2
xsw4_n b1 g4 a2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw4_p b1 g4_n a2 vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pfet 30 um, 310 ohm at 1.2 V (9.3 kohm um); the nfet helps only while a2 is still low

* Sw5, a2 to vout, a lead finger then the main device
xsw5_lead_n a2 g5_lead vout vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw5_lead_p a2 g5_lead_n vout vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lead 15 um, so that it holds a2 while Sw7 opens and its channel charge does not pull b2 below -0.06 V at ff_hot
xsw5_n a2 g5 vout vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw5_p a2 g5_n vout vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* main 25 um, 60 ohm at vout = 0.52 V (1.5 kohm um)

* Sw6, b2 to vout
xsw6_n b2 g6 vout vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw6_p b2 g6_n vout vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 25 um, 60 ohm at vout = 0.52 V

* Sw7, b2 to vss
xsw7 b2 g7 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 100 um, 8 ohm, for b2 at a 1/3 start-up, where the 15 um Sw5 lead draws less than the Sw2 lead

* Sw8, b1 to vout
xsw8_n b1 g8 vout vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw8_p b1 g8_n vout vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 60 um, 70 ohm at vout = 0.775 V

* Output sink, vout to vss
* It takes vout down after a change from 1/2 to 1/3 at light load, where only the load would discharge
* Cout. The gate is driven from vin by the controller's sink_en through a kit buffer, so the device works
* in the triode region at vgs = vin. L = 1 um keeps the current near 250 uA over the corners (204 to
* 288 uA from 0.52 to 0.80 V at tt, ss_cold and ff_hot, dc runs of this device alone) with about 20 fF
* of gate, and the off device leaks about 7 pA at ff_hot.
xsink vout sink vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* Capacitors, 30 um x 30 um MIM units of 1.84 pF
* c0 is the capm top plate and c1 the metal3 bottom plate.
xc1 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=25
* C1 45.9 pF, 22,500 um2
xc2 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=25
* C2 45.9 pF, 22,500 um2
xcout vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=654
* Cout 1.20 nF, 588,600 um2, total MIM area 633,600 um2

* Bottom plates, estimated
* The kit MIM model has no bottom-plate capacitance. Metal3 to substrate with fringe is estimated at
* 20 aF/um2, about 1% of the MIM capacitance: the kit's extraction figures give 0.40 pF nominal and
* 0.51 pF at the maximum corner for 25 separate plates (design notes, Power path, "Bottom plates from
* an estimate"). The bottom plates sit on b1 and b2, which swing least in either ratio. Cout's bottom
* plate is on vss and needs none.
cbottom1 b1 vss 0.45p
cbottom2 b2 vss 0.45p

.ends power_cell

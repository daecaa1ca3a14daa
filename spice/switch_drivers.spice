* Switch drivers for the power cell

.subckt switch_drivers vin vss p1 p2 half_sel g1_n g2_lead g2_lead_n g2 g2_n g3 g4 g4_n g5_lead g5_lead_n g5 g5_n g6 g6_n g7 g8 g8_n

* Each stage is sized from the gate it drives: cgg at vgs = 1.8 V and L = 0.15 um is 0.86 fF/um for the
* nfet and 1.02 fF/um for the pfet (gmid_nfet_01v8_27C, gmid_pfet_01v8_27C, make tables), and each
* gate node carries the top level's 10 fF wire estimate. A fanout of 3 to 5 costs 43 to 60 ps a stage
* at tt (delay_inv_27C); where a complementary node's load is mostly wire, a stage of higher fanout
* costs under 150 ps, small beside the 0.6 and 2 ns enables and the 2.4 ns non-overlap.

* ratio select
* 0.84/0.42 um: the unit inverter (Wp = 2 Wn for equal edges), 1.2 fF of input on the registered half_sel;
* third_sel drives four NANDs (7.5 fF), the Sw5 main NAND's third_sel input and the two delay stages'
* 0.42 um switches (about 2 fF)
xthird_p third_sel half_sel vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xthird_n third_sel half_sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Delay stages
* Each delay is a current-starved inverter and a unit inverter that squares its edge. The stage's
* switches are short (0.42/0.15 um) and alone see the fast input edge; in series, between each switch
* and its rail, a long device with its gate tied to the other rail sets the current, and MOS capacitors
* (an nfet to vss and a pfet to vin, so that one is inverted over each half swing) set the delay node's
* load. No long device has a moving gate, and no long device's channel lies between the fast edge and
* the delay node, so that node stays within 26 mV of its rails and the stage's inner nodes within 41 mV
* (the drivers alone at tt and ff_hot, 2026-12-23): a long inverter driven by a fast edge (the stages
* before this design) coupled half its channel onto its output and swung that node 0.4 V past vss and
* vin (design notes, Power path, "Driver delay stages over their rails").
* The long devices sit at the rails: placed at the delay node instead, their channel charge moved with
* the switch's fast edge and threw the node 0.1 to 0.3 V past the rails (stage sweeps, 2026-12-23).
* The long nfet sets the delay node's fall (the output's rise), the long pfet its rise. Lengths are
* kept to 4 um or less, since the long device's drain side, near ground while the switch is open,
* shares its channel charge with the delay node when the switch closes.

* Sw5 select, ordered as the Ph2 path
* A ratio change lands in Ph2, when the controller's select moves with its Ph1 request. Sw7 follows
* third_sel at once, the Sw5 lead about 0.8 ns later on either edge, and the Sw5 main device closes
* about 2.3 ns after third_sel rises and opens with it (tt). On a 1/3 to 1/2 change the lead then holds a2
* to vout while Sw7 opens, so that Sw7's channel charge is not left on a floating b2.
* Sw5 lead select: as the Ph2 lead stage, about 0.8 ns on either edge
* 0.84/0.7 um pull-up, gate on vss: with the pfet's lower mobility and higher threshold it about matches
* the nfet's rise time, so the select's two edges are delayed alike
xsel_lead_pl sel_lead_pu vss vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.42/0.15 um switches: a small gate on third_sel and little charge onto sel_lead_a
xsel_lead_ps sel_lead_a third_sel sel_lead_pu vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_lead_ns sel_lead_a third_sel sel_lead_pd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/2 um pull-down, gate on vin: about 0.6 ns onto the capacitors below
xsel_lead_nl sel_lead_pd vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.15/1.15 um MOS capacitors, about 11 fF each when inverted (a 4.1 nm oxide): the lead's 0.8 ns
xsel_lead_cn vss sel_lead_a vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xsel_lead_cp vin sel_lead_a vin vin sky130_fd_pr__pfet_01v8 w=1.15 l=1.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
* unit inverter squares the slow edge and drives the Sw5 lead NAND (1.9 fF)
xsel_lead_p third_lead sel_lead_a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel_lead_n third_lead sel_lead_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Sw5 main select: about 2.1 ns on the rise of third_sel, then the NAND and inverter below
* 0.84/1 um pull-up: the late select's fall, which only has to end before the next ratio change
xsel_late_pl sel_late_pu vss vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel_late_ps sel_late_a third_sel sel_late_pu vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_late_ns sel_late_a third_sel sel_late_pd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/4 um pull-down onto 1.6/1.6 um capacitors (about 22 fF each inverted): about 2.1 ns
xsel_late_nl sel_late_pd vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_late_cn vss sel_late_a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1.6 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsel_late_cp vin sel_late_a vin vin sky130_fd_pr__pfet_01v8 w=1.6 l=1.6 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 1.68/0.84 um inverter squares the slow edge and holds sel_late, the top gate of the NAND below, when
* the stack under it rises
xsel_late_p sel_late sel_late_a vin vin sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsel_late_n sel_late sel_late_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND of third_sel and its late copy, 1/1 um: a unit input (1.9 fF) on each. The late copy, which falls
* last, is the top device, so that the stack node is never cut off from both rails when a gate falls
* (a falling gate on the lower device of a cut-off stack threw it 0.15 V under vss, runs of 2026-12-23)
xsel_main_p0 sel_main_n third_sel vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_main_p1 sel_main_n sel_late vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_main_n0 sel_main_n sel_late sel_main_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_main_n1 sel_main_s0 third_sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit inverter, drives the third input of the Sw5 main NAND (1.9 fF) and its wire
xsel_main_p third_main sel_main_n vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel_main_n third_main sel_main_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/1 um MOS capacitors, about 8.5 fF each when inverted: third_main rose in 60 ps at ff_hot onto its
* 2 fF of gates, and the Sw5 main NAND's pfet, turning off with both others off, put its channel
* charge on on5_n, 0.12 V over vin (a 20 ps reference run, 2026-12-23); the slower edge lets the
* nfet stack conduct first
xsel_main_cn vss third_main vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_main_cp vin third_main vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ph2 lead enable, about 0.6 ns after p2
* Sw2 and Sw5 leads close after Sw3 and Sw7 and also open last, so that the charge of the large
* devices opening is taken by the lead rather than left on the floating capacitor plates.
* 0.84/0.7 um pull-up, gate on vss: about matches the nfet's time, for the lead's late opening
xlead_pl lead_pu vss vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.42/0.15 um switches: about 1 fF more on p2, and little charge onto lead_a
xlead_ps lead_a p2 lead_pu vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead_ns lead_a p2 lead_pd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/2 um pull-down, gate on vin: about 0.6 ns onto the capacitors below
xlead_nl lead_pd vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/1 um MOS capacitors, about 8.5 fF each when inverted
xlead_cn vss lead_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead_cp vin lead_a vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.68/0.84 um inverter squares the slow edge and drives the Sw2 and Sw5 lead NANDs' top gates (3.8 fF),
* which the stack under them pulls up when it rises
xlead_p p2_lead lead_a vin vin sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlead_n p2_lead lead_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Ph2 main enable, about 2 ns after p2 at tt
* The delay lets the lead carry the first charge of a start-up Ph2 through Sw3 (b1 about -I*8 ohm).
* 0.84/1 um pull-up: main_a's rise, which only has to end before the next Ph2
xmain_pl main_pu vss vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmain_ps main_a p2 main_pu vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_ns main_a p2 main_pd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/4 um pull-down onto 1.5/1.5 um capacitors (about 19 fF each inverted): about 1.9 ns
xmain_nl main_pd vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_cn vss main_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmain_cp vin main_a vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.68/0.84 um inverter squares the slow edge and drives the Sw2 and Sw5 main NANDs' top gates (3.8 fF),
* which the stack under them pulls up when p2 falls
xmain_p p2_main main_a vin vin sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmain_n p2_main main_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Sw1, PMOS, Ph1 in both ratios
* Switches used in both ratios keep a NAND with its select tied to vin so that every path has the same delay.
* Stages taper by about 3.5 (52 ps at fanout 4, delay_inv_27C).
* NAND 1/1 um, its select tied to vin: the same 1.9 fF input and delay as the switched NANDs
xnand1_p0 on1_n p1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand1_p1 on1_n vin vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand1_n0 on1_n p1 nand1_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand1_n1 nand1_s0 vin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.62/1.31 um: fanout 3.5 onto the 13.3 fF of drv1_2
xdrv1_1_p drv1_1 on1_n vin vin sky130_fd_pr__pfet_01v8 w=2.62 l=0.15 ad=0.7598 as=0.7598 pd=5.82 ps=5.82
xdrv1_1_n drv1_1 on1_n vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
* 9.16/4.58 um drives Sw1's 55 um pfet gate, 56 fF at 1.02 fF/um (gmid_pfet_01v8_27C) plus 10 fF of
* estimated wire: fanout 5.0, about 60 ps at tt (delay_inv_27C)
xdrv1_2_p g1_n drv1_1 vin vin sky130_fd_pr__pfet_01v8 w=9.16 l=0.15 ad=2.6564 as=2.6564 pd=18.9 ps=18.9
xdrv1_2_n g1_n drv1_1 vss vss sky130_fd_pr__nfet_01v8 w=4.58 l=0.15 ad=1.3282 as=1.3282 pd=9.74 ps=9.74

* Sw2 lead finger, Ph2 in both ratios
* NAND 1/1 um, its select tied to vin, as for Sw1
xnand2_lead_p0 on2_lead_n p2_lead vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2_lead_p1 on2_lead_n vin vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2_lead_n0 on2_lead_n p2_lead nand2_lead_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2_lead_n1 nand2_lead_s0 vin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit inverter: fanout 3.2, its output is only drv2_lead_2's input; that load holds drv2_lead_1 within
* about 60 mV of vin (tt) when the sharp NAND output rises into it (1.34/0.67 um put it 75 mV over)
xdrv2_lead_1_p drv2_lead_1 on2_lead_n vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrv2_lead_1_n drv2_lead_1 on2_lead_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2.68/1.34 um drives g2_lead_n: the lead's 1 um pfet (1.0 fF), drv2_lead_3 (5.8 fF) and 10 fF of wire,
* fanout 4.4; sized up from 1.34/0.67 um as the load of drv2_lead_1 above
xdrv2_lead_2_p g2_lead_n drv2_lead_1 vin vin sky130_fd_pr__pfet_01v8 w=2.68 l=0.15 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
xdrv2_lead_2_n g2_lead_n drv2_lead_1 vss vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
* 4/2 um drives the 20 um lead nfet, 17.2 fF at 0.86 fF/um (gmid_nfet_01v8_27C) plus 10 fF of wire: fanout 4.7
xdrv2_lead_3_p g2_lead g2_lead_n vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv2_lead_3_n g2_lead g2_lead_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sw2 main, Ph2 in both ratios
* The last stage pulls up through a weak pfet (0.42/0.7) so that the main device turns on over about 3 ns,
* and pulls down hard so that it opens with Sw3.
* NAND 1/1 um of p2 and the delayed main enable; the enable, which falls last, is the top device, as in
* the Sw5 main select's NAND
xnand2_p0 on2_n p2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2_p1 on2_n p2_main vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2_n0 on2_n p2_main nand2_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2_n1 nand2_s0 p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.22/0.61 um: fanout 3.0 onto drv2_2
xdrv2_1_p drv2_1 on2_n vin vin sky130_fd_pr__pfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
xdrv2_1_n drv2_1 on2_n vss vss sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
* 3.66/1.83 um drives g2_n: the main device's 1 um pfet, drv2_3's 6.5 fF input and 10 fF of wire, fanout 3.3
xdrv2_2_p g2_n drv2_1 vin vin sky130_fd_pr__pfet_01v8 w=3.66 l=0.15 ad=1.0614 as=1.0614 pd=7.9 ps=7.9
xdrv2_2_n g2_n drv2_1 vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=0.15 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
* drives Sw2 main's 55 um nfet, 57 fF with its wire: the weak 0.42/0.7 um pull-up turns it on
* over about 3 ns, so the lead carries the first charge; the 5.5 um pull-down (fanout 8.8 on its own gate) opens it
* with Sw3
xdrv2_3_p g2 g2_n vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv2_3_n g2 g2_n vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58

* Sw3, NMOS, Ph2 in both ratios
* NAND 1/1 um, its select tied to vin, as for Sw1
xnand3_p0 on3_n p2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand3_p1 on3_n vin vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand3_n0 on3_n p2 nand3_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand3_n1 nand3_s0 vin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.22/1.11 um: fanout 3.0 onto drv3_2
xdrv3_1_p drv3_1 on3_n vin vin sky130_fd_pr__pfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xdrv3_1_n drv3_1 on3_n vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 ad=0.3219 as=0.3219 pd=2.8 ps=2.8
* 6.66/3.33 um: fanout 3.9 onto drv3_3
xdrv3_2_p g3_n drv3_1 vin vin sky130_fd_pr__pfet_01v8 w=6.66 l=0.15 ad=1.9314 as=1.9314 pd=13.9 ps=13.9
xdrv3_2_n g3_n drv3_1 vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
* 26/13 um drives Sw3's 130 um nfet, 112 fF plus 10 fF of wire: fanout 3.2, the largest gate of the cell,
* which must close before Sw2's lead lifts b1
xdrv3_3_p g3 g3_n vin vin sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
xdrv3_3_n g3 g3_n vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58

* Sw4, Ph1 in 1/3
* NAND 1/1 um of p1 and third_sel
xnand4_p0 on4_n p1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand4_p1 on4_n third_sel vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand4_n0 on4_n p1 nand4_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand4_n1 nand4_s0 third_sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/1 um pfet capacitor on the stack node, about 8.5 fF inverted near vss: the select falls at a ratio
* change while p1 is low and cuts the node off from both rails, and its gate's charge alone put the
* node 0.2 V under vss (runs of 2026-12-23); beside 1.5 fF of junction the kick is about 30 mV
xnand4_cs vin nand4_s0 vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.66/0.83 um: fanout 3.0 onto drv4_2
xdrv4_1_p drv4_1 on4_n vin vin sky130_fd_pr__pfet_01v8 w=1.66 l=0.15 ad=0.4814 as=0.4814 pd=3.9 ps=3.9
xdrv4_1_n drv4_1 on4_n vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24
* 5/2.5 um drives g4_n: Sw4's 30 um pfet (30.6 fF), drv4_3 (2.9 fF) and 10 fF of wire, fanout 6.0;
* the pfet carries Sw4's current, so this is the side that is sized
xdrv4_2_p g4_n drv4_1 vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv4_2_n g4_n drv4_1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 2/1 um drives Sw4's 10 um nfet (8.6 fF plus 10 fF of wire), fanout 6.4: that nfet helps only while a2
* is low, so its edge may lag
xdrv4_3_p g4 g4_n vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv4_3_n g4 g4_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sw5 lead finger, Ph2 in 1/3
* NAND 1/1 um of the p2 lead and the leading third select
xnand5_lead_p0 on5_lead_n p2_lead vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand5_lead_p1 on5_lead_n third_lead vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand5_lead_n0 on5_lead_n p2_lead nand5_lead_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand5_lead_n1 nand5_lead_s0 third_lead vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit inverter, only drv5_lead_2's input: fanout 2, which holds drv5_lead_1 within about 70 mV of vin
* (tt) when the sharp NAND output rises into it (a unit load put it 83 mV over)
xdrv5_lead_1_p drv5_lead_1 on5_lead_n vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrv5_lead_1_n drv5_lead_1 on5_lead_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.68/0.84 um drives g5_lead_n: the lead's 1 um pfet, drv5_lead_3 (4.4 fF) and 10 fF of wire, fanout 6.3;
* sized up from the unit inverter as the load of drv5_lead_1 above
xdrv5_lead_2_p g5_lead_n drv5_lead_1 vin vin sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdrv5_lead_2_n g5_lead_n drv5_lead_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 3/1.5 um drives the 15 um lead nfet, 12.9 fF plus 10 fF of wire: fanout 5.3
xdrv5_lead_3_p g5_lead g5_lead_n vin vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrv5_lead_3_n g5_lead g5_lead_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Sw5 main, Ph2 in 1/3, with the same slow turn-on
* three-input NAND 1/1 um: p2, the main enable and the late third select; top to bottom the main enable,
* p2 and the select, so that each gate that falls finds the devices on one side of it on (the select
* falls in Ph2 with both others on)
xnand5_p0 on5_n p2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand5_p1 on5_n p2_main vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand5_p2 on5_n third_main vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand5_n0 on5_n p2_main nand5_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand5_n1 nand5_s0 p2 nand5_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand5_n2 nand5_s1 third_main vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/1 um pfet capacitor on the lower stack node, as on the Ph1 NANDs: a select that falls before the main
* enable rises cuts both stack nodes off, and put them 0.12 V under vss at ff_hot (runs of 2026-12-23)
xnand5_cs vin nand5_s1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/1 um nfet capacitor on the output, about 8.5 fF inverted while it is high: when the select rises in
* Ph2 all three pfets turn off before the stack pulls the node down, so nothing holds it, and the
* charge the last pfet lets go of is shared over this in place of the node's 4 fF
xnand5_co vss on5_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit inverter: fanout 2.0 onto drv5_2
xdrv5_1_p drv5_1 on5_n vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrv5_1_n drv5_1 on5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.66/0.83 um drives g5_n: the main device's 1 um pfet, drv5_3 (3.9 fF) and 10 fF of wire, fanout 6.2
xdrv5_2_p g5_n drv5_1 vin vin sky130_fd_pr__pfet_01v8 w=1.66 l=0.15 ad=0.4814 as=0.4814 pd=3.9 ps=3.9
xdrv5_2_n g5_n drv5_1 vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24
* drives Sw5 main's 25 um nfet, 31.5 fF with its wire: the same 0.42/0.7 um slow pull-up as Sw2 main,
* and a 2.5 um pull-down (fanout 8.1) that opens it with Sw7
xdrv5_3_p g5 g5_n vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv5_3_n g5 g5_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Sw6, Ph1 in 1/3
* NAND 1/1 um of p1 and third_sel
xnand6_p0 on6_n p1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand6_p1 on6_n third_sel vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand6_n0 on6_n p1 nand6_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand6_n1 nand6_s0 third_sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/1 um pfet capacitor on the stack node, about 8.5 fF inverted near vss: the select falls at a ratio
* change while p1 is low and cuts the node off from both rails, and its gate's charge alone put the
* node 0.2 V under vss (runs of 2026-12-23); beside 1.5 fF of junction the kick is about 30 mV
xnand6_cs vin nand6_s0 vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit inverter: fanout 2.0 onto drv6_2
xdrv6_1_p drv6_1 on6_n vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrv6_1_n drv6_1 on6_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.66/0.83 um drives g6_n: Sw6's 1 um pfet, drv6_3 (7.3 fF) and 10 fF of wire, fanout 7.6, about 80 ps
xdrv6_2_p g6_n drv6_1 vin vin sky130_fd_pr__pfet_01v8 w=1.66 l=0.15 ad=0.4814 as=0.4814 pd=3.9 ps=3.9
xdrv6_2_n g6_n drv6_1 vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24
* 5/2.5 um drives Sw6's 25 um nfet, 21.5 fF plus 10 fF of wire: fanout 4.3
xdrv6_3_p g6 g6_n vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrv6_3_n g6 g6_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Sw7, NMOS, Ph2 in 1/3
* NAND 1/1 um of p2 and third_sel
xnand7_p0 on7_n p2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand7_p1 on7_n third_sel vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand7_n0 on7_n p2 nand7_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand7_n1 nand7_s0 third_sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.22/1.11 um: fanout 3.0 onto drv7_2
xdrv7_1_p drv7_1 on7_n vin vin sky130_fd_pr__pfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xdrv7_1_n drv7_1 on7_n vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 ad=0.3219 as=0.3219 pd=2.8 ps=2.8
* 6.66/3.33 um: fanout 3.0 onto drv7_3
xdrv7_2_p g7_n drv7_1 vin vin sky130_fd_pr__pfet_01v8 w=6.66 l=0.15 ad=1.9314 as=1.9314 pd=13.9 ps=13.9
xdrv7_2_n g7_n drv7_1 vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
* 20/10 um drives Sw7's 100 um nfet, 86 fF plus 10 fF of wire: fanout 3.3, closing b2 to vss before
* the Sw5 lead lifts it
xdrv7_3_p g7 g7_n vin vin sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdrv7_3_n g7 g7_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Sw8, Ph1 in 1/2
* NAND 1/1 um of p1 and half_sel
xnand8_p0 on8_n p1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand8_p1 on8_n half_sel vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand8_n0 on8_n p1 nand8_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand8_n1 nand8_s0 half_sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/1 um pfet capacitor on the stack node, about 8.5 fF inverted near vss: the select falls at a ratio
* change while p1 is low and cuts the node off from both rails, and its gate's charge alone put the
* node 0.2 V under vss (runs of 2026-12-23); beside 1.5 fF of junction the kick is about 30 mV
xnand8_cs vin nand8_s0 vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.34/0.67 um: fanout 3.0 onto drv8_2
xdrv8_1_p drv8_1 on8_n vin vin sky130_fd_pr__pfet_01v8 w=1.34 l=0.15 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xdrv8_1_n drv8_1 on8_n vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
* 4/2 um drives g8_n: Sw8's 1 um pfet, drv8_3 (17.4 fF) and 10 fF of wire, fanout 4.9
xdrv8_2_p g8_n drv8_1 vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv8_2_n g8_n drv8_1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 12/6 um drives Sw8's 60 um nfet, 51.5 fF plus 10 fF of wire: fanout 3.5
xdrv8_3_p g8 g8_n vin vin sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdrv8_3_n g8 g8_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends switch_drivers

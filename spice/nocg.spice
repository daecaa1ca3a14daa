* Non-overlap clock generator for the power switches

.subckt nocg vin vss ph1_req p1 p2

* input inverter
* 1/0.5 um: 1.5 fF on ph1_req, the clock gate's output (dlclkp_1), and it drives only the Ph2 NAND (1.9 fF)
xreq_n_p req_n ph1_req vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreq_n_n req_n ph1_req vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Ph1 side, NAND of request and Ph2 feedback
* NAND 1/1 um: a unit input (1.9 fF) on ph1_req and on the Ph2 feedback
xnand1_pa set1_n ph1_req vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand1_pb set1_n p2_n vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand1_na set1_n ph1_req nand1_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand1_nb nand1_mid p2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ph1 delay line
* The L = 1.6 um stages set most of the 2.4 ns non-overlap (2.1 to 2.8 ns over the corners).
* 0.84/0.42 um at L = 1.6 um: each stage's own gate (about 12 fF at 9 to 10 fF/um, between the L = 1 and 2 um
* rows of gmid_pfet_01v8_27C and gmid_nfet_01v8_27C) and its weak drive set the delay, with no extra capacitor to match
xdly1a_p dly1a set1_n vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdly1a_n dly1a set1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdly1b_p dly1b dly1a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdly1b_n dly1b dly1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Ph1 output and its feedback
* 3/1.5 um drives p1: the NANDs of Sw1, Sw4, Sw6 and Sw8 (7.5 fF), the feedback inverter (1.2 fF) and
* 10 fF of wire, fanout 4.3 from its 4.4 fF of input
xout1_p p1 dly1b vin vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout1_n p1 dly1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* unit inverter: feeds back p1 to the Ph2 NAND (1.9 fF) and adds only 1.2 fF to p1
xfb1_p p1_n p1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfb1_n p1_n p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Ph2 side, NAND of inverted request and Ph1 feedback
* NAND 1/1 um, as on the Ph1 side
xnand2_pa set2_n req_n vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2_pb set2_n p1_n vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2_na set2_n req_n nand2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2_nb nand2_mid p1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ph2 delay line
* the same L = 1.6 um stages as the Ph1 line, so both non-overlaps match
xdly2a_p dly2a set2_n vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdly2a_n dly2a set2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdly2b_p dly2b dly2a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdly2b_n dly2b dly2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Ph2 output and its feedback
* 3/1.5 um drives p2: four NANDs (7.5 fF), the L = 1 and 2 um enable stages (22.7 fF), the feedback
* inverter and 10 fF of wire, fanout 9.5, about 100 ps at tt (delay_inv_27C), inside the non-overlap
xout2_p p2 dly2b vin vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout2_n p2 dly2b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* unit inverter: feeds back p2 to the Ph1 NAND (1.9 fF)
xfb2_p p2_n p2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfb2_n p2_n p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends nocg

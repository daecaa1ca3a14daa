* Non-overlap clock generator for the power switches

.subckt nocg vin vss ph1_req p1 p2

* input inverter
xreq_n_p req_n ph1_req vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreq_n_n req_n ph1_req vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Ph1 side, NAND of request and Ph2 feedback
xnand1_pa set1_n ph1_req vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand1_pb set1_n p2_n vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand1_na set1_n ph1_req nand1_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand1_nb nand1_mid p2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ph1 delay line
* The L = 1.6 um stages set most of the 2.4 ns non-overlap (2.1 to 2.8 ns over the corners).
xdly1a_p dly1a set1_n vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdly1a_n dly1a set1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdly1b_p dly1b dly1a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdly1b_n dly1b dly1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Ph1 output and its feedback
xout1_p p1 dly1b vin vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout1_n p1 dly1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb1_p p1_n p1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfb1_n p1_n p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Ph2 side, NAND of inverted request and Ph1 feedback
xnand2_pa set2_n req_n vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2_pb set2_n p1_n vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2_na set2_n req_n nand2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2_nb nand2_mid p1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ph2 delay line
xdly2a_p dly2a set2_n vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdly2a_n dly2a set2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdly2b_p dly2b dly2a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=1.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdly2b_n dly2b dly2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Ph2 output and its feedback
xout2_p p2 dly2b vin vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout2_n p2 dly2b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb2_p p2_n p2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfb2_n p2_n p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends nocg

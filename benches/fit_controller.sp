model fit: controller alone on its transistors, free running at its reset density

* Template filled by python/jerrail/fit.py (the fields between at signs) and run at the bench's corner
* with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the controller's gate netlist in front. Neither comparator
* answers, so the accumulator fires three cycles in four at N = 48 and no sample is forced.
vsupply vin 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 24.5n 1n 1n 24n 50n)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 39.5n 0 40.5n {vdd})
rreset reset_source rst_n 1k
renable vin en 1k
rmode mode vin 1k
rbelow below 0 1k
rabove above 0 1k

xcontrol clk rst_n en mode below above ph1_req half_sel sink_en d0 d1 d2 d3 d4 d5 vin 0 controller

* the top level's wire loads on the controller's outputs
cph1_req ph1_req 0 5f
chalf_sel half_sel 0 10f
csink_en sink_en 0 10f

* A kit flop's internal nodes hold less charge than the default chgtol, so it is tightened, and the
* step is capped at 0.5 ns, as for the controller-alone run of the converter benches.
.save i(vsupply) v(clk) v(ph1_req)
.option chgtol=1e-16 klu
.tran 0.5n @STOP@ 0 0.5n
.end

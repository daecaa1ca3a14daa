controller_alone: the controller's transistors alone, for its supply current a cycle
* Plain deck of the converter benches (python/jerrail/converter.py fills in the includes; then runs
* and measures it). A free-running window at the reset density N = 48 (edges 2 to 10: no sample
* forces a cycle, three in four fire), then a window with above held high from half a period before
* edge 10 (edges 12 to 20: every sample forces a skip). Each window is one 8-cycle frame.
* the corner's header, the cells and the controller's transistor netlist
*@include

* supply, and clock, reset and enable through their source resistances
vsupply vin 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 24.5n 1n 1n 24n 50n)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 39.5n 0 40.5n {vdd})
rreset reset_source rst_n 1k
renable vin en 1k

* 1/2 ratio, below low, above high from 500 ns
rmode mode vin 1k
rbelow below 0 1k
vabove above_source 0 pwl(0 0 500n 0 501n {vdd})
rabove above_source above 1k

* the controller, loaded by the top level's wire estimates on its outputs
xcontrol clk rst_n en mode below above ph1_req half_sel sink_en d0 d1 d2 d3 d4 d5 vin 0 controller
cph1_req ph1_req 0 5f
chalf_sel half_sel 0 10f
csink_en sink_en 0 10f

* saved: what the measures read
.save i(vsupply) v(clk) v(ph1_req) v(below) v(above)

* transient: see converter.transistor_transient for the solver settings and their recorded comparison
.option chgtol=1e-16 klu
.tran 0.5n 1.026u 0 0.5n
.end

startup_load: start-up from an empty output in the 1/2 ratio into a 2.6 kohm load (300 uA at 0.78 V), vin ramped, 80 cycles to settle, then 200 measured
* Plain deck of the converter bench (python/jerrail/converter.py fills in the includes, the trim
* pins and, for the stress cases, the saved power-device nodes; then runs and measures it).
* the corner's header, the cells and the top level, and the controller's co-simulation
*@include

* supply ramped from 0 in 50 ns; clock, reset (released at 0.5 us) and enable through their source resistances
vsupply vin 0 pwl(0 0 50n {vdd})
vclock clock_source 0 pulse(0 {vdd} 24.5n 1n 1n 24n 50n)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 499.5n 0 500.5n {vdd})
rreset reset_source rst_n 1k
renable vin en 1k

* ratio select: 1/2, mode tied high
rmode mode vin 1k

* trim pins: each tied to vin or ground through 10 kohm by the trim codes
*@trim

* load
rload vout 0 2.6k

* the macro
xdut vin 0 vout clk rst_n en mode below above
+ trim_half_low_up0 trim_half_low_up1 trim_half_low_up2 trim_half_low_up3 trim_half_low_down0 trim_half_low_down1 trim_half_low_down2 trim_half_low_down3
+ trim_half_high_up0 trim_half_high_up1 trim_half_high_up2 trim_half_high_up3 trim_half_high_down0 trim_half_high_down1 trim_half_high_down2 trim_half_high_down3
+ trim_third_low_up0 trim_third_low_up1 trim_third_low_up2 trim_third_low_up3 trim_third_low_down0 trim_third_low_down1 trim_third_low_down2 trim_third_low_down3
+ trim_third_high_up0 trim_third_high_up1 trim_third_high_up2 trim_third_high_up3 trim_third_high_down0 trim_third_high_down1 trim_third_high_down2 trim_third_high_down3
+ jerrail

* preset: the output and the flying capacitors empty
.ic v(vout)=0 v(xdut.xpower.a1)=0 v(xdut.xpower.b1)=0 v(xdut.xpower.a2)=0 v(xdut.xpower.b2)=0

* saved: what the measures read
.save v(vout) v(clk) v(below) v(above) v(xdut.ph1_req) v(xdut.density0) v(xdut.density1) v(xdut.density2) v(xdut.density3) v(xdut.density4) v(xdut.density5) v(xdut.xpower.a1) v(xdut.xpower.b1) v(xdut.xpower.a2) v(xdut.xpower.b2) v(vin) i(vsupply)

* transient: see converter.transient for the solver settings and their recorded comparison
.option klu bypass=1 reltol=2e-3
.tran 1n 14.03u
.end

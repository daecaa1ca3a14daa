reset_ph1: start-up from an empty output in the 1/3 ratio into a 2.6 kohm load (200 uA at 0.52 V), with rst_n falling 11 ns into the Ph1 pulse of clock edge 20 and low for two edges, 60 cycles
* Plain deck of the converter bench (python/jerrail/converter.py fills in the includes, the trim
* pins and, for the stress cases, the saved power-device nodes; then runs and measures it).
* the corner's header, the cells and the top level, and the controller's co-simulation
*@include

* supply, and clock, reset and enable through their source resistances
vsupply vin 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 24.5n 1n 1n 24n 50n)
rclock clock_source clk 100
* reset: released between edges at start-up, then falling 11 ns after the clock edge at 1.025 us,
* inside the Ph1 pulse that edge starts while vout climbs and every cycle fires, low across the edges
* at 1.075 and 1.125 us, and released a quarter period after the second
vreset reset_source 0 pwl(0 0 39.5n 0 40.5n {vdd} 1.0355u {vdd} 1.0365u 0 1.137u 0 1.138u {vdd})
rreset reset_source rst_n 1k
renable vin en 1k

* ratio select: 1/3, mode tied low, so that the reset's move of the mode sample to 1/2 reaches the select
rmode mode 0 1k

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

* preset: the output and the flying capacitors' top plates at the preset, bottom plates at 0
.ic v(vout)=0 v(xdut.xpower.a1)=0 v(xdut.xpower.b1)=0 v(xdut.xpower.a2)=0 v(xdut.xpower.b2)=0

* saved: what the measures read
.save v(vout) v(clk) v(below) v(above) v(xdut.ph1_req) v(xdut.density0) v(xdut.density1) v(xdut.density2) v(xdut.density3) v(xdut.density4) v(xdut.density5) v(xdut.xpower.a1) v(xdut.xpower.b1) v(xdut.xpower.a2) v(xdut.xpower.b2) v(vin) i(vsupply)
+ v(rst_n) v(xdut.half_sel)
*@stress

* transient: see converter.stress_transient for the solver settings and their recorded comparison
.option klu bypass=1 reltol=2e-3 xmu=0.4
.tran 1n 3.03u
.end

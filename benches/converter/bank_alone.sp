bank_alone: the comparator bank alone at 0.78 V in the 1/2 ratio, for its share of the no-load current
* Plain deck of the no-load bench (python/jerrail/converter.py fills in the includes and the trim
* pins; then runs and measures it). Ten cycles, the last four measured; the bank draws a steady current.
* the corner's header and the cells
*@include

* supply, and clock, reset and enable through their source resistances, as in the converter decks
vsupply vin 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 24.5n 1n 1n 24n 50n)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 39.5n 0 40.5n {vdd})
rreset reset_source rst_n 1k
renable vin en 1k

* ratio select: 1/2, mode tied high
rmode mode vin 1k

* trim pins: each tied to vin or ground through 10 kohm by the trim codes
*@trim

* sense at the no-load bench's preset, through 1 kohm
vsense sense_source 0 0.78
rsense sense_source sense 1k

* the bank, its outputs loaded by kit buffers as the controller's inputs load them
xbank vin 0 sense mode below above
+ trim_half_low_up0 trim_half_low_up1 trim_half_low_up2 trim_half_low_up3 trim_half_low_down0 trim_half_low_down1 trim_half_low_down2 trim_half_low_down3
+ trim_half_high_up0 trim_half_high_up1 trim_half_high_up2 trim_half_high_up3 trim_half_high_down0 trim_half_high_down1 trim_half_high_down2 trim_half_high_down3
+ trim_third_low_up0 trim_third_low_up1 trim_third_low_up2 trim_third_low_up3 trim_third_low_down0 trim_third_low_down1 trim_third_low_down2 trim_third_low_down3
+ trim_third_high_up0 trim_third_high_up1 trim_third_high_up2 trim_third_high_up3 trim_third_high_down0 trim_third_high_down1 trim_third_high_down2 trim_third_high_down3
+ comparator_bank
xload_below below 0 0 vin vin below_q sky130_fd_sc_hd__buf_1
xload_above above 0 0 vin vin above_q sky130_fd_sc_hd__buf_1

* saved: what the measure reads
.save i(vsupply) v(clk)

* transient
.option klu bypass=1 reltol=2e-3
.tran 1n 525n
.end

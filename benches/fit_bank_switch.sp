model fit: comparator bank pins after a change of the mode pin, @WHAT@

* Template filled by python/jerrail/fit.py (the fields between at signs) and run at the bench's corner
* with $SIGNOFF_HEADER and $SIGNOFF_NETLIST in front. The sense node is held at one level through
* 1 kohm, and the mode pin moves once through its 1 kohm source with a 1 ns edge, from the pair that
* the operating point selects to the other pair, which has stood parked since the operating point.
vbank vin 0 {vdd}
vlogic vin_logic 0 {vdd}
vsense sense_source 0 @SENSE@
rsense sense_source sense 1k
vmode mode_source 0 @MODE@
rmode mode_source mode 1k

* trim codes
@TRIM@

xbank vin 0 sense mode below above @PINS@ comparator_bank

* the controller's receivers on below and above, as in the converter runs
xload_below below 0 0 vin_logic vin_logic below_q sky130_fd_sc_hd__buf_1
xload_above above 0 0 vin_logic vin_logic above_q sky130_fd_sc_hd__buf_1

.save v(mode) v(below) v(above)
.option klu
* the pins move to the new pair in under a nanosecond at tt; a 0.5 ns step cap times that to a fraction of it
.tran 0.1n @STOP@ 0 0.5n
.end

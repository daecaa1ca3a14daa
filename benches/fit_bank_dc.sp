model fit: comparator bank trips and supply current, @PAIR@ pair

* Template filled by python/jerrail/fit.py (the fields between at signs) and run at the bench's corner
* with $SIGNOFF_HEADER and $SIGNOFF_NETLIST in front. The trim pins hold the codes that the trim found
* at 27 C and 1.8 V, and the bank has its own supply, so that i(vbank) is the bank's current alone.
vbank vin 0 {vdd}
vlogic vin_logic 0 {vdd}
vsense sense 0 0.6
vmode mode_source 0 @MODE@
rmode mode_source mode 1k

* trim codes
@TRIM@

xbank vin 0 sense mode below above @PINS@ comparator_bank

* the controller's receivers on below and above, as in the converter runs
xload_below below 0 0 vin_logic vin_logic below_q sky130_fd_sc_hd__buf_1
xload_above above 0 0 vin_logic vin_logic above_q sky130_fd_sc_hd__buf_1

.save v(sense) v(below) v(above) i(vbank)
.dc vsense @START@ @STOP@ @STEP@
.end

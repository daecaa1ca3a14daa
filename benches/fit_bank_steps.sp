model fit: comparator bank answers to steps and ramps, @PAIR@ pair

* Template filled by python/jerrail/fit.py (the fields between at signs) and run at the bench's corner
* with $SIGNOFF_HEADER and $SIGNOFF_NETLIST in front. The sense waveform steps each comparator of the
* pair through its own trip, found by the DC sweep just before, at two overdrives in both directions,
* with 1 ns edges through 1 kohm, and then ramps down and up through each trip at 0.025, 0.08 and
* 0.25 mV/ns.
vbank vin 0 {vdd}
vlogic vin_logic 0 {vdd}
vsense sense_source 0 @SENSE@
rsense sense_source sense 1k
vmode mode_source 0 @MODE@
rmode mode_source mode 1k

* trim codes
@TRIM@

xbank vin 0 sense mode below above @PINS@ comparator_bank

* the controller's samplers on below and above, clocked at 20 MHz with the reset released
vclock clock_source 0 pulse(0 {vdd} 24.5n 1n 1n 24n 50n)
rclock clock_source clk 100
xsample_below clk below vin_logic 0 0 vin_logic vin_logic below_q sky130_fd_sc_hd__dfrtp_1
xsample_above clk above vin_logic 0 0 vin_logic vin_logic above_q sky130_fd_sc_hd__dfrtp_1

.save v(sense) v(below) v(above)
.option klu
.tran 1n @STOP@ 0 2n
.end

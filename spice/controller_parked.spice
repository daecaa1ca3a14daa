* Controller parked for the trim session: rst_n and en low, clock held
*
* The trim reads the bank with the controller disabled, and then the controller only holds its
* reset outputs: ph1_req low (the clock gate is shut), half_sel low (the ratio flop has no reset
* and keeps, with the clock held, the value it had; low is one of the two it can hold), sink_en low (its flop is reset and en gates it) and the density word at 48. Its
* transistors held that way made each operating point of the session ten to twenty times
* dearer (0.6 to 2.5 s against 0.07 s), and the master latches of its flops, which no reset
* reaches while the clock is held, left ngspice's Newton iteration
* without a single answer, so at the sf corner every other point needed gmin stepping. Parked,
* it is kit cells holding those levels, so that the blocks around it see real gates. Only the
* trim session takes it; the converter benches take the controller's logic or transistors.
.subckt controller clk rst_n en mode below above ph1_req half_sel sink_en
+ density0 density1 density2 density3 density4 density5 vin vss

* inputs load their drivers as a kit gate input would
xin_clk clk vss vss vin vin clk_r sky130_fd_sc_hd__buf_1
xin_rst_n rst_n vss vss vin vin rst_n_r sky130_fd_sc_hd__buf_1
xin_en en vss vss vin vin en_r sky130_fd_sc_hd__buf_1
xin_mode mode vss vss vin vin mode_r sky130_fd_sc_hd__buf_1
xin_below below vss vss vin vin below_r sky130_fd_sc_hd__buf_1
xin_above above vss vss vin vin above_r sky130_fd_sc_hd__buf_1

* outputs at their reset levels, from kit buffers like the clock gate's and the flops' outputs
xout_ph1_req vss vss vss vin vin ph1_req sky130_fd_sc_hd__buf_1
xout_half_sel vss vss vss vin vin half_sel sky130_fd_sc_hd__buf_1
xout_sink_en vss vss vss vin vin sink_en sky130_fd_sc_hd__buf_1
xout_density0 vss vss vss vin vin density0 sky130_fd_sc_hd__buf_1
xout_density1 vss vss vss vin vin density1 sky130_fd_sc_hd__buf_1
xout_density2 vss vss vss vin vin density2 sky130_fd_sc_hd__buf_1
xout_density3 vss vss vss vin vin density3 sky130_fd_sc_hd__buf_1
xout_density4 vin vss vss vin vin density4 sky130_fd_sc_hd__buf_1
xout_density5 vin vss vss vin vin density5 sky130_fd_sc_hd__buf_1
.ends controller

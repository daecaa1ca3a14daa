* Controller as co-simulated logic, for the long converter runs and the trim session
*
* The same gate netlist as build/controller.spice (Yosys onto sky130_fd_sc_hd), run in Icarus
* through d_cosim with the kit's functional cell models and 0.1 ns a cell. Its transistors
* made 85% of a converter run's cost (8.7 against 1.2 ms a Newton iteration), so the 300-cycle
* runs take the logic as events, and its supply current comes from a transistor run of the
* controller alone at the same corner (python/jerrail/converter.py).
*
* Each pin crosses through a kit cell, so the blocks around it see a real gate: inputs load
* their drivers with a buf_1 (an input like that of the controller's own cells), and outputs
* drive the power path from a buf_1 (a drive like the dlclkp_1 and dfrtp_1 outputs and the gate
* that gives sink_en). The buffers run from vin, so their current counts in the run. The
* density word is for the benches only and leaves through the bridge alone. The run folder
* holds controller.vvp.
.subckt controller clk rst_n en mode below above ph1_req half_sel sink_en
+ density0 density1 density2 density3 density4 density5 vin vss

* receivers: buf_1, input about 2 fF like a flop's D or a NAND input
xin_clk clk vss vss vin vin clk_r sky130_fd_sc_hd__buf_1
xin_rst_n rst_n vss vss vin vin rst_n_r sky130_fd_sc_hd__buf_1
xin_en en vss vss vin vin en_r sky130_fd_sc_hd__buf_1
xin_mode mode vss vss vin vin mode_r sky130_fd_sc_hd__buf_1
xin_below below vss vss vin vin below_r sky130_fd_sc_hd__buf_1
xin_above above vss vss vin vin above_r sky130_fd_sc_hd__buf_1

* bridges at half the supply; the receivers give them full-swing edges
ain [clk_r rst_n_r en_r mode_r below_r above_r] [d_clk d_rst_n d_en d_mode d_below d_above] controller_in
.model controller_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2e-11 fall_delay=2e-11

* the logic: ports in the order of the gate netlist, density most significant bit first
alogic [d_clk d_rst_n d_en d_mode d_below d_above]
+ [d_ph1_req d_half_sel d_sink_en d_density5 d_density4 d_density3 d_density2 d_density1 d_density0] null controller_logic
.model controller_logic d_cosim simulation="ivlng" sim_args=["controller.vvp"] delay=2e-11

aout [d_ph1_req d_sink_en d_density5 d_density4 d_density3 d_density2 d_density1 d_density0]
+ [ph1_req_l sink_en_l density5 density4 density3 density2 density1 density0] controller_out
.model controller_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n

* The ratio flop has no reset (rtl/controller.sv, review case M2), so in Icarus it is unknown until
* the first clock edge, where the reset has already set the mode sample to the 1/2 ratio. On the
* die it holds its power-up state there; the bridge gives the unknown the 1/2 level, the value
* that the first edge sets, in place of a level halfway up the supply, which no flop output has.
aselect [d_half_sel] [half_sel_l] controller_select
.model controller_select dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=0.1n t_fall=0.1n

* drivers: buf_1 like the output stages of the clock gate, the ratio flop and the sink gate
xout_ph1_req ph1_req_l vss vss vin vin ph1_req sky130_fd_sc_hd__buf_1
xout_half_sel half_sel_l vss vss vin vin half_sel sky130_fd_sc_hd__buf_1
xout_sink_en sink_en_l vss vss vin vin sink_en sky130_fd_sc_hd__buf_1
.ends controller

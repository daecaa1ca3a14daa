# Timing constraints of the controller (rtl/controller.sv) inside the jerrail macro, 20 MHz.
# Read by the stock OpenROAD flow (flow/config.mk) and by flow/run.sh at the slow and fast corners.
# Times in ns, loads in pF (the kit's Liberty units).

# Port budgets count from the mean clock arrival at the registers once the tree is built
# ('signoff help timing'); before it, from the clock pin.
source /opt/signoff/sdc.tcl

set period 50.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The comparator bank drives below and above through kit buf_2 cells (spice/comparator_bank.spice).
# The SoC's pins and the clock are taken as driven by a buf_4.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {below above}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n en mode}]

# Each output sees at most 20 fF: ph1_req the non-overlap generator's inverter and NAND (3.5 um of
# gate) and 5 fF of wire, half_sel 3.3 um of gate in the switch drivers and 10 fF, sink_en the
# power cell's kit buffer and 10 fF, density the bench's pins.
set_load 0.020 [all_outputs]

# Derate of the specification: 5%, early and late, on cells and nets, data and clock paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# below and above follow vout after the charge bursts of a cycle and a comparator delay of 35 to
# 80 ns, so they come late in the cycle or at any time: 40 ns (80% of the period) at the latest,
# and at once after the edge at the earliest
set_input_delay {*}$outside -max [expr {0.8 * $period}] [get_ports {below above}]
set_input_delay {*}$outside -min 0.0 [get_ports {below above}]

# rst_n, en and mode come from the SoC's registers on the same clock, 20% of the period each side
set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {rst_n en mode}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n en mode}]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {half_sel sink_en density[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {half_sel sink_en density[*]}]

# ph1_req is the clock gated by the kit clock gate, and the non-overlap generator makes Ph1 of the
# high half from it. Each of its edges must follow the same edge of clk at the pin within 2.5 ns
# (5% of the period), so that Ph1 keeps its place in the high half: its rise against the rising
# edge and its fall against the falling edge, and neither before that edge.
set ph1_budget 2.5
set_output_delay -clock clk -max -rise [expr {$period - $ph1_budget}] [get_ports ph1_req]
set_output_delay -clock clk -clock_fall -max -fall [expr {$period - $ph1_budget}] -add_delay [get_ports ph1_req]
set_output_delay -clock clk -min -rise 0.0 -add_delay [get_ports ph1_req]
set_output_delay -clock clk -clock_fall -min -fall 0.0 -add_delay [get_ports ph1_req]

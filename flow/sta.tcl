# The routed controller timed at one corner of the flow (JERRAIL_CORNER: slow or fast), alone in its
# openroad session: the corner's Liberty, the final layout and its extracted parasitics, then the
# committed SDC with the tree built, 5% derate included. Run by flow/run.sh, which reads the figures
# that this writes to JERRAIL_FIGURES/CORNER.txt; the reports go to this session's log.

# The flow's own settings (make vars), for the corner's Liberty and the results folder
source $::env(JERRAIL_VARS)
set corner $::env(JERRAIL_CORNER)
if {$corner ni $::env(CORNERS)} {
    error "sta: corner $corner is not one of the flow's corners ($::env(CORNERS))"
}

foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(JERRAIL_SDC)

# Every loaded net carries extracted parasitics. Outputs that drive nothing (unused adder outputs,
# the tree's dummy loads) have no net to extract.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation "\n"] {
    if {![regexp {^\s+(\S+)$} $line -> name]} continue
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net eq "" || $net eq "NULL"} continue  ;# an output pin on no net
    set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
                   [get_ports -quiet -of_objects $net -filter "direction == output"]]
    if {[llength $loads]} {
        error "sta: the net of $name drives [llength $loads] pins and has no extracted parasitics"
    }
}

# Every endpoint constrained, every port with its delays, no loop cut at random
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if {[string trim $problems] ne ""} {
    error "sta: check_setup at $corner:\n$problems"
}

proc ns {value what} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "sta: $what at $::corner is $value, no constrained path"
    }
    return [format %.4f $value]
}

puts "== $corner: worst paths"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min_max -group_path_count 5 -format end
report_clock_latency
report_check_types -max_slew -max_capacitance -min_pulse_width -violators

# The kit clock gates (latch-based cells): ph1_gate makes ph1_req, density_gate clocks N's flops,
# phase_gate the accumulator's and run_gate those of the forced runs. OpenSTA times each GATE pin
# against CLK through the Liberty's setup_rising and hold_rising arcs, as a clock-gating check end
# point. Both checks must be found on each gate, and the figures are the worst over the four.
set gates [get_cells -quiet -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
if {[llength $gates] != 4} {
    error "sta: [llength $gates] kit clock gates in the layout, where the RTL has four"
}
set gate_slack(max) ""
set gate_slack(min) ""
foreach gate $gates {
    set gate_pin [get_pins -of_objects $gate -filter "lib_pin_name == GATE"]
    puts "== $corner: the clock gate [get_full_name $gate], GATE against CLK"
    report_checks -to $gate_pin -path_delay min_max -format full_clock_expanded
    set found(max) 0
    set found(min) 0
    foreach end [find_timing_paths -to $gate_pin -path_delay min_max] {
        set side [$end min_max]
        set role [$end check_role]
        if {($side eq "max" && $role ne "setup") || ($side eq "min" && $role ne "hold")} {
            error "sta: the clock gate's $side check is a $role check"
        }
        set found($side) 1
        set slack [get_property $end slack]
        if {$gate_slack($side) eq "" || $slack < $gate_slack($side)} { set gate_slack($side) $slack }
    }
    foreach side {max min} {
        if {!$found($side)} {
            error "sta: no [expr {$side eq "max" ? "setup" : "hold"}] check on [get_full_name $gate_pin] at $corner"
        }
    }
}

set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]

set handle [open $::env(JERRAIL_FIGURES)/$corner.txt w]
puts $handle "corner $corner"
puts $handle "setup_slack_ns [ns [worst_slack -max] {the worst setup slack}]"
puts $handle "hold_slack_ns [ns [worst_slack -min] {the worst hold slack}]"
puts $handle "clock_gate_setup_slack_ns [ns $gate_slack(max) {the clock gate's setup slack}]"
puts $handle "clock_gate_hold_slack_ns [ns $gate_slack(min) {the clock gate's hold slack}]"
puts $handle "electrical_violations $electrical"
close $handle

# Controller synthesis onto a fixed set of sky130_fd_sc_hd cells
yosys -import

# abc can hang on the default temporary directory here, so keep it in /tmp
set ::env(TMPDIR) /tmp

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Allowed cells
set allowed {}
set handle [open rtl/cells.txt]
foreach line [split [read $handle] "\n"] {
    set name [string trim $line]
    if {$name ne "" && ![string match "#*" $name]} { lappend allowed $name }
}
close $handle

# Every other Liberty cell is excluded, because dfflibmap and abc only take a deny list.
set dont_use {}
set handle [open $liberty]
set text [read $handle]
close $handle
foreach {match name} [regexp -all -inline {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {
    if {[lsearch -exact $allowed $name] < 0} { lappend dont_use -dont_use $name }
}

set out build/controller

# Elaboration
file mkdir build
read_liberty -lib $liberty
read_slang rtl/controller.sv --top controller
hierarchy -check -top controller

# Mapping
synth -top controller -flatten
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hierarchy -purge_lib -top controller
check -assert
tee -o ${out}_stat.txt stat -liberty $liberty

# Netlists
write_json ${out}.json
write_verilog -noattr ${out}.v

# Gate-level SPICE of the control logic

yosys -import

if { $argc != 2 } {
  error "usage: tcl flow/logic.tcl OUTPUT_DIR BLACKBOXES"
}
lassign $argv output_dir blackboxes
file mkdir $output_dir

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set avoid {*__probe* *__lpflow_*}
set dont_use {}
foreach pattern $avoid {
  lappend dont_use -dont_use $pattern
}

# Synthesise
read_liberty -lib $liberty
read_slang rtl/ctrl.sv --top ctrl
hierarchy -check -top ctrl
synth -top ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
tee -o $output_dir/ctrl_cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr $output_dir/ctrl_gates.v

# Swap in the SPICE-ordered cells
# The Liberty views have no power pins and order their ports unlike the kit's
# subcircuits, and write_spice connects by module port order.
design -reset
read_verilog -lib $blackboxes
read_verilog $output_dir/ctrl_gates.v
hierarchy -check -top ctrl

# Connect the supplies
add -inout vdd 1 ctrl
add -inout vss 1 ctrl
set selected [tee -q -s result.string select -list ctrl/t:sky130_fd_sc_hd__*]
foreach path [split [string trim $selected] "\n"] {
  set cell [lindex [split $path /] 1]
  foreach pin {VPWR VPB} {
    connect -port $cell $pin vdd ctrl
  }
  foreach pin {VGND VNB} {
    connect -port $cell $pin vss ctrl
  }
}

# Write the netlists
# A module marked top is written without its .SUBCKT wrapper.
setattr -mod -unset top ctrl
write_json $output_dir/ctrl.json
write_verilog -noattr $output_dir/ctrl.v
write_spice -neg vss -pos vdd $output_dir/ctrl.spice

# Include the kit's cells so that the netlist stands alone in a deck
set netlist [open $output_dir/ctrl.spice a]
puts $netlist ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
close $netlist

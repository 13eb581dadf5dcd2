# ============================================================================
# controller_synth.tcl    Yosys synthesis of controller on sky130_fd_sc_hd
# ============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# read and map
# The cells are read as black boxes with their pin directions, which check
# needs to see the outputs driven.
read_liberty -lib $liberty
# read_slang inlines decision_select here, where the routed flow keeps it.
# This netlist serves the reset test and the power bench, which need the
# function and a flat netlist, not the routed structure.
read_slang rtl/controller.sv --top controller
synth -top controller -flatten
# The low-power isolation cells need a second supply, so they stay out.
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# tie cells for constants
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# reports
tee -o build/synth/report.txt stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec build/synth/controller.v

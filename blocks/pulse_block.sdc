# pulse_block timing constraints (OpenROAD flow and OpenSTA sign-off).
# The block is combinational (no register in release 0.1): `clk` is the root of the
# buffered, gated output tree; the data inputs and outputs are constrained against it as if
# launched and captured by registers outside the block.  Period 10 ns (100 MHz): the
# 8-bit ripple carry (nand2/nor2, hvt low-leakage cells) + the cout drive ladder is the
# longest path; its ss 100C 1.6 V arrival is in reports/block.md.
create_clock -name clk -period 10.0 [get_ports clk]
set data_in [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_input_delay 0.5 -clock clk $data_in
set_output_delay 0.5 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
# fanout limit: repair_design buffers the nets above it (the data inputs fan out to many gates)
set_max_fanout 4 [current_design]

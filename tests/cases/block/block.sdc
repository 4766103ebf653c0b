# pitail_block: the counter's clock and I/O delays. The CML chain and vbias are analog:
# no timing on them here, and keep_nets.tcl keeps the resizer off them.
current_design pitail_block

set clk_period 5.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  [expr {$clk_period * 0.2}] -clock core_clock [get_ports {rst en}]
set_output_delay [expr {$clk_period * 0.2}] -clock core_clock [get_ports {count[*]}]

current_design dryss_logic

# CLOCKS
create_clock -name REF -period 20.0 [get_ports REF]
# DIV is at its fastest when the search tries band 0 at N = 12: band 0's top at ff on the extracted vco is 2.38 GHz,
# 198 MHz once divided, so 5 ns covers every DIV that the logic can see.
create_clock -name DIV -period 5.0 [get_ports DIV]
# DIV and REF come from different oscillators. The paths between them stay timed so that the exceptions below bound
# the synchroniser's crossing, and every other crossing is cut by name.
set_clock_groups -asynchronous -allow_paths -group [get_clocks REF] -group [get_clocks DIV]

# CROSSINGS
# The Gray count into the synchroniser's first stage: one DIV period from the clock pins of the count's registers to
# the first stage keeps the bits' skew under one count, and no hold check applies across unrelated clocks.
set sync_first [get_cells {div_sync.first*}]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks DIV] -to $sync_first
set_false_path -hold -from [get_clocks DIV] -to $sync_first
# The reset reaches the DIV domain only while RST holds the divider, so DIV is still when RST_N releases.
set_false_path -from [get_ports RST_N] -to [get_clocks DIV]

# INPUTS
# The register port and the reset's release come from REF-domain logic beside the block: 8 ns covers its
# clock-to-output and the wire, and 1 ns its fastest clock-to-output.
set ref_inputs [get_ports {REG_ADDR* REG_WDATA* REG_WE RST_N}]
set_input_delay -clock REF -max 8.0 $ref_inputs
set_input_delay -clock REF -min 1.0 $ref_inputs
# INWIN moves at the pfd's window edge or reset, near REF's edges but not timed to them, into a two-flop
# synchroniser. Its input delay names REF only so that the port is constrained. A bound of one DIV period from the
# port to the first stage keeps its wire short, and no hold check applies.
set_input_delay -clock REF 0.0 [get_ports INWIN]
set_max_delay 5.0 -from [get_ports INWIN] -to [get_cells {inwin_sync_flops.first*}]
set_false_path -hold -from [get_ports INWIN]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# OUTPUTS
# REG_RDATA goes to the REF-domain reader, which needs it 8 ns before its edge.
set_output_delay -clock REF -max 8.0 [get_ports REG_RDATA*]
set_output_delay -clock REF -min 0.0 [get_ports REG_RDATA*]
# The analog core takes the controls as levels. Half a cycle is left for the wire across the core, so every control
# has settled well before the next REF edge.
set core_outputs [get_ports {BAND* N* M* TRIM* EN_* BYPASS RST PRESET PSEL*}]
set_output_delay -clock REF -max 10.0 $core_outputs
set_output_delay -clock REF -min 0.0 $core_outputs
set_load 0.02 [all_outputs]

# DERATES
# Five per cent on every cell and wire, early and late, in the flow's repairs as in the timing at each corner.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Controller constraints

# cnt_clk at 660 MHz, just above the fastest divided ring: band 0 at V_mid, fast corner, extracted ring
set cnt_period 1.515
set ref_period 20.833

# clocks
create_clock -name cnt_clk -period $cnt_period [get_ports cnt_clk]
# The reference may run at 40 % duty, which shortens the half-cycle path into the falling-edge flop.
create_clock -name ref_clk -period $ref_period -waveform [list 0 [expr {0.4 * $ref_period}]] [get_ports ref_clk]
set_clock_uncertainty 0.05 [all_clocks]

# derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# register bus, from ref_clk flops outside
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -max [expr {0.2 * $ref_period}] -clock ref_clk $bus_inputs
set_input_delay -min 0.0 -clock ref_clk $bus_inputs

# Every output feeds an analog block as a level or an asynchronous reset, so it only has to settle
# within a reference period.
set_output_delay 0.0 -clock ref_clk [all_outputs]

# Asynchronous inputs reach a two-flop synchroniser or the reset synchronisers. Bound them by one
# cnt_clk period, the shortest that any of their synchronisers allows, and drop their hold checks.
set async_inputs [get_ports {por_n rail_ok early late ref_lost}]
set_input_delay 0.0 -clock ref_clk $async_inputs
set_max_delay -ignore_clock_latency $cnt_period -from $async_inputs
set_false_path -hold -from $async_inputs

# run and acknowledge enter cnt_clk through two flops each: one cnt_clk period
set_max_delay -ignore_clock_latency $cnt_period -from [get_clocks ref_clk] -to [get_clocks cnt_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks cnt_clk]

# running and hold enter ref_clk through two flops each, and the count bus is read only after running
# has fallen through them, several cnt_clk cycles after its last change: one ref_clk period.
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks cnt_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks cnt_clk] -to [get_clocks ref_clk]

# The hold and long-dropout flops reach rst, div_sync, locked and reg_fast through the output
# gates while ref_clk is stopped. Bound them by one cnt_clk period.
set cnt_outputs [get_ports {rst div_sync locked reg_fast}]
set_max_delay -ignore_clock_latency $cnt_period -from [get_clocks cnt_clk] -to $cnt_outputs

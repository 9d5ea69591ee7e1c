current_design startup_ctrl

# STROBE from the SAR logic, one rise a decision, 8 ns apart at the fastest
create_clock -name strobe -period 8 [get_ports clk]

# cmp comes from the SAR logic's CMPQ flop, and STROBE follows that flop's clock through two
# dlygate4sd1 and an and2. cmp therefore settles 0.33 ns ahead of STROBE at the slow Liberty
# and 0.13 ns ahead at the fast one (5 fF on each). The driving cells add this block's loads
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -from_pin CLK -pin Q [get_ports cmp]
set_input_delay -clock strobe -max [expr {8 - 0.33}] [get_ports cmp]
# cmp then holds until the next decision, a whole loop cycle later
set_input_delay -clock strobe -min [expr {8 - 0.13}] [get_ports cmp]

# RSTN also releases the SAR logic, whose first STROBE follows a whole comparator decision
# (about 1.5 ns of integration alone). The release must reach every flop within 1 ns, and no
# STROBE comes near it from before, so it has no removal check
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports rst_n]
set_input_delay -clock strobe 0 [get_ports rst_n]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# every output drives one sg13g2_buf_1 on VDDL and its wire
set outputs [get_ports {cal ready trim[*]}]
set_load 0.005 $outputs

# TRIM passes that buffer, the SAR logic's forced gate and the comparator's trim drivers, and must
# settle before the next CLKC, one delay cell (8 ns at the fastest) after STROBE. Of that, 2 ns
# are kept for the way there, and CAL and READY get the same budget. The comparator has decided
# before STROBE rises, so every output may change at once
set_output_delay -clock strobe -max 2.0 $outputs
set_output_delay -clock strobe -min 0.0 $outputs

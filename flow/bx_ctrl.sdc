current_design bx_ctrl

set period 400
set trim_early 10
set trim_late 172
set output_due 170
set pass_budget 20

create_clock -name clkd -period $period [get_ports clkd]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp trim_mode trim[*]}]
set_load 0.02 [all_outputs]

# the comparator fires at the CLK rise, 8 to 30 ns ahead of CLKD, and its decision is ready 5 ns before it
set_input_delay -clock clkd -max [expr {$period - 5}] [get_ports cmp]
set_input_delay -clock clkd -min [expr {$period - 30}] [get_ports cmp]

set_input_delay -clock clkd -max $trim_late [get_ports {trim_mode trim[*]}]
set_input_delay -clock clkd -min $trim_early [get_ports {trim_mode trim[*]}]

# rst_n comes straight from the synchroniser's second flop, clocked by CLKD ahead of this block's
# tree. Its clock-to-Q delay is left out of the input delay, which keeps removal on the safe side.
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -from_pin CLK -pin Q [get_ports rst_n]
set_input_delay -clock clkd 0 [get_ports rst_n]

# outputs are due when RST opens
set_output_delay -clock clkd -max [expr {$period - $output_due}] [all_outputs]
set_output_delay -clock clkd -min 0 [all_outputs]

# The trim pins' window and the RST opening both follow CLK through bx_phase, so on one die the
# pass-through to the DAC has 20 ns of its own. OpenSTA counts both port delays into a max delay,
# so they are added back around the budget.
set_max_delay [expr {$trim_late + $pass_budget + $period - $output_due}] \
  -from [get_ports {trim_mode trim[*]}] -to [get_ports {dac_code[*]}]

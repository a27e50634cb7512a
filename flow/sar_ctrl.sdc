current_design sar_ctrl

set clk_period 62500

create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decision
# cmp is asynchronous: the set-reset latch holds it through precharge, and a decision
# later than the half period costs at most 1 lsb
set_false_path -from [get_ports cmp]

# en is asynchronous and passes through its own two-stage synchroniser
set_false_path -from [get_ports en]

# dac drive
# hiz and the trial code change after the falling edge, and the dac keeps 25 us
# of the half period to settle before the comparator is clocked
set_output_delay -max 25000 -clock clk [get_ports {hiz code[*]}]
set_output_delay -min 0 -clock clk [get_ports {hiz code[*]}]

# booster clocks
# the decision time counts from CMP_CLKB falling, so CLK and the gating enables,
# which change on the falling edge, must reach these pins within 1 us
set_max_delay 1000 -to [get_ports {cmp_clkb smp_clkb}]
set_min_delay 0 -to [get_ports {cmp_clkb smp_clkb}]

# result, read on a rising edge while drdy is high
set_output_delay -max 20000 -clock clk [get_ports {dout[*] drdy}]
set_output_delay -min 0 -clock clk [get_ports {dout[*] drdy}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.05 [all_outputs]

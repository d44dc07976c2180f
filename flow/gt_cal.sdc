# CLOCKS
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# DIVOUT is f0 / 64, at most 722 MHz (f0 = 46.2 GHz). The 1.3 ns period leaves 6 % above that.
create_clock -name div -period 1.3 [get_ports div]
set_clock_uncertainty -setup 0.05 [get_clocks div]
set_clock_uncertainty -hold 0.05 [get_clocks div]
set_clock_transition 0.1 [get_clocks div]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk div}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en por_n cmp bandcal}]
set_load 0.02 [get_ports {code[*] done band[*] hold}]

# COMPARATOR
# CMP leaves the comparator's NOR latch after the falling edge of CLK, so its delay counts from that edge and the flops get half a period.
# The 3.5 ns is the comparator's slowest decision (ss_hot), near its trip point.
set_input_delay -clock clk -clock_fall -max 3.5 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports cmp]

# ENABLE AND POWER-ON RESET
# EN and POR_N are asynchronous and reach only the reset pins, through one gate. When the reset is released only
# enable_sync[0] samples a new value (enable_sync[1] resolves it), so they get a bound of one period instead of
# recovery and removal checks. The zero input delay only anchors the bound to CLK.
set_input_delay -clock clk 0 [get_ports {en por_n}]
set_max_delay 10 -from [get_ports {en por_n}] -ignore_clock_latency
set_false_path -hold -from [get_ports {en por_n}]

# BAND SEARCH REQUEST
# BANDCAL is static while EN is high and is first read a cycle after the reset is released.
set_input_delay -clock clk 0 [get_ports bandcal]
set_false_path -from [get_ports bandcal]

# CLOCK DOMAIN CROSSINGS
# The window gate enters the DIV domain through two flops, and comes back through two more. The count is
# loaded into the CLK domain only after that, when it no longer changes. Every path between the domains
# therefore gets a bound of one period of its capturing clock and no hold check.
set_max_delay 1.3 -from [get_clocks clk] -to [get_clocks div] -ignore_clock_latency
set_max_delay 10 -from [get_clocks div] -to [get_clocks clk] -ignore_clock_latency
set_false_path -hold -from [get_clocks clk] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks clk]

# OUTPUTS
# CODE drives the DAC switch inverters, and it must settle there 2.5 ns (the DAC's settling time) ahead of the comparator strobe at the falling edge.
# BAND and HOLD change a cycle and a half ahead of the next decision, so the same bound is ample.
set_output_delay -clock clk -clock_fall -max 2.5 [get_ports {code[*] done band[*] hold}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {code[*] done band[*] hold}]

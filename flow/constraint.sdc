# HELDA control constraints

current_design helda_ctrl

set period 12.5

# clock
create_clock -name clk -period $period [get_ports CLK]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# inputs, which a chip's own flops on the same clock may change at the edge itself
set ins [get_ports {RST_N REN RADDR[*] WEN WADDR[*] WDATA[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $ins
set_input_delay -clock clk -max 2.5 $ins
set_input_delay -clock clk -min 0.0 $ins

# read word from the macro, valid well inside the 4 ns access
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports Q[*]]
set_input_delay -clock clk -max 3.0 [get_ports Q[*]]
set_input_delay -clock clk -min 0.5 [get_ports Q[*]]

# read data to the user, valid 4 ns after the edge
set_load 0.02 [get_ports RDATA[*]]
set_output_delay -clock clk -max [expr {$period - 4.0}] [get_ports RDATA[*]]
set_output_delay -clock clk -min 0.0 [get_ports RDATA[*]]

# macro inputs
set early [get_ports {RE WE RA[*] WA[*] D[*]}]
set_load 0.01 [get_ports {GO RE WE RA[*] WA[*] D[*]}]

# GO must not toggle before every other macro input has settled. Each of them is the reference of a
# hold check on GO (late address against early GO, on one edge), so an address that lags GO is negative slack.
# GO may lead by 50 ps, because the macro's timing chain puts RWLE and WWLE at least 234 ps after the
# last address bit at ff with both arriving together, of which 150 ps is the decoders' own need.
foreach port $early {
  set_data_check -from $port -to [get_ports GO] -hold -0.05
}
set_multicycle_path -hold -1 -to [get_ports GO]

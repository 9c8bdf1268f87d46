# brimdll_logic constraints, in the platform's ps and fF
current_design brimdll_logic

set ref_period 3333.3
set reg_period 5000.0
set div_period 1818.2

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name reg_clk -period $reg_period [get_ports reg_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty -setup 30 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# register port, from and to the host's flops on reg_clk
set reg_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set reg_outputs [get_ports {reg_rdata[*] lock lol}]
set_input_delay -clock reg_clk -max [expr {0.3 * $reg_period}] $reg_inputs
set_input_delay -clock reg_clk -min 50 $reg_inputs
set_output_delay -clock reg_clk -max [expr {0.3 * $reg_period}] $reg_outputs
set_output_delay -clock reg_clk -min 0 $reg_outputs

# analog controls, taken by the analog top on REFCLK
set analog_outputs [get_ports {nsel[*] band[*] trim[*] injen cpen preset}]
set_output_delay -clock ref_clk -max [expr {0.3 * $ref_period}] $analog_outputs
set_output_delay -clock ref_clk -min 0 $analog_outputs

# ERR moves within the detector's window around REFCLK's rising edge, so its delay counts from
# that edge; the negedge flop that samples it then gets the half-cycle path it was designed for.
set_input_delay -clock ref_clk -max 300 [get_ports err]
set_input_delay -clock ref_clk -min -50 [get_ports err]

# reg_rst_n is asynchronous and only reaches the reset synchronisers, which release on their own
# clock; it keeps a bound of one register period and no hold check.
set_max_delay -ignore_clock_latency -from [get_ports reg_rst_n] $reg_period
set_false_path -hold -from [get_ports reg_rst_n]

# Every crossing goes through a two-flop synchroniser or carries held data that stays stable
# until a synchronised handshake has come back, so the clocks are asynchronous. Each crossing
# keeps a bound of one period of its destination clock, datapath only, and no hold check.
foreach {from to period} [list \
    reg_clk ref_clk $ref_period \
    ref_clk reg_clk $reg_period \
    ref_clk div_clk $div_period \
    div_clk ref_clk $ref_period] {
  set_max_delay -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to] $period
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# strap_ctrl: constraints at the IP's pins

current_design strap_ctrl

# CLK: 1 MHz from the chip's clock, edges of a 4x buffer
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# 5 % derate on every cell and net delay, clock and data, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs. EN comes from the user's logic on CLK. CMPL comes from ls_dn, asynchronous to CLK,
# into a two-flop synchroniser; timed as if launched at the edge, it bounds the wire to the
# first flop. The user's register and logic may take 40 % of the period (400 ns), which any
# logic at 1 MHz meets; -min 0 times hold as if the source switched right at the clock edge.
set inputs [get_ports {en cmpl}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_input_delay -clock clk -max [expr {0.4 * $clk_period}] $inputs
set_input_delay -clock clk -min 0 $inputs

# Outputs. CODE and DONE go to the user's registers on CLK, DAC and ENA to the level shifters,
# whose effect the sequence samples STEP clocks later. The user keeps 40 % of the period for its
# logic and setup; -min 0 is a hold time of zero at the user's register.
set outputs [get_ports {ena done dac[*] code[*]}]
set_output_delay -clock clk -max [expr {0.4 * $clk_period}] $outputs
set_output_delay -clock clk -min 0 $outputs

# 20 fF a pin: an ls_up input (an 8/0.5 um hv NMOS gate and a small lv inverter, about
# 12 fF) or a few gates of the user's logic, and their wire
set_load 0.02 $outputs

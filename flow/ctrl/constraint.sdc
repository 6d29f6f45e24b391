current_design scabgr_ctrl

# Serial clock, 10 MHz
create_clock -name sck -period 100 [get_ports sck]

# Derate of 5 % on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The pins are driven by the die's own standard cells, so their edges stay
# inside the library's 1.5 ns limit, which the flow can't repair at a port.
# At exactly 1.5 ns the port wires took four input pins 0.16 ps over it.
set_input_transition 1.4 [all_inputs]

# SDI and SLATCH are launched by the die's logic on the falling edge of SCK,
# and arrive up to 10 ns after it.
set_input_delay -clock sck -clock_fall -max 10 [get_ports {sdi slatch}]
set_input_delay -clock sck -clock_fall -min 1 [get_ports {sdi slatch}]

# RST_N is released by the same logic, off a falling SCK edge or with SCK idle,
# so it gets the same budget and its recovery and removal are timed against SCK.
set_input_delay -clock sck -clock_fall -max 10 [get_ports rst_n]
set_input_delay -clock sck -clock_fall -min 1 [get_ports rst_n]

# A short wire and one gate (a level shifter for the control lines)
set_load 0.02 [all_outputs]

# SDO is sampled by the die's logic on the next rising edge of SCK, with 10 ns
# for its wire and flip-flop.
set_output_delay -clock sck -max 10 [get_ports sdo]
set_output_delay -clock sck -min 0 [get_ports sdo]

# The control lines must be settled half a period after the latching edge.
set_output_delay -clock sck -max 50 [get_ports {sel[*] trim_ovr trim_val[*] su_off}]
set_output_delay -clock sck -min 0 [get_ports {sel[*] trim_ovr trim_val[*] su_off}]

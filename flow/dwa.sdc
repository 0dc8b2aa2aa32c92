# CLOCKS
# Frame starts at CLK rising, 156.25 ns period, gap held at its 5 ns minimum
create_clock -name ph1d -period 156.25 -waveform {1.7 78.8} [get_ports ph1d]
create_clock -name ph2 -period 156.25 -waveform {83.8 155.0} [get_ports ph2]

# DECISION TO DRIVERS
# q launches from the comparators 1.2 ns after ph1d falls (1 mV, slow), and d must reach
# the drivers before ph2 rises.
set_input_delay 1.2 -clock ph1d -clock_fall [get_ports {q[*]}]
set_output_delay 0 -clock ph2 [get_ports {d[*]}]
set_input_transition 0.15 [all_inputs]

# DAC DRIVER LOAD
# Each d port drives one dac_driver (11.5 um of gate) and 10 fF of wire. The pin is taken
# as 16 fF, the charge that spice/dac_driver.spice draws over a full swing of d divided by
# VDD, which is largest at ff, 1.98 V, 85 C with ph2d high (15.5 fF; 13.3 fF at ss, 1.62 V,
# -40 C). The ports carry no buffer, so the latch and output gates drive this directly.
set_load 0.026 [get_ports {d[*]}]

# STATIC CONTROLS
set_false_path -from [get_ports {rst_n dwa_en}]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95

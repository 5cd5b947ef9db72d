# ---------------------------------------------------------------------------
# constraint.sdc   Timing constraints of the controller
# ---------------------------------------------------------------------------

current_design ctrl

# ---- Clock ----

# CLKP is a 3 to 6 ns pulse at every edge of the 20 MHz clock, modelled
# here as 4 ns high. Every register clocks on its fall through the inverter
# in the RTL.
set period 25.0
create_clock -name clkp -period $period -waveform {0.0 4.0} [get_ports clkp]
set_clock_uncertainty -setup 0.2  [get_clocks clkp]
set_clock_uncertainty -hold  0.05 [get_clocks clkp]

# ---- Port electrical ----

# Inputs come from 1.2 V logic (0.2 ns edges). FIRE drives the level
# shifter input, about 5 fF with its wire.
set_input_transition 0.2   [all_inputs]
set_load             0.005 [get_ports fire]

# ---- Inputs ----

# DEC is valid from 2 ns after the CLKP rise until the next rise, so it
# is sampled 2 ns after it settles at the CLKP fall.
set_input_delay -clock clkp -max 2.0 [get_ports dec]
set_input_delay -clock clkp -min 0.0 [get_ports dec]

# FORCE is static and RSTN is asynchronous, so neither is timed against
# CLKP. The input delay only gives each path a start. Each keeps a bound on
# its setup or recovery path, and has no hold or removal check.
set_input_delay -clock clkp 0.0 [get_ports {force_fire rstn}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports force_fire]
set_false_path -hold -from [get_ports force_fire]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rstn]
set_false_path -hold -from [get_ports rstn]

# ---- Output ----

# FIRE must settle within 10 ns of the CLKP fall that sets it. The budget
# is counted to the next fall, so the level shifter is given the other
# 15 ns of the period.
set_output_delay -clock clkp -clock_fall -max [expr {$period - 10.0}] [get_ports fire]
set_output_delay -clock clkp -clock_fall -min 0.0 [get_ports fire]

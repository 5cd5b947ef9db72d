# ---------------------------------------------------------------------------
# post_global_route.tcl   Controller constraints restored after global route
# ---------------------------------------------------------------------------

# The stock step redefines the clock to write updated_clks.sdc and drops its
# 4 ns waveform, which would move the CLKP fall to 12.5 ns in every later
# stage and report. SDC_FILE is unset by now, so the path comes under a
# name of its own.
read_sdc $::env(CTRL_SDC_FILE)
set_propagated_clock [all_clocks]

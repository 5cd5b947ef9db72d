# ---------------------------------------------------------------------------
# timing.tcl   Routed controller timing at one corner
# ---------------------------------------------------------------------------

# Paths and the corner come from run.sh through the environment.
foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_ODB TIMING_SDC TIMING_SPEF TIMING_REPORT} {
    if {![info exists ::env($name)]} { error "timing.tcl: $name is not set" }
}

# ---- Design ----

read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(TIMING_SPEF)

# ---- Derates ----

set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95

# ---- Checks ----

set report $::env(TIMING_REPORT)
set constrained [check_setup -verbose]

# A driver that the SPEF misses is timed with no wire at all. The dummy
# loads of the clock tree have no output net and are skipped.
report_parasitic_annotation -report_unannotated > $report.annotation
set unannotated 0
set channel [open $report.annotation r]
foreach line [split [read $channel] "\n"] {
    if {![regexp {^\s+(\S+)$} $line -> name]} continue
    set iterm [[ord::get_db_block] findITerm $name]
    if {$iterm eq "NULL" || [$iterm getNet] ne "NULL"} { incr unannotated }
}
close $channel

set channel [open $report w]
puts $channel "corner $::env(TIMING_CORNER)  liberty $::env(TIMING_LIBERTY)"
close $channel

report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} \
    -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} \
    -format full_clock_expanded -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# ---- Figures ----

set setup [worst_slack -max]
set hold  [worst_slack -min]

# Without a path the timer reports a slack of 1e30, which must not pass.
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e6} { error "timing.tcl: no constrained path at $::env(TIMING_CORNER)" }
}

puts "constrained = $constrained"
puts "unannotated_drivers = $unannotated"
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"

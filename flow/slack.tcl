# ---------------------------------------------------------------------------
# slack.tcl  Worst slack of the routed swecal_ctrl at one corner
# ---------------------------------------------------------------------------

set out $::env(FLOW_OUT)

# Load
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db  $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The SPEF is read after the SDC, because a later set_load is timed wrongly
# until the parasitics are read again
read_spef $::env(FLOW_SPEF)

# Constraints as read
check_setup -verbose > $out/check_setup.rpt
if {[file size $out/check_setup.rpt] > 0} {
  error "check_setup is not clean, see $out/check_setup.rpt"
}

write_sdc $out/read.sdc
set channel [open $out/read.sdc]
set constraints [read $channel]
close $channel
foreach derate {"-early 0.9500" "-late 1.0500"} {
  if {[string first "set_timing_derate $derate" $constraints] < 0} {
    error "set_timing_derate $derate is not in force"
  }
}

# Electrical limits
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
if {[file size $out/electrical.rpt] > 0} {
  error "slew, capacitance or fanout limits are broken, see $out/electrical.rpt"
}

# Paths
report_checks -path_delay max -format full_clock_expanded > $out/setup.rpt
report_checks -path_delay min -format full_clock_expanded > $out/hold.rpt

puts "worst_setup [sta::worst_slack -max]"
puts "worst_hold [sta::worst_slack -min]"

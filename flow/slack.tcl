# Routed sukha_cal timed at the slow and fast corners

foreach name {CAL_ODB CAL_SPEF CAL_SDC SLOW_LIB_FILES FAST_LIB_FILES} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "slack.tcl: $name is not set"
    exit 1
  }
}
foreach file [concat $::env(CAL_ODB) $::env(CAL_SPEF) $::env(CAL_SDC) \
                $::env(SLOW_LIB_FILES) $::env(FAST_LIB_FILES)] {
  if { ![file readable $file] } {
    puts stderr "slack.tcl: $file is missing"
    exit 1
  }
}

define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(CAL_ODB)
read_sdc $::env(CAL_SDC)
read_spef $::env(CAL_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst paths for the log
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# An untimed register or port would leave the slack below too kind.
if { ![check_setup -verbose] } {
  puts stderr "slack.tcl: check_setup found untimed or unclocked paths"
  exit 1
}

set worst ""
foreach corner {slow fast} {
  foreach check {max min} {
    set slack [worst_slack -corner $corner -$check]
    puts "worst $check slack at $corner: $slack"
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      puts stderr "slack.tcl: no $check path was timed at $corner"
      exit 1
    }
    if { $worst eq "" || $slack < $worst } {
      set worst $slack
    }
  }
}
puts [format "slack_ns = %.4f" $worst]

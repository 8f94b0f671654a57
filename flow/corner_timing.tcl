# SESSION
set corner $::env(TIMING_CORNER)
puts "corner $corner"
source [file join [file dirname [info script]] session.tcl]

# CONSTRAINT CHECKS
check_setup -verbose
if {[llength [all_clocks]] != 1} {
  error "expected exactly one clock, found [llength [all_clocks]]"
}

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# DERATE ACTUALLY APPLIED
# The worst register-to-register path of each kind is timed again with the
# derate removed. Every delay on such a path is a cell or a net delay, so the
# ratio of the two arrivals is the derate itself.
set derated {}
foreach min_max {max min} {
  set ends [find_timing_paths -path_delay $min_max -sort_by_slack -group_path_count 1 \
              -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  if {[llength $ends] == 0} {
    error "no register-to-register $min_max path"
  }
  set end [lindex $ends 0]
  lappend derated $min_max [get_property $end startpoint] [get_property $end endpoint] \
    [$end data_arrival_time]
}

set_timing_derate -early 1.0
set_timing_derate -late 1.0
foreach {min_max start finish arrival} $derated {
  set ends [find_timing_paths -path_delay $min_max -through $start -to $finish]
  if {[llength $ends] != 1} {
    error "path from [get_full_name $start] to [get_full_name $finish] not found again"
  }
  set plain [[lindex $ends 0] data_arrival_time]
  set kind [expr {$min_max eq "max" ? "late" : "early"}]
  puts [format "derate %s %s -> %s derated %.6f ns plain %.6f ns" $kind \
          [get_full_name $start] [get_full_name $finish] [expr {$arrival * 1e9}] \
          [expr {$plain * 1e9}]]
}

puts "end of report"

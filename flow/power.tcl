# SESSION AT THE TYPICAL LIBERTY
source [file join [file dirname [info script]] session.tcl]

# ACTIVITY
# clk toggles twice a period at 10 MHz. Every other input is given 0.1
# transitions a clock cycle, OpenSTA's default, and internal nets follow by
# propagation. The settings are static and resets come about 1000 times a
# second, so this overstates the data activity.
set activity 0.1
puts "activity clk 10 MHz, other inputs $activity transitions per cycle, propagated"
set_power_activity -input -activity $activity

report_power -digits 6
puts "end of report"

# SESSION
# One Liberty corner, on the routed netlist and its extracted parasitics.
puts "liberty [file tail $::env(STA_LIBERTY)]"
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design reset_sequencer
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# ROUTED DESIGN
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# STATE
# Idle is start and pd low and msel = 7 with rdy high and the window off,
# all held still, so every data pin has zero activity and only the clock
# toggles. Power-down holds pd high and rdy low, as the core drives it then,
# and every flop sits in reset.
set_power_activity -input -activity 0 -duty 0
if {$::env(POWER_STATE) eq "idle"} {
  set_power_activity -input_ports [get_ports {rdy msel[*]}] -activity 0 -duty 1
  set_power_activity -input_ports [get_ports {pd start above_lo above_hi}] -activity 0 -duty 0
} elseif {$::env(POWER_STATE) eq "down"} {
  set_power_activity -input_ports [get_ports {pd msel[*]}] -activity 0 -duty 1
  set_power_activity -input_ports [get_ports {rdy start above_lo above_hi}] -activity 0 -duty 0
} else {
  error "unknown POWER_STATE $::env(POWER_STATE)"
}

# A sky130_fd_sc_hd__dlclkp gate is closed at idle and in power-down, so its
# enable is held low and the registers behind it see no clock.
foreach gate [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *] {
  set_power_activity -pins [get_pins [get_full_name $gate]/GATE] -activity 0 -duty 0
}

set report $::env(REPORTS_DIR)/$::env(POWER_REPORT)
set file [open $report w]
foreach library [get_libs *] {
  puts $file "liberty [get_name $library]"
}
close $file
report_power >> $report
report_power -instances [get_cells *] >> $report

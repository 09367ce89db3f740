# ROUTED DESIGN
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# IDLE STATE
# Idle is start and pd low and msel = 7 with rdy high and the window off,
# all held still, so every data pin has zero activity and only the clock
# toggles.
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports [get_ports {rdy msel[*]}] -activity 0 -duty 1
set_power_activity -input_ports [get_ports {pd start above_lo above_hi}] -activity 0 -duty 0

# A sky130_fd_sc_hd__dlclkp gate is closed at idle, so its enable is held
# low and the registers behind it see no clock.
foreach gate [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *] {
  set_power_activity -pins [get_pins [get_full_name $gate]/GATE] -activity 0 -duty 0
}

set report $::env(REPORTS_DIR)/6_idle_power.rpt
set file [open $report w]
foreach library [get_libs *] {
  puts $file "liberty [get_name $library]"
}
close $file
report_power >> $report
report_power -instances [get_cells *] >> $report

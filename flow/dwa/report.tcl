# ============================================================================
# report.tcl  --  routed DWA logic timed and powered at one corner
# ============================================================================

# One corner a session, so that the SDC's ckf edge belongs to that corner
set corner $::env(DWA_CORNER)
set out    $::env(DWA_OUT)

read_db $::env(DWA_ODB)
define_corners $corner
foreach lib $::env(DWA_LIBS) {
    read_liberty -corner $corner $lib
}
read_sdc $::env(DWA_SDC)
read_spef -corner $corner $::env(DWA_SPEF)
set_propagated_clock [all_clocks]

# worst path of every group
report_checks -path_delay max -corner $corner -group_path_count 1 -format json > $out/${corner}_setup.json
report_checks -path_delay min -corner $corner -group_path_count 1 -format json > $out/${corner}_hold.json

# flash clock to sel
set launch [get_clocks ckf]
set sel [get_ports sel*]
report_checks -path_delay max -corner $corner -from $launch -to $sel -format json > $out/${corner}_sel_late.json
report_checks -path_delay min -corner $corner -from $launch -to $sel -format json > $out/${corner}_sel_early.json

# worst path from ckf into ckl's registers and ports, which sets the latest ckf edge
report_checks -path_delay max -corner $corner -from $launch -to [get_clocks ckl] -format json > $out/${corner}_ckf_to_ckl.json

# power
# pd stays low in operation; every other input takes the activity given
set_power_activity -input -activity $::env(DWA_ACTIVITY)
set_power_activity -input_ports [get_ports pd] -activity 0
report_power -corner $corner -format json > $out/${corner}_power.json

# clocks, loops and endpoints that no constraint reaches
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks > $out/${corner}_check_setup.txt

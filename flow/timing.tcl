# Worst setup and hold slack of the routed test_ctrl at the flow's two corners
set results $::env(FLOW_RESULTS)
set lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Unconstrained outputs would drop out of the worst slack unseen.
check_setup -unconstrained_endpoints

foreach corner {slow fast} {
  foreach check {max min} {
    puts "corner $corner check $check"
    report_checks -scenes $corner -path_delay $check -format slack_only -digits 4
  }
}
report_checks -path_delay min_max -scenes {slow fast} -format end

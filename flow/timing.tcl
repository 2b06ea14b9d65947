# Timing of the routed logic at the slow and fast corners, and its leakage
# One session holds both corners. The flow's extraction gives one SPEF, which both corners read.
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set ::clock_tree_built 1
source $::env(FLOW_SDC)

sta::redirect_file_begin $reports/check_setup.rpt
check_setup -verbose
sta::redirect_file_end

foreach corner {slow fast} {
  sta::redirect_file_begin $reports/setup_$corner.rpt
  report_checks -path_delay max -corner $corner -digits 4 -fields {slew cap}
  sta::redirect_file_end

  sta::redirect_file_begin $reports/hold_$corner.rpt
  report_checks -path_delay min -corner $corner -digits 4 -fields {slew cap}
  sta::redirect_file_end

  sta::redirect_file_begin $reports/power_$corner.rpt
  report_power -corner $corner -digits 6
  sta::redirect_file_end
}

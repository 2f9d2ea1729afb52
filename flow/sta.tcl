# one corner a session, since a session with both mixes their clock latencies
set corner $::env(STA_CORNER)
set derate [expr {$::env(STA_DERATE_PCT) / 100.0}]

foreach liberty $::env(STA_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(STA_ODB)
set ::clock_tree_built 1
source $::env(STA_SDC)
read_spef $::env(STA_SPEF)

set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# constraints as applied, from which the derate is read back
write_sdc $::env(STA_OUT)/$corner.sdc

utl::redirectFileBegin $::env(STA_OUT)/$corner.rpt
utl::report "== annotation"
report_parasitic_annotation -report_unannotated
utl::report "== setup"
report_checks -path_delay max -digits 4
utl::report "== hold"
report_checks -path_delay min -digits 4
utl::report "== d_max"
report_checks -path_delay max -to [get_ports {d[*]}] -digits 4
utl::report "== d_min"
report_checks -path_delay min -to [get_ports {d[*]}] -digits 4
utl::redirectFileEnd

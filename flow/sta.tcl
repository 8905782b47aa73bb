# Setup and hold slack of the routed tia_ctrl at one Liberty corner, 5% derate
foreach name {TIA_STA_LIB TIA_STA_ODB TIA_STA_SDC TIA_STA_SPEF} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "sta.tcl: $name is not set to a readable file"
    exit 1
  }
}

read_liberty $::env(TIA_STA_LIB)
read_db $::env(TIA_STA_ODB)
read_sdc $::env(TIA_STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIA_STA_SPEF)

# read_spef accepts a SPEF that leaves nets out, which then time with pin loads alone.
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]
    || $unannotated + $partial > 0} {
  puts stderr "sta.tcl: $::env(TIA_STA_SPEF) does not annotate every net\n$annotation"
  exit 1
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# unclocked or unconstrained pins, and electrical limits
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_checks -path_delay max -format full_clock -digits 3
report_checks -path_delay min -format full_clock -digits 3

puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
exit 0

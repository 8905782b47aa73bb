# Parasitics of the routed tia_ctrl with one set of OpenRCX rules
foreach name {TIA_RCX_ODB TIA_RCX_RULES} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "extract.tcl: $name is not set to a readable file"
    exit 1
  }
}
if {![info exists ::env(TIA_RCX_SPEF)]} {
  puts stderr "extract.tcl: TIA_RCX_SPEF is not set"
  exit 1
}

read_db $::env(TIA_RCX_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIA_RCX_RULES)
write_spef $::env(TIA_RCX_SPEF)
exit 0

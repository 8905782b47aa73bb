# Netlist of the routed tia_ctrl for LVS, cells in the order of their CDL
foreach name {TIA_CDL_ODB TIA_CDL_MASTERS} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "cdl.tcl: $name is not set to a readable file"
    exit 1
  }
}
if {![info exists ::env(TIA_CDL_OUT)]} {
  puts stderr "cdl.tcl: TIA_CDL_OUT is not set"
  exit 1
}

read_db $::env(TIA_CDL_ODB)
write_cdl -masters $::env(TIA_CDL_MASTERS) $::env(TIA_CDL_OUT)
exit 0

# synthesised netlist in the kit's CDL, with supplies on every cell
read_db $::env(SYNTH_ODB)

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

write_cdl -masters $::env(CDL_MASTERS) $::env(CDL_OUT)

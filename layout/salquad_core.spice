* salquad_core with the blocks it holds, the schematic that LVS compares with the layout
.include ../cells/salquad_ota.spice
.include ../cells/salquad_ota_in.spice
.include ../cells/salquad_cf.spice
.include ../cells/salquad_ota_out.spice
.include ../cells/salquad_dac.spice
.include ../cells/salquad_zero.spice
.include ../cells/salquad_core.spice

* salquad with its three blocks, the schematic that LVS compares with the drawn top. The wire loads of the
* simulation netlist in cells/salquad.spice are left out, because they are no devices
.include ../cells/salquad_ota.spice
.include ../cells/salquad_ota_in.spice
.include ../cells/salquad_cf.spice
.include ../cells/salquad_ota_out.spice
.include ../cells/salquad_dac.spice
.include ../cells/salquad_zero.spice
.include ../cells/salquad_core.spice
.include ../cells/salquad_bias.spice
.include ../cells/salquad_vcm.spice

.subckt salquad vdd vss inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pd
XB vdd vss q_0 q_1 q_2 pd ibd ibq ibo ibv vcasp vcasn vcaso salquad_bias
XV vdd vss ibv vcm salquad_vcm
XC vdd vss inp inn out vcm ibd ibq ibo f0_0 f0_1 f0_2 f0_3 f0_4 pd vcasp vcasn vcaso en_a8 en_lp8 en_bp8 en_bp16
+ en_hp8 salquad_core
.ends salquad

* salquad with its four blocks, the schematic that LVS compares with the drawn top. The estimated wire
* loads of the simulation netlist in cells/salquad.spice are left out, because they are no devices
.include ../cells/salquad_ota.spice
.include ../cells/salquad_ota_in.spice
.include ../cells/salquad_cf.spice
.include ../cells/salquad_ota_out.spice
.include ../cells/salquad_core.spice
.include ../cells/salquad_bias.spice
.include ../cells/salquad_vcm.spice
.include ../cells/salquad_dac.spice

.subckt salquad vdd vss inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8
XB vdd vss ibd ibv vcasp vcasn vcaso salquad_bias
XV vdd vss ibv vcm salquad_vcm
XD vdd vss ibd f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 t1 t2 t3 ta to cfb salquad_dac
XC vdd vss inp inn out vcm t1 t2 t3 ta to cfb vcasp vcasn vcaso en_a8 en_lp8 en_bp8 en_bp16 en_hp8 salquad_core
.ends salquad

* salquad: analog top, bias, vcm, tail bank and core
.subckt salquad vdd vss inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8
XB vdd vss ibd ibv vcasp vcasn vcaso salquad_bias
XV vdd vss ibv vcm salquad_vcm
XD vdd vss ibd f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 t1 t2 t3 ta to cfb salquad_dac
XC vdd vss inp inn out vcm t1 t2 t3 ta to cfb vcasp vcasn vcaso en_a8 en_lp8 en_bp8 en_bp16 en_hp8 salquad_core

* wire loads of the bias lines
XW1 vcasp vss cparasitic c=30f
XW2 vcasn vss cparasitic c=30f
XW3 vcm vss cparasitic c=30f
XW4 vcaso vss cparasitic c=30f
.ends salquad

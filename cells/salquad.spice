* salquad: analog top, bias, vcm and the core with its tail banks
.subckt salquad vdd vss inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pd
XB vdd vss q_0 q_1 q_2 pd ibd ibq ibo ibv vcasp vcasn vcaso salquad_bias
XV vdd vss ibv vcm salquad_vcm
XC vdd vss inp inn out vcm ibd ibq ibo f0_0 f0_1 f0_2 f0_3 f0_4 pd vcasp vcasn vcaso en_a8 en_lp8 en_bp8 en_bp16
+ en_hp8 salquad_core

* wire loads of the lines between the blocks: each is the capacitance that the extraction of the whole
* drawn top (signoff extract signoff/salquad_top.toml salquad) puts on the net, less what the blocks' own
* extractions put on their ports, rounded to 1 ff
XW1 vcasp vss cparasitic c=12f
XW2 vcasn vss cparasitic c=10f
XW3 vcm vss cparasitic c=12f
XW4 vcaso vss cparasitic c=15f
XW5 ibd vss cparasitic c=11f
XW6 ibq vss cparasitic c=13f
XW7 ibo vss cparasitic c=18f
XW8 ibv vss cparasitic c=7f
.ends salquad

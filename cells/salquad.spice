* salquad: analog top, bias, vcm, tail bank and core
.subckt salquad vdd vss inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8
XB vdd vss ibd ibv vcasp vcasn vcaso salquad_bias
XV vdd vss ibv vcm salquad_vcm
XD vdd vss ibd f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 t1 t2 t3 ta to cfb salquad_dac
XC vdd vss inp inn out vcm t1 t2 t3 ta to cfb vcasp vcasn vcaso en_a8 en_lp8 en_bp8 en_bp16 en_hp8 salquad_core

* wire loads of the top's lines between the blocks: each is the capacitance that the extraction of the whole
* drawn top (signoff extract signoff/salquad_top.toml salquad) puts on the net, less what the blocks' own
* extractions put on their ports, rounded to 1 fF; the blocks' parts are in their extracted netlists
XW1 vcasp vss cparasitic c=21f
XW2 vcasn vss cparasitic c=32f
XW3 vcm vss cparasitic c=49f
XW4 vcaso vss cparasitic c=32f
XW5 ibd vss cparasitic c=7f
XW6 ibv vss cparasitic c=40f
XW7 t1 vss cparasitic c=5f
XW8 t2 vss cparasitic c=5f
XW9 t3 vss cparasitic c=13f
XW10 ta vss cparasitic c=15f
XW11 to vss cparasitic c=6f
XW12 cfb vss cparasitic c=8f
.ends salquad

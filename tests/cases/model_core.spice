* salquad_core, extracted by Magic
.subckt salquad_core vdd vss inp inn out vcm t1 t2 t3 ta to cfb vcasp vcasn en_a8 en_lp8 en_bp8 en_bp16 en_hp8
X0 x1_da n1 t1 vss sg13_lv_nmos w=10u l=2u
X1 n2 vcasp x1_pa1 vdd sg13_lv_pmos w=4u l=0.5u
X2 net_5_1 x1_sb vdd vdd sg13_lv_pmos w=0.6u l=1u
X3 vdd x1_sb net_5_1 vdd sg13_lv_pmos w=0.6u l=1u
X4 x3_da n1 t3 vss sg13_lv_nmos w=10u l=2u
X5 vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.5u
X6 x1_db vcm t1 vss sg13_lv_nmos w=10u l=2u
C0 x1_da vss 1f
C1 x1_da x3_da 2f
C2 n1 n2 3f
C3 n1 vss 4f
C4 n1 x1_da 5f
C5 net_5_1 vdd 6f
.ends salquad_core

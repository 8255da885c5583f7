* salquad_bias: constant-gm beta multiplier with start-up and cascode gate bias
.subckt salquad_bias vdd vss ib_dac ib_vcm vcasp vcasn

* beta multiplier, K = 8, devices at the pair current density
XM1 ng ng vss vss sg13_lv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.6u ps=20.6u
XM2 pg ng rs vss sg13_lv_nmos w=80u l=2u ng=8 ad=11.6p as=11.6p pd=100u ps=100u
XR1 rs vss vss rppd w=0.5u l=18.1u b=3
XM3 pg pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
XM4 ng pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u

* start-up: su stays high until ng carries current
XMS1 su vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMS2 su ng vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=2.9p as=2.9p pd=22u ps=22u
XMS3 pg su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.6u ps=1.6u

* output copies, 1:1 for the dac reference, 4:3 for vcm
XM5 ib_dac pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
XM6 ib_vcm pg vdd vdd sg13_lv_pmos w=2.67u l=4u ng=1 ad=0.77p as=0.77p pd=5.9u ps=5.9u

* cascode gates: vcasp leaves about 0.25 V on the mirror devices, vcasn the same on the nmos side
XM7 vcasp ng vss vss sg13_lv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.6u ps=20.6u
XM8 vcasp vcasp vdd vdd sg13_lv_pmos w=1.2u l=4u ng=1 ad=0.35p as=0.35p pd=2.98u ps=2.98u
XM9 vcasn pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
XM10 vcasn vcasn vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.087p as=0.087p pd=1.2u ps=1.2u

* wire loads
XC1 ng vss cparasitic c=10f
XC2 pg vss cparasitic c=10f
.ends salquad_bias

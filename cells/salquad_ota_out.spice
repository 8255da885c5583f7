* salquad_ota_out: five-transistor ota wired as a 1/gm_o resistor from out to vcm
.subckt salquad_ota_out vdd vss vcm out tail

* pair at the core density, gm_o = 300 us on 24 ua
XM1 d1 vcm tail vss sg13_lv_nmos w=84u l=1u ng=8 ad=12.2p as=14.6p pd=92u ps=108u
XM2 out out tail vss sg13_lv_nmos w=84u l=1u ng=8 ad=12.2p as=14.6p pd=92u ps=108u

* pmos mirror, gm/id 10, pole far above the output pole
XM3 d1 d1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 ad=0.73p as=1.1p pd=5.6u ps=7.9u
XM4 out d1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 ad=0.73p as=1.1p pd=5.6u ps=7.9u

* wire loads
XC1 d1 vss cparasitic c=5f
XC2 tail vss cparasitic c=5f
.ends salquad_ota_out

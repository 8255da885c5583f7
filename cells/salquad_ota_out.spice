* salquad_ota_out: five-transistor ota wired as a 1/gm_o resistor from out to vcm
.subckt salquad_ota_out vdd vss vcm out tail

* pair at the core density, gm_o = 300 us on 24 ua; l = 0.5 um keeps the
* gate area at a quarter, so the tail, which follows half the out swing,
* couples little of it into vcm
XM1 d1 vcm tail vss sg13_lv_nmos w=42u l=0.5u ng=8 ad=6.1p as=7.3p pd=47u ps=55u
XM2 out out tail vss sg13_lv_nmos w=42u l=0.5u ng=8 ad=6.1p as=7.3p pd=47u ps=55u

* pmos mirror, gm/id 10, pole far above the output pole
XM3 d1 d1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 ad=0.73p as=1.1p pd=5.6u ps=7.9u
XM4 out d1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 ad=0.73p as=1.1p pd=5.6u ps=7.9u

.ends salquad_ota_out

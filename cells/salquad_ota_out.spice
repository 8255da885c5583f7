* salquad_ota_out: five-transistor ota wired as a 1/gm_o resistor from out to vcm
.subckt salquad_ota_out vdd vss vcm out tail vcasp vcaso

* pair at the core density, gm_o = 300 us on 24 ua; l = 0.5 um keeps the
* gate area at a quarter, so the tail, which follows half the out swing,
* couples little of it into vcm
XM1 d1n vcm tail vss sg13_lv_nmos w=42u l=0.5u ng=8 ad=6.1p as=7.3p pd=47u ps=55u
XM2 out out tail vss sg13_lv_nmos w=42u l=0.5u ng=8 ad=6.1p as=7.3p pd=47u ps=55u

* xm1's drain would follow the supply through the diode, and its gds then
* passed about 1/20 of the ripple to out; the cascode holds it near xm2's
* drain from a quiet gate, about 0.1 v to 0.2 v above the tail
XM1C d1 vcaso d1n vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=2.9p as=3.6p pd=23u ps=27u

* pmos mirror, gm/id about 15 so that the diode leaves d1 high enough for
* the cascode at slow_hot; low-voltage cascodes at the copies' density
* hold both drains alike
XM3 p3 d1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=2.9p as=3.6p pd=23u ps=27u
XM3C d1 vcasp p3 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=4.64p as=5.8p pd=36.6u ps=41.2u
XM4 p4 d1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=2.9p as=3.6p pd=23u ps=27u
XM4C out vcasp p4 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=4.64p as=5.8p pd=36.6u ps=41.2u

.ends salquad_ota_out

Salquad vcm level: operating point of the vcm generator fed by the bias, loaded as in the whole circuit
.include ../cells/salquad_bias.spice
.include ../cells/salquad_vcm.spice
.include include/pins.inc

vsup vdd 0 {vdd}
XB vdd 0 q_0 q_1 q_2 pd ibd ibq ibo ibv vcasp vcasn vcaso salquad_bias
XV vdd 0 ibv vcm salquad_vcm

* the tail banks' gate line diodes, core cascode gates and the ota inputs on the bias lines
XMR ibd ibd 0 0 sg13_lv_nmos w=48u l=4u ng=12 ad=8.12p as=8.12p pd=60.06u ps=60.06u
XMQ ibq ibq 0 0 sg13_lv_nmos w=192u l=4u ng=48 ad=29p as=29p pd=214.5u ps=214.5u
XMO ibo ibo 0 0 sg13_lv_nmos w=8u l=4u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u
XCP vcasp 0 cap_cmim w=12.9u l=12.9u
XCN vcasn 0 cap_cmim w=12.9u l=12.9u
XCL vcm 0 cap_cmim w=36.5u l=36.5u

.control
save v(vcm)
op
let vcm_v = v(vcm)
print vcm_v
.endc
.end

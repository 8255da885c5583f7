Salquad vcm level: operating point of the vcm generator fed by the bias, loaded as in the whole circuit
.include ../cells/salquad_bias.spice
.include ../cells/salquad_vcm.spice

vsup vdd 0 {vdd}
XB vdd 0 ibd ibv vcasp vcasn vcaso salquad_bias
XV vdd 0 ibv vcm salquad_vcm

* dac reference diode on ibd, core cascode gates and the ota inputs on the bias lines
XMR ibd ibd 0 0 sg13_lv_nmos w=48u l=4u ng=48 ad=7.105p as=7.105p pd=30.42u ps=30.42u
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

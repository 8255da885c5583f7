Salquad ac: band-pass response at the 1 MHz code
.include ../cells/salquad_core.spice
.include ../cells/salquad_bias.spice
.include ../cells/salquad_vcm.spice
.include ../cells/salquad_dac.spice
.include ../cells/salquad.spice
.include include/pins.inc

vsup vdd 0 {vdd}
XDUT vdd 0 inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pd salquad

* differential driver on vcm, 1 kohm each side
.param icm=0
ep dp 0 vcm 0 1
vp dp dps dc {icm} ac 0.5
XRP dps inp 0 rppd w=2u l=7.3u
en dn 0 vcm 0 1
vn dn dns dc {icm} ac -0.5
XRN dns inn 0 rppd w=2u l=7.3u

* next stage, 2 pf
XCL out 0 cap_cmim w=36.5u l=36.5u

.control
ac dec 400 100k 10meg
write ac.raw v(out)
let mag = vdb(out)
meas ac peak_db max mag
let edge = peak_db - 3
meas ac f_low when mag=edge rise=1
meas ac f_high when mag=edge fall=1
let f0_khz = sqrt(f_low * f_high) / 1e3
let q = sqrt(f_low * f_high) / (f_high - f_low)
let gain_db = peak_db
print f0_khz q gain_db

* dc offset of out against vcm
op
let offset_mv = 1e3 * (v(out) - v(vcm))
print offset_mv
.endc
.end

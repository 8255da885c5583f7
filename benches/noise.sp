Salquad noise: output noise of the band-pass response about vcm, 1 kHz to 10 MHz
.include ../cells/salquad_core.spice
.include ../cells/salquad.spice
.include include/pins.inc

vsup vdd 0 {vdd}
XDUT vdd 0 inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pd salquad

* driver on vcm, its 1 kohm resistors are part of the noise
ep dp 0 vcm 0 1
vp dp dps dc 0 ac 1
XRP dps inp 0 rppd w=2u l=7.3u
en dn 0 vcm 0 1
vn dn dns dc 0
XRN dns inn 0 rppd w=2u l=7.3u
XCL out 0 cap_cmim w=36.5u l=36.5u

.control
noise v(out,vcm) vp dec 40 1k 10meg 1
setplot noise1
write noise_spectrum.raw onoise_spectrum
setplot noise2
let out_uvrms = onoise_total * 1e6
print out_uvrms
write noise_total.raw noise2.all
.endc
.end

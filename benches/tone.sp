Salquad tone: distortion and gain at f0 from power-up, 1 MHz code
.include ../cells/salquad_core.spice
.include ../cells/salquad.spice
.include include/pins.inc

.param amp=0.01 fsig=1meg tramp=2u
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
XDUT vdd 0 inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pd salquad

* differential tone on vcm, amp is the peak of inp - inn
* uic starts the transient from the sin offset, so icm is given there as well as in dc
.param icm=0
ep dp 0 vcm 0 1
vp dp dps dc {icm} ac 0.5 sin({icm} {amp / 2} {fsig})
XRP dps inp 0 rppd w=2u l=7.3u
en dn 0 vcm 0 1
vn dn dns dc {icm} ac -0.5 sin({icm} {-amp / 2} {fsig})
XRN dns inn 0 rppd w=2u l=7.3u
XCL out 0 cap_cmim w=36.5u l=36.5u

.control
ac dec 400 100k 10meg
let mag = vdb(out)
meas ac peak_db max mag
let edge = peak_db - 3
meas ac f_low when mag=edge rise=1
meas ac f_high when mag=edge fall=1
let f0_hz = sqrt(f_low * f_high)
let f0_khz = f0_hz / 1e3
print f0_khz

* the tone goes on at f0 from a cold start
alterparam fsig = $&f0_hz
reset
save v(out) v(inp) v(inn)
let tstop = 20e-6 + 16 / f0_hz
let tstep = 0.008 / f0_hz
tran $&tstep $&tstop 0 $&tstep uic
write tone.raw v(out) v(inp) v(inn)
.endc
.end

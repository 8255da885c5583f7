Salquad powerdown: supply current with pd asserted and the band-pass start after its release, 1 MHz code
.include ../cells/salquad_core.spice
.include ../cells/salquad.spice
.include include/pins.inc

* pd is asserted through the supply ramp, the current is averaged over the
* last 4 us before the release, and the run goes on 40 us after it
.param amp=0.01 fsig=1meg tramp=2u trel=10u tedge=1n tafter=40u
.csparam trel={trel}
.csparam tafter={tafter}

* The IP has its own supply source, so the pin drivers stay out of the figure.
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vdda vddip 0 dc {vdd} pwl(0 0 {tramp} {vdd})
XDUT vddip 0 inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pdin
+ salquad

* The static pd driver of pins.inc is left on a node of its own, and this one
* drives the pin. Its input follows the supply ramp and falls at trel; the dc
* value leaves pd released for the ac analysis.
vpd ppdin 0 dc 0 pwl(0 0 {tramp} {vdd} {trel} {vdd} {trel + tedge} 0)
XIPD ppdin pdin vdd 0 pin_driver

* differential tone on vcm, amp is the peak of inp - inn
ep dp 0 vcm 0 1
vp dp dps dc 0 ac 0.5 sin(0 {amp / 2} {fsig})
XRP dps inp 0 rppd w=2u l=7.3u
en dn 0 vcm 0 1
vn dn dns dc 0 ac -0.5 sin(0 {-amp / 2} {fsig})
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

* the tone runs at f0 from a cold start with pd asserted
alterparam fsig = $&f0_hz
reset
save v(out) v(vcm) v(pdin) v(vdd) vdda#branch
let tstop = $&trel + $&tafter
let tstep = 0.005 / f0_hz
tran $&tstep $&tstop 0 $&tstep uic
write powerdown.raw v(out) v(vcm) v(pdin) v(vdd)

let supply_ua = -1e6 * vdda#branch
let from = $&trel - 4e-6
meas tran pd_current_ua avg supply_ua from=$&from to=$&trel
.endc
.end

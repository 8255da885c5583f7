Salquad startup: bias settling after a fast and a slow supply ramp, band-pass at the 1 MHz code
.include ../cells/salquad_core.spice
.include ../cells/salquad.spice
.include include/pins.inc

.param tramp=10u
vsup vdd 0 pwl(0 0 {tramp} {vdd})
XDUT vdd 0 inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pd salquad

* driver on vcm, 1 kohm each side
ep dp 0 vcm 0 1
XRP dp inp 0 rppd w=2u l=7.3u
en dn 0 vcm 0 1
XRN dn inn 0 rppd w=2u l=7.3u
XCL out 0 cap_cmim w=36.5u l=36.5u

.control
set failed = 0
let ib_us = vector(2)
let vcm_us = vector(2)
let rs_final_mv = vector(2)
let vcm_final_v = vector(2)
let su_peak = vector(2)
let run = 0

foreach ramp 10e-6 1e-3
  alterparam tramp = $ramp
  reset
  let tend = $ramp + 60e-6
  let tlate = tend - 10e-6
  let tmax = 20e-9 + $ramp / 1e4
  save v(xdut.xb.rs) v(vcm) v(xdut.xb.su)
  tran 10n $&tend 0 $&tmax uic

  * the drop on the beta multiplier's resistor follows the loop current
  let ib = v(xdut.xb.rs)
  let vc = v(vcm)
  let last = length(time) - 1
  let ibf = ib[last]
  let vcf = vc[last]
  let su = v(xdut.xb.su)
  let su_peak[run] = vecmax(su)
  if su[last] > 0.3
    echo "Error: start-up still pulling on pg after the $ramp s ramp"
    set failed = 1
  end

  * a dead bias leaves microvolts on rs and vcm near zero
  if ibf < 5e-3 or vcf < 0.3
    echo "Error: bias did not start after the $ramp s ramp"
    set failed = 1
  end

  * still drifting 10 us before the end
  meas tran ib_late find ib at=$&tlate > /dev/null
  meas tran vc_late find vc at=$&tlate > /dev/null
  if abs(ib_late - ibf) > 0.005 * ibf or abs(vc_late - vcf) > 0.005 * vcf
    echo "Error: bias still moving at the end of the $ramp s ramp run"
    set failed = 1
  end

  * last exit from the 2 % band
  let ib_band = abs(ib - ibf) - 0.02 * ibf
  let vc_band = abs(vc - vcf) - 0.02 * vcf
  meas tran ib_in when ib_band=0 cross=last > /dev/null
  meas tran vc_in when vc_band=0 cross=last > /dev/null
  let ib_us[run] = 1e6 * (ib_in - $ramp)
  let vcm_us[run] = 1e6 * (vc_in - $ramp)
  let rs_final_mv[run] = 1e3 * ibf
  let vcm_final_v[run] = vcf

  let run = run + 1
end

* settled inside the ramp counts as zero
let settle = vector(2)
let settle[0] = max(0, max(ib_us[0], vcm_us[0]))
let settle[1] = max(0, max(ib_us[1], vcm_us[1]))
let ib_fast_us = ib_us[0]
let ib_slow_us = ib_us[1]
let vcm_fast_us = vcm_us[0]
let vcm_slow_us = vcm_us[1]
let rs_mv = rs_final_mv[0]
let vcm_v = vcm_final_v[0]
let su_peak_v = vecmax(su_peak)
print ib_fast_us ib_slow_us vcm_fast_us vcm_slow_us rs_mv vcm_v su_peak_v
let settle_fast_us = settle[0]
let settle_slow_us = settle[1]
let settle_us = vecmax(settle)
if $failed = 0
  print settle_fast_us settle_slow_us settle_us
end
.endc
.end

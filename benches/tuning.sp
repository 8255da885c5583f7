Salquad tuning: band-pass f0 and Q over the f0 codes
.include ../cells/salquad_core.spice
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

.save v(out)

* the 32 operating points take most of the run, each through gmin stepping. klu
* solves them about a third faster, with the same figures to five digits
.option klu

.control
let f0 = vector(32)
let qf = vector(32)
let bad = 0

* sweep every code
let code = 0
while code < 32
  alterparam code = $&code
  reset
  ac dec 100 30k 8meg
  let mag = vdb(out)
  let last = length(mag) - 1

  * the meas lines write to /dev/null so that per-code values are not read as figures.
  * a failed measure still reaches the log on stderr.
  meas ac peak_db max mag > /dev/null
  let edge = peak_db - 3
  if mag[0] >= edge or mag[last] >= edge
    echo "Error: code $&code has its -3 dB band outside the sweep"
    let bad = 1
  end
  meas ac f_low when mag=edge rise=1 > /dev/null
  meas ac f_high when mag=edge fall=1 > /dev/null
  if f_low <= 0 or f_high <= f_low
    echo "Error: code $&code gave no -3 dB band"
    let bad = 1
  end
  let f0_code = sqrt(f_low * f_high) / 1e3
  let q_code = sqrt(f_low * f_high) / (f_high - f_low)
  let f0[code] = f0_code
  let qf[code] = q_code
  echo "code $&code: f0 $&f0_code kHz, q $&q_code"

  destroy
  let code = code + 1
end

* codes from 250 khz to 1 mhz
* the nearest code beyond each end is taken too, so that the whole band is covered.
let low_code = 0
let high_code = 31
let code = 0
while code < 32
  if f0[code] <= 250
    let low_code = code
  end
  let code = code + 1
end
let code = 31
while code >= 0
  if f0[code] >= 1000
    let high_code = code
  end
  let code = code - 1
end
if low_code >= high_code
  echo "Error: no code lies between 250 kHz and 1 MHz"
  let bad = 1
end
echo "q shift taken over codes $&low_code to $&high_code"

* largest q shift against the code nearest 1 mhz at this corner
let ref_code = high_code
if high_code > 0
  if abs(f0[high_code - 1] - 1000) < abs(f0[high_code] - 1000)
    let ref_code = high_code - 1
  end
end
let q_ref = qf[ref_code]
echo "q taken against code $&ref_code"
let q_shift_pct = 0
let code = low_code
while code <= high_code
  let shift = abs(qf[code] / q_ref - 1) * 100
  if shift > q_shift_pct
    let q_shift_pct = shift
  end
  let code = code + 1
end

let f0_min_khz = f0[0]
let f0_max_khz = f0[31]
if bad = 0
  print f0_min_khz f0_max_khz q_shift_pct
end
.endc
.end

Salquad psrr: supply rejection of the band-pass response at the 1 MHz code and Q code 3
.include ../cells/salquad_core.spice
.include ../cells/salquad.spice
.include include/pins.inc

* outmv holds out that far above vcm by a dc current into out, which leaves
* every ac impedance as it is; 0 leaves out at its own offset
.param outmv=0
.csparam outmv={outmv}

vsup vdd 0 dc {vdd} ac 0
XDUT vdd 0 inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pd salquad

* differential driver on vcm, 1 kohm each side
ep dp 0 vcm 0 1
vp dp dps dc 0 ac 0.5
XRP dps inp 0 rppd w=2u l=7.3u
en dn 0 vcm 0 1
vn dn dns dc 0 ac -0.5
XRN dns inn 0 rppd w=2u l=7.3u

* next stage, 2 pf
XCL out 0 cap_cmim w=36.5u l=36.5u
ishift 0 out dc 0

.control
set failed = 0

* dc shift of out, found by secant steps on the held current
op
set opplot = $curplot
let off0 = v(out) - v(vcm)
let offset_mv = 1e3 * off0
if $&outmv <> 0
  let target = $&outmv / 1e3
  let i_a = 0
  let e_a = off0 - target
  let i_b = 1e-6
  repeat 6
    setplot $opplot
    alter @ishift[dc] = $&i_b
    op
    set heldplot = $curplot
    setplot $opplot
    let e_b = {$heldplot}.v(out) - {$heldplot}.v(vcm) - target

    * a settled step would divide by zero
    if abs(e_b - e_a) > 1e-7
      let i_next = i_b - e_b * (i_b - i_a) / (e_b - e_a)
      let i_a = i_b
      let e_a = e_b
      let i_b = i_next
    end
  end
  alter @ishift[dc] = $&i_b
  op
  let held_mv = 1e3 * (v(out) - v(vcm))
  print held_mv
  if abs(held_mv - $&outmv) > 0.5
    echo "Error: out sits at $&held_mv mV from vcm, not $&outmv mV"
    set failed = 1
  end

  * ota_o's mirror and cascode nodes with out held, for the post script; the
  * extraction names them xo_p3 where the schematic has xo.p3
  write held.raw all
end

* band-pass gain at f0
ac dec 200 1k 10meg
let mag = vdb(out)
meas ac peak_db max mag
let edge = peak_db - 3
meas ac f_low when mag=edge rise=1
meas ac f_high when mag=edge fall=1
let f0_hz = sqrt(f_low * f_high)
set bpplot = $curplot
let f0_khz = f0_hz / 1e3
let gain_db = peak_db

* supply to out - vcm, inputs held on vcm
alter @vp[acmag] = 0
alter @vn[acmag] = 0
alter @vsup[acmag] = 1
ac dec 200 1k 10meg
let supply_db = vdb(out, vcm)
let f0_hz = {$bpplot}.f0_hz
let gain_db = {$bpplot}.gain_db
let f0_khz = {$bpplot}.f0_khz
meas ac supply_f0_db find supply_db at=$&f0_hz
meas ac supply_10k_db find supply_db at=10e3
let rejection_f0_db = gain_db - supply_f0_db
let rejection_10k_db = gain_db - supply_10k_db
let offset_mv = {$opplot}.offset_mv
print f0_khz gain_db offset_mv supply_f0_db supply_10k_db
if $failed = 0
  print rejection_f0_db rejection_10k_db
end
.endc
.end

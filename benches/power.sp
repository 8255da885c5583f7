Salquad power: supply power in each response at the 1 MHz code, from a transient
.include ../cells/salquad_core.spice
.include ../cells/salquad.spice
.include include/pins.inc

* mode windows: LP from power-up, then BP, HP, BS and AP
.param tramp=10u t1=30u t2=40u t3=50u t4=60u tstop=70u tedge=50n

* The IP has its own supply source, so the pin drivers stay out of the figure.
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vdda vddip 0 pwl(0 0 {tramp} {vdd})
XDUT vddip 0 inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 mode_a8 mode_lp8 mode_bp8 mode_bp16 mode_hp8
+ salquad

* The static enable drivers of pins.inc are left unconnected, and these drive the mode pins instead.
vma8 pma8 0 pwl(0 0 {t4} 0 {t4 + tedge} {vdd})
vmlp pmlp 0 pwl(0 {vdd} {t1} {vdd} {t1 + tedge} 0 {t3} 0 {t3 + tedge} {vdd} {t4} {vdd} {t4 + tedge} 0)
vmbp pmbp 0 pwl(0 0 {t1} 0 {t1 + tedge} {vdd} {t2} {vdd} {t2 + tedge} 0 {t4} 0 {t4 + tedge} {vdd})
vmb16 pmb16 0 pwl(0 0 {t4} 0 {t4 + tedge} {vdd})
vmhp pmhp 0 pwl(0 0 {t2} 0 {t2 + tedge} {vdd} {t4} {vdd} {t4 + tedge} 0)
XMA8 pma8 mode_a8 vdd 0 pin_driver
XMLP pmlp mode_lp8 vdd 0 pin_driver
XMBP pmbp mode_bp8 vdd 0 pin_driver
XMB16 pmb16 mode_bp16 vdd 0 pin_driver
XMHP pmhp mode_hp8 vdd 0 pin_driver

* input held on vcm, 1 kohm each side
ep dp 0 vcm 0 1
XRP dp inp 0 rppd w=2u l=7.3u
en dn 0 vcm 0 1
XRN dn inn 0 rppd w=2u l=7.3u
XCL out 0 cap_cmim w=36.5u l=36.5u

* Gear integration of the default order and the trapezoidal rule both stop on
* timestep too small at the mode edges, so this deck limits Gear to order 2.
.options method=gear maxord=2

.control
save v(vddip) vdda#branch v(out) v(vcm)

* A 5 ns maximum step is used, because 10 ns and 20 ns runs stopped on timestep too small at the mode edges.
tran 1n 70u 0 5n uic

let p = -v(vddip) * vdda#branch * 1e6
let dev = abs(v(out) - v(vcm)) * 1e3

* last 4 us of each mode
meas tran lp_uw avg p from=26u to=30u
meas tran bp_uw avg p from=36u to=40u
meas tran hp_uw avg p from=46u to=50u
meas tran bs_uw avg p from=56u to=60u
meas tran ap_uw avg p from=66u to=70u
let modes = vector(5)
let modes[0] = lp_uw
let modes[1] = bp_uw
let modes[2] = hp_uw
let modes[3] = bs_uw
let modes[4] = ap_uw
let worst_uw = vecmax(modes)
print worst_uw

* out against vcm for 2 us after each mode change
meas tran step_bp max dev from=30u to=32u > /dev/null
meas tran step_hp max dev from=40u to=42u > /dev/null
meas tran step_bs max dev from=50u to=52u > /dev/null
meas tran step_ap max dev from=60u to=62u > /dev/null
let steps = vector(4)
let steps[0] = step_bp
let steps[1] = step_hp
let steps[2] = step_bs
let steps[3] = step_ap
let mode_step_mv = vecmax(steps)
print mode_step_mv
.endc
.end

Salquad power: supply power in each response at the 1 MHz code, set by the synthesised control logic
.include ../cells/salquad_core.spice
.include ../cells/salquad.spice
.include include/pins.inc
.include ../build/ctrl/salquad_ctrl.spice

* windows of 10 us: BP from reset, then loads of LP, HP, BS and AP at f0 code 18
* and Q code 3, then AP at f0 code 13 and Q code 4
.param tramp=10u trst=12u tl1=30u tl2=40u tl3=50u tl4=60u tl5=70u tedge=1n

* The IP has its own supply source, so the pin drivers stay out of the figure.
* The control logic sits on the IP's supply and counts in it.
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vdda vddip 0 pwl(0 0 {tramp} {vdd})
XDUT vddip 0 inp inn out vcm
+ ctrl_f0_0 ctrl_f0_1 ctrl_f0_2 ctrl_f0_3 ctrl_f0_4 ctrl_q_0 ctrl_q_1 ctrl_q_2
+ ctrl_en_a8 ctrl_en_lp8 ctrl_en_bp8 ctrl_en_bp16 ctrl_en_hp8 pd
+ salquad
XCTRL clk rst_n load f0_code_0 f0_code_1 f0_code_2 f0_code_3 f0_code_4 q_code_0 q_code_1 q_code_2
+ mode_0 mode_1 mode_2
+ ctrl_f0_0 ctrl_f0_1 ctrl_f0_2 ctrl_f0_3 ctrl_f0_4 ctrl_q_0 ctrl_q_1 ctrl_q_2
+ ctrl_en_a8 ctrl_en_lp8 ctrl_en_bp8 ctrl_en_bp16 ctrl_en_hp8
+ vddip 0 salquad_ctrl

* The static drivers of pins.inc are left on nodes of their own, and these
* drive the logic's inputs instead.

* Four clock edges around each load, the third one with load high. The five
* bursts are pulse sources in series, each at 0 V outside its own burst.
vclk1 pclk clk2 pulse(0 {vdd} {tl1 - 200n} {tedge} {tedge} {50n - tedge} 100n 4)
vclk2 clk2 clk3 pulse(0 {vdd} {tl2 - 200n} {tedge} {tedge} {50n - tedge} 100n 4)
vclk3 clk3 clk4 pulse(0 {vdd} {tl3 - 200n} {tedge} {tedge} {50n - tedge} 100n 4)
vclk4 clk4 clk5 pulse(0 {vdd} {tl4 - 200n} {tedge} {tedge} {50n - tedge} 100n 4)
vclk5 clk5 0 pulse(0 {vdd} {tl5 - 200n} {tedge} {tedge} {50n - tedge} 100n 4)

* reset released after the supply ramp, with the clock stopped
vrst prst 0 pwl(0 0 {trst} 0 {trst + tedge} {vdd})

* Load, mode and codes change 20 ns after a rising edge, as from a register on
* the same clock: mode and codes after the first edge of a burst, load from the
* second edge to the third.
vload pload 0 pwl(0 0
+ {tl1 - 80n} 0 {tl1 - 80n + tedge} {vdd} {tl1 + 20n} {vdd} {tl1 + 20n + tedge} 0
+ {tl2 - 80n} 0 {tl2 - 80n + tedge} {vdd} {tl2 + 20n} {vdd} {tl2 + 20n + tedge} 0
+ {tl3 - 80n} 0 {tl3 - 80n + tedge} {vdd} {tl3 + 20n} {vdd} {tl3 + 20n + tedge} 0
+ {tl4 - 80n} 0 {tl4 - 80n + tedge} {vdd} {tl4 + 20n} {vdd} {tl4 + 20n + tedge} 0
+ {tl5 - 80n} 0 {tl5 - 80n + tedge} {vdd} {tl5 + 20n} {vdd} {tl5 + 20n + tedge} 0)

* mode: 0 (LP), 2 (HP), 3 (BS), 4 (AP), 4 (AP)
vmode0 pmode0 0 pwl(0 0 {tl3 - 180n} 0 {tl3 - 180n + tedge} {vdd} {tl4 - 180n} {vdd} {tl4 - 180n + tedge} 0)
vmode1 pmode1 0 pwl(0 0 {tl2 - 180n} 0 {tl2 - 180n + tedge} {vdd} {tl4 - 180n} {vdd} {tl4 - 180n + tedge} 0)
vmode2 pmode2 0 pwl(0 0 {tl4 - 180n} 0 {tl4 - 180n + tedge} {vdd})

* f0 code 18 (10010) and Q code 3 (011) from the supply ramp, then 13 (01101) and 4 (100)
vcode0 pcode0 0 pwl(0 0 {tl5 - 180n} 0 {tl5 - 180n + tedge} {vdd})
vcode1 pcode1 0 pwl(0 0 {tramp} {vdd} {tl5 - 180n} {vdd} {tl5 - 180n + tedge} 0)
vcode2 pcode2 0 pwl(0 0 {tl5 - 180n} 0 {tl5 - 180n + tedge} {vdd})
vcode3 pcode3 0 pwl(0 0 {tl5 - 180n} 0 {tl5 - 180n + tedge} {vdd})
vcode4 pcode4 0 pwl(0 0 {tramp} {vdd} {tl5 - 180n} {vdd} {tl5 - 180n + tedge} 0)
vqcode0 pqcode0 0 pwl(0 0 {tramp} {vdd} {tl5 - 180n} {vdd} {tl5 - 180n + tedge} 0)
vqcode1 pqcode1 0 pwl(0 0 {tramp} {vdd} {tl5 - 180n} {vdd} {tl5 - 180n + tedge} 0)
vqcode2 pqcode2 0 pwl(0 0 {tl5 - 180n} 0 {tl5 - 180n + tedge} {vdd})

XICLK pclk clk vdd 0 pin_driver
XIRST prst rst_n vdd 0 pin_driver
XILOAD pload load vdd 0 pin_driver
XIM0 pmode0 mode_0 vdd 0 pin_driver
XIM1 pmode1 mode_1 vdd 0 pin_driver
XIM2 pmode2 mode_2 vdd 0 pin_driver
XIF0 pcode0 f0_code_0 vdd 0 pin_driver
XIF1 pcode1 f0_code_1 vdd 0 pin_driver
XIF2 pcode2 f0_code_2 vdd 0 pin_driver
XIF3 pcode3 f0_code_3 vdd 0 pin_driver
XIF4 pcode4 f0_code_4 vdd 0 pin_driver
XIQ0 pqcode0 q_code_0 vdd 0 pin_driver
XIQ1 pqcode1 q_code_1 vdd 0 pin_driver
XIQ2 pqcode2 q_code_2 vdd 0 pin_driver

* input held on vcm, 1 kohm each side
ep dp 0 vcm 0 1
XRP dp inp 0 rppd w=2u l=7.3u
en dn 0 vcm 0 1
XRN dn inn 0 rppd w=2u l=7.3u
XCL out 0 cap_cmim w=36.5u l=36.5u

* Gear integration of the default order and the trapezoidal rule both stop on
* timestep too small at the mode edges, so this deck limits Gear to order 2.
.options method=gear maxord=2

* A 5 ns step ceiling over the last 1 us of the supply ramp, around the reset
* and around each load, from the corners of these pulses, and 50 ns elsewhere.
* The pulses sit 2.5 ns off the clock and data edges, because corners that
* fell on those edges stopped the run on timestep too small. Without the
* first one, slow_cold stopped the same way at the end of the ramp.
.param tgrid=5n
vgridr sgr sg0 pulse(0 1 {tramp - 997.5n} {tgrid} {tgrid} {tgrid} {3 * tgrid} 100)
vgrid0 sg0 sg1 pulse(0 1 {trst - 47.5n} {tgrid} {tgrid} {tgrid} {3 * tgrid} 24)
vgrid1 sg1 sg2 pulse(0 1 {tl1 - 247.5n} {tgrid} {tgrid} {tgrid} {3 * tgrid} 47)
vgrid2 sg2 sg3 pulse(0 1 {tl2 - 247.5n} {tgrid} {tgrid} {tgrid} {3 * tgrid} 47)
vgrid3 sg3 sg4 pulse(0 1 {tl3 - 247.5n} {tgrid} {tgrid} {tgrid} {3 * tgrid} 47)
vgrid4 sg4 sg5 pulse(0 1 {tl4 - 247.5n} {tgrid} {tgrid} {tgrid} {3 * tgrid} 47)
vgrid5 sg5 0 pulse(0 1 {tl5 - 247.5n} {tgrid} {tgrid} {tgrid} {3 * tgrid} 47)
rgrid sgr 0 1meg

.control
save v(vddip) vdda#branch v(out) v(vcm)
+ v(ctrl_f0_0) v(ctrl_f0_1) v(ctrl_f0_2) v(ctrl_f0_3) v(ctrl_f0_4) v(ctrl_q_0) v(ctrl_q_1) v(ctrl_q_2)
+ v(ctrl_en_a8) v(ctrl_en_lp8) v(ctrl_en_bp8) v(ctrl_en_bp16) v(ctrl_en_hp8)

tran 1n 80u 0 50n uic

let p = -v(vddip) * vdda#branch * 1e6
let dev = abs(v(out) - v(vcm)) * 1e3

* last 4 us of each window
meas tran bp_uw avg p from=26u to=30u
meas tran lp_uw avg p from=36u to=40u
meas tran hp_uw avg p from=46u to=50u
meas tran bs_uw avg p from=56u to=60u
meas tran ap_uw avg p from=66u to=70u
meas tran ap_code13_uw avg p from=76u to=80u
let modes = vector(5)
let modes[0] = lp_uw
let modes[1] = bp_uw
let modes[2] = hp_uw
let modes[3] = bs_uw
let modes[4] = ap_uw
let worst_uw = vecmax(modes)
print worst_uw

* The OTA tails follow the f0 code, and OTA3's and OTA_A's also (q + 1) / 4.
* With the pins set statically to f0 code 13 and Q code 4, AP draws 145.3 uW
* at tt against 168.7 uW at code 18 and Q code 3, a ratio of 0.86.
let code13_ratio = ap_code13_uw / ap_uw
print code13_ratio

* out against vcm for 2 us after each mode change
meas tran step_lp max dev from=30u to=32u > /dev/null
meas tran step_hp max dev from=40u to=42u > /dev/null
meas tran step_bs max dev from=50u to=52u > /dev/null
meas tran step_ap max dev from=60u to=62u > /dev/null
let steps = vector(4)
let steps[0] = step_lp
let steps[1] = step_hp
let steps[2] = step_bs
let steps[3] = step_ap
let mode_step_mv = vecmax(steps)
print mode_step_mv

* Every control output is read 300 ns before the next load's clock burst
* (and at the end of the last window) against the register contents of
* the RTL: f0 code, Q code, then a8 lp8 bp8 bp16 hp8. A level between
* 20 % and 80 % of the supply, or a failed read, counts as an error.
compose expected values
+ 0 1 0 0 1  1 1 0  0 0 1 0 0
+ 0 1 0 0 1  1 1 0  0 1 0 0 0
+ 0 1 0 0 1  1 1 0  0 0 0 0 1
+ 0 1 0 0 1  1 1 0  0 1 0 0 1
+ 0 1 0 0 1  1 1 0  1 0 1 1 0
+ 1 0 1 1 0  0 0 1  1 0 1 1 0
let ctrl_errors = 0
let index = 0
foreach tcheck 29.7u 39.7u 49.7u 59.7u 69.7u 79.7u
  let supply = -1
  meas tran supply find v(vddip) at=$tcheck > /dev/null
  foreach pin ctrl_f0_0 ctrl_f0_1 ctrl_f0_2 ctrl_f0_3 ctrl_f0_4 ctrl_q_0 ctrl_q_1 ctrl_q_2 ctrl_en_a8 ctrl_en_lp8 ctrl_en_bp8 ctrl_en_bp16 ctrl_en_hp8
    let level = -1
    meas tran level find v($pin) at=$tcheck > /dev/null
    let want = expected[index]
    if supply < 0.5
      let ctrl_errors = ctrl_errors + 1
    else
      if want > 0.5
        if level < 0.8 * supply
          let ctrl_errors = ctrl_errors + 1
          echo ctrl error: $pin at $tcheck is not high
        end
      else
        if level > 0.2 * supply or level < -0.05
          let ctrl_errors = ctrl_errors + 1
          echo ctrl error: $pin at $tcheck is not low
        end
      end
    end
    let index = index + 1
  end
end
print ctrl_errors
.endc
.end

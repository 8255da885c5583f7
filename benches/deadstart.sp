Salquad deadstart: the bias started from a dead loop with the supply already up
.include ../cells/salquad_core.spice
.include ../cells/salquad.spice
.include include/pins.inc

vsup vdd 0 {vdd}
XDUT vdd 0 inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pd salquad

* driver on vcm, 1 kohm each side
ep dp 0 vcm 0 1
XRP dp inp 0 rppd w=2u l=7.3u
en dn 0 vcm 0 1
XRN dn inn 0 rppd w=2u l=7.3u
XCL out 0 cap_cmim w=36.5u l=36.5u

* every node of the loop and its cascode lines held at the dead state; a
* start-up that senses too little would leave the bias there
.ic v(xdut.xb.ng)=0 v(xdut.xb.pg)={vdd} v(xdut.xb.vcb)=0 v(xdut.vcasn)=0 v(xdut.vcasp)={vdd}
+ v(xdut.xb.su)=0 v(xdut.xb.sen)=0

.control
save v(xdut.xb.rs) v(xdut.xb.su)
tran 5n 30u 0 20n uic

* the drop on the beta multiplier's resistor follows the loop current
let ib = v(xdut.xb.rs)
let last = length(time) - 1
let ibf = ib[last]
let su = v(xdut.xb.su)
let su_peak_v = vecmax(su)
let rs_mv = 1e3 * ibf
if ibf < 5e-3
  echo "Error: bias did not start from the dead state"
else
  let ib_band = abs(ib - ibf) - 0.02 * ibf
  meas tran ib_in when ib_band=0 cross=last > /dev/null
  let settle_us = 1e6 * ib_in
  print su_peak_v rs_mv settle_us
end
.endc
.end

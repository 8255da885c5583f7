Salquad bias start: the bias started from a dead loop, loaded as in the whole circuit
.include ../cells/salquad_bias.spice

* supply already up, about 2 ohm of source impedance
vsup supply 0 {vdd}
XRS supply vdd 0 rppd w=70u l=0.5u b=0
XB vdd 0 ibd ibv vcasp vcasn vcaso salquad_bias

* dac reference diode behind a 0 v sense source, vcm generator's rppd and diode
vsense ibd ibr 0
XMR ibr ibr 0 0 sg13_lv_nmos w=48u l=4u ng=48 ad=7.105p as=7.105p pd=30.42u ps=30.42u
XRV ibv nd 0 rppd w=0.5u l=243.64u b=0
XMV nd nd 0 0 sg13_lv_nmos w=12u l=2u ng=1 ad=3.5p as=3.5p pd=24.6u ps=24.6u

* cascode gate lines
XCP vcasp 0 cap_cmim w=12.9u l=12.9u
XCN vcasn 0 cap_cmim w=12.9u l=12.9u
XCO vcaso 0 cap_cmim w=12.9u l=12.9u

* the loop and its cascode lines start dead, so the start-up alone wakes it
.ic v(xb.ng)=0 v(xb.pg)={vdd} v(xb.vcb)=0 v(vcasn)=0 v(vcasp)={vdd}

.control
save i(vsense)
tran 5n 40u 0 20n uic
let ib = i(vsense)
let last = length(time) - 1
let ibf = ib[last]
meas tran ib_late find i(vsense) at=35u > /dev/null
if ibf < 100e-9
  echo "Error: bias did not start from the dead state"
else
  if abs(ib_late - ibf) > 0.005 * ibf
    echo "Error: bias still moving at the end of the run"
  else
    let ib_ua = 1e6 * ibf
    let ib_rise = ib - 0.9 * ibf
    meas tran ib_in when ib_rise=0 cross=last > /dev/null
    let start_us = 1e6 * ib_in
    print ib_ua start_us
  end
end
.endc
.end

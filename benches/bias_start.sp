Salquad bias start: the bias started from a dead loop, loaded as in the whole circuit
.include ../cells/salquad_bias.spice

* supply already up, about 2 ohm of source impedance
vsup supply 0 {vdd}
XRS supply vdd 0 rppd w=70u l=0.5u b=0
XB vdd 0 q0 q1 q2 pd ibd ibq ibo ibv vcasp vcasn vcaso salquad_bias

* q code 3 and the power-down released, each through 1 kohm
rq0 q0 vdd 1k
rq1 q1 vdd 1k
rq2 q2 0 1k
rpd pd 0 1k

* the tails' gate line diodes, ib behind a 0 v sense source, and the vcm generator's rppd and diode
vsense ibd ibr 0
XMR ibr ibr 0 0 sg13_lv_nmos w=52u l=4u ng=13 ad=8.12p as=8.12p pd=60.06u ps=60.06u
XMQ ibq ibq 0 0 sg13_lv_nmos w=208u l=4u ng=52 ad=31.32p as=31.32p pd=231.7u ps=231.7u
XMO ibo ibo 0 0 sg13_lv_nmos w=8u l=4u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u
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

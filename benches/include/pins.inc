* control pins of the analog top, each from a two-inverter driver on the bench supply;
* each driver's input is a logic level that follows the bench supply, as the
* output of control logic on the same rail would during a supply ramp

.param code=18 qcode=3 ena8=0 enlp8=0 enbp8=1 enbp16=0 enhp8=0 pdown=0
.func bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k + 1))}

.subckt pin_driver a y vdd vss
XN1 ab a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XP1 ab a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XN2 y ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XP2 y ab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
.ends pin_driver

epf0 pf0 0 vdd 0 {bit(code, 0)}
epf1 pf1 0 vdd 0 {bit(code, 1)}
epf2 pf2 0 vdd 0 {bit(code, 2)}
epf3 pf3 0 vdd 0 {bit(code, 3)}
epf4 pf4 0 vdd 0 {bit(code, 4)}
epq0 pq0 0 vdd 0 {bit(qcode, 0)}
epq1 pq1 0 vdd 0 {bit(qcode, 1)}
epq2 pq2 0 vdd 0 {bit(qcode, 2)}
epa8 pa8 0 vdd 0 {ena8}
eplp plp 0 vdd 0 {enlp8}
epbp pbp 0 vdd 0 {enbp8}
epb16 pb16 0 vdd 0 {enbp16}
ephp php 0 vdd 0 {enhp8}
eppd ppd 0 vdd 0 {pdown}
XDF0 pf0 f0_0 vdd 0 pin_driver
XDF1 pf1 f0_1 vdd 0 pin_driver
XDF2 pf2 f0_2 vdd 0 pin_driver
XDF3 pf3 f0_3 vdd 0 pin_driver
XDF4 pf4 f0_4 vdd 0 pin_driver
XDQ0 pq0 q_0 vdd 0 pin_driver
XDQ1 pq1 q_1 vdd 0 pin_driver
XDQ2 pq2 q_2 vdd 0 pin_driver
XDA8 pa8 en_a8 vdd 0 pin_driver
XDLP plp en_lp8 vdd 0 pin_driver
XDBP pbp en_bp8 vdd 0 pin_driver
XDB16 pb16 en_bp16 vdd 0 pin_driver
XDHP php en_hp8 vdd 0 pin_driver
XDPD ppd pd vdd 0 pin_driver

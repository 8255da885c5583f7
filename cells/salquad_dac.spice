* salquad_dac: binary tail bank, (f0 code + 2) units, ota3 scaled by (q code + 1) / 4
.subckt salquad_dac vdd vss ib f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 t1 t2 t3 ta to cfb

* reference: 12 fingers of 1u/4u carry ib, one finger is a unit, ib / 12
XMR ib ib vss vss sg13_lv_nmos w=12u l=4u ng=12 ad=0.58p as=0.58p pd=31u ps=31u

* q scaling: a pmos copy of ib, quarter steps into the ota3 line nb3
XMQS pq ib vss vss sg13_lv_nmos w=12u l=4u ng=12 ad=0.58p as=0.58p pd=31u ps=31u
XMQD pq pq vdd vdd sg13_lv_pmos w=4.8u l=4u ng=4 ad=0.7p as=0.7p pd=12u ps=12u
XMQF nb3 pq vdd vdd sg13_lv_pmos w=1.2u l=4u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMQ0 dq0 pq vdd vdd sg13_lv_pmos w=1.2u l=4u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XSQ0 nb3 q_0 dq0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMQ1 dq1 pq vdd vdd sg13_lv_pmos w=2.4u l=4u ng=2 ad=0.35p as=0.7p pd=3.6u ps=6u
XSQ1 nb3 q_1 dq1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMQ2 dq2 pq vdd vdd sg13_lv_pmos w=4.8u l=4u ng=4 ad=0.7p as=0.7p pd=12u ps=12u
XSQ2 nb3 q_2 dq2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* ota3 line diode, 14 fingers: at q code 3 an ota3 unit is 12/14 of an f0
* unit, which sets q = 1 at tt with the series resistors of the core
XMR3 nb3 nb3 vss vss sg13_lv_nmos w=14u l=4u ng=14 ad=0.58p as=0.58p pd=36.1u ps=36.1u

* ota1 tail, 2 fixed units keep the core alive at code 0
XM1F t1 ib vss vss sg13_lv_nmos w=2u l=4u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u
XM10 d10 ib vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XS10 t1 f0_0 d10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM11 d11 ib vss vss sg13_lv_nmos w=2u l=4u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u
XS11 t1 f0_1 d11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM12 d12 ib vss vss sg13_lv_nmos w=4u l=4u ng=4 ad=0.58p as=0.58p pd=10.3u ps=10.3u
XS12 t1 f0_2 d12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM13 d13 ib vss vss sg13_lv_nmos w=8u l=4u ng=8 ad=0.58p as=0.58p pd=20.6u ps=20.6u
XS13 t1 f0_3 d13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM14 d14 ib vss vss sg13_lv_nmos w=16u l=4u ng=16 ad=0.58p as=0.58p pd=41.3u ps=41.3u
XS14 t1 f0_4 d14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ota2 tail
XM2F t2 ib vss vss sg13_lv_nmos w=2u l=4u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u
XM20 d20 ib vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XS20 t2 f0_0 d20 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM21 d21 ib vss vss sg13_lv_nmos w=2u l=4u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u
XS21 t2 f0_1 d21 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM22 d22 ib vss vss sg13_lv_nmos w=4u l=4u ng=4 ad=0.58p as=0.58p pd=10.3u ps=10.3u
XS22 t2 f0_2 d22 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM23 d23 ib vss vss sg13_lv_nmos w=8u l=4u ng=8 ad=0.58p as=0.58p pd=20.6u ps=20.6u
XS23 t2 f0_3 d23 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM24 d24 ib vss vss sg13_lv_nmos w=16u l=4u ng=16 ad=0.58p as=0.58p pd=41.3u ps=41.3u
XS24 t2 f0_4 d24 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ota3 tail, on the q-scaled line
XM3F t3 nb3 vss vss sg13_lv_nmos w=2u l=4u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u
XM30 d30 nb3 vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XS30 t3 f0_0 d30 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM31 d31 nb3 vss vss sg13_lv_nmos w=2u l=4u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u
XS31 t3 f0_1 d31 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM32 d32 nb3 vss vss sg13_lv_nmos w=4u l=4u ng=4 ad=0.58p as=0.58p pd=10.3u ps=10.3u
XS32 t3 f0_2 d32 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM33 d33 nb3 vss vss sg13_lv_nmos w=8u l=4u ng=8 ad=0.58p as=0.58p pd=20.6u ps=20.6u
XS33 t3 f0_3 d33 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM34 d34 nb3 vss vss sg13_lv_nmos w=16u l=4u ng=16 ad=0.58p as=0.58p pd=41.3u ps=41.3u
XS34 t3 f0_4 d34 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* output ota tail, fixed, 146 units for h = 1 at the 1 mhz code
XMO to ib vss vss sg13_lv_nmos w=146u l=4u ng=146 ad=10.6p as=10.6p pd=376u ps=376u

* input ota tail, a copy of ota3's bank: ii follows ota3's tail, so neither
* ota3 nor the current follower overloads at a low code or a high q
XM5F ta nb3 vss vss sg13_lv_nmos w=2u l=4u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u
XM50 d50 nb3 vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XS50 ta f0_0 d50 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM51 d51 nb3 vss vss sg13_lv_nmos w=2u l=4u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u
XS51 ta f0_1 d51 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM52 d52 nb3 vss vss sg13_lv_nmos w=4u l=4u ng=4 ad=0.58p as=0.58p pd=10.3u ps=10.3u
XS52 ta f0_2 d52 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM53 d53 nb3 vss vss sg13_lv_nmos w=8u l=4u ng=8 ad=0.58p as=0.58p pd=20.6u ps=20.6u
XS53 ta f0_3 d53 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM54 d54 nb3 vss vss sg13_lv_nmos w=16u l=4u ng=16 ad=0.58p as=0.58p pd=41.3u ps=41.3u
XS54 ta f0_4 d54 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* current-follower bias, an f0 bank too, so that its input pole and output
* conductance scale with the core and Q does not move with the code
XM4F cfb ib vss vss sg13_lv_nmos w=2u l=4u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u
XM40 d40 ib vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XS40 cfb f0_0 d40 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM41 d41 ib vss vss sg13_lv_nmos w=2u l=4u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u
XS41 cfb f0_1 d41 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM42 d42 ib vss vss sg13_lv_nmos w=4u l=4u ng=4 ad=0.58p as=0.58p pd=10.3u ps=10.3u
XS42 cfb f0_2 d42 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM43 d43 ib vss vss sg13_lv_nmos w=8u l=4u ng=8 ad=0.58p as=0.58p pd=20.6u ps=20.6u
XS43 cfb f0_3 d43 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM44 d44 ib vss vss sg13_lv_nmos w=16u l=4u ng=16 ad=0.58p as=0.58p pd=41.3u ps=41.3u
XS44 cfb f0_4 d44 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* wire loads
XC1 ib vss cparasitic c=20f
XC2 nb3 vss cparasitic c=10f
.ends salquad_dac

* salquad_bias: constant-gm beta multiplier with start-up and cascode gate bias
.subckt salquad_bias vdd vss q_0 q_1 q_2 pd ib_dac ibq ibo ib_vcm vcasp vcasn vcaso

* beta multiplier, K = 8, devices at the pair current density
XM1 ng ng vss vss sg13_lv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.6u ps=20.6u
XM2 s2 ng rs vss sg13_lv_nmos w=80u l=2u ng=8 ad=11.6p as=11.6p pd=100u ps=100u

* xr1 is one straight strip, 0.93 of the length that gave 12 tail units from
* the loop current, so that the 13-stripe reference diode keeps the unit
XR1 rs vss vss rppd w=0.5u l=66.4u b=0

* cascodes hold every drain of the loop off the supply
XM2C pg vcb s2 vss sg13_lv_nmos w=10u l=1u ng=1 ad=2.9p as=2.9p pd=20.6u ps=20.6u
XM3 p3 pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XM3C pg vcasp p3 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XM4 p4 pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XM4C ng vcasp p4 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* m2c gate: a replica of m1 under a narrow replica of m2c
XM13 vcb pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XM11 vcb vcb s12 vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM12 s12 s12 vss vss sg13_lv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.6u ps=20.6u

* start-up: a copy of the loop current against a weak sink; while the loop
* is off, sen falls, su rises and pulls pg down. sensing ng instead left too
* little on/off ratio at 85 C to fire at all. the power-down holds su low
XMS1 sen pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMS2 sen vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMS6 sp pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMS4 su sen sp vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMS5 su sen vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMS7 su pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMS3 pg su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.6u ps=1.6u

* output copies, 1:1 for the tails' reference diode, 1.23:1 for vcm
XM5 p5 pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XM5C ib_dac vcasp p5 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* q scale, (q code + 1) stripes like xm5 into the 52-stripe diode of ibq, so
* that an ibq stripe carries (q code + 1) / 4 of an ib stripe's current; a bit
* switch off leaves its copy's drain to rise to vdd with no current
XMQF pqf pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMQFC ibq vcasp pqf vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMQ0 pq0 pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMQ0C dq0 vcasp pq0 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSQ0 ibq q_0 dq0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMQ1 pq1 pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.2u
XMQ1C dq1 vcasp pq1 vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.2u
XSQ1 ibq q_1 dq1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMQ2 pq2 pg vdd vdd sg13_lv_pmos w=16u l=4u ng=4 ad=2.32p as=3.48p pd=17.2u ps=25.7u
XMQ2C dq2 vcasp pq2 vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.32p as=3.48p pd=17.2u ps=25.7u
XSQ2 ibq q_2 dq2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* output ota scale, one stripe into the 2-stripe diode of ibo: 6.5 units a stripe
XMO pqo pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMOC ibo vcasp pqo vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XM6 p6 pg vdd vdd sg13_lv_pmos w=4.92u l=4u ng=1 ad=1.43p as=1.43p pd=10.4u ps=10.4u
XM6C ib_vcm vcasp p6 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* cascode gates, uncascoded so that they come up first after the start-up
* pulls pg low; vcasp leaves about 0.3 V on the mirror devices
XM9 vcasn pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XM10 vcasn vcasn vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.087p as=0.087p pd=1.2u ps=1.2u
XM7 vcasp vcasn vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.087p as=0.087p pd=1.2u ps=1.2u
XM8 vcasp vcasp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* gate of the output ota's nmos cascode: two diodes on a copy of the loop
* current, about 0.73 v at tt and 0.79 v at slow_hot; the copy has no
* cascode because vcaso sits above where vcasp would leave it
XM14 vcaso pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XM15 vcaso vcaso vmid vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM16 vmid vmid vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* pg decoupled to vdd, so that the pmos copies keep their vsg at f0 with
* the supply moving; 6 pf took the supply rejection at f0 up by about 2 db
XC1 pg vdd cap_cmim w=63.2u l=63.2u

* power-down: pg held at vdd and ng at vss stop the loop and every copy
XPN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XPP pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XPU pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPG ng pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends salquad_bias

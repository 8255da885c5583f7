* salquad_bias: constant-gm beta multiplier with start-up and cascode gate bias
.subckt salquad_bias vdd vss ib_dac ib_vcm vcasp vcasn vcaso

* beta multiplier, K = 8, devices at the pair current density
XM1 ng ng vss vss sg13_lv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.6u ps=20.6u
XM2 s2 ng rs vss sg13_lv_nmos w=80u l=2u ng=8 ad=11.6p as=11.6p pd=100u ps=100u

* xr1 is drawn as one straight strip, so b=0 with l equal to the old b=3
* l=17.3u body including its bends keeps the resistance
XR1 rs vss vss rppd w=0.5u l=71.38u b=0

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
* little on/off ratio at 85 C to fire at all
XMS1 sen pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMS2 sen vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMS4 su sen vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMS5 su sen vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMS3 pg su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.6u ps=1.6u

* output copies, 1:1 for the dac reference, 4:3 for vcm
XM5 p5 pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XM5C ib_dac vcasp p5 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XM6 p6 pg vdd vdd sg13_lv_pmos w=5.33u l=4u ng=1 ad=1.55p as=1.55p pd=11.3u ps=11.3u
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
.ends salquad_bias

* salquad_vcm: vcm = vgs of a pair-density nmos plus an rppd drop
.subckt salquad_vcm vdd vss ib vcm
XR1 ib nd vss rppd w=0.5u l=40u b=5
XM1 nd nd vss vss sg13_lv_nmos w=12u l=2u ng=1 ad=3.5p as=3.5p pd=24.6u ps=24.6u

* rc filter, 6 pf: holds the reference noise below 1 mhz, and holds vcm
* still against what the ota gates couple into it at f0
XR2 ib vcm vss rppd w=0.5u l=40u b=3
XC1 vcm vss cap_cmim w=63.2u l=63.2u
XC2 ib vss cparasitic c=10f
.ends salquad_vcm

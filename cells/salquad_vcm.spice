* salquad_vcm: vcm = vgs of a pair-density nmos plus an rppd drop
.subckt salquad_vcm vdd vss ib vcm

* both rppd are drawn straight, as four 60.91 um strips in series, so b=0 with
* l equal to the old b=5 l=40u body including its bends keeps the resistance
XR1 ib nd vss rppd w=0.5u l=243.64u b=0
XM1 nd nd vss vss sg13_lv_nmos w=12u l=2u ng=1 ad=3.5p as=3.5p pd=24.6u ps=24.6u

* rc filter, 6 pf: holds the reference noise below 1 mhz, and holds vcm
* still against what the ota gates couple into it at f0
XR2 ib vcm vss rppd w=0.5u l=243.64u b=0
XC1 vcm vss cap_cmim w=63.2u l=63.2u
.ends salquad_vcm

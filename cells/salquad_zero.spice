* salquad_zero: series resistor of an integrating capacitor, scaled with the f0 code
.subckt salquad_zero c vss vdd f0_0 f0_1 f0_2 f0_3 f0_4

* the zero must advance the phase by one angle at every code, because the mirror
* lag that it cancels keeps its phase as the tails follow the code. the conductance
* is (code + 4) units of 1/43 kohm: each strip is 5.2 kohm (8 units) and each switch
* about 3.5 % of its leg, scaled alike. the fixed 4 units fit f0, which rises more
* slowly than the tail current once the pairs leave weak inversion

* bit 0, 1 unit, eight strips in series
XR0A c r0a vss rppd w=0.5u l=10u b=0
XR0B r0a r0b vss rppd w=0.5u l=10u b=0
XR0C r0b r0c vss rppd w=0.5u l=10u b=0
XR0D r0c r0d vss rppd w=0.5u l=10u b=0
XR0E r0d r0e vss rppd w=0.5u l=10u b=0
XR0F r0e r0f vss rppd w=0.5u l=10u b=0
XR0G r0f r0g vss rppd w=0.5u l=10u b=0
XR0H r0g s0 vss rppd w=0.5u l=10u b=0
XS0 s0 f0_0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* bit 1, 2 units, four strips in series
XR1A c r1a vss rppd w=0.5u l=10u b=0
XR1B r1a r1b vss rppd w=0.5u l=10u b=0
XR1C r1b r1c vss rppd w=0.5u l=10u b=0
XR1D r1c s1 vss rppd w=0.5u l=10u b=0
XS1 s1 f0_1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* bit 2, 4 units, two strips in series
XR2A c r2a vss rppd w=0.5u l=10u b=0
XR2B r2a s2 vss rppd w=0.5u l=10u b=0
XS2 s2 f0_2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* fixed leg, 4 units, its switch always on so that it scales as the others
XRFA c rfa vss rppd w=0.5u l=10u b=0
XRFB rfa sf vss rppd w=0.5u l=10u b=0
XSF sf vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* bit 3, 8 units
XR3A c s3 vss rppd w=0.5u l=10u b=0
XS3 s3 f0_3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* bit 4, 16 units, two strips side by side
XR4A c s4 vss rppd w=0.5u l=10u b=0
XR4B c s4 vss rppd w=0.5u l=10u b=0
XS4 s4 f0_4 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u
.ends salquad_zero

* salquad_cf: current follower, pmos common gate at x, ix sunk at z1, 8 ix sourced at zx
.subckt salquad_cf vdd vss x z1 zx en8 ib vcasp vcasn

* pmos bias line from the dac sink; the diode is two fingers, so every
* branch carries half of the bank current (1.65 ua at the 1 mhz code)
XMPD ib ib vdd vdd sg13_lv_pmos w=2.4u l=1u ng=2 ad=0.35p as=0.7p pd=3.6u ps=6u

* gate of the common-gate device, one nmos vgs above vss
XMPG pg ib vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNG vg vg vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=2.9p as=2.9p pd=20.6u ps=20.6u
XMPGC vg vcasp pg vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.16p as=1.74p pd=9.2u ps=12.0u

* bias into x, cascoded to match the z sources
XMPX px ib vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMPXC x vcasp px vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.16p as=1.74p pd=9.2u ps=12.0u

* common gate, deep in weak inversion so that x sits near vcm
XMCG dcg vg x x sg13_lv_pmos w=22u l=0.5u ng=4 ad=3.2p as=4.0p pd=24.4u ps=28.8u

* nmos mirror input, cascoded
XMNCD dcg vcasn sd vss sg13_lv_nmos w=1.2u l=0.5u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMND sd dcg vss vss sg13_lv_nmos w=1.2u l=2u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u

* z1, x1
XMN1 sn1 dcg vss vss sg13_lv_nmos w=1.2u l=2u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNC1 z1 vcasn sn1 vss sg13_lv_nmos w=1.2u l=0.5u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMP1 pz1 ib vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMPC1 z1 vcasp pz1 vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.16p as=1.74p pd=9.2u ps=12.0u

* tap of the nmos line into the zx output mirror, so the x8 copies do not load dcg
XMNT snt dcg vss vss sg13_lv_nmos w=1.2u l=2u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNCT sp vcasn snt vss sg13_lv_nmos w=1.2u l=0.5u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMPCS sp vcasp psp vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.16p as=1.74p pd=9.2u ps=12.0u
XMPS psp sp vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u

* nmos line carrying the bias alone, which the zx copies take back out
XMPN pn ib vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMPCN nb vcasp pn vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.16p as=1.74p pd=9.2u ps=12.0u
XMNCB nb vcasn snb vss sg13_lv_nmos w=1.2u l=0.5u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNB snb nb vss vss sg13_lv_nmos w=0.6u l=1u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* zx, x8, on in high-pass and band-stop: 8 (ib + ix) in, 8 ib out
XMP8 pz8 sp vdd vdd sg13_lv_pmos w=9.6u l=0.5u ng=8 ad=1.39p as=1.74p pd=21.6u ps=24.8u
XMPC8 zx cp8 pz8 vdd sg13_lv_pmos w=64u l=0.5u ng=16 ad=9.3p as=9.9p pd=73u ps=78u
XMNC8 zx cn8 sn8 vss sg13_lv_nmos w=9.6u l=0.5u ng=8 ad=1.39p as=1.74p pd=21.6u ps=24.8u
XMN8 sn8 nb vss vss sg13_lv_nmos w=4.8u l=1u ng=8 ad=0.70p as=0.87p pd=11.0u ps=12.6u

* cascode gate switches
XSP8 cp8 en8 vcasp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XSU8 cp8 en8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XSN8 cn8 en8 vcasn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XSD8 cn8 en8b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XIP8 en8b en8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XIN8 en8b en8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u

.ends salquad_cf

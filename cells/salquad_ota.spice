* salquad_ota: plus-type core ota, o1 in the loop, x8 outputs from mirrors of their own
.subckt salquad_ota vdd vss inp inn tail o1 ox en8 en16 vcasp vcasn wpair=10u

* pair, gm/id 25 at 1.65 ua a side, 20 um2 for offset
XM1 da inp tail vss sg13_lv_nmos w={wpair} l=2u ng=1 ad={0.29u*wpair} as={0.29u*wpair} pd={2*wpair+0.58u} ps={2*wpair+0.58u}
XM2 db inn tail vss sg13_lv_nmos w={wpair} l=2u ng=1 ad={0.29u*wpair} as={0.29u*wpair} pd={2*wpair+0.58u} ps={2*wpair+0.58u}

* pmos loads, gm/id 10 for low noise, cascoded so every copy sees the same vds
XMPA pa da vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMPCA da vcasp pa vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMPB pb db vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMPCB db vcasp pb vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* side b folded onto the nmos mirror line gn
XMPBN pbn db vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMPCBN gn vcasp pbn vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMNCD gn vcasn sn vss sg13_lv_nmos w=1.2u l=0.5u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMND sn gn vss vss sg13_lv_nmos w=1.2u l=4u ng=1 ad=0.35p as=0.35p pd=2.98u ps=2.98u

* o1, x1, the only loop output
XMPA1 pa1 da vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMPCA1 o1 vcasp pa1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMNC1 o1 vcasn sn1 vss sg13_lv_nmos w=1.2u l=0.5u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMN1 sn1 gn vss vss sg13_lv_nmos w=1.2u l=4u ng=1 ad=0.35p as=0.35p pd=2.98u ps=2.98u

* taps into the output mirrors, copies of xmpa1 and xmn1, so the x8
* copies load neither da nor gn and the loop keeps its phase
XMPAT pat da vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMPCAT sa vcasp pat vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMNT snt gn vss vss sg13_lv_nmos w=1.2u l=4u ng=1 ad=0.35p as=0.35p pd=2.98u ps=2.98u
XMNCT sb vcasn snt vss sg13_lv_nmos w=1.2u l=0.5u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u

* output mirrors: sa carries side a on nmos, sb carries side b on pmos, at
* gm/id 7 and l of 2 um and 1 um, so their noise stays below the loop
* devices' while their poles stay near 30 mhz
XMNCS sa vcasn ssa vss sg13_lv_nmos w=1.2u l=0.5u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNS ssa sa vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPCS sb vcasp psb vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMPS psb sb vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* ox, first x8 segment: 8 (ib - ia) into ox, the inverse of o1
XMP8 pp8 sb vdd vdd sg13_lv_pmos w=4.8u l=1u ng=8 ad=0.70p as=0.87p pd=11.0u ps=12.6u
XMPC8 ox cp8 pp8 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=4.64p as=5.8p pd=36.6u ps=41.2u
XMNC8 ox cn8 nn8 vss sg13_lv_nmos w=9.6u l=0.5u ng=8 ad=1.39p as=1.74p pd=21.6u ps=24.8u
XMN8 nn8 sa vss vss sg13_lv_nmos w=2.4u l=2u ng=8 ad=0.35p as=0.44p pd=7.1u ps=7.9u

* ox, second x8 segment
XMP16 pp16 sb vdd vdd sg13_lv_pmos w=4.8u l=1u ng=8 ad=0.70p as=0.87p pd=11.0u ps=12.6u
XMPC16 ox cp16 pp16 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=4.64p as=5.8p pd=36.6u ps=41.2u
XMNC16 ox cn16 nn16 vss sg13_lv_nmos w=9.6u l=0.5u ng=8 ad=1.39p as=1.74p pd=21.6u ps=24.8u
XMN16 nn16 sa vss vss sg13_lv_nmos w=2.4u l=2u ng=8 ad=0.35p as=0.44p pd=7.1u ps=7.9u

* cascode gate switches: on passes the bias, off ties the gate to its rail
XSP8 cp8 en8 vcasp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XSU8 cp8 en8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XSN8 cn8 en8 vcasn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XSD8 cn8 en8b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XIP8 en8b en8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XIN8 en8b en8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XSP16 cp16 en16 vcasp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XSU16 cp16 en16 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XSN16 cn16 en16 vcasn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XSD16 cn16 en16b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XIP16 en16b en16 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XIN16 en16b en16 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u

.ends salquad_ota

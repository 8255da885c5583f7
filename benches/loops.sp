Salquad loops: phase margin of the output ota and the bias loop, by Tian's method
.include ../cells/salquad_core.spice
.include ../cells/salquad.spice
.include include/pins.inc

* Both loops close on a single device terminal inside a cell (the gate of XM2 in salquad_ota_out, the gate of
* XM2 in salquad_bias), so they cannot be opened without a node split. The copies below repeat salquad,
* salquad_core, salquad_bias and salquad_ota_out with only that gate brought out to a pin. The copy is checked
* against the unchanged circuit in the same run, and the margin is not printed if the two differ.

.subckt bias_split vdd vss ib_dac ib_vcm vcasp vcasn ng ngs
XM1 ng ng vss vss sg13_lv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.6u ps=20.6u
XM2 pg ngs rs vss sg13_lv_nmos w=80u l=2u ng=8 ad=11.6p as=11.6p pd=100u ps=100u
XR1 rs vss vss rppd w=0.5u l=18.1u b=3
XM3 pg pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
XM4 ng pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
XMS1 su vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMS2 su ng vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=2.9p as=2.9p pd=22u ps=22u
XMS3 pg su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.6u ps=1.6u
XM5 ib_dac pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
XM6 ib_vcm pg vdd vdd sg13_lv_pmos w=2.67u l=4u ng=1 ad=0.77p as=0.77p pd=5.9u ps=5.9u
XM7 vcasp ng vss vss sg13_lv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.6u ps=20.6u
XM8 vcasp vcasp vdd vdd sg13_lv_pmos w=1.2u l=4u ng=1 ad=0.35p as=0.35p pd=2.98u ps=2.98u
XM9 vcasn pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
XM10 vcasn vcasn vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.087p as=0.087p pd=1.2u ps=1.2u
XC1 ng vss cparasitic c=10f
XC2 pg vss cparasitic c=10f
.ends bias_split

.subckt ota_out_split vdd vss vcm out tail gate
XM1 d1 vcm tail vss sg13_lv_nmos w=42u l=0.5u ng=8 ad=6.1p as=7.3p pd=47u ps=55u
XM2 out gate tail vss sg13_lv_nmos w=42u l=0.5u ng=8 ad=6.1p as=7.3p pd=47u ps=55u
XM3 d1 d1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 ad=0.73p as=1.1p pd=5.6u ps=7.9u
XM4 out d1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 ad=0.73p as=1.1p pd=5.6u ps=7.9u
XC1 d1 vss cparasitic c=5f
XC2 tail vss cparasitic c=5f
.ends ota_out_split

.subckt core_split vdd vss inp inn out vcm t1 t2 t3 ta to cfb vcasp vcasn en_a8 en_lp8 en_bp8 en_bp16 en_hp8 gate
XA vdd vss inp inn ta x out en_a8 vcasp vcasn salquad_ota_in
X1 vdd vss n1 vcm t1 n2 vcm vss vss vcasp vcasn salquad_ota
X2 vdd vss n2 vcm t2 x out en_lp8 vss vcasp vcasn salquad_ota
X3 vdd vss n1 vcm t3 x out en_bp8 en_bp16 vcasp vcasn salquad_ota
XF vdd vss x n1 out en_hp8 cfb vcasp vcasn salquad_cf
XO vdd vss vcm out to gate ota_out_split
XC1 n1 c1 cap_cmim w=63.2u l=63.2u
XR1 c1 vss vss rppd w=2u l=8u
XC2 n2 c2 cap_cmim w=63.2u l=63.2u
XR2 c2 vss vss rppd w=2u l=8u
XW1 x vss cparasitic c=20f
XW2 n1 vss cparasitic c=20f
XW3 n2 vss cparasitic c=15f
XW4 out vss cparasitic c=30f
.ends core_split

.subckt salquad_split vdd vss inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8
+ gate ng ngs
XB vdd vss ibd ibv vcasp vcasn ng ngs bias_split
XV vdd vss ibv vcm salquad_vcm
XD vdd vss ibd f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 t1 t2 t3 ta to cfb salquad_dac
XC vdd vss inp inn out vcm t1 t2 t3 ta to cfb vcasp vcasn en_a8 en_lp8 en_bp8 en_bp16 en_hp8 gate core_split
XW1 vcasp vss cparasitic c=30f
XW2 vcasn vss cparasitic c=30f
XW3 vcm vss cparasitic c=30f
.ends salquad_split

vsup vdd 0 {vdd}

* unchanged circuit
XDUT vdd 0 inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 salquad
ep dp 0 vcm 0 1
XRP dp inp 0 rppd w=2u l=7.3u
en dn 0 vcm 0 1
XRN dn inn 0 rppd w=2u l=7.3u
XCL out 0 cap_cmim w=36.5u l=36.5u
iz 0 out dc 0 ac 0

* split copy
XSPL vdd 0 inps inns outs vcms f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8
+ gate ng ngs salquad_split
eps dps 0 vcms 0 1
XRPS dps inps 0 rppd w=2u l=7.3u
ens dns 0 vcms 0 1
XRNS dns inns 0 rppd w=2u l=7.3u
XCLS outs 0 cap_cmim w=36.5u l=36.5u
izs 0 outs dc 0 ac 0

* loop probes: series source from driver to sensed gate, current into the driver side
vpo gate outs dc 0 ac 0
ipo 0 outs dc 0 ac 0
vpb ngs ng dc 0 ac 0
ipb 0 ng dc 0 ac 0

.control
set units = degrees
set failed = 0

* operating point of ota_o
op
let otao_gm_us = @n.xdut.xc.xo.xm2.nsg13_lv_nmos[gm] * 1e6
let otao_ids_ua = @n.xdut.xc.xo.xm2.nsg13_lv_nmos[ids] * 1e6
let otao_tail_v = v(xdut.to)
let op_dev = vector(3)
let op_dev[0] = abs(v(outs) - v(out))
let op_dev[1] = abs(v(vcms) - v(vcm))
let op_dev[2] = abs(v(xspl.ibd) - v(xdut.ibd))
let op_dev_mv = 1e3 * vecmax(op_dev)
print otao_gm_us otao_ids_ua otao_tail_v op_dev_mv
if op_dev_mv > 0.01
  echo "Error: split copy sits $&op_dev_mv mV away from the unchanged circuit"
  set failed = 1
end

* output impedance, unchanged against copy
alter @iz[acmag] = 1
alter @izs[acmag] = 1
ac dec 50 1k 10g
let zout = mag(v(out))
let zdev = abs(v(outs) / v(out) - 1)
let copy_dev_pct = 100 * vecmax(zdev)
let zedge = zout[0] / sqrt(2)
meas ac out_pole when zout=zedge fall=1 > /dev/null
let out_pole_mhz = out_pole / 1e6
let otao_rout_kohm = zout[0] / 1e3
print copy_dev_pct out_pole_mhz otao_rout_kohm
if copy_dev_pct > 0.01
  echo "Error: split copy differs from the unchanged circuit by $&copy_dev_pct %"
  set failed = 1
end
alter @iz[acmag] = 0
alter @izs[acmag] = 0

* ota_o loop, voltage then current injection
alter @vpo[acmag] = 1
ac dec 50 1k 10g
let tv = -v(outs) / v(gate)
alter @vpo[acmag] = 0
alter @ipo[acmag] = 1
ac dec 50 1k 10g
let ti = (1 + i(vpo)) / -i(vpo)
let loop = (ac2.tv * ti - 1) / (ac2.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = cph(loop)
alter @ipo[acmag] = 0
let otao_loop_db = loop_db[0]
meas ac f_cross when loop_db=0 fall=1 > /dev/null
meas ac ph_cross find loop_ph at=f_cross > /dev/null
let pm_otao_deg = 180 - abs(ph_cross - 360 * floor((ph_cross + 180) / 360))
let otao_cross_mhz = f_cross / 1e6
print otao_loop_db otao_cross_mhz pm_otao_deg

* bias loop, same method
alter @vpb[acmag] = 1
ac dec 50 1k 10g
let tv = -v(ng) / v(ngs)
alter @vpb[acmag] = 0
alter @ipb[acmag] = 1
ac dec 50 1k 10g
let ti = (1 + i(vpb)) / -i(vpb)
let loop = (ac4.tv * ti - 1) / (ac4.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = cph(loop)
alter @ipb[acmag] = 0
let bias_loop_db = vecmax(loop_db)
print bias_loop_db
let pm_deg = ac3.pm_otao_deg

* The beta multiplier is a positive-feedback loop held below unity gain, so it normally has no
* crossover and sets no phase margin. A crossover would be judged like the ota_o loop.
if bias_loop_db >= 0
  meas ac f_cross when loop_db=0 fall=1 > /dev/null
  meas ac ph_cross find loop_ph at=f_cross > /dev/null
  let pm_bias_deg = 180 - abs(ph_cross - 360 * floor((ph_cross + 180) / 360))
  print pm_bias_deg
  if pm_bias_deg < pm_deg
    let pm_deg = pm_bias_deg
  end
end

if $failed = 0
  print pm_deg
end
.endc
.end

# Salquad

Salquad is a tunable gm-C universal biquad for IHP SG13G2 at a single 1.2 V
supply. It is the channel filter of a wearable bioimpedance receiver: in
band-pass mode it centres at 1 MHz with Q = 1, and it also gives the low-pass,
high-pass, band-stop and all-pass responses. f0 and Q are set by codes, which
steer the tail currents of the OTAs.

The filter is the OTA and current-follower biquad of "A universal biquadratic
circuit employing plus current output devices" (T. Tsukutani, section III,
figures 3 to 5). Three core OTAs and one current follower (CF) form the loop on
two grounded 6 pF cap_cmim capacitors, an input OTA turns the input voltage
into the current Ii, and each response is a sum of x8 output copies into an
output OTA wired as a resistor. Each capacitor sits on a series resistor
bank that follows the f0 code, every OTA's tail is a bank of identical
stripes beside its own pair, and one pin powers the whole IP down.

```
 inp, inn ──► OTA_A ──Ii──► X ◄──── OTA2 ◄──── n2 ◄──── OTA1 ◄───┐
                            ▲ ◄──── OTA3 ◄──────────────────────┤
                            │                                    │
                            └──► CF ──z1──────────────────────► n1
                                                      C1 on n1, C2 on n2
 out ◄── x8 copies: Ii (OTA_A), I_LP (OTA2), I_BP (OTA3), I_HP (CF)
 out ◄── OTA_O, 1/Gm_o to vcm           out ──► 2 pF next stage
```

## Results

The table holds the figures of `signoff run signoff/salquad.toml` in the
clean-clone `.ci/run` named under "Running", over the five corners of the
specification (tt, slow_cold, slow_hot, fast_cold, fast_hot) and ten
fixed-seed mismatch samples where a row asks for them. Every filter figure
comes from the whole analog top with its three blocks (bias, vcm generator
and the core with its tail banks) drawn and extracted by Magic, and the lines
between them carried as wire loads from the extraction of the drawn top. The
model row sets the Verilog-A model against the same netlist, and the control
rows come from the RTL in Icarus, the routed block and, in the power bench,
the synthesised netlist in the kit's standard cells as transistors, which is
why signoff labels the two `power` rows "on the schematic". The datasheet
`doc/datasheet.md` holds the minimum, typical and maximum of every row.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| f0 at the 1 MHz code, before trim | 700 to 1300 kHz | 750.6 kHz (1231.3 kHz at fast_cold, 966.4 kHz at tt) | slow_cold | met |
| f0 error after a trim at 27 C | at most 8 % | 2.20 % | fast_cold | met |
| Q at the nominal code | 0.85 to 1.15 | 0.968 (0.968 to 1.000) | slow_cold | met |
| Q over ten mismatch samples | 0.85 to 1.15 | 0.918 (0.918 to 1.011) | slow_cold, sample 10 | met |
| f0 at code 0 | at most 250 kHz | 192.7 kHz | fast_hot | met |
| f0 at code 31 | at least 1000 kHz | 1085.5 kHz | slow_hot | met |
| Q shift from 250 kHz to 1 MHz, against the code nearest 1 MHz | at most 10 % | 3.69 % | slow_cold | met |
| THD, 10 mV at f0 | at most -40 dBc | -52.4 dBc (-54.5 at tt) | fast_cold | met |
| output noise, 1 kHz to 10 MHz | at most 250 uVrms | 232.6 uVrms (215.4 at tt) | slow_hot | met |
| supply power, worst response | at most 200 uW | 191.9 uW (BS, control logic included) | tt | met |
| gain at f0 from power-up | -2 to 2 dB | +0.91 dB (-0.52 to +0.91) | fast_cold | met |
| phase margin | at least 60 deg | 86.3 deg | fast_hot | met |
| bias settling after the supply ramp | at most 20 us | 5.54 us | slow_hot | met |
| five responses against equation (12) | at most 10 % | 6.45 % | tt | met |
| model f0 against the transistors | at most 4 % | 1.24 % (0.35 to 1.24) | fast_hot | met |
| control logic bench and reset test | 0 failures, 0 unknown | 0, 0 | Icarus | met |
| worst slack of the routed control block, 5 % derate | at least 0 ns | 0.157 ns (hold) | fast Liberty corner | met |
| routing violations of the control block | 0 | 0 | OpenROAD | met |
| THD, 10 mV at f0 code 2 (own row) | at most -40 dBc | -51.9 dBc | tt | met |
| THD, 10 mV at Q code 0 (own row) | at most -40 dBc | -53.4 dBc | tt | met |
| THD margin, 10 mV at f0 (own row) | at most -52 dBc | -52.4 dBc (-54.5 at tt) | fast_cold | met |
| gain at f0, f0 code 10 and 28 (own rows) | -2 to 2 dB | +0.47 and -0.17 dB | tt | met |
| output noise at f0 code 13 (own row) | at most 250 uVrms | 236.2 uVrms | tt | met |
| output pole, 1 MHz code (own row) | at least 10 MHz | 16.3 MHz | slow_cold | met |
| output pole, f0 code 13 (own row) | at least 10 MHz | 19.6 MHz | fast_cold | met |
| bias start from a dead loop (own row) | at most 20 us | 3.01 us | slow_cold | met |
| control outputs at a wrong level, logic in transistors (own row) | 0 | 0 | every corner | met |
| supply rejection at f0 (own row) | at least 40 dB | 28.45 dB (29.26 at tt) | fast_hot | missed, pending |
| supply rejection at 10 kHz (own row) | at least 40 dB | 40.65 dB (49.02 at tt) | slow_hot | met |
| supply current with `pd` asserted (own row) | at most 1 uA | 0.039 uA | tt | met |
| gain back within 2 dB after `pd` is released (own row) | at most 20 us | 4.31 us | slow_cold | met |
| THD, 30 mV at f0 (stretch) | at most -40 dBc | -35.5 dBc | fast_cold | missed |
| trimmed f0 within 5 % (stretch) | at most 5 % | 2.20 % | fast_cold | met |
| Q shift from 250 kHz to 1 MHz at ff and 85 C with wcs passives, 1.08 V and 1.32 V (own row, `signoff/salquad_crossings.toml`) | at most 10 % | 2.00 % (1.87 % at 1.32 V) | ff, 1.08 V, 85 C | met |

Against the macro with the tail bank drawn beside the core (the earlier
sign-off, at the commit "Tail bank: OTA3's line and the drains switched onto
it set apart, wire loads of the top's lines from its extraction; datasheet
table tells fully extracted runs"), the tails at their OTAs bring THD at
10 mV from -45.1 dBc to -52.4 dBc at the worst corner (fast_cold) and from
-48.9 dBc to -54.5 dBc at tt, and at Q code 0 from -43.3 dBc to -53.4 dBc at
tt. The scale feeds of `ibq` (about 8 uA at Q code 3) and `ibo` (about 2 uA)
raise the power at tt from 174.7 uW to 191.9 uW. The noise at slow_hot rose
from 219.5 to 232.6 uVrms, the phase margin fell from 88.3 to 86.3 degrees,
and the output pole moved from 16.4 to 16.3 MHz (slow_cold). The supply
rejection at f0 fell from 33.25 dB to 28.45 dB at the worst corner (Design
failures, "Supply rejection at f0 fell with the banks in the core").

In the run of the table (every block extracted) the series resistor banks,
whose conductance follows the f0 code, hold Q within 3.69 % over the codes
from 250 kHz to 1 MHz at the five corners and within 2.00 % at the fast, hot
crossings with wcs passives (Design failures, "Q shift over the codes at the
fast, hot crossings").

THD at Q code 0 and at 30 mV over the corners (`tone`; Q code 0 from
`signoff sim signoff/salquad.toml tone --at amp=0.01 --at qcode=0` at the five
corners, 30 mV from the run of the table; every block extracted):

| corner | THD, 10 mV, Q code 0 (dBc) | THD, 30 mV, Q code 3 (dBc) |
|---|---|---|
| tt | -53.38 | -40.23 |
| slow_cold | -50.27 | -38.05 |
| slow_hot | -54.27 | -46.92 |
| fast_cold | -50.53 | -35.53 |
| fast_hot | -60.04 | -43.79 |

Q code 0 stays within -50 dBc at every corner, where the earlier tail bank
gave -43.3 dBc at tt. At 30 mV the cold corners miss the stretch row's
-40 dBc, and fast_cold stays 3 dB short of the -38.6 dBc that the earlier
bank gave as its schematic: OTA_O's smaller Gm_o (see "Drawn blocks and the
analog top") raises its share of the distortion at the highest swing.

On the schematic (`signoff sim signoff/salquad.toml ac tone --schematic
--corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0`, the circuit
of the table), f0 at the 1 MHz code spans 765.9 kHz (slow_cold) to
1262.4 kHz (fast_cold), about 2 % above the extracted macro, and THD at
10 mV is -49.7 dBc at slow_cold and -53.2 dBc at fast_cold. The schematic
misses `thd_margin` at slow_cold, where the extracted macro gives -55.8 dBc,
and the rows are judged on the extracted macro. `gain_code_28`, a row that
the configuration runs at tt only, gives -1.61 dB at slow_hot on the
schematic, where the fixed series resistor gave -2.08 dB.

Each drawn block and the analog top pass their own configurations (DRC,
LVS, their row; the top also its LEF and its planted fault, figures under
"Drawn blocks and the analog top"). The smallest margins of the run are the
THD margin row at fast_cold, 0.4 dB under -52 dBc, the supply rejection at
10 kHz at slow_hot, 0.65 dB above 40 dB, the power at tt, 8.1 uW under
200 uW, and the vcm level at slow_hot, 8 mV under its 0.58 V bound (`vcm_window`). The trim
picks code 13 at the fast corners, 19 at tt and 27 at the slow corners
(`trim`). The planted faults are all caught: the cascode of the
fixed q-scale stripe in the bias moved from `ibq` to `ibo` and a current
follower whose z1 mirror is drawn twice as wide (both by `q_nominal`), a reserved mode decoded as band-pass (by `ctrl_bench`), crossed
pair drains in the core and the `ibq` and `ibo` lines swapped in the top
(both by LVS). The open items, with their reasons, are listed in
`signoff/pending`, and the design failures met so far in `doc/failures.rst`.

### Supply rejection

The `psrr` bench puts an AC source on `vdd` of the whole circuit, holds the
inputs at `vcm` through the usual driver, sets the 1 MHz code and Q code 3,
and prints the rejection as the band-pass gain at f0 less the gain from `vdd`
to `out - vcm`, read at f0 and at 10 kHz (design-review finding DR24), with
the DC offset of `out` against `vcm`. Before the change below the supply
reached `out` at about -25 dB, flat from 10 kHz to 1 MHz, through OTA_O's
PMOS mirror, whose output sat at `vcm` while its diode sat one VSG below
`vdd`. OTA_O now has low-voltage PMOS cascodes on both sides of its mirror
and an NMOS cascode on its diode-side input device, on a gate line `vcaso` of
its own from the bias, and the bias's PMOS gate line `pg` is decoupled to
`vdd` by 6 pF (Design failures, "Supply passed to the output by OTA_O's
mirror").

In the run of the results table (`psrr`, every block drawn and extracted)
the rejection is 28.45 dB to 30.06 dB at f0 and 40.65 dB to 55.29 dB at
10 kHz over the five corners; the datasheet's section "Supply rejection"
gives each corner with its offset. `psrr_10k` is met at every corner.
`psrr_f0` misses 40 dB after three recorded attempts, and stands in
`signoff/pending` with its worst figure. With the tail bank beside the core
it reached 33.25 dB; with the banks in the core the extracted core couples
`vcm` to `vcasp` and `vdd` by about 85 fF against the 6 pF that holds it,
which takes about 4 dB (Design failures, "Supply rejection at f0 fell with
the banks in the core"), and the rest is spread over the core OTAs' own
supply paths. The schematic gives 39.71 dB at tt.

The offset of `out` against `vcm` does not follow the supply: -4.67, -4.20
and -3.80 mV at 1.08, 1.2 and 1.32 V at tt (`signoff sim
signoff/salquad.toml psrr --corner tt --at vdd=1.08,1.2,1.32`, every block
extracted, the circuit of the results table), against 3.3, 9.3 and 14.4 mV
before OTA_O's mirror was cascoded. With `out` held 30 mV above `vcm` at
slow_cold (design-review finding DR23, `psrr --corner slow_cold --at
outmv=30`, same circuit), the bench held `out` at 30 mV, f0 was 750.4 kHz,
the band-pass gain +2.86 dB, and the rejection 28.73 dB at f0 and 56.53 dB
at 10 kHz, against 29.12 dB and 49.92 dB at slow_cold without the shift. The
`psrr` post script prints the source-drain voltage of OTA_O's PMOS mirror
devices and cascodes in that run, read from the extracted nodes:

| device | VSD, extracted (mV) | saturation voltage, schematic (mV) | margin (mV) |
|---|---|---|---|
| XM3, diode-side mirror | 256.3 | 90 | 166 |
| XM3C, its cascode | 187.4 | 88 | 99 |
| XM4, output-side mirror | 257.0 | 90 | 167 |
| XM4C, its cascode | 282.4 | 87 | 195 |

The saturation voltages are the kit model's `vdss` from a run of the bench
on the schematic at slow_cold with `out` held at 30 mV, made while the deck
still read the device vectors, which exist only where the instances carry
their schematic names; that run gave VSDs within 1 mV of the extracted ones. Every device keeps at least 99 mV above its
saturation voltage. The `loops` bench at slow_cold (phase margin in the
results table) runs with `out` at its own offset and was not run with the
shift.

### Power-down

With `pd` high the IP draws 0.039 uA at tt, 0.015 uA at slow_cold, 0.058 uA
at slow_hot, 0.038 uA at fast_cold and 0.562 uA at fast_hot (`powerdown`,
every block extracted, the run of the results table, the IP on its own
supply source and the pin drivers on theirs). After `pd` falls, the bias
starts through its own start-up and a 10 mV tone at f0 reaches 2 dB of its
settled amplitude at `out` in 2.38 us at tt and 4.31 us at slow_cold, the
slowest corner.

### Supply, Q code and f0 code

f0 at the 1 MHz code at tt is 949.2, 966.4 and 982.5 kHz at 1.08, 1.2 and
1.32 V (the same `psrr` runs, every block extracted), 1.7 % each way. The
bias current itself moves 0.25 % over that range. The rest comes from the
OTAs (see the design failures).

H at f0 follows OTA3's tail, which is (q + 1) / 4 of the f0 tail, because the
input OTA's tail sits on OTA3's line `ibq` (`signoff sim signoff/salquad.toml
ac --corner tt --at qcode=0,...,7`, every block extracted, the circuit of the
results table).

| Q code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Q | 2.72 | 1.60 | 1.19 | 0.97 | 0.84 | 0.74 | 0.67 | 0.61 |
| H at f0 (dB) | -10.1 | -4.6 | -1.8 | +0.1 | +1.5 | +2.6 | +3.5 | +4.1 |

OTA_O's tail follows the f0 code, so H holds over the codes and the output
pole and OTA_O's noise follow the code (`signoff sim signoff/salquad.toml
loops noise --corner tt --at code=...`, every block extracted, the circuit of
the results table).

| f0 code | 0 | 6 | 13 | 18 | 26 | 31 |
|---|---|---|---|---|---|---|
| output pole (MHz) | 2.5 | 9.4 | 16.7 | 21.6 | 29.1 | 33.5 |
| output noise (uVrms) | 393.7 | 285.6 | 236.2 | 215.4 | 192.3 | 181.2 |

At code 6 the pole falls under 10 MHz and the noise rises above 250 uVrms.
The trim never picks codes below 13, and the specification's noise limit
applies at the 1 MHz code.

### Mismatch

`make mismatch`, 100 fixed-seed samples at tt (`signoff sim
sweeps/mismatch.toml ac --corner tt --samples 100`, every block extracted,
the circuit of the results table):

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| f0 (kHz) | 966.1 | 21.4 | 921.7 | 1022.8 |
| Q | 0.969 | 0.0195 | 0.924 | 1.013 |
| gain at f0 (dB) | +0.16 | 0.24 | -0.36 | +0.75 |
| DC offset of `out` against `vcm` (mV) | -3.7 | 4.6 | -13.6 | +8.3 |

Against the earlier tail bank (100 samples at tt, extracted core, the bank as
its schematic) the sigma of Q is 0.0195 against 0.0215, so the extra mirror
of the `ibq` line (its PMOS feed stripes and its 52-stripe diode against the
13-stripe reference) adds nothing that shows in Q; the sigma of f0 is 21.4
against 20.6 kHz. The offset's systematic part is about -4 mV at tt, from the
x8 copies' mirror ratios into the 3.4 kohm of OTA_O. No limit applies to it.

`make mismatch-tone`, the tone bench at 10 mV over ten fixed-seed samples at
slow_cold and at fast_cold (`signoff sim sweeps/mismatch_tone.toml tone`,
every block extracted, the circuit of the results table), the run of
design-review finding DR10:

| corner | THD, nominal (dBc) | THD over the samples (dBc) | gain over the samples (dB) |
|---|---|---|---|
| slow_cold | -55.8 | -57.6 to -39.2 | -0.24 to +0.83 |
| fast_cold | -52.4 | -54.7 to -39.8 | +0.52 to +1.52 |

Three of the twenty samples miss -40 dBc: -39.17 dBc and -39.52 dBc at
slow_cold (samples 5 and 8) and -39.81 dBc at fast_cold (sample 2). The
series resistor banks' devices change the samples' draw, and the macro
before them missed in two of twenty (-38.43 dBc worst), as did the earlier
bank as its schematic (-38.8 dBc worst). In all three the second harmonic
sets the figure. An analysis by device group found it mostly in the imbalance of
OTA2's and OTA_O's pairs, which the offsets of many groups leave at `x` and
`out`, rather than in the offset between OTA3 and OTA1 alone that DR10 named.
Three changes of loads, pairs and bias sources were run and none cleared
every sample (see the design failures), so the miss stands in
`signoff/pending` as out of reach with its figures. The gain stays within
±2 dB in every sample.

`make crossings` runs each block's shortest bench once at crossings of the
specification's ranges that are not corners of the limits file (`signoff sim
sweeps/crossings.toml ac loops startup tuning`, every block extracted, the
circuit of the results table): `ac` for the core and the banks at the 1 MHz
code, `loops` for OTA_O and the bias loop, `startup` for the bias and vcm,
and `tuning` for the banks at codes 0 and 31.

| crossing | f0 (kHz) | Q | gain (dB) | phase margin (deg) | output pole (MHz) | settling (us) | f0 at code 0 / 31 (kHz) | Q shift (%) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C, passives bcs | 1094.4 | 0.994 | +0.16 | 87.8 | 24.4 | 2.25 | 150.9 / 1577.6 | 3.1 |
| ff, 1.08 V, 85 C, passives wcs | 831.9 | 0.969 | +0.07 | 88.4 | 19.6 | 4.10 | 125.2 / 1193.8 | 2.0 |
| ss, 1.32 V, -40 C, passives typical | 933.6 | 0.975 | +0.47 | 88.2 | 20.0 | 2.17 | 124.0 / 1360.7 | 2.9 |
| ff, 1.32 V, 85 C, passives wcs | 857.9 | 0.967 | +0.27 | 88.3 | 19.9 | 3.26 | 128.3 / 1229.2 | 1.9 |

The Q shift is taken against the code nearest 1 MHz at each crossing. Every
figure meets the limit of its row, and none is missed. The ff, 1.08 V, 85 C
crossing is the case of design-review finding DR17, and its cascodes hold.
The two fast, hot crossings with wcs passives, where the Q shift was widest
before the series resistor followed the code (DR37), are also run in CI by
`signoff/salquad_crossings.toml` with the own row `q_shift_crossing`. At
code 13 the output pole stays at 15.3 MHz or above.

With both inputs moved off `vcm` (design-review finding DR3, `signoff sim
sweeps/crossings.toml ac` and `tone` with `icm`, same circuit):

| corner, input common mode | f0 (kHz) | Q | ac gain (dB) | THD, 10 mV (dBc) | tone gain (dB) |
|---|---|---|---|---|---|
| slow_cold, vcm + 50 mV | 750.6 | 0.968 | +0.38 | -55.3 | +0.41 |
| slow_cold, vcm - 50 mV | 750.6 | 0.968 | -0.06 | -56.2 | -0.04 |
| fast_cold, vcm + 50 mV | 1231.3 | 0.983 | +1.07 | -52.1 | +1.11 |
| fast_cold, vcm - 50 mV | 1231.2 | 0.983 | +0.67 | -52.7 | +0.70 |

The common mode moves the gain by about 0.4 dB and nothing else. With the
inputs at vcm + 50 mV at fast_cold, THD at 10 mV comes within 0.1 dB of the
-52 dBc of `thd_margin`. At f0 code 2 THD stays at -48.4 dBc or below, and at
Q code 0 at -49.9 dBc or below (same runs).

### Drawn core

The biquad core `salquad_core` (the four OTAs, OTA_O, the current follower,
C1, C2 and their series resistor banks, and the seven tail banks with their
reference) is drawn by `layout/salquad_core.py`, a gdstk script that `make
layout` runs to write `build/gds/salquad_core.gds` from the device sizes in
`cells/`. It places the bank cells that `layout/salquad_dac.py` draws. `make
layout-picture` draws `doc/salquad_core.png` and `doc/salquad.png`.

![salquad_core](doc/salquad_core.png)

Each OTA block is one row of fingers over its own substrate-tie strip, with a
Metal3 track for every net above the row and a Metal2 riser from every
terminal. The blocks meet on Metal4 spines at the left, where the ports are
labelled, and the 4 um `vdd` and `vss` spines feed every row. Each row
starts at the spine with the output copies and their mirror lines, so that
`out` and the copy lines stay short, and the loop section follows. The input
pairs are interdigitated ABBA with dummies at the row ends, each mirror group
sits side by side with dummies, OTA1 to OTA3 are one drawn cell placed three
times, OTA_A fills the missing copy segment with dummies shaped like the real
devices, C1 and C2 and their resistor banks are identical and routed alike,
and the current follower's common-gate device sits in its own well tied to
`x`. Each resistor bank stands under its capacitor as one row of nineteen
0.5 um by 10 um rppd strips between two dummy strips, each leg's strips in
series joined at alternate ends, with the six leg switches in a row of their
own beside the strips.

Each tail bank stands in a column at the right end of its own OTA's row, with
its tail on the height of the OTA's tail track, so that every tail net stays
within its row. A bank is one row of 4 um / 4 um stripes under one gate line,
bit 0's stripe at the centre and the other bits' stripe pairs mirrored about
it, a dummy stripe at each end, and the six switches in a short row over the
centre. OTA3's bank stands between OTA1's and OTA2's at equal pitch, so that
a linear gradient moves OTA3's tail by the mean of the other two, and the
reference diodes stand beside the capacitors among the banks. Every stripe's
source sits on a source plate under its row, and a 12 um TopMetal1 line joins
the plates to `vss` at one point; the drop between any stripe and any diode
is estimated at about 20 uV at the largest bank current in the script's
opening comment, because the extraction carries no resistance. The gate
lines `ib`, `ibq` and `ibo` run as Metal4 lines along the banks, and their
own gate capacitance (13 to 52 stripes of 16 um2 on each diode, and every
bank stripe) decouples them to the source line.

The extracted wiring on each tail net, with the drain nets that its switches
join to it (capacitance from that group of nets to every other net, `signoff
extract signoff/salquad_core.toml salquad_core`):

| tail | OTA | every switch on (code 31) | 1 MHz code (code 18) |
|---|---|---|---|
| t1 | OTA1 | 42.4 fF | 36.6 fF |
| t2 | OTA2 | 41.6 fF | 36.2 fF |
| t3 | OTA3 | 42.4 fF | 36.6 fF |
| ta | OTA_A | 42.7 fF | 36.9 fF |
| to | OTA_O | 61.6 fF | 55.9 fF |
| cfb | current follower, two banks | 87.5 fF | 76.4 fF |

`signoff run signoff/salquad_core.toml` (kind analog) gives no error in the
kit's KLayout DRC, an LVS match in netgen (372 devices and 23 ports, as
signoff counts them), and `core_q` met on the extracted core at every corner,
0.968 (slow_cold) to 1.000 (fast_hot). The planted layout fault
(`tests/faults/layout_crossed_pair.patch`, crossed drains of every
interdigitated pair) is caught by LVS.

The specification asks for the project's own scripts of two kit rules, the
20 um reach of a substrate tie from every N+ area (LU.b) and the spacing
beside wide Metal1 to TopMetal2 lines. The kit's DRC deck, which signoff runs
on the drawn core, holds both rules, and the project writes no check that its
sign-off makes, so no such script is kept here. The core passes that deck
with no error.

### Drawn blocks and the analog top

Every block of the analog top is drawn by a short gdstk script under
`layout/` that reads its cell's netlist, and the pieces that the scripts
share (a finger row, a tap strip, a track router for one row) are in
`layout/pieces.py`. Each drawn block has a configuration of kind analog with
the kit's DRC, an LVS match and one row of its own; the bank cells share
`signoff/salquad_dac.toml`. Sizes, areas, LVS counts and extracted device
counts (dummies included) come from the configurations' runs in the `.ci/run`
named under "Running", the device counts from the extracted netlists in
`build/signoff/NAME/netlists/`.

| block | script | size (um) | area (um2) | LVS | extracted devices | own row, worst figure |
|---|---|---|---|---|---|---|
| bias `salquad_bias` | `layout/salquad_bias.py` | 89.9 x 134.3 | 12,080 | 47 devices, 13 ports | 78 | `bias_start_us`, start from a dead loop: 0.286 us at slow_hot (at most 20 us) |
| vcm generator `salquad_vcm` | `layout/salquad_vcm.py` | 93.1 x 69.4 | 6,461.8 | 4 devices, 4 ports | 14 | `vcm_window`: 0.4506 V to 0.5750 V over the corners (0.42 V to 0.58 V) |
| tail bank `salquad_bank` | `layout/salquad_dac.py` | 160.5 x 14.0 | 2,242.3 | 12 devices, 9 ports | 45 | `dac_step_error`, largest f0 step error over the 32 codes, worst of the six tails: 0.0027 steps at slow_hot (at most 0.5) |
| reference `salquad_dac_ref` | `layout/salquad_dac.py` | 162.2 x 32.3 | 5,239.5 | 38 devices, 17 ports | 106 | (shares `dac_step_error`) |
| core `salquad_core`, seven banks, the reference and the two series resistor banks inside | `layout/salquad_core.py` | 415.6 x 267.2 | 111,057 | 372 devices, 23 ports | 1,100 | `core_q`: 0.968 to 1.000 |
| analog top `salquad` | `layout/salquad.py` | 537.2 x 271.2 | 145,706 | 423 devices, 20 ports | 1,192 | `top_f0`, f0 at the 1 MHz code with the whole top extracted: 750.6 kHz (slow_cold) to 1231.3 kHz (fast_cold) |

The seven banks and the reference hold 421 of the core's extracted devices
(45 a bank, dummies and switch fingers included), against 2,448 for the
earlier tail bank, and the top holds 1,192 devices and 3,121 wiring
capacitors against 3,111 devices on 321,727 um2 (the extracted netlists of
the run of the results table). The `dac_steps` bench of that run
(the bank cells extracted, fed by the bias, tails held at 0.2 V, Q code 3)
prints each tail's ratio to OTA1's at code 18:

| corner | t2 | t3 | ta | to (6.5 intended) | cfb |
|---|---|---|---|---|---|
| tt | 1.0000 | 1.0000 | 1.0000 | 6.18 | 2.0000 |
| slow_cold | 1.0000 | 1.0000 | 1.0000 | 6.31 | 2.0000 |
| slow_hot | 1.0000 | 1.0000 | 1.0000 | 6.12 | 2.0000 |
| fast_cold | 1.0000 | 1.0001 | 1.0001 | 6.24 | 2.0000 |
| fast_hot | 1.0000 | 1.0002 | 1.0002 | 5.95 | 2.0000 |

An `ibo` stripe runs at 6.5 times the density of the others, in moderate
inversion, and with its drain near 0.2 V it carries 3 % to 9 % less than its
diode, whose drain sits at its own VGS; OTA_O's tail in the circuit sits at
0.17 V (slow_cold) to 0.30 V (fast_hot), and Gm_o is 277 uS at tt against
292 uS with the earlier bank (`loops`). The worst THD at 10 mV moves with
Gm_o (Design failures, "Output OTA's line at 6 units a stripe").

The beta multiplier's 1 : 8 devices stand in one common-centroid row with
the single device in the middle and dummies at the ends, its rppd is one
strip between two dummy strips, and the bias's PMOS gate line `pg` is
decoupled to `vdd` by 6 pF. The PMOS stripes that feed `ib`, `ibq` and `ibo`
stand in one row between dummies, the `ibq` bits split about the `ib` copy.
The vcm generator's two rppd are identical, side by side with a dummy strip
at each outer side.

`layout/salquad.py` places the vcm generator and the bias in a column at the
left of the core, abutted, with one Metal4 line a net in the channel between
them, and joins every block port to its line by a Metal5 wire. It reads the
core's size and port places from the core's GDS. The supply runs as 3 um
Metal4 rails, fed into each block by straps at most 40 um apart. Each port of
`salquad` is labelled with the schematic's name on a pin of its own metal at
the macro's edge. `make lef` writes `build/lef/salquad.lef` from the GDS with
Magic and gives every pin its direction and use from the port table (`vdd`
POWER, `vss` GROUND, `inp` and `inn` INPUT ANALOG, `out` and `vcm` OUTPUT
ANALOG, the codes, enables and `pd` INPUT); signoff's `lef` check accepts it,
and `tests/test_lef.py` checks each pin's direction and use, which that check
does not read. The planted fault `tests/faults/top_scale_lines_swapped.patch`
swaps the `ibq` and `ibo` lines between the bias and the core in
`layout/salquad.py`, and LVS catches it. The lines between the blocks carry
wire loads in `cells/salquad.spice`, each the capacitance of the net in the
top's extraction less that of the blocks' own extractions (7 fF to 18 fF),
because `signoff/salquad.toml` lists leaf blocks only.

![The analog top](doc/salquad.png)

### Verilog-A model

`model/salquad.va` models the whole filter by its equations: each OTA a
tanh transconductor after a mirror lag, with its output resistance and node
capacitances, the current follower a current gain with its input and output
resistance, OTA_O a tanh conductance to `vcm`, and the mode selecting the
copies as the control logic does. `make model` compiles it with OpenVAF, and
`[spice] osdi` in `signoff/salquad.toml` loads it. The `model` bench cuts
each block out of the extracted core, runs it alone at the corner, loads the
figures into the model, and compares the model's band-pass f0 with the whole
circuit in transistors at the same corner. A block's cut stops at its tail,
where the bank's switches sit, and its run feeds the tail from a schematic
bank. The table comes from the `model` bench of the run of the results table.

| corner | model f0 (kHz) | transistor f0 (kHz) | f0 error | model Q | transistor Q |
|---|---|---|---|---|---|
| tt | 971.1 | 966.4 | 0.48 % | 0.973 | 0.974 |
| slow_cold | 753.2 | 750.6 | 0.35 % | 0.969 | 0.968 |
| slow_hot | 773.8 | 769.6 | 0.55 % | 0.967 | 0.970 |
| fast_cold | 1236.9 | 1231.3 | 0.46 % | 0.983 | 0.983 |
| fast_hot | 1246.4 | 1231.1 | 1.24 % | 0.992 | 1.000 |

Two records run on the model (each a make target on two cores, tables in
`build/sweeps/`). `make model-thd` gives THD at f0 against the input
amplitude, on the circuit of the results table: -56.3 dBc at 10 mV and
-37.3 dBc at 30 mV at fast_cold, the worst corner, and -61.3 and -42.4 dBc at
tt. At 30 mV both cold corners exceed -40 dBc, and at 40 mV only slow_hot
stays within it. The model has no second harmonic, so it reads 4 dB to 7 dB
better than the transistors' `tone` bench at 10 mV. `make trim-table` runs the
27 C trim on the model, with new block runs at every code and temperature: it
picks codes 19 (tt) and 13 (fast), as the transistors' `trim` bench does, and
26 at the slow corners, where the transistors pick 27 and 1 MHz lies near the
middle of the step, and f0 stays within 2.23 % of 1 MHz from -40 C to 85 C.
Both tables are in the datasheet.
Both tables are in the datasheet.

### Control block

`make flow` (or the `ctrl_flow` bench) takes `rtl/salquad_ctrl.sv` through
the kit's OpenROAD flow in `build/flow`, timed at the slow and fast Liberty
corners with the 10 MHz control clock and a 5 % derate. The routed block has
98 cells on a 9,662 um2 die, a worst slack of 0.157 ns (hold, fast corner)
and 78.1 ns of setup slack, and no routing or antenna violation. `make
ctrl-netlist` writes the flow's synthesised netlist in the kit's standard
cells (12 flip-flops, 586 transistors) for ngspice. The `power` bench runs it
on the IP's supply: it releases the reset after the supply ramp, then loads
LP, HP, BS and AP and finally f0 code 13 with Q code 4 through `clk`, `load`
and the pin drivers, and every control output sits at its level in every
window at every corner (own row `ctrl_in_circuit`).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | differential input, common mode vcm ± 50 mV from a driver referenced to `vcm` |
| out | output | filter output about `vcm`, for a 2 pF next stage |
| vcm | output | reference for the driver and the next stage, DC only, held by 6 pF. A high-impedance node, so connect it to gates only and buffer it for any load that draws DC or signal current |
| f0_0 to f0_4 | input | f0 code, every tail is (code + 2) stripes of its bank and each series resistor (code + 4) units of conductance, code 18 is the untrimmed 1 MHz code (966 kHz at tt, every block extracted) |
| q_0 to q_2 | input | Q code, OTA3's and OTA_A's stripes carry (q + 1) / 4 of a unit, code 3 gives Q = 1 |
| en_a8, en_lp8, en_bp8, en_bp16, en_hp8 | input | copy enables from the mode decoder |
| pd | input | power-down, high for off |

The control logic `rtl/salquad_ctrl.sv` registers `f0_code`, `q_code` and
`mode` on the clock edge where `load` is high, and decodes the mode into the
copy enables. Reset gives f0 code 18, Q code 3 and band-pass.

| mode | response | enables asserted |
|---|---|---|
| 0 | LP | en_lp8 |
| 1 | BP (reset) | en_bp8 |
| 2 | HP | en_hp8 |
| 3 | BS | en_lp8, en_hp8 |
| 4 | AP | en_a8, en_bp8, en_bp16 |
| 5 to 7 | mute | none |

## Changes from the published circuit

The published design ran from ±1.2 V on a 0.5 um process with square-law gm.
On one 1.2 V rail every pair runs in weak inversion at gm/ID of about 25 /V, so
that gm follows the tail current and f0 follows the code almost linearly, and
a constant-gm beta multiplier on an rppd resistor makes gm track 1 / R. The
inputs sit on a generated vcm, the output OTA is wired as a resistor to vcm,
and the copies that form each response are switched at their cascode gates.
A series resistor with each integrating capacitor cancels the phase lag of
the mirrors and of the drawn wiring at f0, which would otherwise raise Q.
Because the mirror poles follow the tail current, that lag keeps its phase
over the f0 codes, so the resistor is a bank of rppd strips and switches
whose conductance is (code + 4) units, and its zero keeps its phase as well.
The fixed 4 units fit f0, which rises more slowly than the tail current at
the upper codes. Each
OTA and the current follower copies its output current from a tap of its
loop mirror into an output mirror of its own, so the x8 copies do not load
the loop, and `vcm` is held by 6 pF so that the output swing coupled through
OTA_O does not move the loop's reference.

The beta multiplier's wide device has a cascode whose gate follows a replica
of the diode device, and its PMOS side uses wide-swing diodes, so that its
current moves 0.25 % over the supply range with no branch stacked higher than
one VGS and two saturation voltages. Its start-up senses the loop's current,
which still has a large on/off ratio at 85 C where ng sits at 145 mV.

Every tail is a bank of identical 4 um / 4 um stripes in the core beside its
own pair, (code + 2) stripes switched by the f0 code, and every diode that
sets a gate line is made of the same stripe, because stripes of unlike width
do not ratio on one gate line (against a 4 um / 4 um diode a 1 um / 4 um
finger carried 0.69 of its share at tt). OTA1, OTA2 and the current follower
(two banks, two units a code step) take their stripes on `ib`, whose 13-stripe
diode carries one PMOS stripe of the bias. OTA3's and the input OTA's banks
sit on `ibq`, whose 52-stripe diode takes (q + 1) such PMOS stripes, so an
`ibq` stripe carries (q + 1) / 4 of a unit. OTA_O's bank sits on `ibo`,
whose 2-stripe diode takes one PMOS stripe, so an `ibo` stripe carries 6.5
units and H = 8 Gm_a / Gm_o holds over the f0 codes and follows (q + 1) / 4
with the Q code. The bias resistor is 0.93 of its earlier length, so that the
13-stripe reference keeps the unit current of the earlier 12-unit one. The
input OTA's tail follows OTA3's, so that the current that OTA3 and the current
follower must return never outgrows their bias. The bank netlist is typed out
by `cells/salquad_dac.py`, and signoff compares the committed netlist with a
fresh one.

The power-down pin `pd` opens every leg of every bank (the fixed legs through
a switch of their own, the code bits through a gate with `pd`), holds `ib`,
`ibq` and `ibo` at the banks' source line, holds the beta multiplier's PMOS
gate at `vdd` and its NMOS gate at `vss`, and keeps the start-up quiet, so
the bias, every copy and the vcm generator stop. Releasing `pd` starts the
bias through its own start-up.

## Running

The sign-off command `signoff` must be installed on the machine; the project
uses it as its sign-off and does not contain it. Only a last line of
`SIGNOFF PASS` is signed off. ngspice, Icarus Verilog, Yosys and the IHP
SG13G2 kit under `$PDK_ROOT` are needed too, and `.ci/run` installs the Debian
packages that are missing. OpenVAF, OpenROAD with its flow scripts under
`$FLOW_HOME` (default `/opt/orfs/flow`), KLayout, Magic and netgen come with
the machine, and `.ci/run` stops if one of the first four is missing. The
Python packages (numpy, pytest, gdstk, matplotlib and pillow) are installed
into `build/venv` by `make venv`.

Run the sign-off of every configuration in `signoff/` (the whole filter in
`signoff/salquad.toml`, the drawn blocks in `signoff/salquad_bias.toml`,
`signoff/salquad_vcm.toml`, `signoff/salquad_dac.toml` (the bank cells) and
`signoff/salquad_core.toml`, the drawn analog top with its LEF in
`signoff/salquad_top.toml`, and the fast, hot crossings with wcs passives in
`signoff/salquad_crossings.toml`), after drawing every block and the top,
writing the LEF, the bank netlist, the compiled model and the control
netlist, and print the open items:

    make signoff

The whole filter's run leaves cores idle while its longest benches finish,
so `make signoff` runs it beside the other configurations and prints its
output after theirs, from `build/signoff-logs/main.log`.

On a fresh clone with an empty HOME, `.ci/run` (make venv, make test, make
signoff) took 1955 s on eight cores at the commit "Tests of the tuning
bench's figure: its control block on a synthetic band-pass", the run of the
results table: `signoff/salquad.toml` ended in `SIGNOFF OPEN`, with
`psrr_f0` as its only open item, and the six other configurations in
`SIGNOFF PASS`. That is 155 s over the 30 minute aim; a later clean clone
of the same circuit, at the commit "Review of the series resistor change:
one helper for a schematic the netlist may hold, a simpler capacitor cell,
notes for the strip risers and the CI time, the CI time in the pending
list", took 2115 s with the same figures. The item stands
in `signoff/pending` (Design failures, "Sign-off past the CI aim with the
series resistor banks"). With the earlier tail
bank drawn beside the core, whose extraction brought 2,448 devices and about
3,400 wiring capacitors into every whole-circuit run, `.ci/run` took 4555 s;
the macro now holds 1,192 extracted devices and 3,121 wiring capacitors.
The `power` bench keeps its 5 ns step ceiling only around the supply
ramp, the reset and each load edge, and 50 ns elsewhere: at tt its figure
moved by 0.0001 uW and its ngspice time fell from 268 s to 145 s. The `tone`
bench's step ceiling is 0.008 / f0, where 0.004 / f0 gave THD within 0.01 dB
at tt on the schematic, in 22 s against 36 s.
The `tuning` bench's 32 operating points take most of its time, each through
gmin stepping, and half the AC points gave 76 s against 72 s. It solves them
with KLU, which took 278 s against 415 s for the same deck at tt on the
extracted macro with the same figures to five digits (both decks run side by
side).

Run the tests of the measurement code:

    make test

While designing, one bench at one corner: `make sim BENCH=ac CORNER=tt`. The
gm/ID tables are built by `make gmid`, and `sizing/sizes.py` prints each
device's width against the table. `make model` compiles the Verilog-A model
into `build/model/model.osdi`, `make flow` routes the control block in
`build/flow`, and `make ctrl-netlist` writes its synthesised netlist for
ngspice into `build/ctrl/salquad_ctrl.spice`.

`make plots` runs `signoff sim` on two cores into `build/plots/` (the `ac`
bench at the five corners, `responses`, `tuning`, `noise` and `model` at tt,
all at f0 code 18), and `doc/plots.py` draws the curves `doc/plot_*.png` from
those runs and from the model's THD table, so `make model-thd` must run
first.

gdstk draws every block and the top, KLayout, Magic and netgen are run by
signoff for DRC, extraction and LVS, Magic writes the top's LEF (`make lef`),
and `make layout-picture` runs `layout/picture.py` in KLayout, which draws
`doc/salquad_core.png` and `doc/salquad.png` from the GDS.

Five sweeps run outside CI, each on two cores, and write their tables to
`build/sweeps/`. `make model-thd` and `make trim-table` run the Verilog-A
model (see "Verilog-A model"). `make mismatch` runs the `ac` bench over 100 fixed-seed
mismatch samples at tt and gives the mean, sigma and range of f0, Q, the gain
at f0 and the DC offset of `out` against `vcm`. `make mismatch-tone` runs the
tone bench over ten samples at slow_cold and fast_cold. `make crossings` runs
`ac`, `loops`, `startup` and `tuning` at the crossings of the supply,
temperature and passive ranges that `sweeps/crossings.toml` adds as corners,
and `ac` and `tone` with both inputs at vcm - 50 mV and at vcm + 50 mV
(`icm`, where a positive value lowers the inputs).

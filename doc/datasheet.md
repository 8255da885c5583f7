# Salquad datasheet

Salquad is a tunable gm-C universal biquad for IHP SG13G2 that runs from a
single 1.2 V supply. It is the channel filter of a wearable bioimpedance
receiver and picks one excitation tone out of the electrode signal before
demodulation. In band-pass mode it is centred at 1 MHz with Q = 1, and the
same core gives the low-pass, high-pass, band-stop and all-pass responses. A
5-bit f0 code and a 3-bit Q code set the tail currents of the OTAs, so one
code both tunes and trims f0 while Q is set on its own.

The filter is the OTA and current-follower biquad of "A universal biquadratic
circuit employing plus current output devices" (T. Tsukutani, section III,
figures 3 to 5). Three core OTAs and a current follower (CF) close the loop on
two grounded 6 pF cap_cmim capacitors. An input OTA (OTA_A) turns the input
voltage into the current Ii, and each response is a sum of x8 output copies
into an output OTA (OTA_O) wired as a resistor to `vcm`.

## Block diagram

The control block `salquad_ctrl` registers the codes and the mode for the
analog top `salquad`, which contains the bias, the `vcm` generator and the
drawn core. The core holds the tail banks, each beside its own pair.

```
                       f0_code, q_code, mode
                       clk, rst_n, load
                           │
                           ▼
                     salquad_ctrl ──f0_sel, en_a8 en_lp8 en_bp8 en_bp16 en_hp8──┐
                           │ q_sel                                              │
                           ▼                                                    ▼
 salquad_bias ──ib, ibq, ibo, vcasp, vcasn, vcaso─────────────────────► salquad_core ◄── inp, inn
   │   ▲ pd                                                            (banks inside)  │
   └──ib──► salquad_vcm ──vcm──────────────────────────────────────────────────┴──────► vcm, out
```

Inside `salquad_core` the loop runs through the CF input X and the
integrating nodes n1 and n2.

```
 inp, inn ──► OTA_A ──Ii──► X ◄──── OTA2 ◄──── n2 ◄──── OTA1 ◄───┐
                            ▲ ◄──── OTA3 ◄──────────────────────┤
                            │                                    │
                            └──► CF ──z1──────────────────────► n1
                                                      C1 on n1, C2 on n2
 out ◄── x8 copies: Ii (OTA_A), I_LP (OTA2), I_BP (OTA3), I_HP (CF)
 out ◄── OTA_O, 1/Gm_o to vcm           out ──► 2 pF next stage
```

With Ii = Gm_a (inp - inn), the currents I_LP, I_BP and I_HP follow equations
(4) to (6) of the paper. out - vcm is 8 Isel / Gm_o, so the gain at f0 is
H = 8 Gm_a / Gm_o.

## Ports

| port | block | direction | description |
|---|---|---|---|
| vdd, vss | both | supply | 1.08 V to 1.32 V |
| inp, inn | salquad | analog input | differential input, common mode vcm ± 50 mV |
| out | salquad | analog output | filter output about `vcm`, for a 2 pF next stage |
| vcm | salquad | analog output | reference for the input driver and the next stage, DC only, held by 6 pF. A high-impedance node, so connect it to gates only and buffer it for any load that draws DC or signal current |
| f0_0 to f0_4 | salquad | digital input | f0 code, from `f0_sel[4:0]` of `salquad_ctrl` |
| q_0 to q_2 | salquad | digital input | Q code, from `q_sel[2:0]` of `salquad_ctrl` |
| en_a8, en_lp8, en_bp8, en_bp16, en_hp8 | salquad | digital input | copy enables, from the outputs of `salquad_ctrl` with the same names |
| pd | salquad | digital input | power-down, high for off; driven from a pin, `salquad_ctrl` does not drive it yet |
| clk | salquad_ctrl | input | control clock (10 MHz in the logic bench) |
| rst_n | salquad_ctrl | input | asynchronous reset, active low |
| load | salquad_ctrl | input | load strobe, sampled on the rising edge of `clk` |
| f0_code[4:0], q_code[2:0], mode[2:0] | salquad_ctrl | input | register fields |

The input driver must be referenced to `vcm`, because a common mode set
apart from `vcm` can leave OTA_A's tail without headroom at slow_cold (Design
review, DR3). `out` is defined against `vcm`, and the next stage must take
`vcm` as its reference. Every loop OTA takes `vcm` as its reference too, so
a current drawn from the pin moves the filter's own reference and the
headroom that `vcm_window` holds.

## Control registers and modes

The three fields of `salquad_ctrl` are written together on every rising edge
of `clk` at which `load` is high, so a change of one field must present the
current values of the other two. `rst_n` low sets the reset values at once.

| field | bits | reset | function |
|---|---|---|---|
| f0_code | 5 | 18 | every f0 tail is (f0_code + 2) stripes of a bank, 18 is the 1 MHz code before trim |
| q_code | 3 | 3 | OTA3's and OTA_A's stripes carry (q_code + 1) / 4 of a unit, 3 gives Q = 1 |
| mode | 3 | 1 (BP) | response, decoded into the copy enables |

| mode | response | enables asserted | current into out |
|---|---|---|---|
| 0 | LP | en_lp8 | 8 I_LP |
| 1 | BP | en_bp8 | 8 I_BP |
| 2 | HP | en_hp8 | 8 I_HP |
| 3 | BS | en_lp8, en_hp8 | 8 I_LP + 8 I_HP |
| 4 | AP | en_a8, en_bp8, en_bp16 | 8 Ii + 16 I_BP |
| 5 to 7 | mute | none | none, out rests at vcm |

f0 rises with the code, but less than in proportion to (code + 2) at the
upper codes, where the pairs leave weak inversion. The `trim` bench of the
sign-off run under "Electrical characteristics" gives these f0 values at tt
and 27 C (every block extracted), and its `ac` bench gives 966.4 kHz at code
18.

| f0 code | 0 | 15 | 17 | 18 | 19 | 23 | 31 |
|---|---|---|---|---|---|---|---|
| f0 at tt (kHz) | 135.8 | 853.4 | 929.5 | 966.4 | 1002.7 | 1141.7 | 1392.1 |

![f0 against the f0 code at tt](plot_tuning.png)

The curve comes from the `tuning` bench at tt, every block extracted, as run
by `make plots` on the circuit of the sign-off run.

The Q code also scales the gain at f0, because OTA_A's tail sits on OTA3's
line `ibq`. The figures below come from the `ac` bench at tt with each Q code
(`signoff sim signoff/salquad.toml ac --corner tt --at qcode=0,...,7`, every
block extracted, the circuit of the sign-off run).

| Q code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Q | 2.72 | 1.60 | 1.19 | 0.97 | 0.84 | 0.74 | 0.67 | 0.61 |
| H at f0 (dB) | -10.1 | -4.6 | -1.8 | +0.1 | +1.5 | +2.6 | +3.5 | +4.1 |

## Electrical characteristics

The table holds the figures of the seven configurations (`signoff run
signoff/NAME.toml` for `salquad`, `salquad_core`, `salquad_bias`,
`salquad_vcm`, `salquad_dac`, `salquad_top` and `salquad_crossings`) from `.ci/run` on a clean
clone at the commit "Tests of the tuning bench's figure: its control block
on a synthetic band-pass", as printed by
`doc/datasheet_table.py` from their reports. Minimum and maximum are taken
over the corners that each row simulates. The typical column is the tt
figure, or the mean of the ten tt samples for `q_mismatch`. An "open" row
missed its limit and stands in `signoff/pending` with its reason.

| corner | process | supply | temperature | rppd and cap_cmim |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |
| fast_hot | ff | 1.32 V | 85 C | bcs |

`salquad_crossings` runs its row at two corners of its own, ff and 85 C with
wcs passives at 1.08 V (`fast_hot_1v08_wcs`) and at 1.32 V
(`fast_hot_1v32_wcs`).

Generated by doc/datasheet_table.py from the signoff runs in build/signoff/salquad, build/signoff/salquad_core, build/signoff/salquad_bias, build/signoff/salquad_vcm, build/signoff/salquad_dac, build/signoff/salquad_top and build/signoff/salquad_crossings (signoff 1.6c).

| row | parameter | corners | min | typ (tt) | max | limit | unit | status | source |
|---|---|---|---|---|---|---|---|---|---|
| f0_untrimmed | f0 at the 1 MHz code, before trim | 5 corners | 750.6 | 966.4 | 1231.3 | 700 to 1300 | kHz | met | extracted blocks |
| f0_trimmed | f0 error after a trim at 27 C, -40 to 85 C | 5 corners | 0.7088 | 0.7088 | 2.195 | at most 8 | % | met | extracted blocks |
| q_nominal | Q at Q code 3 | 5 corners | 0.9684 | 0.9741 | 0.9998 | 0.85 to 1.15 |  | met | extracted blocks |
| q_mismatch | Q at Q code 3, mismatch samples | 5 corners, 10 samples each | 0.9177 | 0.9635 | 1.011 | 0.85 to 1.15 |  | met | extracted blocks |
| tuning_low | f0 at f0 code 0 | 5 corners | 99.5 | 135.8 | 192.7 | at most 250 | kHz | met | extracted blocks |
| tuning_high | f0 at f0 code 31 | 5 corners | 1085.5 | 1392.1 | 1789.1 | at least 1000 | kHz | met | extracted blocks |
| tuning_q_shift | Q shift from 250 kHz to 1 MHz | 5 corners | 0.8069 | 2.649 | 3.693 | at most 10 | % | met | extracted blocks |
| thd | THD, 10 mV peak at f0 | 5 corners | -61.3 | -54.53 | -52.39 | at most -40 | dBc | met | extracted blocks |
| noise | output noise, 1 kHz to 10 MHz | tt, slow_hot | 215.4 | 215.4 | 232.6 | at most 250 | uVrms | met | extracted blocks |
| power | supply power, worst response | tt | 191.9 | 191.9 | 191.9 | at most 200 | uW | met | extracted blocks |
| thd_30mv | THD, 30 mV peak at f0 | 5 corners | -46.92 | -40.23 | -35.53 | at most -40 | dBc | missed (stretch) | extracted blocks |
| f0_trimmed_5pct | f0 error after a trim at 27 C | 5 corners | 0.7088 | 0.7088 | 2.195 | at most 5 | % | met (stretch) | extracted blocks |
| responses | five responses against equation (12) | tt | 6.453 | 6.453 | 6.453 | at most 10 | % | met | extracted blocks |
| passband_gain | gain at f0 from power-up, 10 mV | 5 corners | -0.516 | 0.16 | 0.913 | -2 to 2 | dB | met | extracted blocks |
| loop_stability | phase margin of every loop | 5 corners | 86.31 | 88.85 | 89.83 | at least 60 | deg | met | extracted blocks |
| startup | bias settling after the supply ramp | 5 corners | 0 | 2.688 | 5.536 | at most 20 | us | met | extracted blocks |
| model_f0 | model f0 against the transistors | 5 corners | 0.3471 | 0.4839 | 1.243 | at most 4 | % | met | model against the extracted blocks |
| ctrl_bench | control bench failures | no corner | 0 | 0 | 0 | at most 0 |  | met | RTL in Icarus |
| ctrl_reset | unknown outputs after reset | no corner | 0 | 0 | 0 | at most 0 |  | met | RTL in Icarus |
| ctrl_slack | routed control block, worst slack | no corner | 0.157 | 0.157 | 0.157 | at least 0 | ns | met | routed control block |
| ctrl_route | routed control block, violations | no corner | 0 | 0 | 0 | at most 0 |  | met | routed control block |
| thd_low_code | THD, 10 mV peak at f0, f0 code 2 (own row) | tt | -51.93 | -51.93 | -51.93 | at most -40 | dBc | met | extracted blocks |
| thd_high_q | THD, 10 mV peak at f0, Q code 0 (own row) | tt | -53.38 | -53.38 | -53.38 | at most -40 | dBc | met | extracted blocks |
| thd_margin | THD, 10 mV peak at f0, margin row (own row) | 5 corners | -61.3 | -54.53 | -52.39 | at most -52 | dBc | met | extracted blocks |
| gain_code_10 | gain at f0, f0 code 10 (own row) | tt | 0.4672 | 0.4672 | 0.4672 | -2 to 2 | dB | met | extracted blocks |
| gain_code_28 | gain at f0, f0 code 28 (own row) | tt | -0.1718 | -0.1718 | -0.1718 | -2 to 2 | dB | met | extracted blocks |
| noise_trim_code | output noise, f0 code 13 (own row) | tt | 236.2 | 236.2 | 236.2 | at most 250 | uVrms | met | extracted blocks |
| output_pole | output pole into 2 pF (own row) | 5 corners | 16.27 | 21.62 | 30.73 | at least 10 | MHz | met | extracted blocks |
| output_pole_trim_code | output pole into 2 pF, f0 code 13 (own row) | fast_cold, fast_hot | 19.57 |  | 23.93 | at least 10 | MHz | met | extracted blocks |
| startup_dead_loop | bias start from a dead loop (own row) | 5 corners | 2.014 | 2.554 | 3.012 | at most 20 | us | met | extracted blocks |
| ctrl_in_circuit | control outputs at a wrong level, logic in transistors (own row) | 5 corners | 0 | 0 | 0 | at most 0 |  | met | extracted blocks |
| psrr_f0 | supply rejection at f0 (own row) | 5 corners | 28.45 | 29.26 | 30.06 | at least 40 | dB | open | extracted blocks |
| psrr_10k | supply rejection at 10 kHz (own row) | 5 corners | 40.65 | 49.02 | 55.29 | at least 40 | dB | met | extracted blocks |
| pd_current | supply current, power-down asserted (own row) | tt | 0.03936 | 0.03936 | 0.03936 | at most 1 | uA | met | extracted blocks |
| pd_start | start from the power-down to 2 dB of the gain (own row) | 5 corners | 1.498 | 2.384 | 4.311 | at most 20 | us | met | extracted blocks |
| core_q | Q at Q code 3, drawn core run | 5 corners | 0.9685 | 0.9742 | 0.9998 | 0.85 to 1.15 |  | met | extracted core |
| bias_start_us | bias start from a dead loop, drawn bias run (own row) | 5 corners | 0.08074 | 0.1467 | 0.2861 | at most 20 | us | met | extracted salquad_bias |
| vcm_window | vcm level, drawn vcm generator run (own row) | 5 corners | 0.4506 | 0.5151 | 0.575 | 0.42 to 0.58 | V | met | extracted salquad_vcm |
| dac_step_error | largest f0 step error, drawn bank cells run (own row) | 5 corners | 0.0009871 | 0.001475 | 0.00267 | at most 0.5 | steps | met | extracted salquad_bank and salquad_dac_ref |
| top_f0 | f0 at the 1 MHz code, drawn top run (own row) | 5 corners | 750.6 | 966.4 | 1231.3 | 700 to 1300 | kHz | met | extracted salquad |
| q_shift_crossing | Q shift from 250 kHz to 1 MHz, ff and 85 C with wcs passives at 1.08 V and 1.32 V (own row) | 2 corners | 1.867 |  | 2.002 | at most 10 | % | met | extracted blocks |

The run salquad ends in OPEN. It simulates salquad_bias, salquad_core and salquad_vcm extracted and the 15 kinds of standard cell of the synthesised salquad_ctrl from their schematics.

The run salquad_core ends in PASS. It simulates salquad_core extracted.

The run salquad_bias ends in PASS. It simulates salquad_bias extracted.

The run salquad_vcm ends in PASS. It simulates salquad_vcm extracted.

The run salquad_dac ends in PASS. It simulates salquad_bank and salquad_dac_ref extracted.

The run salquad_top ends in PASS. It simulates salquad extracted.

The run salquad_crossings ends in PASS. It simulates salquad_bias, salquad_core and salquad_vcm extracted.

In an "extracted blocks" row, the bias, the `vcm` generator and the core
with its tail banks, each drawn by the project's gdstk script and extracted by
Magic (wiring capacitance, no wire resistance), are simulated inside the
whole filter, and the lines between them carry wire loads taken from the
extraction of the drawn top. The `responses` row compares the five responses
of the extracted filter with equation (12) evaluated from block runs on the
schematic cells. "RTL in Icarus" is the control logic's self-checking bench
and reset test, and "routed control block" the kit's OpenROAD flow on the
same RTL. The `model_f0` row sets the Verilog-A model against the extracted
core, and no other row comes from the model. In `ctrl_in_circuit` and
`power` the synthesised control logic is simulated in the kit's standard
cells as transistors.

Every filter bench drives the inputs from a driver on `vcm` through 1 kohm of
rppd on each side, loads `out` with a 2 pF cap_cmim, and sets the codes and
enables through two-inverter pin drivers on the bench supply. Unless a row
says otherwise, the filter is in band-pass mode at f0 code 18 and Q code 3.
f0 is the geometric mean of the two -3 dB frequencies. THD and gain come from
a transient that starts with the supply ramp, with a tone at f0 whose
amplitude is the peak of inp - inn. The noise is `.noise` of v(out, vcm). The
phase margin is that of OTA_O's loop into 2 pF, because the bias loop's gain
peaks at -8.6 dB (`loops`, tt).

In the `power` bench the codes and enables come from `salquad_ctrl` itself,
synthesised by the kit's OpenROAD flow and simulated in the kit's standard
cells as transistors on the IP's supply (`make ctrl-netlist`, 586
transistors). The bench releases `rst_n` after the supply ramp, so the first
window is the reset state (BP, f0 code 18, Q code 3). Each later window
starts with a burst of four clock edges through the pin drivers, with `load`
high at the third, which loads LP, HP, BS and AP in turn, and then AP at f0
code 13 and Q code 4, a load that toggles every f0 and Q bit. Every control
output is checked 300 ns before the next burst, and a level between 20 % and
80 % of the supply counts as an error. The row `ctrl_in_circuit` of the
project's own configuration holds `power.ctrl_errors` at zero at every corner.

The supply power in uW, averaged over the last 4 us of each window, with the
control logic on the IP's supply (`power`, every corner, every block
extracted, the sign-off run):

| corner | BP (reset) | LP | HP | BS | AP | AP, f0 code 13, Q code 4 | control errors |
|---|---|---|---|---|---|---|---|
| tt | 154.7 | 154.7 | 175.8 | 191.9 | 186.9 | 164.6 | 0 |
| slow_cold | 88.8 | 88.9 | 100.4 | 109.5 | 106.8 | 94.5 | 0 |
| slow_hot | 148.5 | 148.5 | 165.5 | 181.6 | 180.6 | 159.4 | 0 |
| fast_cold | 149.0 | 149.0 | 172.8 | 187.6 | 178.6 | 157.1 | 0 |
| fast_hot | 247.4 | 247.4 | 282.3 | 308.5 | 299.6 | 262.8 | 0 |

The specification limits the power at tt only, where the band-stop response
draws 191.9 uW, 8.1 uW under the limit; about 12 uW of it feed the `ibq` and
`ibo` diodes. At fast_hot the band-stop response draws 308.5 uW. The load of
f0 code 13 and Q code 4 lowers the all-pass power by the ratio of the tails
(0.88 at tt), which shows that the loaded code reached the banks. In the 2 us
after a mode change, `out` moves up to 72 mV from `vcm` at tt and up to
425 mV at slow_cold (`mode_step_mv` of the same runs). No row limits this
step, and a system that switches the response must wait for the filter to
settle.

![Band-pass response at the five corners](plot_bandpass.png)

![The five responses at tt](plot_responses.png)

![Output noise density at tt](plot_noise.png)

These three curves come from the `ac` bench at the five corners and from the
`responses` and `noise` benches at tt, every block extracted, as run by `make
plots` on the circuit of the sign-off run.

## Supply rejection

The `psrr` bench puts an AC source on `vdd`, holds the inputs at `vcm`
through the bench driver, sets the 1 MHz code and Q code 3, and gives the
rejection as the band-pass gain at f0 less the gain from `vdd` to
`out - vcm` (own rows `psrr_f0` and `psrr_10k`, at least 40 dB; `psrr`, every
block extracted, the sign-off run):

| corner | at f0 (dB) | at 10 kHz (dB) | DC offset of `out` against `vcm` (mV) |
|---|---|---|---|
| tt | 29.26 | 49.02 | -4.20 |
| slow_cold | 29.12 | 49.92 | -3.40 |
| slow_hot | 30.06 | 40.65 | -6.67 |
| fast_cold | 28.55 | 55.29 | -2.28 |
| fast_hot | 28.45 | 48.41 | -2.46 |

The rejection at 10 kHz meets 40 dB at every corner, and the rejection at f0
misses it by up to 11.6 dB (listed under "What is not covered"). OTA_O's
mirror is cascoded on a gate line `vcaso` of its own, and the bias's PMOS
gate line is decoupled to `vdd` by 6 pF, so the offset of `out` stays at
-4.67, -4.20 and -3.80 mV at 1.08, 1.2 and 1.32 V at tt (`psrr --at
vdd=...`), where it followed the supply from 3.3 to 14.4 mV before. With
`out` held 30 mV above `vcm` at slow_cold the rejection is 28.73 dB at f0 and
56.53 dB at 10 kHz (`psrr --at outmv=30`), and OTA_O's mirror devices and
cascodes keep 187 mV to 282 mV across them, at least 99 mV above their
saturation voltage.

## Power-down

With `pd` high the IP draws (`powerdown` bench, every block extracted, the
IP on its own supply source and the pin drivers on theirs, averaged over
4 us after the supply ramp):

| corner | supply current with `pd` high (uA) | gain at f0 within 2 dB after `pd` falls (us) |
|---|---|---|
| tt | 0.039 | 2.38 |
| slow_cold | 0.015 | 4.31 |
| slow_hot | 0.058 | 3.33 |
| fast_cold | 0.038 | 1.64 |
| fast_hot | 0.562 | 1.50 |

The own row `pd_current` limits the current to 1 uA at tt, and `pd_start`
the start to 20 us at every corner. The start time runs from the release of
`pd` through its pin driver until a 10 mV tone at f0 on the 1 MHz code stays
within 2 dB of its settled amplitude at `out`.

## Verilog-A model

The Verilog-A model `model/salquad.va` describes the whole filter by its
equations, for system simulation and for records too long for transistors.
`make model` compiles it with OpenVAF into `build/model/model.osdi`, and the
sign-off configuration loads it into ngspice. The device is placed as
`N1 inp inn out vcm name mode=1` with `.model name salquad` and the block
parameters below. Every node voltage is taken against `vcm`.

| element | model |
|---|---|
| OTA_A, OTA1, OTA2, OTA3 | gm vl tanh(vd / vl) after a first-order mirror lag tau, an output resistance ro and a capacitance at each input and at the output |
| x8 and x16 copies | the OTA's current times its measured copy ratio (about -8), summed into `out` as the mode selects |
| current follower | input resistance rif and capacitance cif at X, the current through rif passed to n1 with gain af after a lag tauf, output resistance rzf and capacitance czf |
| OTA_O | gmo vlo tanh(v(out, vcm) / vlo) from `out` to `vcm`, with its net capacitance coo |
| C1, C2 | cc1 and cc2 in series with rs1 and rs2 |
| wiring | cwn1, cwn2, cwx and cwo on the loop nodes and `out` |
| mode | 0 LP, 1 BP, 2 HP, 3 BS, 4 AP, 5 to 7 mute, decoded as in `salquad_ctrl` |

The `model` bench takes the parameters from block runs at the corner of the
run, with the bias, the `vcm` generator and a tail bank as transistors. Each
OTA and the follower are cut out of the extracted core (every device on one
of the block's own nets, and its own devices on its tail, with the capacitors
on those nets)
and run alone with their terminals held. gm, the copy ratios and af come from
the currents at 1 kHz, the lags from their phase at 1 MHz, the resistances and
capacitances from the terminal admittances at 1 MHz, and vl from the peak
current of a ±0.3 V DC sweep. The wiring of the loop nodes is the sum of the
extracted capacitors on them. The bench then runs the band-pass response of
the model and of the whole circuit in transistors at the same corner, and
finds f0 and Q of each as the `ac` bench does.

| corner | model f0 (kHz) | transistor f0 (kHz) | f0 error | model Q | transistor Q |
|---|---|---|---|---|---|
| tt | 971.1 | 966.4 | 0.48 % | 0.973 | 0.974 |
| slow_cold | 753.2 | 750.6 | 0.35 % | 0.969 | 0.968 |
| slow_hot | 773.8 | 769.6 | 0.55 % | 0.967 | 0.970 |
| fast_cold | 1236.9 | 1231.3 | 0.46 % | 0.983 | 0.983 |
| fast_hot | 1246.4 | 1231.1 | 1.24 % | 0.992 | 1.000 |

The row `model_f0` allows 4 %. The model sits above the extracted circuit at
every corner, most at fast_hot, where the lag of the drawn mirrors is largest
against the loop. The figures come from the `model` bench of the sign-off
run. A block's cut stops at its tail, where the bank's switches sit, and
keeps the block's own devices on it (Design failures, "Model bench cut lost
the blocks' own devices on the tail").

The planted circuit fault `follower_gain_doubled` draws the follower's z1
mirror device twice as wide. On a patched copy, the `model` bench at tt gives
af = 1.70 in place of 1.00, Q = 0.58 on the transistors, and a model f0 7.5 %
above them, and the sign-off run catches the fault by `q_nominal` (Q from
0.55 to 0.61 over the corners).

![Band-pass response of the model and the transistors at tt](plot_model.png)

The table below is a record of `make model-thd` (`signoff sim sweeps/model.toml
model_thd` at the five corners, 204 s on two cores, every block extracted,
the circuit of the sign-off run), which runs the model from the same block
runs for 16 periods of a tone at its own f0, after 20 periods of settling,
and takes harmonics 2 to 9. The model's pairs are symmetric, so it gives
only odd harmonics. The transistors also give second harmonic: at 10 mV the
`tone` bench gives -52.4 dBc at fast_cold and -54.5 dBc at tt (sign-off run),
4 dB and 7 dB worse than the model, and at 30 mV -35.5 dBc at fast_cold and
-38.1 dBc at slow_cold, against -37.3 dBc and -38.4 dBc on the model. Against
the record with the earlier tail bank, the model reads 2 dB to 4 dB worse,
because Gm_o and with it OTA_O's linear range are about 5 % smaller (283.9 uS
at tt against the earlier 292 uS in `loops`), while H is about 0.3 dB higher.

| corner | model f0 (kHz) | 5 mV (dBc) | 10 mV (dBc) | 20 mV (dBc) | 30 mV (dBc) | 40 mV (dBc) | 50 mV (dBc) |
|---|---|---|---|---|---|---|---|
| tt | 971.06 | -73.4 | -61.3 | -49.4 | -42.4 | -37.4 | -33.4 |
| slow_cold | 753.17 | -69.2 | -57.2 | -45.3 | -38.4 | -33.3 | -29.2 |
| slow_hot | 773.8 | -78.2 | -66.2 | -54.3 | -47.5 | -42.7 | -39.0 |
| fast_cold | 1236.9 | -68.3 | -56.3 | -44.3 | -37.3 | -32.1 | -27.8 |
| fast_hot | 1246.4 | -76.0 | -63.9 | -51.9 | -44.9 | -39.8 | -35.8 |

![THD against input amplitude on the model](plot_thd.png)

## Area

Every block of the analog top is drawn, and the areas come from each
configuration's `area_um2` figure (`signoff run signoff/NAME.toml`, the runs
named under "Electrical characteristics"):

| cell | contents | size (um) | area (um2) |
|---|---|---|---|
| `salquad_bias` | beta multiplier, start-up, cascode and `vcaso` lines, the `ibq` and `ibo` feeds, power-down, 6 pF on `pg` | 89.9 x 134.3 | 12,080 |
| `salquad_vcm` | `vcm` generator with its 6 pF capacitor | 93.1 x 69.4 | 6,461.8 |
| `salquad_bank` | one tail bank, 33 stripes of 4 um / 4 um with two end dummies and six switches, placed seven times in the core | 160.5 x 14.0 | 2,242.3 |
| `salquad_dac_ref` | the 13-, 52- and 2-stripe diodes of `ib`, `ibq` and `ibo`, their power-down holds and the code gating | 162.2 x 32.3 | 5,239.5 |
| `salquad_core` | four OTAs, OTA_O, the current follower, C1, C2 and their series resistor banks, the seven banks and the reference | 415.6 x 267.2 | 111,057 |
| `salquad` | the analog top: the three blocks abutted, their lines and the supply rails | 537.2 x 271.2 | 145,706 |

The top's LEF abstract (`make lef`, `build/lef/salquad.lef`) has 20 pins on
the macro's edge, each with its direction and use (`vdd` POWER, `vss` GROUND,
`inp` and `inn` INPUT ANALOG, `out` and `vcm` OUTPUT ANALOG, the codes, the
enables and `pd` INPUT), and signoff's `lef` check accepts it.

![The analog top](salquad.png)

![The drawn core](salquad_core.png)

The control block `salquad_ctrl` is placed and routed on its own by the
kit's stock OpenROAD flow (`flow/ctrl_flow.sh`, the `ctrl_flow` bench, or
`make flow`). The flow runs with both Liberty corners (slow and fast), the
10 MHz control clock with 0.5 ns of uncertainty, 20 ns input and output
delays, and a 5 % derate for on-chip variation. The routed block is not
placed beside the analog top; the analog top is a macro of its own.

| figure | value |
|---|---|
| setup slack, slow corner | 78.10 ns |
| hold slack, slow corner | 1.06 ns |
| setup slack, fast corner | 78.93 ns |
| hold slack, fast corner | 0.157 ns |
| routing DRC violations, antenna violations | 0, 0 |
| cells, of which from synthesis | 98, 45 (741 with the fill cells) |
| die area, core area | 9,662 um2, 3,803 um2 at 25 % core utilisation |

Every figure comes from the `ctrl_flow` bench of the sign-off run (its
`6_corner_slack.rpt`, `5_2_route.log` and `6_report.json`).

## Trim procedure

The trim is made once at 27 C. The IP holds no non-volatile memory and every
reset returns f0 code 18, so the system must keep the code and load it again
after each reset.

1. Hold the die at 27 C with the supply between 1.08 V and 1.32 V. Pulse
   `rst_n` low, which leaves f0 code 18, Q code 3 and band-pass mode.
2. To set a code, drive `f0_code` with it, `q_code` with 3 and `mode` with 1,
   hold `load` high across one rising edge of `clk`, and lower it again.
3. At each code, apply a small differential signal about `vcm` at `inp` and
   `inn`, and find the two frequencies at which out - vcm falls 3 dB below
   its peak. f0 is the geometric mean of the two.
4. Measure codes 0 and 31. 1 MHz must lie between their f0 values.
5. Measure the code halfway between the two codes that bracket 1 MHz, and
   keep the half that still brackets it. Repeat until the two codes are
   adjacent.
6. Load the one of the two whose f0 is nearer 1 MHz, and store it.

The search takes at most seven measurements. The `trim` bench runs it on the
whole circuit, every block extracted, at each corner's process, supply and passives, then measures
f0 at the chosen code at -40 C and 85 C. The error is the largest deviation
from 1 MHz of the three values. The bench sets its own temperatures, so the
two slow corners run the same search, as do the two fast ones.

| process, supply, passives | code | f0 at 27 C (kHz) | f0 at -40 C (kHz) | f0 at 85 C (kHz) | error |
|---|---|---|---|---|---|
| tt, 1.2 V, typical | 19 | 1002.7 | 992.9 | 998.3 | 0.71 % |
| ss, 1.08 V, wcs | 27 | 1010.1 | 999.7 | 1001.4 | 1.01 % |
| ff, 1.32 V, bcs | 13 | 989.1 | 978.0 | 989.9 | 2.20 % |

Codes 18 and 19 lie 3.8 % apart at tt and codes 13 and 14 lie 5.2 % apart
at the fast corners, so quantisation alone leaves up to about 1.9 % and
2.6 % there (`trim` of the sign-off run). The specification's limit
after trim is 8 %, and 5 % in its stretch row.

The same search on the Verilog-A model is a record of `make trim-table`
(`signoff sim sweeps/model.toml model_trim` at the five corners, 1562 s on two
cores, the circuit of the sign-off run). At each code and temperature the
model takes new block runs, so the table follows the transistors' own tails
and temperature coefficients. As in the `trim` bench, the two slow and the
two fast corners run the same search.

| corner (process and supply) | code | f0 at -40 C (kHz) | f0 at 27 C (kHz) | f0 at 85 C (kHz) | worst error (%) |
|---|---|---|---|---|---|
| tt | 19 | 996.6 | 1007.7 | 1005.7 | 0.77 |
| slow_cold | 26 | 977.7 | 990.5 | 985.3 | 2.23 |
| slow_hot | 26 | 977.7 | 990.5 | 985.3 | 2.23 |
| fast_cold | 13 | 981.6 | 994.4 | 1001.0 | 1.84 |
| fast_hot | 13 | 981.6 | 994.4 | 1001.0 | 1.84 |

The model picks the transistors' code at tt and at the fast corners, with f0
about 0.5 % above the extracted circuit. At the slow corners it picks 26
where the transistors pick 27, because 1 MHz lies near the middle of that
step (984.8 kHz and 1010.1 kHz on the transistors at 27 C).

## Changes from the published design

The published design ran from ±1.2 V on a 0.5 um process with square-law
OTAs of 4/2 um at 38 uA each, a current follower at 40 uA, 16 pF capacitors
and 1.40 mW of supply power ("A universal biquadratic circuit employing plus
current output devices", section IV). The changes below follow from the
single 1.2 V rail, from the kit's short-channel devices, or from the small
currents that follow from them.

Every signal node sits on a generated `vcm` in place of ground, and the
grounded inputs of the loop OTAs are tied to it. One rail has no mid-supply
ground, and `vcm` is one pair VGS plus an rppd drop above `vss`, so that every
pair keeps headroom on its tail at 1.08 V and -40 C.

The pairs run in weak inversion (gm/ID about 25 /V) in place of square law.
gm then follows the tail current, and the code's 16.5:1 current range gives a
10:1 f0 range at tt, where square law would need 100:1. A strong-inversion
pair under a cascoded load would also need more overdrive than the rail
leaves.

A constant-gm beta multiplier on rppd sets every current, with its devices at
the pairs' current density, so gm tracks 1/R and f0 follows the kit's
passives over temperature. One code then trims the process. Only the
multiplier's wide device has a cascode, with its gate from a replica, and the
PMOS side uses wide-swing diodes. Without them, a few millivolts of
drain-induced barrier lowering moved f0 by about 4.5 % each way with the
supply, and a cascode on both sides would stack about 1.24 V at slow_cold
(Design review, DR13). The bias current now moves 0.25 % from 1.08 V to
1.32 V (Design failures, "Bias current followed the supply"). The start-up
senses a copy of the loop current, because sensing the gate node left an
on/off ratio of only about 36 at ff and 85 C (Design review, DR16).

Every tail is a bank of identical 4 um / 4 um stripes beside its own pair in
the core, and each f0 tail is (code + 2) stripes. Two fixed stripes keep every
pair biased at code 0 while code 0 still reaches below 250 kHz (Design review,
DR6). Every diode that sets a bank's gate line is made of the same stripe,
because devices of unlike width do not ratio on one line: against a
4 um / 4 um diode a 1 um / 4 um finger carries 0.51 to 0.87 of its share over
the corners (Design review, DR26). OTA1, OTA2 and the CF take their stripes on
`ib`, whose 13-stripe diode carries one PMOS stripe of the bias. OTA3 and
OTA_A take theirs on `ibq`, whose 52-stripe diode carries (q + 1) PMOS
stripes, so Q is set by a stripe count at the bias and by no fraction of a
device. OTA_A's tail follows OTA3's, so the current that OTA3 and the CF must
return never outgrows their bias (Design review, DR11). Each tail net stays
within its OTA's row, under 100 fF of wiring with every switch on, because a
tail line's capacitance turns the signal on the tail into second harmonic
(Design failures, "Tail line of OTA3 loaded by the drawn tail bank").

C1 and C2 are 6 pF in place of 16 pF, with core transconductances of about
37.7 uS at the 1 MHz code (`responses` block runs on the schematic cells, tt).
The output noise limit sets the capacitance, and the supply power in band-pass
is 154.7 uW at tt (`power`, the sign-off run) against the paper's 1.40 mW.

A series resistor under each capacitor adds a zero that cancels the phase lag
of the mirrors and of the drawn wiring at f0. On 1.65 uA a side the mirror
poles of the first cut sat near 15 MHz, and the lag raised Q by some 30 %
(Design failures, "Responses against equation (12)"). The mirror poles follow
the tail current, so the lag keeps its phase over the f0 codes, while a fixed
resistor's zero advances the phase in proportion to f0: with a fixed 1.98 kohm, Q moved by
11.4 % from 250 kHz to 1 MHz at ff and 85 C with wcs passives (Design review,
DR37). The resistor is therefore a bank of 0.5 um by 10 um rppd strips and
NMOS switches whose conductance is (code + 4) units of 1/43 kohm, 1.95 kohm
at the 1 MHz code, and its zero keeps its phase over the codes. The fixed
4 units fit f0, which rises more slowly than the tail current at the upper
codes. Each OTA and
the CF also copy their output current from a tap of the loop mirror into
output mirrors of their own, because the x8 copies on the loop mirror lines
lagged the loop and broke the band-stop and all-pass fits.

The selected currents are summed as x8 copies into OTA_O, which is wired as
1/Gm_o to `vcm` (277 uS at tt, `loops`, every block extracted). The 2 pF next stage
needs that much transconductance for an output pole above 10 MHz, and the x8
copies keep H = 8 Gm_a / Gm_o near 1 while the core runs on small currents.
OTA_O's tail follows the f0 code at 6.5 units a step, on `ibo`, whose
2-stripe diode carries one PMOS stripe of the bias, so H holds over the codes
(Design review, DR15). The copies are switched at their cascode gates,
and their mirror devices stay on the line, so the mirror poles and with them
f0 and Q do not move with the mode (Design review, DR5).

`vcm` is held by 6 pF, and OTA_O's pair is short (42/0.5 um). OTA_O's gate on
`vcm` couples the output swing into `vcm`, the reference of every loop OTA,
and each response fed its own output back into the loop.

The CF's common-gate PMOS sits in its own well tied to its source, because
body effect held X well above `vcm` with the body on `vdd`. Its bias is two f0
banks on `ib`, so its input pole keeps step with the core over the codes.

A power-down pin `pd` opens every leg of every bank, holds the three gate
lines at the banks' source line, holds the beta multiplier off and keeps its
start-up quiet, so that no OTA runs while n1, n2 and X have no DC path
(Design review, DR29). Releasing `pd` starts the bias through its own
start-up.

## What is not covered

| item | state | best figure so far |
|---|---|---|
| THD at 10 mV over mismatch | 3 of 20 samples of `make mismatch-tone` miss -40 dBc (every block extracted, the circuit of the sign-off run). The second harmonic comes mostly from the imbalance of OTA2's and OTA_O's pairs, which the offsets of many device groups leave, and three recorded changes of loads, pairs and bias sources did not clear it (Design failures, "Second harmonic under mismatch, by device group") | -39.17 dBc and -39.52 dBc at slow_cold (samples 5 and 8), -39.81 dBc at fast_cold (sample 2) |
| THD at 30 mV (stretch row) | missed at tt and the cold corners | -35.53 dBc at fast_cold, -38.05 dBc at slow_cold, -40.23 dBc at tt (`tone`, every block extracted) |
| supply rejection at f0 (own row) | 11.6 dB short of 40 dB after three recorded attempts (Design failures, "Supply passed to the output by OTA_O's mirror" and "Supply rejection at f0 fell with the banks in the core"); `vcm`'s coupling to `vcasp` and `vdd` in the core takes about 4 dB, and the rest is spread over the core OTAs' own supply paths | 28.45 dB at fast_hot, 29.26 dB at tt (`psrr`, every block extracted) |
| supply power away from tt | the specification limits power at tt only, and no row judges the other corners | 308.5 uW (BS) at fast_hot, 109.5 uW at slow_cold (`power`, every block extracted, logic included) |
| OTA_O's tail ratio | an `ibo` stripe runs in moderate inversion near the edge of saturation, so OTA_O's tail is 3 % to 9 % under its intended 6.5 units a step | 5.95 of 6.5 at fast_hot (`dac_steps`) |
| control logic in the other benches | only `power` runs the synthesised logic, because it costs 4 to 5 minutes a corner, and every other bench sets the codes and enables through pin drivers | |

Every drawn block and the analog top pass the kit's DRC without its density
and antenna rules, which the runs do not apply. The extraction carries
wiring capacitance and no wire resistance; the supply rails' resistance
(about 16 ohm along the channel) is estimated in `layout/salquad.py` and not
simulated. No script of the project's own measures
the two kit rules that the specification names (LU.b and the spacing beside
wide lines). The kit's DRC deck holds both, and the core passes it.

The output pole and OTA_O's noise follow the f0 code, and both are gated only
at the 1 MHz code and at code 13, the lowest code that the trim picks. At
code 6 the pole falls to 9.4 MHz and the noise rises to 285.6 uVrms (`loops`
and `noise`, tt, every block extracted, the circuit of the sign-off run). Only Q is
gated over mismatch. The DC offset of `out` against `vcm`, which has no
limit, averages -3.7 mV and reaches -13.6 mV over 100 samples at tt
(`make mismatch`, which runs `signoff sim sweeps/mismatch.toml ac --corner tt
--samples 100`, every block extracted). The noise figures come from `.noise`
with the codes on static pins, so they hold no feedthrough of the control
clock.

The Verilog-A model holds no noise, no offset or mismatch, and no supply,
bias or start-up. Its pairs are symmetric, so it gives no second harmonic,
and the current follower is linear, with no limit at its bias current. The
copies into `out` share the lag of their OTA's loop output and add none of
their own. Its parameters hold for the corner, code and temperature of the
block runs that made them, so a new code or temperature needs new block runs,
as the trim record takes.

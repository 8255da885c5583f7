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
output OTA wired as a resistor.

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

The table holds the figures of `signoff run signoff/salquad.toml` as run by
`.ci/run` on a clean clone of the commit "Responses row met: pending updated,
failure notes on vcm coupling and the startup time step", over the five
corners of the specification (tt, slow_cold, slow_hot, fast_cold, fast_hot)
and ten fixed-seed mismatch samples where a row asks for them. Every figure is
from the schematic: no layout is drawn yet, and the Verilog-A model is not
built.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| f0 at the 1 MHz code, before trim | 700 to 1300 kHz | 1357.6 kHz (736.5 kHz at slow_hot, 995.6 kHz at tt) | fast_cold | missed, pending |
| f0 error after a trim at 27 C | at most 8 % | 4.35 % | fast_cold | met |
| Q at the nominal code | 0.85 to 1.15 | 0.923 (0.923 to 1.029) | fast_cold | met |
| Q over ten mismatch samples | 0.85 to 1.15 | 1.134 (0.869 to 1.134) | slow_cold, sample 9 | met |
| f0 at code 0 | at most 250 kHz | 194.2 kHz | fast_hot | met |
| f0 at code 31 | at least 1000 kHz | 1029.9 kHz | slow_hot | met |
| Q shift from 250 kHz to 1 MHz | at most 10 % | 3.7 % | slow_hot | met |
| THD, 10 mV at f0 | at most -40 dBc | -52.0 dBc | slow_cold | met |
| output noise, 1 kHz to 10 MHz | at most 250 uVrms | 216.5 uVrms (197.6 at tt) | slow_hot | met |
| supply power, worst response | at most 200 uW | 165.7 uW (AP) | tt | met |
| gain at f0 from power-up | -2 to 2 dB | -1.31 dB | slow_hot | met |
| phase margin | at least 60 deg | 90.7 deg | fast_cold | met |
| bias settling after the supply ramp | at most 20 us | 3.09 us | slow_cold | met |
| five responses against equation (12) | at most 10 % | 5.35 % | tt | met |
| control logic bench and reset test | 0 failures, 0 unknown | 0, 0 | Icarus | met |
| THD, 10 mV at f0 code 2 (own row) | at most -40 dBc | -53.1 dBc | tt | met |
| THD, 10 mV at Q code 0 (own row) | at most -40 dBc | -51.6 dBc | tt | met |
| THD, 30 mV at f0 (stretch) | at most -40 dBc | -39.6 dBc | fast_cold | missed |
| trimmed f0 within 5 % (stretch) | at most 5 % | 4.35 % | fast_cold | met |

The smallest margins are Q over mismatch, 1.4 % below 1.15 at slow_cold, and
the gain at f0, 0.7 dB inside -2 dB at slow_hot. The lowest output pole that
`loops` prints is 17.2 MHz, and the largest step of `out` after a mode change
in `power` is 90.5 mV at tt; that step has no limit.

The open rows, with their reasons, are listed in `signoff/pending`, and the
design failures met so far in `doc/failures.rst`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | differential input, common mode vcm ± 50 mV from a driver referenced to `vcm` |
| out | output | filter output about `vcm`, for a 2 pF next stage |
| vcm | output | reference for the driver and the next stage, DC only |
| f0_0 to f0_4 | input | f0 code, the tails are (code + 2) units, code 18 is the 1 MHz code |
| q_0 to q_2 | input | Q code, OTA3's tail is the f0 tail times (q + 1) / 4, code 3 gives Q = 1 |
| en_a8, en_lp8, en_bp8, en_bp16, en_hp8 | input | copy enables from the mode decoder |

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
A series rppd with each integrating capacitor cancels the phase lag of the
mirrors at f0, which would otherwise raise Q with the code. The input OTA's
tail is a copy of OTA3's, so that the current that OTA3 and the current
follower must return never outgrows their bias. The gain H is therefore 1 at
the 1 MHz code and Q code 3 and follows OTA3's transconductance elsewhere
(-11.9 dB at f0 code 2 and -10.0 dB at Q code 0, tone bench, tt, schematic,
the run of the results table). Each OTA and the current follower copies its
output current from a tap of its loop mirror into an output mirror of its
own, so the x8 copies do not load the loop, and `vcm` is held by 6 pF so that
the output swing coupled through OTA_O does not move the loop's reference.

## Running

The sign-off command `signoff` must be installed on the machine; the project
uses it as its sign-off and does not contain it. Only a last line of
`SIGNOFF PASS` is signed off. ngspice, Icarus Verilog, Yosys and the IHP
SG13G2 kit under `$PDK_ROOT` are needed too, and `.ci/run` installs the Debian
packages that are missing.

Run the sign-off of every configuration in `signoff/` and print the open items:

    make signoff

Run the tests of the measurement code:

    make test

While designing, one bench at one corner: `make sim BENCH=ac CORNER=tt`. The
gm/ID tables are built by `make gmid`, and `sizing/sizes.py` prints each
device's width against the table.

Three sweeps run outside CI, each on two cores, and write their tables to
`build/sweeps/`. `make mismatch` runs the `ac` bench over 100 fixed-seed
mismatch samples at tt and gives the mean, sigma and range of f0, Q, the gain
at f0 and the DC offset of `out` against `vcm`. `make mismatch-tone` runs the
tone bench over ten samples at slow_cold and fast_cold. `make crossings` runs
`ac`, `loops`, `startup` and `tuning` at the crossings of the supply,
temperature and passive ranges that `sweeps/crossings.toml` adds as corners,
and `ac` and `tone` with both inputs at vcm - 50 mV and at vcm + 50 mV
(`icm`, where a positive value lowers the inputs).

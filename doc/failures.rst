Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and
the fix. Figures come from the schematic unless an entry says otherwise, and
name the bench and corner that gave them.

vcm generator gave 0 V
----------------------

The first ``salquad_vcm`` took its bias current on port ``ib`` but drew the
resistor from ``vcm``, so nothing fed the reference and ``vcm`` sat at 0 V in
an operating point at tt. The current now enters at ``ib``, the top of the
resistor, and ``vcm`` is taken through a second rppd and the 2 pF cap_cmim,
which also filters the reference.

No tail current in the first whole-circuit run
----------------------------------------------

The tail bank's reference diode was drawn on an inner node ``nb`` while the
bias current arrived on port ``ib``. The supply current was 7.9 uA and every
pair was off. The diode now sits on ``ib``.

Narrow-width error in the tail bank
-----------------------------------

With unit devices of 0.5 um against a 5.25 um reference, a 3-unit tail carried
0.19 uA where 0.35 uA was intended at slow_cold (1.08 V, -40 C), and the
16-unit bit 81 % of its share. The model's threshold depends on the finger
width, so the ratio held only at tt. Every device of the bank, the reference
diodes included, is now built from identical fingers of 1 um by 4 um, and a
unit is one finger.

Current-follower input sat 0.1 V above vcm
------------------------------------------

The common-gate PMOS had its body on vdd, and body effect raised its source
voltage, so X sat at 0.68 V against a vcm of 0.44 V at tt. The device now has
its own well tied to its source, and its gate bias comes from a wider NMOS
diode. X sits at 0.57 V with vcm at 0.50 V.

Bias start-up held on
---------------------

The start-up sense node stayed at 0.2 V after start-up, because the long pull-up
PMOS was stronger than the sense NMOS at a gate voltage of 0.2 V. The pull-up
was made 40 um long and the sense device 20 um wide, and the node now falls to
2 mV once the bias runs.

Q rose with longer mirror devices
---------------------------------

Doubling the length of the OTA mirror devices for matching and flicker noise
moved their poles down and raised Q from 0.97 to 1.11 at tt (``ac``). The
OTA3 line diode in the tail bank has 10 fingers against 12 in the reference,
so OTA3's tail is 1.2 times the f0 tail at Q code 3. Q is 1.03 at tt.

Band-pass gain 1.5 dB high
--------------------------

With 168 tail units, OTA_O ran at a higher current density per device than
the input OTA and gave less transconductance than 8 Gm_a, so H was +1.5 dB at
tt (``ac``). OTA_O's pair was widened to 84 um and its tail set to 200 units,
and the peak gain is 0.33 dB.

Output noise against ground
---------------------------

Measured from ``out`` to ground, the band-pass output noise was 289 uVrms at tt,
and most of it below 300 kHz came from vcm, which ``out`` follows through
OTA_O. ``out`` is defined about ``vcm`` and the next stage takes ``vcm`` as its
reference, so the noise bench now measures ``v(out, vcm)``, which gives
194 uVrms at tt (``noise``). The noise of the vcm reference itself is still
larger than its budget and stays open.

Untrimmed f0 spread wider than planned
--------------------------------------

The plan allowed 0.78 to 1.29 times the tt value. The schematic gives 733 kHz
at slow_hot and 1359 kHz at fast_cold (``ac``), so fast_cold misses the
1300 kHz limit. The NMOS beta multiplier carries body effect in its wide
device, so its current is UT ln K / R and a pair's transconductance is
ln K / (n² R). The slope factor n moves with process and temperature, and gm R
varied from 1.52 at slow_hot to 1.72 at fast_cold. The fix planned is a PMOS
beta multiplier whose wide device has its own well, which removes one factor
of n. The row stayed pending until the bias revision (see "Bias current followed the supply"). After the output copies moved
outside the loop, the figures are 736.5 kHz at slow_hot and 1357.6 kHz at
fast_cold (``ac``, schematic, the clean-clone sign-off run of the first cut).

A PMOS beta multiplier was tried as the first attempt at this row. Its wide
device sat in its own well and the copies came from the NMOS line. The spread
grew to 792 kHz at slow_hot and 1695 kHz at fast_cold (``ac``, no mismatch),
because the PMOS devices ran in moderate inversion and the ratio of the PMOS
and NMOS slope factors moved with the corner. The NMOS beta multiplier was put
back.

Q moves with the f0 code
------------------------

The tuning bench gives Q = 0.77 at code 0, 1.03 at code 18 and 1.26 at code 31
at tt, a shift of 25 % against the 10 % limit (``tuning``, no mismatch). f0 is
also not linear in the code (197 kHz at code 0, 1356 kHz at code 31), because
the pairs leave weak inversion at the upper codes. Two attempts were run at
tt. In the first, the current-follower bias became a fourth f0 bank, so that
its input pole and output conductance follow the core, and the shift stayed at
24.9 %. In the second, OTA3's pair was widened to 12 um with its 1.2 times
tail, so that it runs at the density of OTA1 and OTA2, and the shift fell to
22.4 %. The remaining shift comes from the mirror poles, whose
transconductance grows only as the square root of the current at gm/ID 10,
against an f0 that grows almost linearly. The row stays pending.

Responses against equation (12)
-------------------------------

The responses bench fits each of the five responses and compares f0, Q and H
with equation (12), using the transconductances of block runs at 1 kHz. The
row is not met. Block runs at tt show the cause: at 1 MHz the o1 current of
OTA1 lags its input by 5.6 degrees and the current follower's z1 current lags
Ix by 4.1 degrees, which is a pole near 11 MHz in each OTA. The mirror lines
carry 18 mirror devices each (reference, o1 and two x8 segments) on a side
current of 1.65 uA, so their poles sit near 15 MHz. The phase lag of the loop
through OTA1, OTA2 and the current follower, about 15 degrees, raises Q by
some 30 %, and the series rppd that cancels it puts zeros into the low-pass
and band-pass numerators, so that band-stop and all-pass no longer fit a
biquad within 5 % of their peak. Four settings were run (``responses``, tt):

* smaller mirrors (PMOS 0.36/0.3 um, NMOS 0.18/0.5 um) with 1.3 kohm gave a
  worst deviation of 15.2 % (high-pass H), but 319 uVrms of output noise at
  tt and a Q spread of 6.5 % under mismatch;
* PMOS 1.2/1 um and NMOS 0.6/2 um mirrors with 2 kohm gave 17.6 % before the
  current follower and bias were changed, and no band-stop fit after;
* the same with 3.9 kohm, the design kept, gives no band-stop fit (7.8 % of
  its peak), with Q from 0.97 to 1.04 over the corners and a Q shift of
  5 % over the codes;
* NMOS mirrors of 0.3/1 um with 2.35 kohm gave no all-pass fit, and Q up to
  1.19 under mismatch.

The lag had to be removed where it arises. The x8 output copies were the
load that slowed the mirrors, so each OTA now copies its output current from
a tap of its loop mirror into an output mirror line of its own (0.3/2 um NMOS
and 0.6/1 um PMOS diodes with 2.4/2 um and 4.8/1 um copies), and the current
follower does the same for z1. The loop mirrors keep three devices a side, and
the series rppd shrank to about 1 kohm (l = 8 um), the value that gave the
smallest all-pass residual (2.7 %) in a sweep with vcm held by an ideal
1 nF capacitor (``responses``, tt).

With the copies outside the loop, the five fits still disagreed: Q and H of
band-stop and all-pass sat 6 % to 9 % away from the others. Block runs showed
the cause. OTA_O's gate on ``vcm`` couples the output swing into ``vcm``
through its tail, which follows half the output (about 0.18 pF in effect), and
the RC filter of ``vcm`` is 80 kohm at 1 MHz with its 2 pF. ``vcm`` is the
reference of every loop OTA, so each response fed its own output back into
the loop. With ``vcm`` held by an ideal 1 nF capacitor, or with OTA_O taking
an ideal copy of ``vcm``, the five fits agreed, which located the fault.
Five settings were run (``responses``, tt) before the one kept:

* a separate RC reference of 2 pF or 4 pF for OTA_O alone made it worse, with
  that filter's corner near f0;
* 10 pF and 20 pF on ``vcm`` alone left an all-pass fit residual of 5.2 % to
  5.5 % of its peak;
* an asymmetric OTA_O, with its ``vcm`` device a quarter or an eighth of its
  ``out`` device, fitted well but had a systematic offset of 6 mV, a Gm_o 7 %
  off its block value, and THD of -30.9 dBc at tt (``tone``), and was taken
  back;
* the loop OTAs with a head stage, with the fixes above, still gave a
  band-stop residual of 6 %;
* output mirror devices of twice the length raised the all-pass residual to
  5.6 %, because OTA_A's x8 copy line and OTA3's x16 line then lagged by
  different amounts; the input OTA now carries dummy gate loads equal to the
  second segment of OTA3's line, so both paths of the all-pass share one
  delay.

The design kept has 6 pF on ``vcm`` (63.2 um square cap_cmim) and OTA_O's
pair at 42/0.5 um, a quarter of the earlier gate area, which lowers the
coupling from ``out`` into the tail. The worst deviation is 5.35 % at tt
(``responses``, schematic), against at most 10 %, and the row is met. The
output copies outside the loop also lowered the output noise from 197 uVrms
to 183 uVrms at tt (``noise``, schematic), because the longer output mirror
devices carry less flicker noise. With OTA_O's tail at 156 units the gain at
f0 was -1.78 dB at slow_hot (``tone``); at 146 units it is -1.31 dB there.

f0 compresses at the top codes at slow_hot
------------------------------------------

At slow_hot the pairs carried 0.27 uA, 1.76 uA and 2.83 uA a side at codes 0,
18 and 31, in the ratio of the codes, but f0 at code 31 was 948 kHz, short of
1 MHz, while code 0 gave 273 kHz at fast_cold against at most 250 kHz
(``tuning``). Operating points at slow_hot, code 31, showed the cause: the
current follower's common-gate device had 52 mV across it against 158 mV of
saturation voltage, its NMOS mirror was in triode as well, and the OTAs' PMOS
mirror devices kept 0.19 V against 0.25 V, because vcasp sat too high. Three
changes were made. Every branch of the current follower now carries half of
its bank current (1.65 uA at the 1 MHz code) through devices sized for it, with
a 22 um common-gate device, so X sits at 0.52 V at slow_hot. The vcasp diode
was narrowed from 2.5 um to 1.2 um, which leaves 0.33 V on the mirror devices.
The fixed leg of each tail bank was cut from 3 units to 2, so that the code
spans 2 to 33 units and code 0 reaches below 250 kHz at the fast corners, and
the bias resistor was shortened to keep code 18 at the 1 MHz code. The tuning
rows are met at every corner: f0 at code 0 is at most 193 kHz (fast_cold),
f0 at code 31 at least 1008 kHz (slow_hot), and the Q shift at most 7.8 %
(``tuning``, schematic, no mismatch).

Two further tries at the f0 spread were run at tt, slow_hot and fast_cold
(``ac``, no mismatch) and taken back. The beta multiplier's wide device with
its body on its source gave 786 kHz to 1471 kHz, a ratio of 1.87, and the
beta multiplier at a quarter of the current density gave 688 kHz to
1259 kHz, a ratio of 1.83, the same as the design kept.

Q over mismatch at slow_cold
----------------------------

After the current follower and cascode bias were changed, one of the ten
mismatch samples at slow_cold gave Q = 1.179 against at most 1.15 (``ac``,
sample 6), with Q = 1.00 at the nominal point and a spread of 4.9 % against
2.4 % at fast_hot. Narrowing the spread by a higher vcasp did not move it, so
Q was centred lower instead: the series resistors on C1 and C2 went from 3.9 kohm to
4.8 kohm, which gives 0.938 to 1.112 at slow_cold and 0.929 to 1.070 over the
other corners. The bias resistor was shortened by 1 % to keep f0 at code 31
above 1 MHz at slow_hot (1003 kHz, ``tuning``), which leaves f0 at 991 kHz at
tt.

Power bench stopped at the mode edges
-------------------------------------

The power bench steps through the five responses, and ngspice stopped with
timestep too small at the edge that turns the current follower's x8 copy on,
first with Gear integration and, after the current follower was resized,
with the trapezoidal rule as well. Gear limited to order 2 runs through every
edge. After the output copies moved to mirrors of their own, the bench stopped
again at the node of a pin driver with a time step ceiling of 10 ns and of
20 ns; at 5 ns it runs through. The bench's enables still switch with 50 ns
edges from real inverters.

Startup bench stopped at slow_cold
----------------------------------

In the 10 us ramp run at slow_cold, ngspice stopped with timestep too small
at 10.5 us, at the node of a pin driver and, with the pin levels made to
follow the supply, at ``f0_0``. The waveforms of a run that went through show
no event there: the bias current is settled and ``vcm`` is still rising
slowly. Gear limited to order 2, the trapezoidal rule and a 1 Tohm shunt on
every node stopped at the same time (schematic, run by hand on the bench deck
of ``startup``, slow_cold). A time step ceiling of 20 ns plus a ten-thousandth
of the ramp, in place of 50 ns plus a five-thousandth, runs through at every
corner. The pin levels now follow the bench supply, as the output of control
logic on the same rail would during a ramp.

Stretch THD at 30 mV missed at fast_cold
----------------------------------------

The stretch row for a 30 mV tone gives -39.6 dBc at fast_cold in the sign-off
run of the first cut (``tone``, schematic), against -42.6 dBc in
a single run at fast_cold before OTA_O's tail went from 156 to 146 units and
the pin levels began to follow the bench supply. The cause of the 3 dB change
has not been analysed yet. A stretch row gates nothing; it stays printed as
missed. After the bias revision and the drawn core it gives -38.6 dBc at
fast_cold (``tone``, extracted core, the run of the README's results table).

Bias current followed the supply
--------------------------------

In the first cut the beta multiplier's current was 1.90, 1.98 and 2.05 uA at
1.08, 1.2 and 1.32 V (tt, operating point), and f0 moved about 4.5 % each way
with the supply alone. The drains of the wide device M2 and of the PMOS copy
M4 followed the supply, and a few millivolts of drain-induced barrier lowering
is several percent of the 70 mV across the resistor. M2 now has a cascode
whose gate comes from a replica of M1 under a narrow replica of the cascode,
so that M2's drain sits near ng, and the PMOS side uses wide-swing diodes on
vcasp. The DAC reference copy and the vcm copy are cascoded too. The bias
current now moves 0.25 % between 1.08 V and 1.32 V at every corner (operating
point, schematic of the bias, dac and vcm). f0 at the 1 MHz code still moves
1.8 % each way with the supply at tt (911.9, 929.1 and 944.8 kHz, ``ac``,
extracted core). Runs with the supply of one block at a time moved showed
the rest in OTA1 and OTA2: a pair's output conductance (about 1.3 uS against
15.8 uS of its diode load) divides its current, and the tail units' drains
follow the pair's drain-induced shift of its source. The ratio of f0 at
fast_cold to f0 at slow_hot went from 1.84 to 1.66, and the untrimmed row is
met with margins of about 5 % at both ends.

Start-up did not fire at 85 C
-----------------------------

The start-up sensed ng with a wide NMOS. At ff and 85 C ng is only 145 mV,
so the sense device's current falls by a factor of about 36 when the loop is
off, which is not enough to let su rise against the weak pull-up. The
``startup`` bench at fast_hot showed su peaking at 1.1 mV: the bias started
from leakage and ramp coupling alone. The start-up now senses the loop's
current, a PMOS copy on pg against a weak NMOS sink, through an inverter.
The ``deadstart`` bench holds every node of the loop at the dead state with
the supply up, and the bias settles within 2.6 us at fast_hot and 3.4 us at
tt (schematic of the bias, extracted core).

Q spread over the mismatch run
------------------------------

After the bias revision, forty mismatch samples at slow_cold gave a Q sigma
of 5.7 % (``ac``, schematic, ``--samples 40``), so the ten-sample row could
not keep a 3 % margin. Runs with the mismatch of one group of devices switched
off (``mm_ok=0``, forty samples each) gave the shares: the OTA3 line of the
tail bank (a copy of the reference, a PMOS diode, PMOS copies and the nb3
diode, three mirror stages in weak inversion) about 3 %, the OTA NMOS mirrors
(0.6/2 um) about 4 %, the current follower's mirrors about 3 %, and the pairs
about 2.7 %. The tail bank now has no mirror between OTA3's tail and the
others: every finger of every bank is a quarter unit on the reference line,
and OTA3's and the input OTA's banks hold a finger for each quarter unit of
every product of an f0 bit and a Q bit, switched by both. The OTA NMOS
mirrors are 1.2/4 um. Sigma at slow_cold fell to 3.2 % (forty samples,
schematic).

Two more changes were tried and taken back. PMOS loads of 2.4/2 um and pairs
of 20/4 um lowered the sigma by a further fraction of a percent, but their
capacitance lagged the loop, Q rose to 1.26 at fast_hot, and the band-stop
and all-pass responses no longer fitted a biquad. The current follower's NMOS
mirror at 2.4/4 um did the same to the high-pass path.

Loops bench on the drawn core
-----------------------------

``loops`` opened the output OTA's loop in a hand-kept copy of the core, which
the drawn, flat core no longer matched, and its probes named schematic
devices. It is now a command bench that makes the split copy from the netlist
of the run: every NMOS of the extracted core whose gate is ``out`` is a
finger of OTA_O's feedback device and gets a gate port of its own. The bias
copy is made from the bias cell the same way. The hand-kept copies had
already drifted from the cells (0.17 % in the output impedance under
``--schematic``).

Band-stop and all-pass on the drawn core
----------------------------------------

On the first extracted core the responses bench gave no figure: the
band-stop and all-pass responses missed the biquad fit by 0.116 and 0.120 of
their peak against at most 0.05 (``responses``, tt). The extraction put
544 fF on ``out``, 204 fF on ``x`` and 50 fF to 70 fF on each output-mirror
line, against estimated wire loads of 5 fF to 30 fF, and it raised Q by 4 %
to 6 %. Four changes brought the fits back:

* each row of the layout starts at the spine with its output copies, the
  phase-setting nets take the lowest tracks, and adjacent gates of one net
  share a strap, which cut ``out`` to 100 fF, ``x`` to 96 fF and the mirror
  lines to 14 fF to 20 fF, with the lines of OTA_A and OTA3 within 1 fF of
  each other (band-stop fitted, all-pass 0.0505);
* the current follower's bias bank doubled (8 fingers a unit), which halves
  the lag of its input at ``x`` (band-stop 0.0765 to 0.060 before the wiring
  cut);
* the series resistors went from 8 um to 15 um (about 1.9 kohm), which both
  fits the all-pass (0.0552 at 10 um, passing at 15 um) and takes back the Q
  that the layout added.

A tripled follower bias (12 fingers a unit) made the all-pass worse (0.0515)
and was taken back. The worst deviation is now 6.23 % at tt (``responses``,
extracted core), against 4.9 % on the schematic.

Distortion over the mismatch run
--------------------------------

``make mismatch-tone`` gives -55.8 dBc and -55.7 dBc at the nominal point of
slow_cold and fast_cold, but two of its twenty samples miss -40 dBc at 10 mV:
-38.8 dBc at slow_cold, sample 3, and -39.98 dBc at fast_cold, sample 3
(``tone``, extracted core). The loop holds OTA3's pair off balance by the
offset between OTA3 and OTA1, which makes second harmonic (design-review
finding DR10). With 10/2 um pairs, 1.2/1 um PMOS loads and 1.2/4 um NMOS
mirrors, the kit's mismatch coefficients give an offset sigma of about
1.6 mV for one OTA, so about 2.3 mV for the difference of two, against the
1.5 mV that DR10 allows (estimate by hand, not simulated). Pairs of 20/4 um and loads of 2.4/2 um were tried
for the Q spread and taken back (see "Q spread over the mismatch run"),
because their capacitance raised Q and broke the response fits. The miss
stays in the pending list.

Model f0 above the drawn core
-----------------------------

The first cut of the model took every block parameter from block runs of the
schematic cells and added the extracted wiring of ``n1``, ``n2``, ``x`` and
``out``. Its band-pass f0 sat 1.5 % to 2.6 % above the extracted core
(``model``, five corners, worst at fast_hot), against 0.4 % to 1.5 % above the
schematic core. Adding the extracted capacitors of each block's named inner
nets to its schematic cell raised the mirror lag from 6.1 ns to 7.3 ns and
moved the model further up, to 3.1 % at fast_hot, because a lag in OTA3
shortens the loop's second-order term. Without any wiring capacitor the
extracted core still gave 962.9 kHz at tt against 976.4 kHz on the schematic,
so the drawn devices themselves, and the nets that the extraction leaves
unnamed, carried the difference. The bench now cuts each block out of the
flat extraction (every device on one of its named inner nets, on its tail net
or on an unnamed net that such a device reaches, with the capacitors on those
nets) and runs the block there. The model's f0 lies 0.37 % to 1.21 % above the
extracted core (``model``, five corners).

Negative capacitances in the model's block runs
-----------------------------------------------

The output OTA's admittance at 1 MHz has a negative imaginary part, because
its mirror lag makes the diode-connected pair look inductive (-57 fF at tt),
and at f0 code 0 the current follower's input does the same (-6 fF at tt).
The model first bounded both capacitances at zero, so ngspice stopped the
model's analysis with an ``OSDI setup_model`` error. Both are now signed, and
each node still carries a positive total with the copies, the wiring and the
load.

Second harmonic under mismatch, by device group
-----------------------------------------------

Sample 3 of ``make mismatch-tone`` at slow_cold gives -38.8 dBc, nearly all of
it second harmonic (HD2 -38.8 dBc, HD3 -61.0 dBc, ``tone``, extracted core).
Its deck was rerun with the mismatch of one device group switched off at a
time. A device with ``mm_ok=0`` draws no random numbers, so each later device
takes the draws of the one before it and the sample changes. Each switched
device was therefore followed by an idle device that takes its draws, which
reproduces the sample exactly. Without the mismatch of OTA1's PMOS loads the
sample gives -44.2 dBc, without OTA1's NMOS mirror -41.4 dBc and without the
current follower -41.3 dBc. The loads of all four OTAs together give -45.8 dBc
and the whole core -54.8 dBc, while the bias, the vcm generator and the tail
bank move the figure by less than 0.2 dB. Sample 3 at fast_cold shows the same
order (-44.95 dBc without OTA1's loads).

Operating points of thirty tone samples at slow_cold, fitted against the
harmonic, show where it arises. Most of it comes from OTA2's pair, which is
held off balance by the DC current that the offsets of every other block leave
at ``x`` (11 % rms), and from OTA_O's pair, which is held off balance by the
offset of ``out`` (6.5 % rms). Each percent of imbalance gives about 0.04 % and
0.05 % of second harmonic. The offset between OTA3 and OTA1 alone, which the
plan held responsible, is a smaller part. Sixteen seeds with the mismatch of
one group at a time give an rms second harmonic of 0.62 %, made up of many
groups of like size: the PMOS loads of OTA1 and OTA3 0.26 % each, OTA3's
output mirror lines 0.24 %, OTA1's NMOS mirror and the current follower about
0.2 % each, and the pairs of OTA1 and OTA3 0.16 % each. Twenty samples pass
with fair odds only at about 0.45 % rms, which means removing half of the
variance.

Three changes were run through ``make mismatch-tone``. Any change of a size
reorders the extracted devices, so every sample number draws afresh and only
the spread over the twenty samples compares the designs.

* PMOS loads of 2.4/2 um in OTA1 to OTA3, with the series resistors at 20 um to
  take back the Q that their capacitance added (0.961 to 1.003 over the
  corners, ``ac``; worst response deviation 6.15 % at tt, ``responses``), gave
  -36.9 dBc at slow_cold, sample 5, and -38.7 dBc at fast_cold, sample 5. The
  rms second harmonic stayed at 0.59 %.
* The same with pairs of 14/2.8 um gave Q 0.978 to 1.029 and a worst deviation
  of 7.6 %, but four samples missed, the worst at -37.2 dBc (fast_cold,
  sample 6).
* The same with the current follower's PMOS bias sources at 2.4/2 um, whose
  gates sit on the bias line and cost no phase, missed in one sample, with
  -38.1 dBc at slow_cold, sample 4, where OTA2's pair was 15.6 % and OTA_O's
  8.9 % off balance.

Loads of 0.6/2 um at the same area lowered their gm/ID from 10 to 5.7 at tt,
but they lost 9 % of f0 to the larger drain swing and left 21 mV across the
pairs at slow_hot. Larger loads or pairs in OTA_A, and output mirror lines of
twice the area, pushed the all-pass fit to between 0.052 and 0.070 of its
peak (``responses``, tt). Halving the variance would take a larger tail at a
lower gm/ID in OTA2 and OTA_O, or linearised pairs, at a cost in power or a
change of the architecture. None of the three changes was kept, and the
committed design, with two of twenty samples at -38.8 dBc and -39.98 dBc, is
the best figure. The item stays printed as unmet in the pending list.

Control block floorplan too narrow for the power grid
-----------------------------------------------------

At a core utilisation of 30 % the stock flow stopped in its power grid step
with PDN-0185, because the core of the 45-cell control block was too narrow
for the TopMetal2 straps. ``flow/config.mk`` sets 25 %, and the block routes
with no violation (``ctrl_flow``).

Supply passed to the output by OTA_O's mirror
---------------------------------------------

With an AC source on ``vdd`` (``psrr``, tt, extracted core, bias, vcm
generator and tail bank as schematics) the supply reached ``out - vcm`` at
-26.5 dB at 1 MHz and about -25 dB at 10 kHz: a rejection of 27.2 dB at f0
and 26.5 dB at 10 kHz against the band-pass gain. OTA_O's PMOS mirror had
its diode one VSG below ``vdd`` and its output at ``vcm``, so the ripple moved
only the output device's VSD, and the DC offset of ``out`` against ``vcm``
followed the supply (3.3, 9.3 and 14.4 mV at 1.08, 1.2 and 1.32 V). Three
attempts were run.

* Low-voltage PMOS cascodes on OTA_O's mirror alone gave 28.7 dB at f0 and
  27.2 dB at 10 kHz (tt, schematic). The path had moved: the drain of OTA_O's
  input device on the diode side still followed ``vdd`` through the mirror
  diode and fed the output through its drain conductance.
* An NMOS cascode on that input device, on a gate line of its own
  (``vcaso``, about 0.73 V at tt and 0.79 V at slow_hot), with a wider PMOS
  mirror for the headroom at slow_hot. The first ``vcaso`` branch in the bias
  had a cascoded PMOS source and no headroom at slow_hot (10 kHz rejection
  40.8 dB there); one plain 4/4 um source and two diodes replaced it. With the
  bias held quiet the schematic gave 41 dB at f0 against 35 dB, so the bias's
  PMOS gate line ``pg`` was decoupled to ``vdd``: 3 pF gave 38.7 dB, 10 pF
  40.0 dB, and the 6 pF cap_cmim kept gives 37.8 dB to 39.9 dB at f0 and
  41.7 dB to 55.1 dB at 10 kHz over the five corners (``psrr``, schematic).
  The DC offset at tt became -5.31, -4.85 and -4.46 mV at 1.08, 1.2 and
  1.32 V.
* On the drawn core the rejection at f0 fell to 30.4 dB at tt. Removing one
  class of extracted coupling at a time found ``vcm``'s input line beside the
  tail enable lines (about 20 fF to each); drawing ``inn`` as a short line of
  its own in the core raised it to 34.4 dB at tt (core extracted alone).
  100 fF from OTA_O's mirror gate line ``sb`` to ``vdd`` moved the figure by
  +0.06 dB and to ``vss`` by -6.8 dB, which is why no capacitor is kept
  there. The rest is spread over the core's OTAs, whose supply paths partly
  cancel: with the supply of every core OTA held quiet the schematic gives
  41.7 dB at tt.

With every block drawn and extracted (``psrr`` in ``signoff run
signoff/salquad.toml``, after the tail bank's change for OTA3's line) the
10 kHz rejection is 41.8 dB at slow_hot and 47.7 dB to 55.1 dB elsewhere, and
the rejection at f0 is 33.25 dB at fast_hot, 33.34 dB at fast_cold, 33.68 dB
at slow_hot, 33.72 dB at tt and 34.33 dB at slow_cold, so ``psrr_f0`` stays
in the pending list with its worst figure.

Cascoded vcaso source without headroom
--------------------------------------

The first ``vcaso`` branch of the bias copied the PMOS source with its
cascode. At slow_hot the two PMOS devices and the two diodes left the source
in triode, ``vcaso`` sagged and OTA_O's NMOS cascode pinched its input
device: the 10 kHz rejection fell to 40.8 dB (``psrr``, slow_hot,
schematic). A single 4/4 um source on ``pg`` keeps ``vcaso`` at 0.73 V at tt
and 0.79 V at slow_hot.

Narrow fingers moved a diode's VGS
----------------------------------

The first layout of the vcm generator split its one-finger devices into
narrow fingers, which the kit's models treat as narrow devices with another
threshold: its diode moved by 25 mV at slow_hot against the schematic
(``vcm_level``, extracted). The drawing pieces now draw the schematic's
``ng`` as it stands (``SchematicRow``), and a device that must be split is
split in the schematic too, as two halves that LVS matches one to one.

Bias current moved with the finger count
----------------------------------------

Drawing the beta multiplier's 1 : 8 devices with a finger count other than
the schematic's moved the bias current by -0.69 % at tt (``bias_start``,
extracted). The 10 um fingers of the schematic were kept, so the drawn row
and the schematic carry the same devices.

Gate contact of a narrow finger too close to the strip
------------------------------------------------------

The first tap strip beside a row of fingers narrower than 0.3 um put the
gate contact's poly within the kit's Gat.d spacing of the strip's
diffusion (kit DRC on the vcm generator). The strip piece now keeps a
0.22 um reach for narrow fingers, and every drawn block passes the kit's DRC.

Supply bench read the wrong plot
--------------------------------

The first ``psrr`` deck read the operating point and the AC run by their
default plot names, which differ when the deck loops to hold ``out`` off
``vcm``; the held runs read a stale plot. The deck now keeps each plot's name
from ``$curplot`` and returns to it with ``setplot``.

Tail line of OTA3 loaded by the drawn tail bank
-----------------------------------------------

With the tail bank drawn and extracted, ``thd_high_q`` (10 mV at f0, Q code
0, tt) fell to -39.72 dBc, against -54.4 dBc with the same blocks drawn and
the tail bank as its schematic (``tone``, tt); the second harmonic made all of
it. The nominal code's THD at tt fell from -55.8 dBc to -48.67 dBc. Runs of
the Q code 0 deck on copies of the extracted netlist found the cause: with
every coupling capacitance of the bank moved to ``vss`` the figure stayed at
-38.5 dBc, with the capacitance of the nets that switches join to ``t3``
dropped it came back to -54.1 dBc, and with that of any other tail line
dropped it stayed near -40 dBc. OTA3 takes ``n1`` against ``vcm``, so its
tail follows half of ``n1``, and at Q code 0 it carries the smallest current
of the core; the bank's wiring put about 0.81 pF on ``t3`` and the drains
switched onto it at the 1 MHz code (4.59 pF over all the nets that can join
it), which turns the tail's swing into tail current at f0, and the pair
multiplies that with its input. A cascode between the line and the tail has
no headroom under a tail at about 0.15 V.

The nets that can join ``t3`` now take tracks and spines at the wide pitch,
their spines lie next to the array and their switches at the left end of the
switch row: 0.45 pF on the path at the 1 MHz code and Q code 0, 1.89 pF over
all of them, and -43.33 dBc at tt (one run of the same deck with the new
extraction of the bank). The bank grew from 290.2 x 327.0 um to
314.2 x 477.0 um, and the top from 558.4 x 402.4 um to 582.4 x 552.4 um.
In the sign-off run with the change (``tone``, every block drawn), THD at
10 mV is -43.26 dBc at Q code 0 (tt) and, at the nominal code, -45.13 dBc at
fast_cold and -48.89 dBc at tt, against -55.7 dBc and -59.7 dBc with the bank
as its schematic. The rows hold, and what the nominal code still loses to
the drawn bank was not traced to a net.

Model bench stalled on a block run
----------------------------------

In the sign-off run with every block drawn, the ``model`` bench at
fast_cold did not finish within signoff's 30 minutes: its OTA3 block run with
the x8 copies on (``ota3_en8``) stayed in dynamic gmin stepping on the
operating point of each AC run, over 12 minutes for the first while the other
benches ran beside it and over 3 minutes alone, with ngspice's default solver
(``model_f0`` gave no value there). The same deck with ``.option klu`` ran
whole in 45 s. KLU had given the same figures to five digits on the ``ac``
deck at tt (f0 953.10 kHz, Q 0.97663) and to 0.04 dB on the ``tone`` deck at
Q code 0 (-43.37 dBc against -43.33 dBc), so the model bench's transistor
runs now use it; the other benches keep the default solver.

Sign-off of the drawn macro past the CI aim
-------------------------------------------

The first sign-off run with every block drawn (``signoff run
signoff/salquad.toml`` at the commit "Tail bank: OTA3's line and the drains
switched onto it set apart, wire loads of the top's lines from its
extraction; datasheet table tells fully extracted runs") took 5108 s on eight
cores and ended in ``SIGNOFF FAIL`` on two items: ``psrr_f0``, which was then
listed as out of reach (see "Supply passed to the output by OTA_O's mirror"),
and ``model_f0`` at fast_cold, whose bench did not finish within signoff's
30 minutes (see "Model bench stalled on a block run"). With both mended,
``.ci/run`` on a clean clone took 4555 s. The drawn tail bank caused the
length: its extraction brought 2,448 of the top's 3,111 devices and about
3,400 wiring capacitors into every whole-circuit run, against about 820
devices and 1190 s before it was drawn. The banks now stand in the core
beside their pairs, as 4 um / 4 um stripes, one bank cell placed seven times.

Output OTA's line at 6 units a stripe
-------------------------------------

The first cut of the stripe banks fed the 2-stripe diode of ``ibo`` from one
PMOS stripe of the bias while the reference diode of ``ib`` had 12 stripes,
so an ``ibo`` stripe carried 6 units where OTA_O needs 6.5 a code step. Gm_o
fell by 8 %, H rose by 0.7 dB, and the larger swing at ``out`` cost THD in
OTA_O: at fast_cold on the schematic (``tone``, 10 mV) -52.8 dBc against
-54.7 dBc with the exact 6.5 units (a 24-stripe diode on 13 PMOS stripes,
tried only in that run because it draws 26 uA), and at 30 mV -33.4 dBc
against -36.0 dBc. The reference diode now has 13 stripes, so one PMOS
stripe on two ``ibo`` stripes gives exactly 6.5 units, and the bias resistor
is shortened to 0.93 of its length to keep the unit current. The ``ibq``
diode grew to 52 stripes with it. A 2 pF capacitor from ``ibo`` to the source
line, tried on the schematic at fast_cold, changed THD by 0.06 dB and was left
out.

Model bench cut lost the blocks' own devices on the tail
--------------------------------------------------------

With the banks inside the core, the ``model`` bench cut each block out of
the extracted core without following its tail net, so that the bank
switches on that net stayed out. The current follower then lost its bias
diode, whose two terminals are its bias line and ``vdd``, and OTA_O the
device whose gate and drain are on ``out``: the block runs gave a follower
phase advance at 1 MHz and Gm_o of 0.05 uS, and ``model_f0`` gave no value
(``model``, tt, extracted). A device on the tail now belongs to the block
unless it reaches a net that is neither the block's nor one of the core's
named nets, which leaves out exactly the bank's switches. ``model_f0`` is
then 0.49 % at tt and 1.25 % at fast_hot.

Tail line of the current follower over 100 fF
---------------------------------------------

The first drawing of the core with its banks put 103.2 fF of wiring on the
current follower's bias line ``cfb`` with every switch on (its two banks),
and 50 fF to 71 fF on the other tails (``signoff extract``, capacitance from
the tail and its switched drain nets to every other net). The bank's switches
sat at its left end, so every bit's drain net ran a track along the row to
its switch. The switches now stand over the middle of the row, the three
smallest legs rise straight into theirs, and OTA_O's tail leaves its row
upward: ``cfb`` carries 87.5 fF and the others 41.6 fF to 61.6 fF.

Supply rejection at f0 fell with the banks in the core
------------------------------------------------------

With the banks in the core and the compact top, ``psrr_f0`` fell from
33.72 dB to 29.31 dB at tt (``psrr``, every block extracted), while the same
bench on the schematic gives 39.72 dB against 39.68 dB before. On a copy of
the tt run's netlist, moving every capacitor between ``vdd`` and another net
to ``vss`` gave 30.31 dB, dropping every wiring capacitor of the core gave
37.47 dB, and dropping only those on ``vcm`` gave 34.83 dB. ``vcm`` carries
44.5 fF to ``vcasp`` and 40.4 fF to ``vdd`` in the core's extraction, and
both follow the supply, while only 6 pF holds ``vcm``; the core OTAs take
``vcm`` as the reference of ``n1`` and ``n2``, so its ripple enters the loop
as a signal. Setting ``vcm``'s tracks apart at the wide pitch in every row
left 39.6 fF to ``vcasp`` and was taken back. The row stays listed as out of
reach with its new figure, and the path is open.

Planted Q-scale fault that the drawing could not build
------------------------------------------------------

The first planted fault for the new banks gave the ``ibq`` diode three
reference diodes' worth of stripes (39) instead of four. Its build failed in
the clean-clone run (``signoff run signoff/salquad.toml``, faults ``ERROR``),
because ``layout/salquad_dac.py`` draws the reference's diodes in two rows
turned about one centre, with room for one odd count in each row, and 13, 39
and the pair of ``ibo`` need three. The next try, eight diodes' worth (104
stripes), built, but the wider reference then overlapped its neighbours in
the core, and the patched circuit gave no band-pass at all, so ``q_nominal``
failed for a broken netlist and not for Q. The fault now moves the cascode
of the fixed q-scale stripe in the bias from ``ibq`` to ``ibo``, which the
bias's drawing takes as it is: Q rises to 1.19 to 1.20 at tt and slow_cold
(``ac``, patched copy) and ``q_nominal`` catches it, as the clean-clone runs
show.

Output OTA's stripes near the edge of saturation
------------------------------------------------

An ``ibo`` stripe carries 6.5 units, 6.5 times the density of the other
stripes, so it runs in moderate inversion, and OTA_O's tail sits at 0.17 V
(slow_cold) to 0.30 V (fast_hot) while the 2-stripe diode sits at its own
VGS. In the ``dac_steps`` bench (tails at 0.2 V) OTA_O's tail is 5.95 to 6.31
times OTA1's instead of 6.5, and Gm_o is 277 uS at tt against 292 uS with the
earlier bank of quarter-unit fingers (``loops``, every block extracted). The
smaller Gm_o leaves the largest swing at ``out`` and sets the worst THD: 0.4
dB of margin on ``thd_margin`` at fast_cold, and -35.6 dBc on the 30 mV
stretch row. Two banks on a line of 3.25 units a stripe would halve the
density, but a further bank row took the top over its 150,000 um2, and this
is not mended.

Q shift over the codes at the fast, hot crossings
-------------------------------------------------

At ff and 85 C with wcs passives, Q moved by more than 10 % between the
codes that span 250 kHz to 1 MHz: 11.39 % at 1.32 V and 11.33 % at 1.08 V
(``signoff sim signoff/salquad_crossings.toml tuning``, every block
extracted). The ``tuning`` bench had taken every Q against code 18, which
sits at 857 kHz at these crossings, so it read 9.8 % and 9.4 %; it now takes
Q against the code nearest 1 MHz at the corner. The circuit's cause was the
fixed 2 kohm rppd under C1 and C2. Its zero near 13 MHz advances the phase by an
angle that grows with f0 along the codes, while the mirror lag that it cancels keeps its
phase, because the mirror poles follow the tail current. At tt Q fell in
proportion to f0, from 1.041 at code 1 to 0.970 at code 19, which puts Q
without the zero at about 1.06 at every code, and wcs passives raise both R
and C. The resistor is now a bank whose conductance is (code + 4) units, so
that the zero's phase advance holds over the codes. The shift fell to 1.87 % and
2.00 % at the two crossings and to 2.65 % at tt (same bench, every block
extracted), and Q at code 18 moved from 0.973 to 0.974 at tt. The bank was
first drawn with 1 um by 20 um strips, which took the top to 151,078 um2, over
its 150,000 um2, and is now drawn with 0.5 um by 10 um strips.

Risers of a lone strip too close on 0.5 um strips
-------------------------------------------------

With the resistor banks' strips narrowed to 0.5 um, the kit's DRC found six
M2.b faults in the core (``signoff run signoff/salquad_core.toml --only
drc,lvs``). A strip that is a whole leg (bit 3 and the two of bit 4) takes
both of its ends up on Metal2, and on a 0.5 um strip the two risers, at a
quarter and three quarters of its width, stood 0.05 um apart. The bottom end
of such a strip now goes out on Metal1 into the gap on its right and rises
there, 0.43 um from both neighbours; DRC and LVS then passed.

Sign-off past the CI aim with the series resistor banks
-------------------------------------------------------

The first clean-clone ``.ci/run`` with the resistor banks took 2172 s, and a
clean clone of the commit before them took 1762 s on the same machine, where
1217 s had been recorded for it before. The banks' 58 devices and about 430
wiring capacitors make each whole-circuit run about 10 % longer (``startup``
242 s against 219 s, ``tuning`` 350 s against 306 s, tt, run side by side),
and the new crossings configuration ran alone for 302 s on two cores after
the whole filter's run. The ``tuning`` bench now solves its operating points
with KLU (278 s against 415 s at tt, figures equal to five digits), and
``make signoff`` runs the whole filter beside the other configurations. The
next clean-clone run took 1955 s, still 155 s over the aim, and the item
stands in ``signoff/pending``.

Design review
=============

The findings come from the design review of the plan, which found faults in
the plan before any circuit was drawn, and from its reviews after the drawn
core and after the drawn macro. The table keeps each finding with its severity, the fix, and the test or
run that covers it in this project. A finding whose test is not built yet
says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - DR1
     - serious
     - OTA_O at gm/ID 11 /V leaves its tail below 0 V at slow_cold, so Gm_o halves, H rises about 5 dB and the output pole falls to 6 MHz to 8 MHz.
     - OTA_O at the core current density, vcm set so that every pair keeps 0.15 V on its tail.
     - ``tone.gain_db`` and ``loops.pm_deg`` at every corner, with OTA_O's operating point (gm, current, tail voltage) printed by ``loops``. Covered.
   * - DR2
     - serious
     - The noise budget left out OTA3's notch-shaped noise, CF z1, OTA_A's mirror and 1/f noise, giving 175 uV to 249 uV against 250 uV.
     - C1 = C2 = 6 pF, Gm_o = 300 uS, OTA3 loads at gm/ID 10 /V, a budget by source.
     - ``noise.out_uvrms`` at tt and slow_hot, with each device's share listed in the bench log. Covered.
   * - DR3
     - serious
     - An input common mode of 0.5 V leaves OTA_A's tail without headroom at slow_cold.
     - Inputs at vcm ± 50 mV from a driver referenced to the ``vcm`` pin.
     - Every filter bench drives the inputs from ``vcm``. ``make crossings`` runs ``ac`` and ``tone`` with both inputs at vcm - 50 mV and vcm + 50 mV at slow_cold and fast_cold (extracted core). Covered, results in the README.
   * - DR4
     - serious
     - With the f0 code on OTA1 and OTA2 only, Q at the 250 kHz code is 0.25.
     - OTA3's tail is a third f0 bank on a line scaled by (q + 1) / 4.
     - ``tuning.q_shift_pct`` at every corner. Covered.
   * - DR5
     - moderate
     - Copies switched at their mirror gates move OTA3's mirror pole with the mode and dump charge on the mirror line.
     - Copies are switched at their cascode gates, the mirror devices stay on the line.
     - The mode-change transient of ``power`` prints the largest step of ``out`` after a mode change (``mode_step_mv``), which has no limit yet. ``responses.worst_dev_pct`` fits all five responses against equation (12) at tt, and its row is met. Covered at tt; the mode step has no limit of its own.
   * - DR6
     - moderate
     - f0 code 0 gives no tail current and the core latches.
     - f0 = (code + 3) units, code 18 is the 1 MHz code and the reset value. The design uses (code + 2) units, because with 3 fixed units code 0 gave 273 kHz at fast_cold against at most 250 kHz; 2 units still keep every pair biased at code 0.
     - ``tuning.f0_min_khz`` at code 0 at every corner. Covered.
   * - DR7
     - moderate
     - OTA_O with its non-inverting input on ``out`` is a negative resistor and latches.
     - OTA_O alone has its non-inverting input on ``vcm``.
     - ``loops.pm_deg`` and the tone bench at every corner. Covered.
   * - DR8
     - moderate
     - Untrimmed f0 at fast_cold reaches 1.26 MHz to 1.28 MHz against 1.3 MHz.
     - The 1 MHz code aims at 0.97 MHz to 0.99 MHz at tt, tails keep 0.15 V.
     - ``ac.f0_khz`` at every corner. Missed at fast_cold in the first cut, met since the bias revision (DR13) on the extracted core. Covered.
   * - DR9
     - moderate
     - With Gm_o = 200 uS the output pole is 10.0 MHz to 10.6 MHz at slow_hot.
     - Gm_o = 300 uS.
     - The output pole printed by ``loops`` (``out_pole_mhz``) at every corner. Covered.
   * - DR10
     - moderate
     - Offset between OTA3 and OTA1 holds OTA3 off balance and makes HD2 near -39 dBc at -40 C under mismatch.
     - σ(Vos3 - Vos1) held to 1.5 mV by pair and mirror area.
     - ``make mismatch-tone``: the tone bench over ten mismatch samples at slow_cold and fast_cold, recorded in the README with its misses. On the macro with the series resistor banks three of twenty samples miss -40 dBc (-39.17 dBc worst, slow_cold), where two missed before them (-38.43 dBc worst) and with the earlier bank (-38.8 dBc worst). A per-group analysis found the harmonic mostly in the imbalance of OTA2's and OTA_O's pairs, from the offsets of many groups, and three recorded changes did not clear it (Design failures, "Second harmonic under mismatch, by device group"). Open, out of reach with this architecture.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - DR11
     - serious
     - Gm_a is fixed, so at a low f0 code or a high Q OTA3's tail is smaller than the input current it must return. At f0 code 2 and Q code 0 OTA3's tail is about a quarter of the nominal one and the band-pass output clips for a 10 mV input.
     - OTA_A's tail is a copy of OTA3's bank, so Ii follows OTA3's tail at every code and Q code. H then follows gm3 and is 1 only at Q code 3 and the 1 MHz code: the tone bench gives -11.9 dB at f0 code 2 and -10.0 dB at Q code 0 at tt (schematic, the first cut's sign-off run). The fixed output OTA kept the output pole in place; since the revision OTA_O's tail follows the f0 code (DR14, DR15), and H is -10.8 dB at Q code 0 and holds over the f0 codes (``ac``, tt, extracted, README).
     - Own rows ``thd_low_code`` and ``thd_high_q``: the tone bench at f0 code 2 (about 270 kHz at tt) and at Q code 0, 10 mV, at tt. Covered.
   * - DR12
     - serious
     - The configuration of kind models judges the schematic, so layout parasitics that move Q go unseen on the rows that the specification binds on the extracted core.
     - A configuration of kind analog for ``salquad_core`` runs the ac, trim, tone, noise and model rows with the extracted core inside the whole circuit, with DRC and LVS.
     - ``signoff/salquad_core.toml`` (kind analog): DRC, LVS and ``core_q`` on the extracted core. ``signoff/salquad.toml`` lists the drawn core with its layout, so every row there runs on the extracted core, and the command benches include the netlist that signoff hands them. Covered.

Revision after the first cut
----------------------------

The plan's revision made OTA_O's tail follow the f0 code and asked for a bias
that rejects the supply. Its own review gave three findings.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - DR13
     - serious
     - A beta multiplier cascoded on both sides stacks VGS, VSG and two saturation voltages, about 1.24 V at slow_cold against a 1.08 V supply.
     - Only the wide device has a cascode (M2C), whose gate comes from a replica of M1 under a narrow replica of M2C, so that M2's drain sits near ng. The PMOS side uses wide-swing diodes on the existing vcasp. No branch stacks more than one VGS and two saturation voltages.
     - ``startup`` and ``loops`` (bias loop gain) at every corner, ``deadstart`` at every corner, and ``ac`` at 1.08, 1.2 and 1.32 V at tt (README). Covered.
   * - DR14
     - moderate
     - With OTA_O's tail on the f0 bank, the output pole and OTA_O's noise follow the code.
     - The pole is held above 10 MHz at the codes that the trim picks. The trim picks code 14 at the fast corners, 20 at tt and 29 at the slow corners.
     - Own rows ``output_pole`` (1 MHz code, every corner) and ``output_pole_trim_code`` (code 13, fast corners), own row ``noise_trim_code`` (code 13, tt). Covered.
   * - DR15
     - moderate
     - H at f0 followed (code + 2), about 3 dB over the trim's codes.
     - OTA_O's tail is an f0 bank of 7 units a code step, so H = 8 Gm_a / Gm_o holds at every code.
     - Own rows ``gain_code_10`` and ``gain_code_28`` (``ac.gain_db``, tt). Covered.

Review of the bias revision
---------------------------

The revised bias and tail bank were given to one reviewer who had no part in
them, with the specification and the plan alone, to break at start-up, at
headroom at slow_cold and in the loop's stability. The reviewer worked the
cases by hand and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - DR16
     - serious
     - The start-up sensed ng, whose on/off ratio is exp(ng / n UT), only about 36 at ff 85 C (ng 0.145 V). In the dead state the sense device still held su low, so the start-up could not fire. The ``startup`` bench at fast_hot confirmed it: su peaked at 1.1 mV and the bias started from leakage alone.
     - The start-up senses the loop current: a copy of it on pg against a weak sink, and an inverter that drives the pull-down on pg. Its on/off ratio is that of a PMOS current against picoamperes.
     - New bench ``deadstart``, own row ``startup_dead_loop``: every node of the loop held at the dead state with the supply up, at every corner. Covered.
   * - DR17
     - serious
     - vcasn and vcasp come from strong-inversion diodes and move the wrong way with temperature, so a node between an NMOS and a PMOS cascode keeps only about 15 mV of window at ff, 1.08 V, 85 C (estimated with stand-in devices).
     - None in the bias. The estimate used the bias devices as stand-ins for the served cascodes.
     - ``make crossings`` runs ff, 1.08 V, 85 C with wcs passives (``ac``, ``loops``, ``startup``, ``tuning``, extracted core). Results in the README.
   * - DR18
     - minor
     - At ss -40 C, M3 to M6 keep about 0.21 V across them against an estimated 0.16 V to 0.18 V of saturation voltage.
     - None. All four share the same VSD, so their ratios hold even in triode.
     - ``ac`` and ``startup`` at slow_cold. Covered.
   * - DR19
     - moderate
     - Scaling the first cut's slow_hot f0 by the lower bias current gave 689 kHz, below 700 kHz.
     - The bias resistor sets the 1 MHz code so that slow_hot and fast_cold keep like margins.
     - ``ac.f0_khz`` at every corner, extracted core. Covered.
   * - DR20
     - moderate
     - OTA_O's output pole is about 23 times f0, so about 6 MHz at the 250 kHz code and 2.2 MHz at code 0.
     - None. A fixed floor under OTA_O's tail would make H move with the code again (DR15). The pole is held above 10 MHz at every code that the trim picks, and the README gives the pole against the code.
     - Own rows ``output_pole`` and ``output_pole_trim_code`` (DR14). Covered at the trim's codes; below them the pole is stated, not gated.

Revision after the drawn core
-----------------------------

The plan's revision after the drawn core (supply rejection, the whole analog
IP drawn, the fourth-order channel) was read by one reviewer who had the
specification, the limits, the plan, the earlier findings and the project's
published results. Only the review runs quoted in the plan were simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - DR21
     - serious
     - Two sections at Q code 0 lose about 28 dB at mid band, and lifting each section's gain fivefold costs THD, the output pole and noise.
     - Each section near 0 dB at its own centre, about -6 dB at mid band, unless the core pairs are linearised.
     - Fourth-order ``tone`` at every corner, ``noise`` at tt and slow_hot, mid-band gain. Not built yet (fourth-order channel).
   * - DR22
     - serious
     - The upper pole pair needs 1196 kHz, and code 31 gives 1056.1 kHz at slow_hot.
     - Section 1, which carries the upper pair, runs on 5 pF capacitors.
     - Own row on section 1's f0 at code 31, slow_hot, at least 1.25 MHz. Not built yet (fourth-order channel).
   * - DR23
     - moderate
     - A cascoded OTA_O mirror sized for 0.2 V to 0.25 V a device leaves saturation at 1.08 V once ``out`` swings above ``vcm``, and the rejection then fails at slow_cold only.
     - The mirror and its cascodes sized like the copies' cascoded sources, about 80 mV to 100 mV a device.
     - ``psrr`` at slow_cold with ``out`` held 30 mV above ``vcm`` (``--at outmv=30``, every block extracted, the macro with the tails at their OTAs): held at 30 mV, rejection 28.78 dB at f0 and 56.52 dB at 10 kHz against 29.17 dB and 49.91 dB without the shift; the ``psrr`` post script prints the VSD of OTA_O's mirror devices and cascodes, 187 mV to 282 mV, at least 99 mV above their saturation voltage (README "Supply rejection"). ``loops`` at slow_cold runs in the sign-off run with ``out`` at its own offset; it was not run with the shift.
   * - DR24
     - moderate
     - A rejection read against the band-pass gain at 10 kHz asks for -80 dB, and no code was named.
     - The gain from ``vdd`` to ``out - vcm`` at least 40 dB below the band-pass gain at f0, at the 1 MHz code and Q code 3, read at f0 and at 10 kHz.
     - Own rows ``psrr_f0`` and ``psrr_10k`` at every corner, ``psrr`` bench. ``psrr_10k`` met (40.65 dB worst, slow_hot); ``psrr_f0`` missed after three recorded attempts and listed in ``signoff/pending`` (28.45 dB worst at fast_hot on the macro with the tails at their OTAs and the series resistor banks, 33.25 dB with the bank beside the core).
   * - DR25
     - moderate
     - In fourth order the supply paths of the two sections add.
     - Every path budgeted at -46 dB a section, the rejection rows held in fourth order.
     - ``psrr`` rows of the fourth-order configuration. Not built yet (fourth-order channel).

Revision after the drawn macro
------------------------------

The plan's revision after the drawn macro (every tail bank moved into the
core beside its own pair) was read by one reviewer who had the specification,
the limits, the whole plan, the earlier findings and the project's published
results and netlists. The reviewer ran single devices on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - DR26
     - serious
     - Devices of unlike geometry do not ratio on one gate line: against a 4 um / 4 um diode a 1 um / 4 um finger carries 0.51 to 0.87 of its share and one 26 um stripe 2.35 to 4.31 times its share, so OTA_O drawn as one stripe a step would take about three times its current, and sub-unit stripes in OTA3's products would make Q step between codes.
     - Every device on every tail gate line, its diode included, is a 4 um / 4 um stripe. The reference diode has 13 stripes on one PMOS stripe of the bias, OTA3's and OTA_A's banks sit on ``ibq``, whose 52-stripe diode takes (q + 1) such PMOS stripes, and OTA_O's bank on ``ibo``, whose 2-stripe diode takes one, so a stripe there carries 6.5 units.
     - ``dac_step_error`` at every corner with each tail's ratio to OTA1's printed (``signoff/salquad_dac.toml``): 0.0027 steps worst, t2, t3 and ta within 0.0003 of OTA1's tail, ``cfb`` at 2.0000, and OTA_O's at 5.95 to 6.31 of the intended 6.5, because its stripes run in moderate inversion near the edge of saturation (README). ``tuning_q_shift`` 3.69 % and ``q_mismatch`` 0.918 to 1.011 met. Covered.
   * - DR27
     - moderate
     - Drawn as 4 um stripes the revision's banks come to about 1,272 devices for the top, about 1,850 s of CI, and two sections near 3,500 s.
     - Banks of (code + 2) stripes on scaled lines, one bank cell placed seven times (the current follower takes two): 45 extracted devices a bank and 106 for the reference, 421 in all with dummies and switch fingers, under 500.
     - Extracted device counts in the README: 45 a bank (dummies and switch fingers included), 421 for the seven banks and the reference, 1,192 for the top with the series resistor banks. ``.ci/run`` wall time in the README. Covered.
   * - DR28
     - moderate
     - A bank row longer than the core puts about 46 fF of wire on t3 before its drain nets, so a 50 fF limit fails.
     - Each bank is one row beside its OTA, at most 100 fF on every tail net with every switch on, and the top at most 150,000 um2.
     - Each tail net's extracted capacitance with its switched drain nets in the README, read from ``signoff extract``: 41.6 fF to 87.5 fF with every switch on; the top 145,706 um2. Own row ``thd_margin`` (``tone`` at the 1 MHz code, every corner) met at -52.4 dBc worst (fast_cold), and ``thd_high_q`` (Q code 0) -53.4 dBc at tt. Covered.
   * - DR29
     - moderate
     - A switch on the two fixed units does not power a section down: the Q legs, the reference diode and the fixed legs of the current follower and OTA_O keep OTA3 and OTA_A running while n1, n2 and X have no DC path.
     - One pin ``pd`` opens every leg (the fixed legs by their own switch, every code bit through a gate with ``pd``), holds ``ib``, ``ibq`` and ``ibo`` at the source line, holds ``pg`` at ``vdd`` and the beta multiplier's ``ng`` at ``vss``, and keeps the start-up quiet, so the bias, its copies and the vcm generator stop.
     - Own rows ``pd_current`` (supply current with ``pd`` asserted, 0.039 uA at tt, figures at every corner in the README) and ``pd_start`` (band-pass gain back within 2 dB within 20 us of ``pd`` released, 4.31 us worst at slow_cold). Covered.
   * - DR30
     - moderate
     - A step-error row read from f0 measures the code's compression, 47.3 kHz a step at the low codes against 29.5 kHz at the top ones.
     - The bank cells keep their own configuration, and the step error is read from the tail currents.
     - ``dac_step_error`` on the bank cells at every corner (``signoff/salquad_dac.toml``), read from the tail currents. Covered.

Found at the crossings
----------------------

This finding came from a run at the crossings, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - DR37
     - moderate
     - At ff, 85 C with wcs passives the fixed series rppd advances the phase more as f0 rises, and Q moves 11.4 % from 250 kHz to 1 MHz.
     - A series bank of (code + 4) units.
     - Own row ``q_shift_crossing``, 2.00 % worst. Covered.

The I/Q mixer of the later release
----------------------------------

The plan's section on the I/Q mixer after the fourth-order channel and the
phase of the chain was read by one reviewer who had the specification, the
limits, the whole plan, the earlier findings and the project's README,
datasheet and core netlists. Nothing of the mixer is built yet, so every
test below is still to come.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - DR31
     - serious
     - The mixer's NMOS switches sit near threshold at the slow corners (VGS 0.51 V to 0.57 V), and a 1 um / 0.13 um switch has 84 kohm at slow_cold, more than an 80 kohm path resistor.
     - Switches sized at slow_cold for 5 % of R with ``out`` 30 mV above ``vcm``, or gates lifted above ``vdd``, with the on-resistance counted in R.
     - Conversion gain and phase rows at every corner, with ``out`` held 30 mV above ``vcm`` at slow_cold. Not built yet (I/Q mixer).
   * - DR32
     - serious
     - A node shared between one resistor and the switches hands charge from path to path every period, which scales I + jQ by 1 / (1 + a + j a) and moves the phase by several degrees with rppd and the junctions.
     - Each path has its own resistor after its switch, and the switches sit at ``out``.
     - The phase row at every corner and its spread over the passives' corners. Not built yet (I/Q mixer).
   * - DR33
     - serious
     - Four paths pass every odd harmonic by 1/n, so the chain rejects the excitation's third harmonic by 38.6 dB in fourth order and 18.6 dB in second order.
     - Eight paths weighted 1 : sqrt 2 : 1, or a stated limit on the excitation's harmonics, with rejection rows at 3 f0 and 5 f0.
     - Rejection rows at 3 f0 and 5 f0 in second and fourth order. Not built yet (I/Q mixer).
   * - DR34
     - moderate
     - The phase budget took the worst trim error as drift; the drift from 27 C is at most 1.18 %, and the mixer's window weighting adds its own share.
     - The drift budgeted from the calibration temperature, with the mixer's terms in the sum.
     - The chain's phase over temperature after a calibration at 27 C. Not built yet (I/Q mixer).
   * - DR35
     - moderate
     - A short baseband time constant leaves ripple on I and Q that an ADC not locked to the excitation clock aliases, and a sampler's load costs gain.
     - N R C of 16 us, outputs read at the window boundaries or through a buffer, the ADC's input stated.
     - A ripple row on I and Q, and the gain row with the stated ADC load. Not built yet (I/Q mixer).
   * - DR36
     - moderate
     - A gap made by delaying each turn-on moves the window's centre, and a binary 2-bit count changes both bits at once, so skew closes a switch out of turn, which neither an RTL bench nor static timing sees.
     - A Johnson or one-hot sequence, gaps symmetric about each window, and a gate-level bench with the flow's delays.
     - Gate-level bench of the phase logic, and the phase row at every corner. Not built yet (I/Q mixer).

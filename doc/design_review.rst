Design review
=============

The plan was reviewed before design work by reading its cases through by hand,
and the faults found were fixed in the plan before any circuit was drawn. The
table keeps each finding with its severity, the fix, and the test or run that
covers it in this project. A finding whose test is not built yet says so.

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
     - Every filter bench drives the inputs from ``vcm``. The crossing run at vcm - 50 mV and vcm + 50 mV is not run yet.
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
     - ``ac.f0_khz`` at every corner. Run, and missed at fast_cold (see the design failures), so the row is pending.
   * - DR9
     - moderate
     - With Gm_o = 200 uS the output pole is 10.0 MHz to 10.6 MHz at slow_hot.
     - Gm_o = 300 uS.
     - The output pole printed by ``loops`` (``out_pole_mhz``) at every corner. Covered.
   * - DR10
     - moderate
     - Offset between OTA3 and OTA1 holds OTA3 off balance and makes HD2 near -39 dBc at -40 C under mismatch.
     - σ(Vos3 - Vos1) held to 1.5 mV by pair and mirror area.
     - The tone bench over ten mismatch samples at slow_cold and fast_cold, a recorded make target. Not run yet.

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
     - OTA_A's tail is a copy of OTA3's bank, so Ii follows OTA3's tail at every code and Q code. H then follows gm3 and is 1 only at Q code 3 and the 1 MHz code: the tone bench gives -11.9 dB at f0 code 2 and -10.0 dB at Q code 0 at tt (schematic, the run of the results table in the README). The fixed output OTA keeps the output pole in place.
     - Own rows ``thd_low_code`` and ``thd_high_q``: the tone bench at f0 code 2 (about 270 kHz at tt) and at Q code 0, 10 mV, at tt. Covered.
   * - DR12
     - serious
     - The configuration of kind models judges the schematic, so layout parasitics that move Q go unseen on the rows that the specification binds on the extracted core.
     - A configuration of kind analog for ``salquad_core`` runs the ac, trim, tone, noise and model rows with the extracted core inside the whole circuit, with DRC and LVS.
     - Not built yet. The layout and its configuration stand in the pending list.

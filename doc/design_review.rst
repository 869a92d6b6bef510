Design review
=============

The plan was reviewed by hand calculation before any design work. Each finding
below is given with its failing case, its severity, the fix that the design
carries and the test or run that now covers it. Runs named ``signoff run`` are
``signoff run signoff/lumba.toml`` on the schematic netlists, and their figures
are in build/signoff/lumba/spec/table.md after the run.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 load and second stage leave the input pair in triode at
       VIN = 1.2 V at ss_cold, so gain, loop and wake fail there.
     - serious
     - M3, M4 and M6 are pfet_01v8_lvt. M3 and M4 are 40 um2 each, not 80,
       because a larger mirror gate put its pole under the crossover (see the
       design notes). M6 has a pfet_01v8 header.
     - dc_gain, unity_gain_bandwidth and phase_margin at vcm 1.2 V and ss_cold
       (``signoff run``, 68.3 dB, 16.4 MHz, 85 deg), the operating-point table
       at ss_cold (``make op``, vcm 0.975 V), and sleep_current at ff_hot. An
       op run at ss_cold and vcm 1.2 V gave M1 a VDS of 0.23 V against a VDSAT
       of 0.045 V. It was run once by hand and is not in the committed table.
   * - R2
     - A transmission gate in the Cc branch stops conducting near mid-rail at
       ss_cold, and the phase margin falls below zero near 0.9 V.
     - serious
     - No switch in the compensation branch. Cc and Rz stay connected, and Cc
       is isolated in sleep by the M3, M4 and M6 headers and the M5 and M7
       footers.
     - unity_gain_bandwidth and phase_margin at vcm 0.75, 0.975 and 1.2 V at
       every corner (``signoff run``). A one-off run of the loop and dcgain
       benches at four crossings (ff at 1.62 V and 85 C with R and C low, ss
       at 1.62 V and -40 C with R and C low, ff at 1.98 V and 85 C with R and
       C high, ss at 1.62 V and 85 C with R and C high), at the three vcm
       values, gave at least 12.9 MHz, 63.1 deg and 68.0 dB. It was made with
       ``signoff sim`` from a configuration of those corners that is kept
       outside the project, and is not part of CI.
   * - R3
     - Footers under M5 and M7 but none under M8 cut the mirrored currents by
       about 35%, and GBW at ss_cold falls below 10 MHz.
     - serious
     - M8 has its own footer (nfet_01v8 W=1 L=0.15), and the M5 and M7 footers
       are 4 and 16 times it, at the same current density.
     - unity_gain_bandwidth at ss_cold (13.7 MHz), active_current (64.0 uA at
       tt) and the operating-point table (``make op``), where the tail reads
       9.96 uA at tt.
   * - R4
     - With CLK stopped a few edges after PD rises, a synchronous sleep entry
       never completes and VDDA stays near 60 uA.
     - serious
     - A PD rise clears the sequencer's outputs asynchronously, and the hold
       block orders sleep entry from PD by gate delays: the amplifier turns
       off, then the hold switch opens, then the bias is removed.
     - sleep_current from the supply bench with CLK stopped 20 ns after PD
       rises (0.72 nA at ff_hot), ``make seq-smoke`` and ``make seq-tb`` (PD
       rise with CLK stopped). The logic bench around the model is not built
       yet and is listed as pending.
   * - R5
     - A 16-cycle BIAS state is shorter than the reference settling at
       ss_cold.
     - minor
     - N1 was kept at 32 until the startup bench showed 0.20 us at ss_cold.
       The warm counts are now N1 = 16 (0.5 us) and N2 = 48.
     - startup_time (0.20 us at ss_cold) and wake at ss_cold (0.74 us), both
       ``signoff run``.
   * - R6
     - A retention limit taken from a 2 mV droop would turn the 100 us wake
       into a cold one, which cannot meet READY by 2.5 us.
     - minor
     - Droop budget of 150 mV, long-channel nfet_01v8 hold switch (W=1 L=2),
       retention limit of 6400 cycles, cold flag cleared only at READY.
     - wake at ff_hot (0.68 us, ``signoff run``) and ``make seq-tb``
       (retention at RETAIN less and more 20 cycles). A scratch run at ff_hot
       showed VBN_S 48 mV below its operating point after 85 us asleep.
   * - R7
     - The default reltol of 1e-3 cannot resolve 1 mV at 1.2 V.
     - minor
     - reltol = 1e-4 for every run, set in signoff/lumba.toml, and a 2 ns
       maximum step in the wake bench.
     - wake (``signoff run``) and the known-answer tests of
       scripts/measure.py and scripts/wake_figures.py (``make unit``).
   * - R8
     - With VIN = 1.2 V before sleep Cc holds its final charge, and the wake
       reads about 50 ns fast.
     - minor
     - The wake bench is awake at VIN = 0.75 V and steps VIN to 1.2 V in
       sleep.
     - wake (``signoff run``).
   * - R9
     - A sleep average that starts at entry includes the entry recharge.
     - minor
     - The supply bench averages from 30 us after entry over 55 us.
     - sleep_current (``signoff run``).
   * - R10
     - A load mirror gate pulled to VDDA in sleep makes M1 alone drive X at
       release and VOUT overshoots.
     - minor
     - M3 and M4 are cut by matched headers and their gate is never pulled.
       The gate is not held at ff_hot, where leakage through M2 and the tail
       brings it to 0.06 V in 85 us (see the design notes).
     - wake at every corner (``signoff run``).

Second review cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The retention count needs CLK through sleep, while sleep_current is
       taken with CLK stopped and the sequencer's digital supply is neither a
       pin nor counted. A user who stops CLK freezes the count, and a long
       sleep is then taken as warm.
     - serious
     - Not fixed yet. The held-level retention sense in the hold block and the
       digital supply pin are still to come.
     - Listed as retention_sleep in signoff/pending.
   * - S2
     - A cold wake after reset keeps the hold switch open through BIAS, since
       release is the only control of both the switch and AMP_EN, so VBN_S
       starts at 0 V at release.
     - serious
     - The sequencer has a precharge output, asserted only in the BIAS state
       of a cold wake, and the hold block closes the hold switch on release
       or precharge. AMP_EN still follows release alone.
     - cold_ready_after_settle, a row of signoff/lumba.toml on the wake
       bench's cold wake after reset (2.81 us at ss_cold, ``signoff run``),
       and ``make seq-smoke`` (precharge in the cold BIAS state only).

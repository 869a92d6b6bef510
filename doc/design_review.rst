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
       (``signoff run``, 73.8 dB, 12.9 MHz, 79.0 deg), the operating-point table
       at ss_cold (``make op``, vcm 0.975 V), and sleep_current at ff_hot. An
       op run at ss_cold and vcm 1.2 V gave M1 a VDS of 0.23 V against a VDSAT
       of 0.045 V. It was run once by hand and is not in the committed table.
   * - R2
     - A transmission gate in the Cc branch stops conducting near mid-rail at
       ss_cold, and the phase margin falls below zero near 0.9 V.
     - serious
     - No switch in the compensation branch. Cc and Rz stay connected, and Cc
       is isolated in sleep by the M3, M4 and M6 headers, the M5 and M7 drain
       switches and, since M3 below, the output switch outside the loop.
     - unity_gain_bandwidth and phase_margin at vcm 0.75, 0.975 and 1.2 V at
       every corner (``signoff run``), and the loop and dcgain benches at the
       corner crossings of doc/crossings.rst (``make crossings``, outside
       CI).
   * - R3
     - Footers under M5 and M7 but none under M8 cut the mirrored currents by
       about 35%, and GBW at ss_cold falls below 10 MHz.
     - serious
     - M8 has its own switch (nfet_01v8 W=1 L=0.15), and the M5 and M7
       switches are 4 and 16 times it, at the same current density. Since
       V6 all three sit in the drains.
     - unity_gain_bandwidth at ss_cold (10.96 MHz on the extracted core),
       active_current (60.0 uA at tt) and the operating-point table
       (``make op``).
   * - R4
     - With CLK stopped a few edges after PD rises, a synchronous sleep entry
       never completes and VDDA stays near 60 uA.
     - serious
     - A PD rise clears the sequencer's outputs asynchronously, and the hold
       block orders sleep entry from PD by gate delays: the amplifier turns
       off, then the hold switch opens, then the bias is removed.
     - the wake bench, which stops CLK just after the PD rise (entry rows and
       held_vbn), ``make seq-smoke`` and the logic bench around the model (logic_bench,
       PD rise in every state with CLK stopped).
   * - R5
     - A 16-cycle BIAS state is shorter than the reference settling at
       ss_cold.
     - minor
     - The BIAS state was kept at 32 cycles until the startup bench showed
       0.20 us at ss_cold. The counts are now 8 cycles of BIAS, 8 of CONNECT
       and READY at 48.
     - startup_time (0.20 us at ss_cold) and wake at ss_cold (0.77 us), both
       ``signoff run``.
   * - R6
     - A retention limit taken from a 2 mV droop would turn the 100 us wake
       into a cold one, which cannot meet READY by 2.5 us.
     - minor
     - Droop budget of 150 mV and a long-channel nfet_01v8 hold switch
       (W=1 L=2). The retention count and cold flag were later removed (M1),
       since CONNECT restores even a discharged line before release.
     - held_vbn at ff_hot (-77 mV after 100 us), wake at ff_hot (0.71 us).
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
       The gate still drifts by leakage through the input pair, and its held
       error is judged as in M3.
     - wake and held_mirror at every corner (``signoff run``).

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
     - Closed by M1 and M2 below. The sequencer keeps no state through sleep,
       and its supply is the VDDD pin, counted in both current rows.
     - wake and supply (``signoff run``), the logic bench (logic_bench).
   * - S2
     - A cold wake after reset keeps the hold switch open through BIAS, since
       release is the only control of both the switch and AMP_EN, so VBN_S
       starts at 0 V at release.
     - serious
     - The precharge output is gone. Every wake has a CONNECT state, in which
       the hold switch is closed while the OTA is still off, before release.
     - cold_ready_after_settle on the wake after power-up reset (margin
       0.69 us at ss_cold, ``signoff run``).

Review of the first cut
-----------------------

The first cut was reviewed from its netlists and wake records, from the
sequencer synthesized onto the kit's hd cells and from a leakage transient of
one hd flop. Figures below are from ``signoff run signoff/lumba.toml``, with
the OTA as its extracted layout and the other blocks as schematics, unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The sequencer keeps a retention count and a cold flag through sleep,
       so it needs CLK there, and the wake after reset waits 64 cycles before
       release and 160 before READY (5.07 us).
     - serious
     - One schedule for every wake (BIAS, CONNECT, SETTLE, READY, counted from
       PD seen low), no state kept through sleep. The wake bench stops CLK from
       the PD rise to the PD fall.
     - wake, ready_time, cold_ready_after_settle and reset_ready_after_settle
       at every corner (settling 0.72 to 0.77 us, READY at 1.55 us), and
       the logic bench (logic_bench) with CLK stopped and restarted at points through sleep.
   * - M2
     - The sleep current leaves out the sequencer, whose 33 flops and 140
       cells leak on the order of the 100 nA limit.
     - serious
     - The sequencer has its own supply pin VDDD. The supply bench simulates
       the flow's routed netlist of the RTL on the kit's hd cells (58 logic
       cells, 11 flops, with tap and fill cells) as transistors, and both
       current rows count VDDA and VDDD.
     - sleep_current (11.6 nA at ff_hot, of which VDDD 10.7 nA) and
       active_current (60.0 uA at tt, of which VDDD 0.48 uA).
   * - M3
     - The hold network holds neither the load mirror gate nor Cc, because
       the ADC's reset of VOUT pulls INN, X and the mirror with it, and the
       footers kick VBN_S up 0.43 V at sleep entry.
     - serious
     - A transmission gate outside the loop cuts OUT from the VOUT pin in
       sleep, and M5, M7 and M8 are switched in their drains. The mirror and
       X still drift by leakage through the input pair. Their limits come
       from the amplifier's settling budget after release (design notes).
     - held_vbn, held_mirror and held_cc at every corner, for sleeps entered
       at 0.75 V and at 1.2 V (worst -88, +527 and -233 mV), and
       ``make hold-sensitivity``.
   * - M4
     - The release kicks VOUT far past its final value (1.78 V on the way to
       0.75 V at ff_hot).
     - minor
     - The output switch keeps the load off OUT until release. The wake
       bench prints the overshoot of every wake. The wake after reset still
       overshoots by 0.91 V at ff_hot and the wake from 1.2 V by 0.53 V at
       ss_cold, with settling inside 0.81 us. No row judges overshoot.
     - wake (overshoot_mv, cold_overshoot_mv, reset_overshoot_mv printed).
   * - M5
     - The wake time is set by a wait, not by the amplifier.
     - minor
     - The counts follow the records: BIAS 8 cycles over a reference start-up
       of 0.20 us at ss_cold, CONNECT 8 cycles over a line charge of about
       0.1 us, and READY at 48 cycles. The amplifier's own part, from release
       to settled, is printed.
     - startup_time (0.20 us at ss_cold), startup_mismatch (0.19 us worst of
       30 samples), wake (ota_settle_us 0.21 us at ss_cold).
   * - V1
     - The sequencer's leakage is a large share of the sleep limit.
     - serious
     - The sequencer is simulated as the kit's cell transistors, and the
       supply bench prints the split between VDDA and VDDD.
     - sleep_current (VDDA 0.94 nA and VDDD 10.7 nA at ff_hot).
   * - V2
     - A clock running through sleep into the flops costs microamperes.
     - serious
     - CLK passes one nand2 that the clear closes before it reaches any flop.
       The supply bench keeps CLK running through sleep, and the wake bench
       stops it.
     - sleep_current with CLK running at 32 MHz, wake with CLK stopped, and
       the logic bench (logic_bench, no gated clock edge while PD is high).
   * - V3
     - A sequencer cut from VDDD in sleep would wake in an unknown state.
     - serious
     - Not applicable: VDDD is not gated, because the clock gate leaves the
       ungated sequencer at 10.7 nA at ff_hot.
     - sleep_current.
   * - V4
     - A switch in the compensation branch costs either phase margin or held
       charge.
     - serious
     - The switch is outside the loop, in series with the ADC's 200 ohm, so
       the loop needs no change to Rz. A wake awake at 1.2 V before its sleep
       and the loop rows at vcm 0.9 V are added.
     - wake_from_high (0.80 us at ss_cold), the held rows from 1.2 V,
       unity_gain_bandwidth_mid and phase_margin_mid (11.12 MHz at ss_cold,
       60.8 deg at ff_hot).
   * - V5
     - RST_N while awake gives no PD edge, and the hold switch opened before
       AMP_EN fell.
     - minor
     - The hold block delays only the falling edges. The hold switch stays
       closed until a delayed copy of the amplifier enable has fallen, and the
       bias until a delayed copy of the hold switch gate has, whichever input
       starts the entry. The wake bench asserts RST_N while awake.
     - entry_hold_order and entry_bias_order over every sleep entry by PD or
       RST_N (5.7 and 10.3 ns at ff_hot), reset_ready_after_settle.
   * - V6
     - A few nanoseconds of delay cannot keep the footers' kick off VBN_S.
     - minor
     - M5, M7 and M8 are switched in their drains.
     - held_vbn (-55 to -77 mV after 100 us, from the droop alone).
   * - V7
     - With CLK running in READY the flops take about 15 uA.
     - minor
     - A latch clock gate stops the sequencer's clock in READY.
     - active_current (VDDD 0.48 uA at tt), the logic bench (logic_bench).
   * - V8
     - The synthesized netlist has no clock or hold buffers, which the flow
       adds.
     - minor
     - The supply bench simulates the flow's routed netlist, with its clock
       tree, port buffers, tie, tap and fill cells, as the kit's cell
       transistors on VDDD.
     - sleep_current on the routed netlist (11.6 nA at ff_hot, VDDD 10.7 nA).
   * - V9
     - The load mirror's gate-to-VDDA error shows the drift of its floating
       sources.
     - minor
     - The held error of the mirror is its gate-to-source voltage.
     - held_mirror.

Review of the first release
---------------------------

The first release was reviewed from its netlists, wake records and signoff
tables, and the plan of the low-power speed by reading and hand calculation.
Figures below are from ``signoff run signoff/lumba.toml`` with the OTA core
as its extracted layout and the other blocks as schematics, unless another run
is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At a quarter of the tail the low-power crossover is about
       gm1/(2 pi Cc), which follows 1/(RC) and falls to about 2.43 MHz at ff,
       85 C with R and C high.
     - serious
     - The low-power segments take 3 of the tail's 8 unit fingers and 10 of
       the sink's 48, chosen by measurement within 25 uA (design notes,
       section Speeds). The unit finger was halved to W=2 L=2 for that step.
     - unity_gain_bandwidth_lp and phase_margin_lp at every corner (2.90 MHz
       at ss_cold, 59.7 deg at ff_hot), active_current_lp (24.9 uA at tt),
       and the loop bench at lp = 1 at the corner crossings (doc/crossings.rst,
       outside CI).
   * - W2
     - Cc holds X - OUT, and VSG6 depends on the speed, so a wake at the other
       speed than the sleep's starts with an error on Cc that the slower tail
       must repay.
     - minor
     - The wake bench changes LP in the middle of the sleep, in both
       directions, and the held, settling and READY rows apply to those wakes.
       The low-power READY count of 64 lies after the slowest of them.
     - wake_full_to_lp (0.95 us at ss_cold, READY 1.10 us after it),
       wake_lp_to_full (0.83 us at ss_cold, READY 0.72 us after it) and their
       held rows. The error against the level that the wake settles to is
       printed as held_cc_final_mv (design notes).
   * - W3
     - M8 was drawn in the bias block, away from the tail and sink that
       mirror it, so a threshold step between blocks moves every current.
     - minor
     - M8 and its drain switch are in lumba_ota, drawn in the middle of the
       row of unit fingers, with each segment split over both sides of it.
       lumba_bias keeps the pfet slave and its switches. M8 is two fingers of
       the same unit, since a single W=4 finger ran every segment about 12%
       low in crossover (design notes).
     - the crossover rows on the extracted core, offset_sigma and
       offset_sigma_lp (0.80 and 0.88 mV on the extracted core), and
       startup_mismatch (0.19 us).
   * - W4
     - On the extracted core the phase margin was 58.5 deg at ff_hot and the
       crossover 10.96 MHz at ss_cold, too close to the limits for the wiring
       of the drawn macro.
     - minor
     - The full-speed sink went from 40 to 60 uA and M6 to W=108 L=1.2, a
       shorter channel that keeps its gate at X small. Every candidate
       tried is listed with its active current in the design notes.
     - unity_gain_bandwidth_margin and phase_margin_margin at every corner
       and vcm (13.2 MHz at ss_cold, 67.8 deg at ff_hot), active_current
       (81.2 uA at tt).
   * - W5
     - The first wake after power-up overshoots by 0.92 V at ff_hot, and no
       row judges it.
     - minor
     - None in the circuit. The overshoot is printed for every wake and the
       datasheet states its worst figure at each speed.
     - cold_overshoot_mv of the wake bench (923 mV at ff_hot at full speed,
       1134 mV at ff_hot at low power), in the datasheet.

Review of the second release
----------------------------

The second release was reviewed from its netlists, wake records and signoff
tables, and its macro was placed in a small top level through the stock ORFS
sky130hd flow as a chip team would place it. The plan of the third release was
then reviewed by reading and hand calculation. Findings T4, T8, T11 and T12
belong to the fast wake, which is not built yet, and stand on signoff/pending.
Figures below are from the runs named in each row. The client rows are those of
``signoff run signoff/lumba_macro_lib.toml``, whose client bench places the
macro in a small top level through the stock flow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The layout's lower left was at (-2, -7) and the LEF said ORIGIN 2 7.
       OpenROAD applies the ORIGIN and the flow's GDS merge does not, so the
       merged macro lay 2 um left of and 7 um below the routing, with every
       pin open.
     - serious
     - The outline runs from (0, 0) to (211, 76) and the LEF has ORIGIN 0 0.
     - client_open_pins and client_obstruction_overlap (0 and 0 um2, client
       bench of ``signoff run signoff/lumba_macro_lib.toml``), and the planted fault
       macro_origin.patch, which moves the macro back by (-2, -7) and leaves
       12 of the 13 pin shapes open.
   * - T2
     - The supplies were small met5 patches under obstruction, so pdngen's
       macro grid found no shapes (PDN-0232, then PDN-0233).
     - serious
     - VDDA, VSSA and VDDD are met4 stripes from the bottom edge to the top
       edge, each a LEF pin along its length, and the views carry a pdngen
       fragment (layout/lumba_macro_pdn.tcl) with a macro grid from met4 to
       met5.
     - client_supply_misses (0) and client_route_violations (0), client
       bench.
   * - T3
     - With no Liberty view STA read PD's capacitance as 0 and had no arc
       from CLK to READY.
     - serious
     - A Liberty file per corner, characterised from the extracted macro
       (scripts/liberty.py, ``make liberty``).
     - ``signoff run signoff/lumba_macro_lib.toml``: its liberty checks, the
       rows liberty_arcs (2.4% at ss_cold), liberty_capacitance (1.0% at tt)
       and ready_transition (1.24 ns at ss_cold) with the planted
       halved_ready_delay, and the client rows client_ready_slack (28.3 ns)
       and client_pd_capacitance (65.6 fF).
   * - T4
     - The hold switch's gate is (connect or the delayed amplifier enable), so
       in a wake that releases the OTA first it would close about 10 ns after
       release onto a VBN_M still at 0 V.
     - serious
     - Not built yet: the gate from connect alone, delayed on its fall.
     - signoff/pending (hold_gate_connect).
   * - T5
     - The stock grid names only VDD, VPWR, VPB, VSS, VGND and VNB, so VDDA,
       VDDD and VSSA floated, and a loose pattern would tie VDDA to the
       digital supply.
     - serious
     - The pdngen fragment connects VDDD to VDD, VSSA to VSS and VDDA to a
       net of its own, by the instance's exact name and each pin's exact name.
       The chip's domain names VDDA as a secondary power net.
     - client_supply_misses (0), client bench.
   * - T6
     - The sequencer's met5 straps and the met1 to met5 edge straps closed
       met5 over the whole macro in Magic's LEF.
     - serious
     - The sequencer's grid stops at met4 (flow/pdn.tcl), the edge straps at
       met3, and the build refuses a macro with via4 or met5. The LEF closes
       met5 over the input pair and Rz alone (scripts/lef_keepout.py).
     - client_obstruction_overlap (0 um2) and client_drc (0 items), client
       bench, and the flow's rows of the sequencer.
   * - T7
     - The area budget of 9,000 um2 was smaller than the blocks as placed.
     - serious
     - This release keeps the 211 x 76 um outline (16036 um2). The smaller
       floorplan waits for the re-floorplan after the fast wake.
     - the macro's size, written into the README and datasheet from its LEF.
   * - T8
     - The wake budget counted the synchroniser twice differently and had no
       low-power column.
     - serious
     - Not built yet: the fast wake's rows at both speeds.
     - signoff/pending (fast_wake_rows).
   * - T9
     - The flow's KLayout deck flagged 8 items in the macro, each a narrow
       wire joined to metal wider than 3 um.
     - minor
     - The sequencer ring joins the ground strap through 1 um fingers, the
       bottom plates of Cc and CS1 take their wires on met2 through via2 in a
       landing, and the met4 over each top plate is fingers under 3 um.
     - client_drc (0 items on the merged top), client bench.
   * - T10
     - The macro stripped the labels of its copies of the kit's hd cells, so
       the chip's merge, which keeps the library's cell of each name, held a
       sequencer other than the one verified.
     - minor
     - The kit's cells stay exactly as the flow's library draws them, which
       the build compares, and labels come off the project's own cells only.
       Magic's antenna check runs on the macro.
     - DRC and LVS of ``signoff run signoff/lumba_macro.toml`` (847 devices),
       and ``make macro-antenna`` (no violation).
   * - T11
     - N0 = 8 leaves 5 ns over the reference start and line settling at
       ss_cold.
     - minor
     - Not built yet.
     - signoff/pending (reference_start_n0).
   * - T12
     - The low-power current of 25.31 uA with the sequencer's extracted cells
       has no saving against it in the plan.
     - minor
     - Not built yet: the clock stopped at its input gate in READY.
     - signoff/pending (active_current_lp_extracted_cells).
   * - T13
     - The met4 stripes cannot run the full height where the OTA's own met4
       lies.
     - minor
     - The stripes lie at x 68.2 and 109.2 (VDDA), 101.2, 157.1 and 174.15
       (VSSA) and 194.15 (VDDD), where the OTA has no met4, so none of its
       runs moved.
     - DRC and LVS of ``signoff run signoff/lumba_macro.toml``, and the
       client bench.
   * - D1
     - The documents matched the model to the macro under a clear held from
       time zero, and asked for no power-up clear.
     - minor
     - The model section states the clear-edge rule, the RST_N pin rows the
       power-up rule.
     - none (documents only)

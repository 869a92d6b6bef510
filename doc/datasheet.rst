LUMBA duty-cycled ADC input buffer
==================================

LUMBA is a unity-gain input buffer for the SAR ADC of a SKY130 microcontroller,
delivered as a hard macro. The ADC powers it only around each conversion. When
PD falls, the buffer wakes from sleep and its output settles to within 1 mV of
its input, and READY rises once the output has settled. Asleep it draws a few
nanoamperes from VDDA and VDDD together, with CLK running or stopped. It drives
the ADC's 2 pF sampling capacitor behind a 200 ohm switch, from a source of up
to 1 kohm. The LP pin selects one of two speeds for each wake: full speed, or a
low-power speed with an active-current limit of 25 uA and a lower loop
bandwidth. The
electrical characteristics below give each figure with its run and source.

The buffer is a two-stage Miller OTA with an nfet_01v8_lvt input pair,
biased from a beta-multiplier reference through footed NMOS mirrors. The tail
and the second-stage sink are each split into a low-power segment, enabled at
both speeds, and the rest, enabled at full speed only. In sleep a hold network
cuts the OTA's output from the VOUT pin and keeps the tail and sink gate line,
the compensation capacitor and the load mirror near their operating charge, so
a wake-up only charges the reference nodes and the load. A sequencer on VDDD,
clocked at 32 MHz, orders every wake-up with one fixed schedule for each speed
and keeps no state through sleep.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 60

   * - Pin
     - Direction
     - Function
   * - VDDA
     - supply
     - analog supply
   * - VDDD
     - supply
     - supply of the sequencer, the chip's 1.8 V digital rail
   * - VSSA
     - supply
     - ground of both supplies
   * - VIN
     - input
     - buffer input
   * - VOUT
     - output
     - buffer output, into the ADC's sampling switch and capacitor
   * - PD
     - input
     - power-down, asserted high; sleep is entered at once on its rise
   * - LP
     - input
     - speed of the next wake, high for low power; a VDDD-level input,
       sampled once in each wake (see Speeds)
   * - CLK
     - input
     - sequencer clock, 32 MHz; it may run or stop while PD is high
   * - RST_N
     - input
     - reset, asserted low; asserted while awake it takes the macro to sleep.
       RST_N must be low, or PD high, while VDDD comes up. A power-up with
       neither fails, because READY can be high before VOUT settles, or over a
       disabled amplifier, until PD next rises.
   * - READY
     - output
     - high once VOUT has settled; cleared at once by PD or RST_N

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Condition
     - Min
     - Max
     - Unit
   * - VDDA and VDDD
     - 1.62
     - 1.98
     - V
   * - Temperature
     - -40
     - 85
     - C
   * - VIN (input common mode)
     - 0.75
     - 1.2
     - V
   * - CLK frequency
     - 32
     - 32
     - MHz
   * - Source resistance at VIN
     -
     - 1
     - kohm
   * - Load at VOUT, series resistance and capacitance
     -
     - 200 and 2
     - ohm, pF

VDDD may lie at either end of its range whatever the level of VDDA. The
corner crossings of doc/crossings.rst include VDDD at the opposite end to
VDDA.

Wake-up sequence
----------------

Every wake-up follows the same schedule from the fall of PD (or the rise of
RST_N with PD low). The sequencer counts CLK cycles after a two-flop
synchroniser. Only the SETTLE state depends on the speed.

.. list-table::
   :header-rows: 1
   :widths: 12 26 24 38

   * - State
     - Ends after
     - Time at 32 MHz
     - What happens
   * - SYNC
     - 2 CLK rises
     - 31 to 63 ns
     - PD passes the synchroniser, and LP is sampled
   * - BIAS
     - 8 cycles
     - 250 ns
     - the reference and the bias master start (BIAS_EN)
   * - CONNECT
     - 8 more cycles
     - 250 ns
     - the hold switch joins VBN_S to the bias master (CONNECT)
   * - SETTLE
     - 32 more cycles at full speed, 48 at low power
     - 1000 ns, 1500 ns
     - the OTA is enabled and the output switch closes (RELEASE)
   * - READY
     - PD or RST_N
     -
     - READY is high and the sequencer's clock is stopped

READY therefore rises 48 cycles after SYNC at full speed, 1.53 to 1.56 us
after PD falls, and 64 cycles after SYNC at low power, 2.03 to 2.06 us after
PD falls. The ready_time rows of the electrical characteristics give the
simulated figures. The sequencer needs no clock to enter sleep: a rise of PD or
a fall of RST_N clears every flop at once, and the hold block turns the OTA off
before it opens the hold switch, and that before the bias turns off. In sleep
CLK sees a single nand gate, which PD closes, so CLK may run or stop there.

Speeds
------

LP is sampled on the CLK rise that ends SYNC, the rise at which the
synchroniser's second stage first reads PD low. The speed taken there holds
until the next sleep, so a change of LP while awake, or while asleep, takes
effect at the next wake. LP enters the sequencer without a synchroniser of its
own. It must therefore be steady from the fall of PD until 100 ns after it,
which covers the sampling rise at 32 MHz.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * -
     - Full speed (LP low)
     - Low power (LP high)
   * - Tail and sink segments enabled
     - both
     - the low-power segment alone
   * - CLK cycles from SYNC to READY
     - 48
     - 64
   * - Active current limit, VDDA and VDDD
     - 160 uA
     - 25 uA
   * - Loop crossover limit
     - 10 MHz
     - 2.5 MHz

The reference and VBN_S do not depend on the speed, so the wake-up schedule up
to SETTLE is the same at both. The charge held on Cc does depend on it. Cc
holds the difference between the first stage's output and OUT, and the second
stage's gate-source voltage is lower at the low-power current. A wake at the
other speed than the one before the sleep therefore starts with a larger error
on Cc, which the low-power tail repays slowly. The rows of such wakes, in both
directions and at every corner, are given in their own table under the
electrical characteristics, with READY judged against their settling.

Electrical characteristics
--------------------------

The table gives every row of the specification and of the project's own
checks, with its limit and its least, typical (tt) and greatest value over the
corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).
Where a row is judged at several conditions (an input common mode, a level
before sleep), its typical value is the range at tt. The source names the circuit
that a figure comes from (the whole circuit, a part of it, one block alone, or
the model) and the netlist that its run reports, extracted where every block
of the run is simulated from its layout. The bench column names the bench of
``signoff run signoff/lumba.toml`` that made it, or, for a block alone, the
bench of that block's own configuration (signoff/lumba_iref.toml,
lumba_bias.toml, lumba_hold.toml and lumba_ota.toml). The rows whose source
is the whole macro come from ``signoff run signoff/lumba_macro.toml``, which
simulates the assembled macro, sequencer included, from its own layout.

The first four value columns are at full speed (LP low) and the next four at
low power (LP high). A row of signoff/lumba.toml named NAME_lp is the
low-power twin of the row NAME, and its figures stand in the low-power columns
of NAME's line, with its own limit. Where the twin is judged at other
conditions, these follow "low power" in the parameter. A dash marks a speed at
which the row is not judged. The wake rows at low power are those of a sleep
entered at low power. The design-margin rows (unity_gain_bandwidth_margin and
phase_margin_margin) hold the full-speed crossover and phase margin 10% and
5 deg over the specification's limits at every corner and input common mode.

The tables are generated by scripts/datasheet.py from the spec/values.csv and
records of those runs (``make datasheet`` after ``make test``), and are
included here from doc/datasheet_table.rst and doc/datasheet_changes.rst.
``make datasheet`` stops with an error where any of the runs is missing.

.. include:: datasheet_table.rst

The wake after power-up reset starts with Cc and the first stage's output at
their power-up state, not at a held charge, and VOUT overshoots before it
settles. The output settles before READY rises, which the
cold_ready_after_settle row judges. It is printed as cold_overshoot_mv and
stated above at its worst corner at each speed, and no row limits it. The wake
after power-up runs at the speed set by LP from power-up, which is low power in
the runs whose sleep is entered at low power (lphold 1).

The rows below judge a wake at the other speed than the one before the sleep.
Their held errors are taken against the level before the sleep.

.. include:: datasheet_changes.rst

The sleep and active currents are those of VDDA and VDDD together, and the
two rows under each give the share of each pin. The offset rows are judged on
the whole circuit with the extracted blocks. The specification asks for the
offset from a schematic mismatch run, and
``signoff sim signoff/lumba.toml offset --corner tt --schematic`` gives a sigma
of 1.47 mV at full speed and 1.70 mV at low power over the same 30 seeds. The
flow's rows come from its own slow and fast corners, and the logic rows from
Icarus, so neither has a corner of its own.

Real-number model
-----------------

model/lumba_amp_model.sv is a SystemVerilog model of the macro for the chip's
top-level simulations. It contains the sequencer's RTL, so PD, RST_N, CLK and
READY behave as in the macro once the clear (PD high or RST_N low) has been
raised by an event at or after time zero. vin, vout and vload are real ports in
volts. Neither pin may take its asserted value from a declaration initializer
(``logic pd = 1;`` or ``logic rst_n = 0;``). A clear held that way hides every
later event of the other pin while it lasts, and READY stays unknown, with vout
at 0 V, until the clear has fallen and PD next rises or RST_N next falls.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Port
     - Type
     - Function
   * - vin
     - real in
     - the input, VIN
   * - vload
     - real in
     - the level that the load holds while the output switch is open (0.0
       for an ADC that resets its sampling capacitor)
   * - clk, rst_n, pd, lp
     - logic in
     - CLK, RST_N, PD and LP
   * - vout
     - real out
     - VOUT
   * - ready
     - logic out
     - READY

The output is driven once the reference has started (T_REF_NS after BIAS_EN),
the tail and sink line is charged (T_LINE_NS after CONNECT, on the first wake
after power-up only) and the output switch has closed (T_SWITCH_NS after
RELEASE). It then follows dv/dt = 2 pi F_C (vin + VOS + kick - vout), limited
to SLEW_RISE and SLEW_FALL. After the switch closes, the rise is limited to
SLEW_RELEASE until the output first reaches its target. The kick starts at
V_KICK at the switch closing and decays as exp(-t / T_KICK). The release
figures are measured with the load reset to 0 V and the input at 1.2 V, so
they hold for a wake onto a reset sampling capacitor. The parameters come from
block runs of the model bench at each corner
(``signoff sim signoff/lumba.toml model --corner CORNER``). Their defaults,
held in the package lumba_amp_model_defaults at the head of the model's file,
are the figures at tt with the OTA core extracted. Each parameter has a twin
with the suffix _LP, used in a wake whose speed, the sequencer's full output,
is low power. The model's settling time is within 15% of the transistors' at
tt at each speed (the model_wake and model_wake_lp rows), and the model bench
gives 1.0% at full speed and 6.0% at low power at tt
(``signoff sim signoff/lumba.toml model --corner tt``). It was not run at the
other corners for this revision. At low power the transistors' output climbs at
the awake slew after a fast first step and overshoots by about 8 mV before it
settles, which the model's single pole does not follow, so the low-power kick
is zero and the error is larger than at full speed.

.. list-table::
   :header-rows: 1
   :widths: 20 40 13 13 14

   * - Parameter
     - Meaning
     - tt, full speed
     - tt, low power
     - Block run
   * - T_REF_NS
     - reference start-up, BIAS_EN to VBN_M within 1%
     - 115.2 ns
     - 115.2 ns
     - delays
   * - T_LINE_NS
     - line charge, CONNECT to VBN_S within 1% of VBN_M
     - 359.8 ns
     - 359.8 ns
     - delays
   * - T_SWITCH_NS
     - RELEASE to the output switch closed
     - 3.82 ns
     - 3.82 ns
     - delays
   * - SLEW_RISE_V_US
     - awake rising slew
     - 5.13 V/us
     - 1.96 V/us
     - slew
   * - SLEW_FALL_V_US
     - awake falling slew
     - 5.31 V/us
     - 1.92 V/us
     - slew
   * - F_C_MHZ
     - loop crossover in unity gain with the load
     - 17.12 MHz
     - 3.94 MHz
     - loop
   * - VOS_MV
     - output less input, no mismatch
     - -0.788 mV
     - 0.033 mV
     - offset
   * - SLEW_RELEASE_V_US
     - rise after the output switch closes on the reset load
     - 98.8 V/us
     - 28.2 V/us
     - release
   * - V_KICK_MV
     - output error from the line kick, at the switch closing
     - 59.1 mV
     - 0 mV
     - release
   * - T_KICK_NS
     - recovery time constant of that error
     - 56.9 ns
     - 11.6 ns
     - release

The delays, slew and release runs are decks in benches/model/, the loop and
offset runs are the loop and offset benches' own decks (the loop at an input
of 1.2 V, the wake's level), and the figures at tt are from
``signoff sim signoff/lumba.toml model --corner tt`` on the extracted OTA core.
VOS_MV is the systematic offset alone. A top-level simulation that needs a
random offset must set it from the offset sigma of the electrical characteristics.

Sequencer implementation
------------------------

The sequencer is placed and routed on sky130_fd_sc_hd by the stock
OpenROAD flow (``make flow``), timed at the slow (ss, 1.60 V, 100 C) and fast
(ff, 1.95 V, -40 C) corners with a 5% derate. CLK reaches only the nand clock
gate, and the clock tree lies after the latch clock stop. The supply bench
simulates the routed netlist, tap and fill cells included, as the kit's cell
transistors on VDDD. The sequencer's own testbench runs around the model in
Icarus, and its reset test counts the outputs left unknown after reset.

Macro outline and pins
----------------------

The macro is delivered as its GDS and a LEF abstract, both built by
``make layout``, with its outline's lower left at (0, 0) and ORIGIN 0 0 in the
LEF. The LEF is written by Magic from the GDS. Each pin is a shape on its own
metal in the top cell, and all other metal is obstruction. VIN and VOUT lie on
the left edge on met2, and the digital signals on the right edge on met3. VDDA,
VSSA and VDDD are met4 stripes, 1.6 um wide, from the bottom edge to the top
edge: VDDA at x 68.2 and 109.2 um, VSSA at x 101.2, 157.1 and 174.15 um, and
VDDD at x 194.15 um. The macro holds no met5, so the chip's met5 straps cross
it and land on the stripes of their own net.

The LEF closes met5 over the input pair and Rz. A strap there would couple the
chip's supply noise into X, the first stage's high-impedance output, and into
the compensation zero, and it would cover one half of the common-centroid pair
more than the other. The size, the area and the pin table below are generated
by scripts/datasheet.py from the LEF and included from
doc/datasheet_macro.rst.

.. include:: datasheet_macro.rst

.. figure:: lumba_macro_outline.png

   Outline of lumba_macro with every pin at its place, drawn from the LEF by
   scripts/macro_outline.py (``make datasheet``).

Placing the macro
-----------------

A chip's stock ORFS flow places the macro from its views with the settings
below, as the client bench of signoff/lumba_macro_lib.toml does (tests/cases/client,
``make client``). That bench routes a small top level with the macro, merges
its GDS and checks it with the flow's KLayout deck. Its figures are in the
electrical characteristics (the client rows).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Value
   * - ADDITIONAL_LEFS
     - build/layout/lumba_macro.lef
   * - ADDITIONAL_GDS
     - build/layout/lumba_macro.gds
   * - ADDITIONAL_LIBS
     - build/liberty/lumba_macro_CORNER.lib, the corner of the flow's timing
   * - SYNTH_BLACKBOXES
     - lumba_macro, with rtl/lumba_macro.v among the VERILOG_FILES
   * - MACRO_PLACEMENT_TCL
     - one ``place_macro`` for each instance, orientation R0
   * - TAPCELL_TCL
     - tapcell with ``-halo_width_x`` and ``-halo_width_y``, so that the rows
       stop short of the macro
   * - DONT_BUFFER_PORTS
     - 1 where VIN and VOUT run straight to top-level pins
   * - PDN_TCL
     - the chip's own script, with the lines below

The chip's power grid needs a net for VDDA, the analog supply, which must never
join the digital grid. The chip's PDN script creates that net first (for
example from a top-level ``inout VDDA`` port), names it in the core domain and
sources the macro's fragment, layout/lumba_macro_pdn.tcl, after its own grid:

.. code-block:: tcl

   set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDA
   # the platform's straps, restricted to their own nets
   add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57 \
     -spacing 11.97 -nets {VSS VDD}
   add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6 \
     -spacing 12.0 -nets {VSS VDD}
   # one VDDA strap across the macro, clear of the met5 keepout
   add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 86.8 \
     -number_of_straps 1 -nets VDDA -extend_to_boundary
   source layout/lumba_macro_pdn.tcl

The fragment connects each lumba_macro instance's VDDD to VDD, VSSA to VSS and
VDDA to VDDA by exact pin names, and adds a macro grid that joins the chip's
met5 straps to the macro's met4 stripes. With three nets in the domain pdngen
spaces the straps by a third of their pitch unless each names its nets and
spacing, as above. Every met4 stripe of the macro must be crossed by a strap of
its own net.

The Liberty view gives the capacitance of PD, LP, CLK and RST_N, the delay and
transition from CLK to READY against load, and READY's clear by PD and by
RST_N. PD and RST_N are asynchronous inputs. Either one clears READY at once,
and their release reaches the sequencer through its two-flop synchroniser, so
they need no recovery or removal check. OpenSTA leaves clear arcs out unless
``sta_preset_clear_arcs_enabled`` is set. LP must be steady from the PD fall
until 100 ns after it, because the sequencer samples it on the second CLK rise
after the PD fall. The Liberty states this as a non-sequential hold on LP
relative to PD's fall, which OpenSTA does not check, so the chip must hold the
rule by design. READY is driven by a sky130_fd_sc_hd__buf_1 and is
characterised up to 50 fF.

Typical characteristics
-----------------------

.. figure:: datasheet_wake.png

   Wake-up after 100 us of sleep at each corner, with the input at 1.2 V and
   the load reset to 0 V, from the wake bench (whole circuit, extracted blocks).
   Solid lines are at full speed and dashed lines at low power, after a sleep
   entered at the same speed. The middle panel shows VOUT less its final
   value, with the 1 mV band.

.. figure:: datasheet_loop.png

   Loop gain and phase in unity gain, driving 200 ohm and 2 pF, from the loop
   bench (whole circuit, extracted blocks), with the loop broken at the gate of
   INN by voltage and current injection. Solid lines are at full speed and an
   input common mode of 0.975 V, dashed lines at low power and 0.9 V, the
   middle common mode of the low-power rows.

.. figure:: lumba_macro_layout.png

   Layout of the assembled macro with the outline and name of each block,
   from the GDS that ``make layout`` writes.

.. figure:: lumba_layout.png

   Layout of the drawn blocks at one scale, each with its outline and area,
   from the GDS that ``make layout`` writes.

The wake-up and loop plots are written by scripts/datasheet.py from the same
runs as the table. The layout plots are drawn by layout/render.py and
scripts/layout_plot.py from the same GDS (``make layout-png``).

Corner crossings
================

The three corners of signoff/lumba.toml pair slow transistors with cold, low
supply and high passives, and fast transistors with hot, high supply and low
passives. The crossings below break those pairings. Each block's bench was run
once at every crossing, outside CI, with the OTA as its extracted layout and the
other blocks as schematics, by::

    make crossings

which runs ``signoff sim sweeps/crossings.toml startup loop dcgain wake supply``
at the fifteen corners of sweeps/crossings.toml (all rows of
signoff/lumba.toml, mismatch left out) and leaves its log in
build/sweeps/crossings.log. The run took 62 minutes on four workers, beside
the held-error sweep of the design notes. The startup bench covers the
reference and bias, loop and dcgain the OTA, and wake and supply the hold block
and the sequencer in the whole circuit. The record is of the design with Cc at
1.67 pF and the loop measured by double injection, and replaces an earlier one
made with a voltage probe alone and Cc at 1.45 pF.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDDA (V)
     - temperature (C)
     - R and C
     - VDDD (V)
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
     - 1.62
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 85
     - high
     - 1.98
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
     - 1.62
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
     - 1.62
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - 1.98
   * - sf_low_cold, sf_low_hot
     - sf
     - 1.62
     - -40, 85
     - typical
     - 1.62
   * - sf_high_cold, sf_high_hot
     - sf
     - 1.98
     - -40, 85
     - typical
     - 1.98
   * - fs_low_cold, fs_low_hot
     - fs
     - 1.62
     - -40, 85
     - typical
     - 1.62
   * - fs_high_cold, fs_high_hot
     - fs
     - 1.98
     - -40, 85
     - typical
     - 1.98
   * - ss_cold_vddd_high
     - ss
     - 1.62
     - -40
     - high
     - 1.98
   * - ff_hot_vddd_low
     - ff
     - 1.98
     - 85
     - low
     - 1.62

Results
-------

Every row of signoff/lumba.toml that these benches feed was met at every
crossing. There was no miss, so no crossing was added as a corner of
signoff/lumba.toml and none is listed on signoff/pending. The gain and loop
figures are the worst over vcm = 0.75, 0.9, 0.975 and 1.2 V. The wake figures
are for the specification's wake after 100 us of sleep entered at 0.75 V.

.. list-table::
   :header-rows: 1

   * - corner
     - start-up (us)
     - gain (dB)
     - crossover (MHz)
     - margin (deg)
     - wake (us)
     - READY less settling (us)
     - cold READY less settling (us)
     - sleep (nA)
     - active (uA)
   * - ss_cold_rc_low
     - 0.165
     - 73.8
     - 14.86
     - 67.0
     - 0.735
     - 0.816
     - 0.821
     - 3.58
     - 59.9
   * - ff_hot_rc_high
     - 0.180
     - 71.4
     - 10.84
     - 69.3
     - 0.682
     - 0.869
     - 0.718
     - 11.59
     - 57.7
   * - ff_hot_low
     - 0.166
     - 71.8
     - 12.77
     - 59.8
     - 0.744
     - 0.807
     - 0.816
     - 7.64
     - 73.8
   * - ss_hot
     - 0.205
     - 73.3
     - 11.08
     - 71.8
     - 0.804
     - 0.747
     - 0.745
     - 3.31
     - 57.3
   * - ff_cold
     - 0.137
     - 71.6
     - 14.96
     - 62.1
     - 0.685
     - 0.866
     - 0.752
     - 2.78
     - 62.8
   * - sf_low_cold
     - 0.183
     - 70.6
     - 12.35
     - 75.0
     - 0.728
     - 0.823
     - 0.781
     - 3.64
     - 49.0
   * - sf_low_hot
     - 0.185
     - 72.6
     - 12.37
     - 69.0
     - 0.763
     - 0.788
     - 0.790
     - 4.68
     - 63.9
   * - sf_high_cold
     - 0.153
     - 71.4
     - 15.02
     - 71.2
     - 0.646
     - 0.905
     - 0.707
     - 3.00
     - 54.4
   * - sf_high_hot
     - 0.165
     - 72.8
     - 14.03
     - 66.2
     - 0.732
     - 0.819
     - 0.804
     - 6.71
     - 68.3
   * - fs_low_cold
     - 0.180
     - 74.6
     - 11.16
     - 68.9
     - 0.766
     - 0.785
     - 0.723
     - 2.87
     - 49.2
   * - fs_low_hot
     - 0.186
     - 71.4
     - 10.96
     - 64.4
     - 0.789
     - 0.762
     - 0.773
     - 6.11
     - 64.0
   * - fs_high_cold
     - 0.152
     - 71.6
     - 12.63
     - 65.7
     - 0.700
     - 0.852
     - 0.643
     - 3.69
     - 54.8
   * - fs_high_hot
     - 0.165
     - 70.7
     - 11.95
     - 62.0
     - 0.747
     - 0.804
     - 0.776
     - 4.79
     - 68.6
   * - ss_cold_vddd_high
     - 0.200
     - 73.8
     - 10.96
     - 79.0
     - 0.766
     - 0.785
     - 0.690
     - 3.61
     - 43.9
   * - ff_hot_vddd_low
     - 0.149
     - 71.9
     - 13.95
     - 58.5
     - 0.718
     - 0.833
     - 0.850
     - 7.77
     - 78.6

The smallest margins are in the loop. The crossover falls to 10.84 MHz at
ff_hot_rc_high, where the high resistor lowers the reference current and the
high Cc lowers gm1/Cc, and to 10.96 MHz at ss_cold_vddd_high and fs_low_hot,
all at vcm = 0.75 V. The phase margin is smallest at ff_hot_vddd_low (58.5 deg,
the same as ff_hot, since VDDD does not reach the OTA) and at ff_hot_low
(59.8 deg). The wake from a sleep entered at 1.2 V is slowest at ss_hot
(0.816 us). ss_hot is also where the amplifier's own part of the wake is
longest, 248 ns from 0.75 V and 260 ns from 1.2 V. The second is 10 ns over
the 250 ns of the budget behind the held-error limits (design notes). That
budget is the architecture's and no row judges it, and the wake there still
settles 1.18 us inside the specification's 2 us. The held errors stayed inside
their rows' limits at every crossing (VBN_S -88 mV, mirror +576 mV, Cc
-233 mV at worst), and the sleep-entry order was kept with at least 3.8 ns
and 8.8 ns at ff_cold. The wake after power-up reset overshoots by up to
1.17 V at fs_high_cold (printed, not judged) and still leaves 0.64 us between
settling and READY.

Low-power speed
---------------

The loop and wake benches were run once more at every crossing with LP high,
outside CI, on the design with the low-power segments (3 of 8 tail units, 10
of 48 sink units) and M6 at W=72 L=1.2, by::

    signoff sim sweeps/crossings.toml loop --corner CROSSINGS --samples 0 --at lp=1 --at vcm=0.75,0.9,1.2
    signoff sim sweeps/crossings.toml wake --corner CROSSINGS --samples 0 --at lp=1 --at lphold=1

with CROSSINGS the fifteen corners above, and left their logs in
build/sweeps/crossings_lp_loop.log and build/sweeps/crossings_lp_wake.log.
The loop figures are the worst over vcm = 0.75, 0.9 and 1.2 V. The wake is the
specification's wake after a sleep entered at low power, and the cold
overshoot is that of the wake after power-up reset at low power (printed, not
judged). The wakes that change speed were not run at the crossings.

Every low-power row was met at every crossing. The crossover is lowest at
ff_hot_rc_high (2.87 MHz at vcm 0.75 V), the crossing that the review of the
first release named, and the phase margin at ff_hot_low (58.0 deg at
vcm 1.2 V). The slowest wake is at ss_cold_vddd_high (1.03 us), with READY
1.02 us after it, and the wake after power-up overshoots by up to 1.22 V at
fs_high_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - crossover (MHz)
     - margin (deg)
     - wake (us)
     - READY less settling (us)
     - cold overshoot (mV)
   * - ss_cold_rc_low
     - 4.66
     - 62.0
     - 0.899
     - 1.152
     - 750
   * - ff_hot_rc_high
     - 2.87
     - 69.4
     - 0.960
     - 1.091
     - 1136
   * - ff_hot_low
     - 4.30
     - 58.0
     - 0.880
     - 1.171
     - 716
   * - ss_hot
     - 2.91
     - 70.0
     - 0.951
     - 1.100
     - 622
   * - ff_cold
     - 4.75
     - 61.8
     - 0.843
     - 1.208
     - 1205
   * - sf_low_cold
     - 3.53
     - 67.4
     - 0.951
     - 1.100
     - 702
   * - sf_low_hot
     - 3.54
     - 66.2
     - 0.884
     - 1.167
     - 529
   * - sf_high_cold
     - 3.87
     - 69.9
     - 0.911
     - 1.140
     - 1113
   * - sf_high_hot
     - 3.76
     - 67.6
     - 0.864
     - 1.187
     - 960
   * - fs_low_cold
     - 3.48
     - 64.0
     - 0.945
     - 1.106
     - 859
   * - fs_low_hot
     - 3.42
     - 62.5
     - 0.901
     - 1.150
     - 773
   * - fs_high_cold
     - 3.77
     - 65.7
     - 0.918
     - 1.133
     - 1220
   * - fs_high_hot
     - 3.61
     - 63.6
     - 0.881
     - 1.170
     - 1166
   * - ss_cold_vddd_high
     - 2.90
     - 71.2
     - 1.034
     - 1.017
     - 800
   * - ff_hot_vddd_low
     - 4.55
     - 59.0
     - 0.866
     - 1.185
     - 1091

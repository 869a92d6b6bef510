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
build/sweeps/crossings.log. The run took 31 minutes on seven cores. The startup
bench covers the reference and bias, loop and dcgain the OTA, and wake and
supply the hold block and the sequencer in the whole circuit.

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
     - 14.85
     - 67.5
     - 0.726
     - 0.825
     - 0.835
     - 3.53
     - 59.9
   * - ff_hot_rc_high
     - 0.180
     - 71.4
     - 10.59
     - 71.7
     - 0.747
     - 0.804
     - 0.761
     - 9.46
     - 57.7
   * - ff_hot_low
     - 0.166
     - 71.8
     - 12.85
     - 59.3
     - 0.734
     - 0.817
     - 0.825
     - 6.40
     - 73.8
   * - ss_hot
     - 0.205
     - 73.3
     - 10.82
     - 74.3
     - 0.793
     - 0.758
     - 0.766
     - 3.38
     - 57.3
   * - ff_cold
     - 0.137
     - 71.6
     - 14.89
     - 62.9
     - 0.681
     - 0.870
     - 0.785
     - 2.54
     - 62.8
   * - sf_low_cold
     - 0.183
     - 70.6
     - 12.31
     - 76.6
     - 0.723
     - 0.828
     - 0.813
     - 3.60
     - 49.0
   * - sf_low_hot
     - 0.186
     - 72.6
     - 12.22
     - 70.4
     - 0.752
     - 0.799
     - 0.804
     - 4.33
     - 63.9
   * - sf_high_cold
     - 0.154
     - 71.4
     - 14.54
     - 74.6
     - 0.686
     - 0.865
     - 0.757
     - 2.81
     - 54.4
   * - sf_high_hot
     - 0.165
     - 72.8
     - 13.63
     - 68.6
     - 0.726
     - 0.825
     - 0.828
     - 6.04
     - 68.3
   * - fs_low_cold
     - 0.180
     - 74.6
     - 11.20
     - 69.2
     - 0.755
     - 0.796
     - 0.766
     - 2.71
     - 49.2
   * - fs_low_hot
     - 0.186
     - 71.4
     - 10.96
     - 64.6
     - 0.777
     - 0.774
     - 0.788
     - 5.36
     - 64.0
   * - fs_high_cold
     - 0.152
     - 71.6
     - 12.48
     - 67.5
     - 0.702
     - 0.849
     - 0.693
     - 3.52
     - 54.8
   * - fs_high_hot
     - 0.165
     - 70.7
     - 11.83
     - 63.2
     - 0.739
     - 0.812
     - 0.804
     - 3.57
     - 68.6
   * - ss_cold_vddd_high
     - 0.200
     - 73.8
     - 10.81
     - 81.2
     - 0.763
     - 0.788
     - 0.738
     - 3.47
     - 43.9
   * - ff_hot_vddd_low
     - 0.149
     - 71.9
     - 13.90
     - 58.5
     - 0.709
     - 0.842
     - 0.865
     - 6.53
     - 78.6

The smallest margins are in the loop. The crossover falls to 10.59 MHz at
ff_hot_rc_high, where the high resistor lowers the reference current and the
high Cc lowers gm1/Cc, and to 10.8 MHz at ss_hot and ss_cold_vddd_high, all at
vcm = 0.75 V. The phase margin is smallest at ff_hot_vddd_low (58.5 deg, the
same as ff_hot, since VDDD does not reach the OTA) and at ff_hot_low
(59.3 deg). The wake from a sleep entered at 1.2 V is slowest at ss_hot
(0.795 us). ss_hot is also where the amplifier's own part of the wake is
longest, 237 ns from 0.75 V and 239 ns from 1.2 V, against the 250 ns of its
budget in the held-error limits (design notes). The held errors stayed inside
their rows' limits at every crossing (VBN_S -88 mV, mirror +576 mV, Cc
-265 mV at worst), and the sleep-entry order was kept with at least 3.8 ns
and 8.8 ns at ff_cold. The wake after power-up reset overshoots by up to
1.17 V at fs_high_cold (printed, not judged) and still leaves 0.69 us between
settling and READY.

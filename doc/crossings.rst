Corner crossings
================

The three corners of signoff/lumba.toml pair slow transistors with cold, low
supply and high passives, and fast transistors with hot, high supply and low
passives. The crossings below break those pairings. Each block's bench was run
once at every crossing, outside CI, with the OTA as its extracted layout and the
other blocks as schematics, by::

    make crossings

which runs ``signoff sim sweeps/crossings.toml`` at the fifteen corners of
sweeps/crossings.toml, mismatch left out, in six runs: loop and dcgain with
``--at lp=0`` and with ``--at lp=1``, wake with ``--at lp=0 --at lphold=0``
and with ``--at lp=1 --at lphold=1``, supply with ``--at lp=0``, and startup.
Each leaves its log in build/sweeps. The wakes that change speed and the supply
at low power were not run at the crossings. A run at one speed also prints the
rows of the other speed, with that speed's limits, and those lines are not
read here. The record is of the design with the low-power segments (3 of 8
tail units and 10 of 48 sink units) and M6 at W=108 L=1.2, and replaces one of
the first release.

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
crossing, at each speed. There was no miss, so no crossing was added as a
corner of signoff/lumba.toml and none is listed on signoff/pending.

Full speed
~~~~~~~~~~

The gain and loop figures are the worst over vcm = 0.75, 0.9, 0.975 and
1.2 V. The wake figures are for the specification's wake after 100 us of sleep
entered at 0.75 V, and for the wake from a sleep entered at 1.2 V.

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
     - wake from 1.2 V (us)
     - sleep (nA)
     - active (uA)
   * - ss_cold_rc_low
     - 0.166
     - 71.5
     - 17.53
     - 75.5
     - 0.781
     - 0.770
     - 0.811
     - 0.779
     - 5.17
     - 80.8
   * - ff_hot_rc_high
     - 0.180
     - 70.2
     - 13.50
     - 74.3
     - 0.814
     - 0.737
     - 0.706
     - 0.821
     - 15.55
     - 78.0
   * - ff_hot_low
     - 0.166
     - 69.5
     - 15.08
     - 70.4
     - 0.791
     - 0.760
     - 0.783
     - 0.784
     - 9.88
     - 99.7
   * - ss_hot
     - 0.204
     - 71.4
     - 13.62
     - 77.1
     - 0.867
     - 0.684
     - 0.731
     - 0.867
     - 4.35
     - 77.4
   * - ff_cold
     - 0.137
     - 70.4
     - 17.81
     - 69.9
     - 0.722
     - 0.830
     - 0.782
     - 0.715
     - 3.28
     - 85.0
   * - sf_low_cold
     - 0.183
     - 67.7
     - 14.50
     - 82.4
     - 0.778
     - 0.773
     - 0.762
     - 0.783
     - 5.53
     - 66.2
   * - sf_low_hot
     - 0.185
     - 69.9
     - 14.87
     - 76.5
     - 0.815
     - 0.736
     - 0.761
     - 0.810
     - 5.66
     - 86.4
   * - sf_high_cold
     - 0.153
     - 70.1
     - 18.47
     - 74.5
     - 0.736
     - 0.815
     - 0.726
     - 0.750
     - 4.18
     - 73.7
   * - sf_high_hot
     - 0.165
     - 71.3
     - 17.35
     - 71.6
     - 0.781
     - 0.770
     - 0.781
     - 0.777
     - 8.53
     - 92.4
   * - fs_low_cold
     - 0.180
     - 72.5
     - 13.26
     - 77.7
     - 0.821
     - 0.730
     - 0.710
     - 0.820
     - 3.74
     - 66.3
   * - fs_low_hot
     - 0.186
     - 69.3
     - 13.18
     - 73.6
     - 0.847
     - 0.704
     - 0.752
     - 0.842
     - 8.45
     - 86.4
   * - fs_high_cold
     - 0.152
     - 70.3
     - 15.19
     - 71.8
     - 0.752
     - 0.799
     - 0.669
     - 0.755
     - 6.07
     - 74.1
   * - fs_high_hot
     - 0.165
     - 69.6
     - 14.56
     - 69.1
     - 0.796
     - 0.755
     - 0.762
     - 0.788
     - 5.64
     - 92.8
   * - ss_cold_vddd_high
     - 0.200
     - 71.7
     - 13.21
     - 84.2
     - 0.832
     - 0.719
     - 0.663
     - 0.843
     - 5.75
     - 59.2
   * - ff_hot_vddd_low
     - 0.148
     - 70.6
     - 16.77
     - 67.8
     - 0.758
     - 0.793
     - 0.817
     - 0.748
     - 9.92
     - 106.4


The smallest margin is in the gain at high common mode. It falls to 67.7 dB at
sf_low_cold and vcm 1.2 V, where the larger VSG6 of the 60 uA second stage
leaves the input pair a small VDS (design notes). The crossover is lowest at
fs_low_hot (13.18 MHz at vcm 0.75 V) and the phase margin at ff_hot_vddd_low
(67.8 deg at vcm 1.2 V), both inside the design margins of 11 MHz and 60 deg.
The wake is slowest at ss_hot (0.867 us, and 0.867 us from 1.2 V), with READY
0.684 us after it. The held errors stayed inside their rows' limits at every
crossing (VBN_S -89 mV, mirror +575 mV, Cc -211 mV at worst), and the
sleep-entry order was kept with at least 3.8 ns and 8.8 ns at ff_cold. The
sleep current is highest at ff_hot_rc_high (15.6 nA) and the active current at
ff_hot_vddd_low (106.4 uA). The wake after power-up reset overshoots by up to
1.14 V at fs_high_cold (printed, not judged).

Low-power speed
~~~~~~~~~~~~~~~

The gain and loop figures are the worst over vcm = 0.75, 0.975 and 1.2 V
(gain) and 0.75, 0.9 and 1.2 V (loop). The wake is the specification's wake
after a sleep entered at low power, and the cold overshoot is that of the wake
after power-up reset at low power (printed, not judged).

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - crossover (MHz)
     - margin (deg)
     - wake (us)
     - READY less settling (us)
     - wake from 1.2 V (us)
     - cold overshoot (mV)
   * - ss_cold_rc_low
     - 71.2
     - 4.66
     - 62.2
     - 0.896
     - 1.155
     - 0.893
     - 783
   * - ff_hot_rc_high
     - 68.9
     - 2.88
     - 70.1
     - 0.952
     - 1.099
     - 1.000
     - 1168
   * - ff_hot_low
     - 69.6
     - 4.32
     - 58.7
     - 0.873
     - 1.178
     - 0.921
     - 758
   * - ss_hot
     - 71.2
     - 2.92
     - 70.6
     - 0.948
     - 1.103
     - 1.002
     - 671
   * - ff_cold
     - 70.7
     - 4.77
     - 62.2
     - 0.841
     - 1.210
     - 0.875
     - 1215
   * - sf_low_cold
     - 69.4
     - 3.53
     - 67.5
     - 0.950
     - 1.101
     - 1.005
     - 734
   * - sf_low_hot
     - 70.7
     - 3.55
     - 66.6
     - 0.882
     - 1.169
     - 0.948
     - 568
   * - sf_high_cold
     - 69.7
     - 3.87
     - 69.8
     - 0.910
     - 1.141
     - 0.941
     - 1154
   * - sf_high_hot
     - 71.1
     - 3.78
     - 67.9
     - 0.861
     - 1.190
     - 0.906
     - 1012
   * - fs_low_cold
     - 72.0
     - 3.49
     - 64.7
     - 0.944
     - 1.107
     - 0.989
     - 863
   * - fs_low_hot
     - 67.6
     - 3.43
     - 63.5
     - 0.898
     - 1.153
     - 0.935
     - 805
   * - fs_high_cold
     - 70.8
     - 3.79
     - 66.3
     - 0.915
     - 1.136
     - 0.961
     - 1223
   * - fs_high_hot
     - 66.8
     - 3.62
     - 64.6
     - 0.877
     - 1.174
     - 0.926
     - 1188
   * - ss_cold_vddd_high
     - 70.6
     - 2.90
     - 71.3
     - 1.033
     - 1.018
     - 1.064
     - 824
   * - ff_hot_vddd_low
     - 69.7
     - 4.57
     - 59.7
     - 0.857
     - 1.194
     - 0.890
     - 1134


The crossover is lowest at ff_hot_rc_high (2.88 MHz at vcm 0.75 V), the
crossing that the review of the first release named, and the phase margin at
ff_hot_low (58.7 deg at vcm 1.2 V). The gain is lowest at fs_high_hot
(66.8 dB at vcm 0.75 V). The slowest wake is at ss_cold_vddd_high (1.03 us),
with READY 1.02 us after it, and the wake after power-up overshoots by up to
1.22 V at fs_high_cold.

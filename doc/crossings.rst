Corner crossings
================

The three corners of signoff/lumba.toml pair slow transistors with cold, low
supply and high passives, and fast transistors with hot, high supply and low
passives. The crossings below break those pairings. Each block's bench was run
once at every crossing, outside CI, with all four analog blocks as their
extracted layouts and the wires between them as estimated from the macro's
floorplan, by::

    make crossings

which runs ``signoff sim sweeps/crossings.toml`` at the fifteen corners of
sweeps/crossings.toml, mismatch left out, in six runs: loop and dcgain with
``--at lp=0`` and with ``--at lp=1``, wake with ``--at lp=0 --at lphold=0``
and with ``--at lp=1 --at lphold=1``, supply with ``--at lp=0``, and startup.
Each leaves its log in build/sweeps. The wakes that change speed and the supply
at low power were not run at the crossings. A run at one speed also prints the
rows of the other speed, with that speed's limits, and those lines are not
read here. The record is of the design with the low-power segments (3 of 8
tail units and 10 of 48 sink units) and M6 at W=108 L=1.2, with every block
drawn, and replaces the record with the OTA core alone extracted. As there,
the sequencer in the supply bench is the kit's hd cells from their SPICE
netlists.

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
     - 0.171
     - 71.5
     - 17.49
     - 75.8
     - 0.781
     - 0.770
     - 0.804
     - 0.780
     - 5.21
     - 80.4
   * - ff_hot_rc_high
     - 0.177
     - 70.2
     - 13.63
     - 74.1
     - 0.812
     - 0.739
     - 0.706
     - 0.820
     - 15.60
     - 78.3
   * - ff_hot_low
     - 0.166
     - 69.5
     - 15.20
     - 70.4
     - 0.790
     - 0.761
     - 0.782
     - 0.784
     - 9.92
     - 100.0
   * - ss_hot
     - 0.206
     - 71.4
     - 13.56
     - 77.5
     - 0.867
     - 0.684
     - 0.724
     - 0.867
     - 4.35
     - 77.1
   * - ff_cold
     - 0.138
     - 70.4
     - 17.97
     - 69.7
     - 0.721
     - 0.830
     - 0.769
     - 0.715
     - 3.33
     - 85.3
   * - sf_low_cold
     - 0.187
     - 67.6
     - 14.75
     - 82.2
     - 0.777
     - 0.774
     - 0.752
     - 0.782
     - 5.57
     - 66.6
   * - sf_low_hot
     - 0.185
     - 69.9
     - 15.06
     - 76.3
     - 0.814
     - 0.737
     - 0.759
     - 0.810
     - 5.69
     - 86.8
   * - sf_high_cold
     - 0.155
     - 70.1
     - 18.79
     - 73.9
     - 0.734
     - 0.817
     - 0.714
     - 0.749
     - 4.23
     - 74.1
   * - sf_high_hot
     - 0.163
     - 71.3
     - 17.58
     - 71.3
     - 0.780
     - 0.771
     - 0.781
     - 0.776
     - 8.59
     - 92.8
   * - fs_low_cold
     - 0.185
     - 72.5
     - 13.14
     - 78.2
     - 0.821
     - 0.730
     - 0.693
     - 0.820
     - 3.77
     - 65.9
   * - fs_low_hot
     - 0.187
     - 69.4
     - 13.10
     - 74.0
     - 0.847
     - 0.705
     - 0.749
     - 0.842
     - 8.48
     - 86.0
   * - fs_high_cold
     - 0.154
     - 70.3
     - 15.04
     - 72.3
     - 0.751
     - 0.800
     - 0.646
     - 0.755
     - 6.12
     - 73.7
   * - fs_high_hot
     - 0.164
     - 69.6
     - 14.48
     - 69.5
     - 0.796
     - 0.755
     - 0.753
     - 0.787
     - 5.68
     - 92.4
   * - ss_cold_vddd_high
     - 0.207
     - 71.7
     - 13.10
     - 84.7
     - 0.833
     - 0.719
     - 0.646
     - 0.844
     - 5.79
     - 58.9
   * - ff_hot_vddd_low
     - 0.147
     - 70.6
     - 16.90
     - 67.8
     - 0.757
     - 0.794
     - 0.817
     - 0.747
     - 9.97
     - 106.7


The smallest margin is in the gain at high common mode. It falls to 67.6 dB at
sf_low_cold and vcm 1.2 V, where the larger VSG6 of the 60 uA second stage
leaves the input pair a small VDS (design notes). The crossover is lowest at
ss_cold_vddd_high (13.10 MHz at vcm 0.75 V, the same as ss_cold) and the phase
margin at ff_hot_vddd_low (67.8 deg at vcm 1.2 V), both inside the design
margins of 11 MHz and 60 deg. The wake is slowest at ss_hot (0.867 us, and
0.867 us from 1.2 V), with READY 0.684 us after it. The held errors stayed
inside their rows' limits at every crossing (VBN_S -89 mV, mirror +575 mV, Cc
-210 mV at worst), and the sleep-entry order was kept with at least 5.7 ns and
11.3 ns at ff_cold. The sleep current is highest at ff_hot_rc_high (15.6 nA)
and the active current at ff_hot_vddd_low (106.7 uA). The wake after power-up
reset overshoots by up to 1.05 V at fs_high_hot (printed, not judged). At
fs_high_cold, where the record with the OTA core alone extracted gave its
largest overshoot (1.14 V), the drawn blocks leave 2 mV. That wake starts from
the power-up state of Cc and the first stage, and the cause of the change was
not traced.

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
     - 4.65
     - 62.3
     - 0.898
     - 1.153
     - 0.895
     - 404
   * - ff_hot_rc_high
     - 68.9
     - 2.90
     - 70.3
     - 0.950
     - 1.101
     - 0.997
     - 1170
   * - ff_hot_low
     - 69.6
     - 4.34
     - 59.0
     - 0.871
     - 1.180
     - 0.918
     - 761
   * - ss_hot
     - 71.2
     - 2.91
     - 70.7
     - 0.950
     - 1.101
     - 1.003
     - 735
   * - ff_cold
     - 70.7
     - 4.79
     - 62.4
     - 0.840
     - 1.211
     - 0.873
     - 12
   * - sf_low_cold
     - 69.4
     - 3.55
     - 67.7
     - 0.949
     - 1.102
     - 1.002
     - 392
   * - sf_low_hot
     - 70.7
     - 3.58
     - 66.9
     - 0.881
     - 1.170
     - 0.947
     - 577
   * - sf_high_cold
     - 69.7
     - 3.90
     - 70.1
     - 0.908
     - 1.143
     - 0.937
     - 4
   * - sf_high_hot
     - 71.1
     - 3.80
     - 68.2
     - 0.860
     - 1.191
     - 0.904
     - 1022
   * - fs_low_cold
     - 72.0
     - 3.48
     - 64.7
     - 0.947
     - 1.104
     - 0.992
     - 420
   * - fs_low_hot
     - 67.6
     - 3.42
     - 63.6
     - 0.899
     - 1.151
     - 0.937
     - 826
   * - fs_high_cold
     - 70.7
     - 3.77
     - 66.4
     - 0.917
     - 1.134
     - 0.963
     - 6
   * - fs_high_hot
     - 66.8
     - 3.61
     - 64.7
     - 0.878
     - 1.173
     - 0.927
     - 1200
   * - ss_cold_vddd_high
     - 70.6
     - 2.89
     - 71.4
     - 1.036
     - 1.015
     - 1.065
     - 417
   * - ff_hot_vddd_low
     - 69.7
     - 4.59
     - 59.9
     - 0.855
     - 1.196
     - 0.886
     - 1138


The crossover is lowest at ss_cold_vddd_high (2.89 MHz at vcm 0.75 V, the same
as ss_cold). At ff_hot_rc_high, the crossing that the review of the first
release named, it is 2.90 MHz. The phase margin is lowest at ff_hot_low
(59.0 deg at vcm 1.2 V) and the gain at fs_high_hot (66.8 dB at vcm 0.75 V).
The slowest wake is at ss_cold_vddd_high (1.04 us), with READY 1.02 us after
it, and the wake after power-up overshoots by up to 1.20 V at fs_high_hot.

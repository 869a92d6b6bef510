Device sizing parameters
========================

The input pair and the load mirror are sized in moderate inversion by their
inversion level, with the ACM model as it is set out in "A computer-aided
methodology for the design of CMOS operational transconductance amplifiers"
(E. P. Santana, master's dissertation, Universidade Federal da Bahia, 2005),
section 2.1. Each device type is described by three parameters measured at tt:
the slope factor n, the specific current per square ISQ and the threshold
voltage VT0.

Relations
---------

In saturation the reverse current is negligible, and the drain current and the
transconductance-to-current ratio depend only on the forward inversion level
if:

.. math::

   I_D = I_{SQ} \frac{W}{L} i_f

   \frac{g_m}{I_D} = \frac{2\left(\sqrt{1 + i_f} - 1\right)}{n \phi_t i_f}

A device is sized from its current and its target inversion level by
W/L = ID/(ISQ if). The pinch-off voltage is VP = (VGB - VT0)/n, and VP equals
VSB where if = 3. With the source on the bulk, if is therefore 3 at VGS = VT0,
where gm/ID is 2/3 of its weak-inversion value 1/(n phi_t).

Extraction
----------

The acm bench (benches/acm.sp) sweeps the gate-source voltage of each device
(source-gate for the pfet) from -0.45 V to the supply in 0.9 mV steps, with
the drain at half the supply and the source on the bulk. The source current is
taken as ID, so that drain junction leakage is left out. The post script
(scripts/acm_fit.py) computes gm/ID as d(ln ID)/dVGS and applies the relations above:

#. n is 1/(phi_t max(gm/ID)). Points below 1 pA, the simulator's absolute
   current tolerance, are dropped, and the maximum must lie below if = 0.003.
#. VT0 is the VGS, above the maximum, at which gm/ID has fallen to 2/3 of it.
#. IS is ID(VT0)/3, and ISQ is IS L/W.

The script also prints the misfit, which is the largest relative error of the
ACM gm/ID against the simulated one for 0.1 < if < 10, using the extracted
parameters.

Parameters at tt
----------------

The figures below come from the run
``signoff sim signoff/lumba.toml acm --corner tt`` (kit SPICE models, schematic
devices at W = 10 um, L = 1 um, nf = 1, tt, 1.8 V, 27 C). VT0 of the pfet is
given with its sign.

============== ====== ========== ======== ==========
device         n      ISQ (nA)   VT0 (V)  misfit (%)
============== ====== ========== ======== ==========
nfet_01v8_lvt  1.280  150        0.496    11
pfet_01v8_lvt  1.405  5.39       -0.354   30
nfet_01v8      1.417  254        0.636    10
============== ====== ========== ======== ==========

The kit's devices do not follow the ACM curve with a constant n. For both
nfets, the simulated gm/ID lies about 10% below the ACM curve near if = 0.3.
At if = 10 it lies 10% above it for nfet_01v8_lvt and 3% above it for
nfet_01v8. An inversion level chosen by the ACM relation therefore places gm
within about 10%. The pfet_01v8_lvt departs further.
Its gm/ID falls slowly over several decades of current, so that the 2/3 point
lies at a low current and ISQ comes out far below the nfets'. The ACM curve
underestimates its gm/ID by 30% at if = 10. Its n and ISQ hold only near
if = 3, and the load mirror should be checked against the simulated gm/ID of the
operating-point table rather than against the ACM estimate.

Both speeds
-----------

The tail and sink are built from one unit finger of nfet_01v8_lvt (W=2 L=2),
the same as the two fingers of the master M8, and each is split into a
low-power segment and the rest. The segments set the currents at each speed,
and the devices above them keep their sizes, so their inversion levels follow
the current. The figures below are from the operating-point table at tt
(``make op``, schematic, doc/op_table.rst).

.. list-table::
   :header-rows: 1

   * - device
     - units, full speed
     - units, low power
     - ID full / low power (uA)
     - gm/ID full / low power (1/V)
   * - M8, master
     - 2
     - 2
     - 2.51 / 2.51
     - 15.7 / 15.7
   * - M5, tail
     - 8
     - 3
     - 9.92 / 3.74
     - 15.8 / 15.8
   * - M1, M2, input pair
     -
     -
     - 4.97 / 1.87
     - 23.3 / 25.5
   * - M3, M4, load mirror
     -
     -
     - 4.96 / 1.87
     - 11.5 / 14.6
   * - M7, sink
     - 48
     - 10
     - 63.3 / 13.2
     - 15.5 / 15.5
   * - M6, second stage
     -
     -
     - 63.2 / 13.2
     - 10.6 / 15.1

The input pair's gm1 is therefore 116 uS at full speed and 48 uS at low power,
and gm6 is 670 uS and 199 uS.

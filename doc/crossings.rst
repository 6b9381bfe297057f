Crossings
=========

``make crossings`` runs each block's shortest bench once, outside CI, at conditions that the specification's
ranges allow and that no CI corner runs. The corners are in ``benches/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - VDDL (V)
     - VDDH (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_3v0
     - ss
     - 1.08
     - 3.0
     - -40
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 3.0
     - 125
     - bcs
   * - ss_bcs
     - ss
     - 1.08
     - 3.0
     - -40
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 3.6
     - 125
     - wcs

The make target's commands are

.. code-block:: sh

   signoff sim benches/crossings.toml sparam cal levelshift cmpoffset por por_recovery \
       --corner ss_cold_3v0,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 4 --out build/signoff/crossings
   signoff sim benches/crossings.toml sparam --corner tt_bcs,tt_wcs --samples 0 -j 2 --out build/signoff/sheet

Status
------

The whole target ran on 2026-12-23 on commit 2cfdbe0 with the reset of the next commit, its first command
split in two so that the reset's runs came after its ramp-end detector:
``signoff sim benches/crossings.toml sparam cal levelshift cmpoffset --corner ss_cold_3v0,ff_hot_low,ss_bcs,ff_wcs
--samples 0 -j 3`` and the same with ``por`` alone, then the sheet command. The core is extracted with its
fingers merged and the divider set for a pick of 2. The other blocks are on the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_3v0
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - sparam, pick and best code at RF
     - 2, 3
     - **2, 0**
     - 2, 1
     - 2, 3
   * - sparam, RMS amplitude error (dB, 0.4 max)
     - 0.381
     - **0.429**
     - 0.398
     - 0.314
   * - sparam, RMS phase error (deg, 6 max)
     - 2.42
     - 2.06
     - 1.28
     - 2.88
   * - sparam, return loss (dB, 10 min)
     - 17.5
     - 22.1
     - 18.8
     - 19.5
   * - sparam, reference loss at 6 GHz (dB, 10 max)
     - 6.50
     - 7.95
     - 6.43
     - 7.54
   * - cal, code against the DC pick, crossing, time after release
     - 2, 2, 2.49, 1.80 us
     - 2, 2, 2.62, 1.80 us
     - 2, 2, 2.53, 1.80 us
     - 2, 2, 2.54, 1.80 us
   * - cal, deciding trials held (mV)
     - +2.71, -2.77
     - +3.26, -1.79
     - +2.81, -2.49
     - +3.49, -2.98
   * - levelshift, failures and settling (ns, 50 max at ss_cold)
     - 0, 40.4
     - 0, 22.2
     - 0, 26.9
     - 0, 31.4
   * - cmpoffset, offset and hold gain (nominal draw)
     - 0.099 mV, 0.963
     - -0.102 mV, 0.938
     - 0.099 mV, 0.953
     - 0.098 mV, 0.950
   * - por, hold over the fast ramps and dips (us, 0.2 min)
     - no figure
     - 3.30
     - 8.06
     - 7.76
   * - por, hold with the 1 ms ramps (us, 0.2 min)
     - no figure
     - **-39.5**
     - 100.1
     - 113.7
   * - por, release margin (V), missed resets, overlap, safe-state errors
     - no figure
     - 0.343, 0, 0, 0
     - 0.244, 0, 0, 0
     - 0.717, 0, 0, 0

At ss_cold_3v0 ngspice stopped the reset's fast deck at 58.2 us ("Timestep too small" on the VDDL rail of the
0.2 us dip case). A second run of that deck with a relative tolerance of 5e-5, made by the bench as it then
was and voided by signoff for the first run's error, gave holds of 16.30 us over the fast ramps and dips and
123.1 us with the 1 ms ramps. At ff_hot_low the 1 ms ramp with VDDL later releases reset 39.5 us before VDDL
reaches 90%, and the 0.2 us dip holds 15.6 us where the other dips hold about 5 us.

Bold figures miss their row. At ff_hot_low, fast transistors at 125 C with bcs resistors, the best code is 0
and the pick 2, so pick_offset and rms_amplitude_error are missed there. The pick follows the switches and the
best code the rppd sheet (Design failures, "Calibration blind to the rppd sheet"), and at this crossing the
two move apart by two codes. The sheet command gave, with typical transistors:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pick, best code
     - RMS amplitude error (dB)
   * - tt_bcs
     - 2, 1
     - **0.401**
   * - tt_bcs at VDDH 3.0 V
     - **2, 0**
     - **0.405**
   * - tt_wcs
     - 2, 3
     - 0.353
   * - tt_wcs at VDDH 3.0 V
     - 2, 3
     - 0.340

The rppd sheet alone moves the best code from 1 to 3, and with VDDH 3.0 V from 0 to 3. The four CI corners meet
the rows, the bcs conditions outside them do not, and these misses are on the pending list.

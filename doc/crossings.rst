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

The whole target ran on 2026-12-23, its first command split by bench. sparam, levelshift and cmpoffset ran
on commit 2cfdbe0, whose line, replica, comparator and shifters are those of 7b0746a. cal, por and
por_recovery ran again on the circuit of 7b0746a, with the reset's ramp-end detector at its final sizes, as
``signoff sim benches/crossings.toml cal`` and ``... por por_recovery`` with the same corners. The core is
extracted with its fingers merged and the divider set for a pick of 2. The other blocks are on the schematic.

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
     - 16.29
     - **no figure**
     - 8.06
     - 7.76
   * - por, 1 ms ramps with VDDH later and VDDL later (us)
     - 158.3, 176.1
     - **no figure**
     - 133.1, 140.3
     - 162.6, 177.1
   * - por, release margin (V), missed resets, overlap, safe-state errors
     - 0.241, 0, 0, 0
     - **no figure**
     - 0.244, 0, 0, 0
     - 0.717, 0, 0, 0
   * - por_recovery, hold after the slowly recovering dip (us, 0.2 min)
     - **-35.7**
     - **-192.0**
     - **-44.2**
     - **-268.5**

At ff_hot_low the reset is still held at the end of the fast deck after the 0.2 us VDDL dip, 32 us after it,
so por_hold reports that reset is never released and por gives no figure. Every other case of the deck
released. The case was run again alone with ngspice, to 120 us, from the folder of
``signoff sim benches/crossings.toml por --corner ff_hot_low`` (2026-12-23, schematic). The fall of the dip
drives the fast-ramp sense to its clamp at -0.46 V, and the 1 us return lifts it by about 0.8 V, to only
0.35 V, so the kill devices hardly conduct. The return then charges slope_l to 0.48 V, the ramp-end detector
reads it as a slow ramp, and rst_n is released at about 119 us, 78 us after VDDL is back. Reset is held too
long there, not released early. A clamp that holds the fast-ramp sense near vss as VDDL falls would mend it.
The slowly recovering dip is missed at every crossing, as at the corners (power_on_reset_slow_recovery on the
pending list).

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
the rows, the bcs conditions outside them do not, and these misses are on the pending list
(crossing_ff_hot_low, crossing_tt_bcs, crossing_slow_recovery).

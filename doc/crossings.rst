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

The whole target ran on 2026-12-23, its first command split by bench. levelshift and cmpoffset ran on commit
2cfdbe0, and the shifters and comparator have not changed since. por and por_recovery ran a third time on
aff353c (below the table). sparam and cal ran again on 2026-12-24 on the line whose large pads are drawn off
match and the replica scaled with them, as ``signoff sim benches/crossings.toml sparam`` and ``cal`` at these
corners. The core is extracted with its fingers merged, and the other blocks are on the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_3v0
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - sparam, pick and best code at RF
     - 2, 3
     - 2, 1
     - 2, 2
     - 2, 2
   * - sparam, RMS amplitude error (dB, 0.4 max)
     - 0.279
     - 0.319
     - 0.296
     - 0.205
   * - sparam, RMS phase error (deg, 6 max)
     - 1.76
     - 2.23
     - 2.91
     - 1.78
   * - sparam, return loss (dB, 10 min)
     - 17.1
     - 22.4
     - 18.8
     - 17.3
   * - sparam, reference loss at 6 GHz (dB, 10 max)
     - 6.54
     - 8.01
     - 6.48
     - 7.59
   * - cal, code against the DC pick, crossing, time after release
     - 2, 2, 2.47, 1.80 us
     - 2, 2, 2.58, 1.80 us
     - 2, 2, 2.50, 1.80 us
     - 2, 2, 2.51, 1.80 us
   * - cal, deciding trials held (mV)
     - +2.70, -3.12
     - +3.27, -2.15
     - +2.79, -2.82
     - +3.55, -3.45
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
     - 16.31
     - 3.31
     - 8.07
     - 7.77
   * - por, 1 ms ramps with VDDH later and VDDL later (us)
     - 158.7, 176.8
     - 145.6, 150.4
     - 133.5, 141.2
     - 162.8, 177.7
   * - por, release margin (V), missed resets, overlap, safe-state errors
     - 0.241, 0, 0, 0
     - 0.494, 0, 0, 0
     - 0.244, 0, 0, 0
     - 0.717, 0, 0, 0
   * - por_recovery, hold after the slowly recovering dip (us, 0.2 min)
     - 159.3
     - 135.1
     - 131.8
     - 159.3

The por and por_recovery rows are from ``signoff sim benches/crossings.toml por por_recovery`` with the same
corners, run again on the reset of aff353c (2026-12-23, schematic), after the reset's second attempt on the
slowly recovering dip and with the fast deck run to 160 us. The slowly recovering dip is now held at every
crossing.

In the first run of the target, at ff_hot_low the reset was still held at the end of the fast deck, then 72 us
long, 32 us after the 0.2 us VDDL dip, so por_hold reported that reset was never released and por gave no
figure. The case was run again alone with ngspice, to 120 us, from the folder of
``signoff sim benches/crossings.toml por --corner ff_hot_low`` (2026-12-23, schematic). The fall of the dip
drives the fast-ramp sense to its clamp at -0.46 V, and the 1 us return lifts it by about 0.8 V, to only
0.35 V, so the kill devices hardly conduct. The return then charges slope_l to 0.48 V, the ramp-end detector
reads it as a slow ramp, and rst_n is released at about 119 us, 78 us after VDDL is back. Reset is held too
long there, not released early, and the specification bounds only the least hold. The fast deck now runs to
160 us, and in the run above the 0.2 us dip holds 68.3 us at ff_hot_low, the 0.7 and 0.6 V dips 24.6 and
48.6 us, and the other cases 3.3 to 5.6 us. A clamp that holds the fast-ramp sense near vss as VDDL falls
would shorten these holds; it is not built.

The sparam rows come from the line whose large pads are drawn off match, the third attempt in Design failures,
"Calibration blind to the rppd sheet" (``signoff sim benches/crossings.toml sparam`` at these corners,
2026-12-24, extracted core). On the line before it, ff_hot_low had a best code of 0 against the pick of 2 and
missed rms_amplitude_error with 0.429 dB. Every sparam figure now meets its row at every crossing. The sheet command gave, with typical transistors:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pick, best code
     - RMS amplitude error (dB)
   * - tt_bcs
     - 2, 1
     - 0.298
   * - tt_bcs at VDDH 3.0 V
     - 2, 1
     - 0.301
   * - tt_wcs
     - 2, 2
     - 0.248
   * - tt_wcs at VDDH 3.0 V
     - 2, 2
     - 0.235

On the line before the third attempt the rppd sheet alone moved the best code from 1 to 3 (0 to 3 at VDDH
3.0 V), and tt_bcs missed rms_amplitude_error with 0.401 and 0.405 dB. It now moves it from 1 to 2, and the
worst figure is 0.301 dB.

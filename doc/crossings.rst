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

   signoff sim benches/crossings.toml sparam cal levelshift cmpoffset por \
       --corner ss_cold_3v0,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 4 --out build/signoff/crossings
   signoff sim benches/crossings.toml sparam --corner tt_bcs,tt_wcs --samples 0 -j 2 --out build/signoff/sheet

Status
------

The whole target has not yet run to its end. On 2026-12-22 its first command was started without sparam
(``signoff sim benches/crossings.toml por cmpoffset levelshift cal --corner ... -j 3``) at the lowest
priority beside the clean-clone CI run, and was stopped after about two hours, when it had finished only one
bench. What it gave, all with the extracted core:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Result
   * - cal
     - ff_hot_low
     - code 3 against a DC pick of 3, crossing at code 3.56, tap_difference_mv 0.076, calibration 1.79 us
       after reset release: met
   * - cal
     - ss_bcs
     - **failed**: ngspice stopped at 10.9 us, "Timestep too small", on the p-well diode of the first
       isolbox (xwell0). The chip bench at ff_cold in the CI run stopped the same way at 17.5 us (design
       failure note "Transient stopped on an isolbox diode")
   * - cal
     - ss_cold_3v0, ff_wcs
     - not finished: over the bench's time-out while starved of processor time, so no figure
   * - por, cmpoffset, levelshift
     - all four
     - not finished, no figure

An earlier partial run of the first command, in the session before, gave sparam at ff_hot_low an RMS amplitude
error of 0.556 dB with a best code of 0 against the pick 3 (missed, the bcs sheet as in the open note
"Calibration blind to the rppd sheet"), and at ff_wcs 0.201 dB (met). Its run folders were not kept, so those
two figures cannot be traced to a run folder, and the runs are to be made again. cmpoffset at ss_cold with
VDDH 3.0 V (hold gain 0.963) is recorded in the design failure note "Comparator held difference".

The crossings item stays on the pending list until the whole target has run and each figure is recorded here.

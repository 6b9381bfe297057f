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
     - with KLU: ngspice stopped at 10.9 us, "Timestep too small", on the p-well diode of the first isolbox
       (xwell0), as the chip bench at ff_cold did in the CI run (design failure note "Transient stopped on an
       isolbox diode"). Run again without KLU on commit 3c14f16: code 3 against a DC pick of 3, crossing 3.50,
       tap_difference_mv 0.114, deciding trials held at +4.02 and -4.06 mV, 1.76 us: met
   * - cal
     - ss_cold_3v0
     - first run over the time-out while starved of processor time. Run again on commit 3c14f16: code 3
       against a DC pick of 3, crossing 3.47, tap_difference_mv 0.117, 1.76 us: met
   * - cal
     - ff_wcs
     - not finished: over the bench's time-out while starved of processor time, no figure
   * - cmpoffset, levelshift
     - all four
     - not finished, no figure

The reruns on commit 3c14f16 were ``signoff sim benches/crossings.toml cal --corner ss_bcs,ss_cold_3v0
--samples 0 -j 2`` (extracted core) and, for por alone at the four crossings,
``signoff sim benches/crossings.toml por --corner ss_cold_3v0,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 4``
(schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - hold_fast_ramps_and_dips_us
     - hold_us (1 ms ramps included)
     - release_margin_v
     - missed_resets, overlap_ns, safe_state_errors
   * - ss_cold_3v0
     - 16.29
     - -36.85 (missed)
     - 0.093
     - 0, 0, 0
   * - ff_hot_low
     - 3.30
     - -234.95 (missed)
     - 0.132
     - 0, 0, 0
   * - ss_bcs
     - 8.05
     - -45.36 (missed)
     - 0.087
     - 0, 0, 0
   * - ff_wcs
     - 7.76
     - -339.17 (missed)
     - 0.138
     - 0, 0, 0

The fast ramps and dips hold at every crossing, and the detector keeps 0.087 V or more over the level from which
a shifter switches, the least at ss with bcs resistors (review row 27 expected ss, -40 C, VDDH 3.0 V). The
1 ms ramps miss at every crossing, as at the corners (power_on_reset on the pending list).

An earlier partial run of the first command, in the session before, gave sparam at ff_hot_low an RMS amplitude
error of 0.556 dB with a best code of 0 against the pick 3 (missed, the bcs sheet as in the open note
"Calibration blind to the rppd sheet"), and at ff_wcs 0.201 dB (met). Its run folders were not kept, so those
two figures cannot be traced to a run folder, and the runs are to be made again. cmpoffset at ss_cold with
VDDH 3.0 V (hold gain 0.963) is recorded in the design failure note "Comparator held difference".

All the cal runs above were made on the core with each gate finger extracted as a transistor of its own,
before the fingers were merged (design failure note "Fingers extracted as separate transistors"), and with
the clock running through reset. The por runs were made on the single deck that the bench used then; the
reset's circuit is the same but for 1 fF of wire estimate on each inner node of its trigger. None has been
run again since.

The crossings item stays on the pending list until the whole target has run and each figure is recorded here.

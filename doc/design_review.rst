Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked each case through step by step
from the kit's process data and model cards, and ran no simulation. The table keeps what they found and where
the project now shows it. A later review of the plan added the last row.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Replica switches sit near half of VDDH with body effect, so their on-resistance is two to four times the
       scaled core value. The through replica inflates more than the 8 dB path and the search lands on 5 to 7 where
       the core needs 3. The calibration rows cannot see this, because both sides of the compare are replicas.
     - serious
     - Each replica has one switch near half of VDDH and one near its tap, and every replica switch is sized for its
       own DC level.
     - sparam prints pick_offset_lsb and precal_rms_amplitude_error_db at every corner
   * - 2
     - With the comp legs held off until ready and no control of the replica's comp copy, every trial sees code 0 and
       the search returns 7 at every corner.
     - fatal
     - The trial code drives the comp lines while ready is low. The replica copy and the core legs share them.
     - cal (code_error_lsb), chip (code within 1 LSB)
   * - 3
     - A divider at the exact ratio makes the search truncate, and a 10 um2 PMOS pair has 2 mV offset sigma against
       a half LSB of 3.1 mV, so two-LSB misses appear in 30 samples.
     - serious
     - The divider is half an LSB heavy so that the search rounds. Comparator input devices are at least 40 um2.
     - cal over 30 fixed-seed samples (calibration_code_mismatch), cmpoffset over 30 samples (comparator_offset)
   * - 4
     - With min(7, 2c) for both large bits, a code of 5 leaves the 16 states that use both bits 0.3 dB short.
     - serious
     - A fourth comp leg of 0.8 dB, and 2c up to 14 on four lines.
     - sparam at every corner, tb_decoder (every word with c from 0 to 7)
   * - 5
     - The off through path of the 16 dB bit leaks in opposite phase to the pad, so the large states grow heavy as
       f squared, which the DC calibration cannot see.
     - serious
     - The large pads are designed at 5.5 GHz with leakage and loading included, the divider ratio targets 8.00 dB at
       5.5 GHz, and the 16 dB off path isolates by 50 dB.
     - sparam prints the 8, 16 and 24 dB state errors at 5, 5.5 and 6 GHz
   * - 6
     - Eight series switches on a bare line give at best 7 dB of return loss at 6 GHz, and 11 to 12 dB of loss at
       ss_hot.
     - fatal
     - An artificial 50 ohm line of inductor2 spirals between the switch nodes, with a model of our own.
     - sparam (return_loss_db, reference_loss_db) at every corner, line bench of the ladder without switches
   * - 7
     - Summing per-bit phase errors as if independent underestimates the RMS. Four T bits at 3 degrees give
       6.7 degrees.
     - serious
     - Bits are allocated with RMS squared = (sum e)^2/4 + (sum e^2)/4.
     - model, not built yet (on the pending list)
   * - 8
     - At VDDH 3.6 V every on switch, driver and shifter has 3.6 V across its gate oxide, above the kit's 3.3 V
       rating and the 3.0 V of its model cards.
     - serious
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS) where VDDH is across drain and source. The SOA check is on and
       the datasheet states the overstress.
     - chip prints soa_warnings at every corner
   * - 9
     - A 1 us drop of VDDL leaves the reset node high, so the flops come back random, possibly in an unused state
       with the replicas drawing 3.3 mA without end.
     - serious
     - A diode from the reset node to vddl, and every unused state decoded to reset.
     - por with VDDL dips of 1 and 5 us (power_on_reset), tb_ctrl with forced unused states
   * - 10
     - With VDDH up and VDDL absent, every shifter latch settles by mismatch, so the replicas can draw current and a
       T bit can have both paths or none selected.
     - serious
     - A VDDH-domain detector forces every shifter to its safe state while VDDL is absent.
     - chip ramps VDDH first and checks the VDDH current before VDDL rises (vddh_first_current_ua)
   * - 11
     - The comparator's least headroom is at VDDH 3.0 V, slow and cold, not at ss_cold.
     - minor
     - Run at that crossing outside CI.
     - make crossings, which runs each block's shortest bench at slow, cold and VDDH 3.0 V among the other
       crossings (recorded in Crossings)
   * - 12
     - With VDDL first and a 10 us VDDH ramp, a 2.0 V VDDH sense gives 0.72 us of hold, under the 0.2 us row if the
       sense comes out below 1.8 V.
     - minor
     - VDDH sense near 2.5 V.
     - por in both supply orders
   * - 13
     - The replica's source and load are rppd, so a sheet shift against the 50 ohm ports goes uncorrected, about
       0.075 dB on the large bits at bcs.
     - minor
     - None. It fits the budget and shows in the calibrated figures.
     - sparam at ff_cold
   * - 14
     - A level-shifter deck that toggles one line at a time, rerun at every corner by a planted fault, would cost more
       CPU time than CI has.
     - minor
     - All lines toggle together, one edge each way, and the planted faults aim at short benches.
     - CI wall time printed by .ci/run
   * - 15
     - The RF rows were taken at the DC sweep's code, while calibration may load one code either side. With large
       bits 0.2 dB heavy at the swept code, one code more puts the RMS error at 0.47 dB with every row met.
     - serious
     - sparam runs the 64 states at the swept code and at one code either side, and reports the worst.
     - sparam (rms_amplitude_error_db, rms_phase_error_deg, return_loss_db)

Changes made after the review
-----------------------------

The review's ladder model of the line left out the loss of the switches' bodies. sparam at tt gave 12.5 dB of
reference loss with every body tied to vss, so each line switch now sits in an isolated p-well (the kit's isolbox)
with its body tied to vss through rhigh and the well's ring fed from vddh through rhigh. The POR also takes det on
a new port, so that a VDDL dip empties its RC node at every corner. Both changes were reviewed without a simulator from the
requirements, the plan and a description of the changes. That description had the ring tied straight to vddh,
which the design had already left for the reason of finding 16.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 16
     - With the ring tied straight to vddh, about 290 fF from body to ring returns the body to an AC ground through the
       model's internal body resistance, so a series switch saves only about 0.2 dB and the reference loss stays near
       11 dB at tt.
     - fatal
     - The ring is fed from vddh through 40 kohm of rhigh, which puts the ring's junction to the substrate in series.
     - sparam (reference_loss_db) at every corner
   * - 17
     - With the ring on vddh, every line node reaches the vddh net through a few mS at 6 GHz, and vddh's bond wire
       becomes a bypass around the whole chain in the largest states.
     - serious
     - The same ring resistor removes the path.
     - sparam at every corner, with the rings behind their resistors
   * - 18
     - Magic's extraction knows no isolbox, so the extracted core would hold each body by its resistor alone and read
       the loss low. LVS would not match the schematic's isolbox instances.
     - serious
     - The layout script must put one isolbox instance back for every drawn well, as for the inductors.
     - layout/extract.py adds one isolbox for every drawn well, and the pex check of signoff/core.toml matches
       that netlist to the schematic, isolboxes included (the lvs check cannot read an isolbox, pending as a tool item)
   * - 19
     - det is 1 Mohm into every force input, so a VDDL dip much shorter than its time constant reaches only the diode
       and the PMOS, which failed at ss and -40 C.
     - minor
     - None needed. det carries about 80 fF and follows a 0.2 us dip.
     - por with a 0.2 us dip to 0 V at every corner
   * - 20
     - A VDDL ramp much slower than the plan's 10 us releases reset before VDDL is in range, because the node is held
       only until det falls. At the low-threshold corner a 100 us ramp releases at 0.61 V.
     - minor
     - None. The ramp range of 1 to 10 us is the plan's, and the datasheet must state it.
     - por at its fastest and slowest ramps, datasheet (not written yet)

The same review found no fault in leakage at 125 C, the supply orders, latch-up, the ring junction's bias under RF
swing, switching time, or the replica's DC tracking.

Review of the first landing
---------------------------

The first landing was read block by block and run at conditions that CI does not run. Each finding below has its
fix and its test or run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - L1
     - The 30-sample calibration row compared the transient's code with a DC pick made in a deck that held the
       replica alone. ngspice draws mismatch device by device in netlist order, so the two were different samples,
       and two independent draws differ by 2 codes in 7 to 10% of pairs.
     - serious
     - The pick deck is the transient's own netlist, with the supplies ramped alike and sources that force the
       controller's replica and comp lines placed after every device. It steps the eight codes in one transient,
       because a co-simulation cannot be restarted for a second operating point in one session.
     - cal prints tap_difference_mv, the largest distance between its transient's taps at the trial codes and the
       pick deck's taps (0.087 mV at tt), tested in tests/test_cal.py, and cal over 30 samples
   * - L2
     - The sampled comparator opened its switches before its tail turned on, so the pair's channel formed from
       1 pF hold capacitors and the switches' charge split unequally behind 400 and 300 ohm. The held difference
       was 0.68 times the input less 0.6 mV at tt, and the deciding trial kept 0.88 mV of its half LSB. Both latch
       outputs rise together before they split, so a latch that held the first decision would return code 7.
     - serious
     - The tail turns on while the inputs are sampled, with the drains and outputs clamped, the switches open 19
       to 39 ns later on a 0.2 ns edge into 1.8 pF input capacitors, and the hold capacitors are 3.8 pF. The
       decision is read at the end of the evaluation. The replica puts ref_tap midway between codes 2 and 3, so
       the deciding trials see +3.29 and -2.95 mV at tt (cal at tt, 2026-12-23).
     - cmpoffset clocked as the controller clocks it, reading the held difference where the latch starts to
       regenerate (hold gain 0.95, held error -0.006 mV at tt, offset sigma 0.85 mV over 30 samples), cal
       printing the input and held difference of each trial, tests/test_offset.py and tests/test_cal.py
   * - L3
     - The pick moved with VDDH and the line did not: at ss, -40 C and VDDH 3.0 V the pick was 6 and the best code
       4, so the calibrated error was worse than the uncalibrated one.
     - serious
     - Both replica arms are equal (2.25 kohm) with equal switches at equal DC levels, the rhigh trim is gone, and an always-on
       leg loads the reference arm's input as the copy legs load the other. The tap crossing stays between codes
       3.45 and 3.61 over 81 process, resistor, temperature and VDDH conditions (before the divider was moved
       one code down, see row 21). The line's best code moved about two codes with 10% of rppd sheet,
       which no on-chip ratio can see, until the large pads were drawn off match (Design failures,
       "Calibration blind to the rppd sheet"). It now stays between 1 and 3 at every corner and crossing.
     - pick_offset, pick_offset_low_supply and pick_offset_high_supply (sparam at every corner and at VDDH 3.0 and 3.6 V),
       rms_amplitude_error_slow_cold_low_supply, sparam printing the best code's score on the comp states and on
       all 64 states
   * - L4
     - The divider set a pick spread of 0.56 LSB sigma at tt, from 5.7 um2 rppd arms and a 0.66 um rhigh trim.
     - serious
     - Every arm resistor is rppd of 19 um length and 7.8 to 22 um width in two halves, 150 to 420 um2 a half, for
       a common-centroid layout with dummies.
     - tap_crossing_spread (cal.crossing_lsb, sigma over 30 samples at tt)
   * - L5
     - Reset was released by the RC delay alone once det fell and VDDH passed its sense, so on a ramp slower
       than about 10 us it released before VDDL was in range, and the VDDH sense tripped at 2.83 V at ss and
       -40 C, 0.17 V under the 3.0 V minimum. No bench dipped VDDL to a partial level with a word loaded.
     - serious
     - det now comes from a small copy of a shifter's own fight (limiter against pull-down), so it holds the
       node until VDDL is at the level from which the shifters switch, over process, temperature and VDDH. The
       VDDH sense trips at 2.16 to 2.73 V over the corners. The node is emptied through an NMOS on det in a
       partial dip. The bench adds 1 ms ramps in both orders and dips to 0.6 and 0.7 V after a word that
       selects the pad is clocked in. Reset is still released before the later supply reaches 90% on the
       1 ms ramps (power_on_reset missed by 135 to 280 us over the corners at the time): no threshold under
       a supply's minimum reaches 90% of a 1.32 V or 3.6 V supply. The ramp-end detector of row 26 met it.
     - por at every corner (power_on_reset, power_on_reset_fast met at 5.9 to 14.9 us, release_margin_v
       0.09 to 0.16 V over the level from which a shifter switches, missed_resets 0 in the partial dips),
       tests/test_por_hold.py
   * - L6
     - p1db read the output 2.4 to 3.1 ns after the tone started, before the gate and body networks behind
       their rhigh resistors had settled, so the compression at 16 dBm was read low.
     - minor
     - Each power now runs 21.8 ns and the gain is read on the fundamental over ten whole cycles from 20 ns,
       against the small-signal gain read at 10 ns at 0 dBm. The gain read from 10 ns is printed beside it, so
       every run shows how far the networks still move.
     - p1db at tt on the extracted core: input P1dB 17.5 dBm. At 14 and 16 dBm the gain read from 30 ns moved
       by -0.004 and -0.009 dB from the gain read from 20 ns (runs of 31.8 ns a power). No run was made at the
       P1dB power itself
   * - L7
     - During a VDDL dip both paths of every T bit sat near 1.7 V for about 20 ns, with a 0.9 mA spike from
       VDDH, as the safe state took over.
     - minor
     - force_hi reaches its NMOS in each shifter through a 500 kohm and 0.25 pF time constant, so a through
       line rises 20 to 65 ns after the pad lines have started to fall.
     - por prints overlap_ns, the longest time in which both gates of its T bit are above half VDDH (0 at
       every corner, on the ramps and from each dip on), and the gates at the end of each dip
   * - L8
     - A missing co-simulation image let ngspice run on, and the bench failed later on an unrelated crossing.
     - minor
     - The benches check for the image and fail at once with its name, and ngspice's 'Unable to open input file'
       and 'mismatched XSPICE/co-simulator input counts' lines are errors.
     - tests/test_cal.py (image missing, both log lines)

Review of the replica change
----------------------------

The replica change was given, with the specification alone, to a reviewer who had no part in it, before it
was simulated in any bench. The reviewer ran DC operating points of the old and new replica alone over 81
process, resistor, temperature and VDDH conditions and 60 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 21
     - The new replica picks 3 at nearly every condition (the crossing spans 3.27 to 4.20), while the line's best
       code is 1 at ff_cold and 5 at ss_cold, so the comp is 0.2 dB heavy in 48 states at ff_cold. The reviewer
       proposed a tracking element biased like a line switch, fitted to the corners.
     - serious
     - Not taken. The best code follows the rppd sheet against the 50 ohm ports, and a line-biased switch in the
       replica moves with transistor corner and temperature as much as with sheet, the wrong way at ff_cold.
       The divider now puts the pick at the code best at RF at tt (2), the middle of the spread from 1 at
       ff_cold to 3 at ss_hot and ss_cold, and the rows are met with 0.003 dB of margin at ss_cold.
     - pick_offset, pick_offset_low_supply, pick_offset_high_supply, rms_amplitude_error at every corner
   * - 22
     - The rppd contacts (3.5 ohm an end at 10 um) were 1.4% of each 1 kohm arm but 3.5% of the 396 ohm lower arm,
       with a temperature coefficient of -950 ppm/K against +170 ppm/K for the body, worth 0.3 codes of drift.
     - minor
     - Every arm resistor has the same 19 um length and takes its value from its width, so the contacts are the
       same share of every resistor.
     - the 81-condition sweep of the replica alone, pick_offset_low_supply and pick_offset_high_supply
   * - 23
     - The comp legs load rep_in, so the first switches sat 50 mV apart at code 3, worth 0.3 codes at ss, 125 C
       and VDDH 3.0 V.
     - minor
     - Both first switches are 200 um, and an always-on 17.4 kohm leg loads ref_in as the copy legs do midway
       between codes 2 and 3.
     - the 81-condition sweep of the replica alone
   * - 24
     - At tt the crossing was 3.63, not the 3.50 intended.
     - minor
     - The lower arm was set again. The crossing is 2.53 at tt, now that the pick is 2 (row 21).
     - cal at tt (crossing_lsb)

The reviewer found no fault in the switches' headroom, the power switch's drop, the comparator's input range,
the copy legs' steps, mismatch (a crossing sigma of 0.09 to 0.15 code against 0.69 for the first replica), or
start-up and power-down. It also noted that the taps now drive the comparator through about 500 and 320 ohm.

Review of the power-on reset change
-----------------------------------

The reset change (the detector that copies a shifter's fight, the VDDH sense, the discharge NMOS on det and the
delayed force_hi) was given, with the specification alone, to a reviewer who had no part in it, before the por
bench was run on it. The reviewer worked the cases through without a simulator and ran no bench.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 25
     - On a 1 ms ramp with VDDH later, reset is released while VDDH is 2.2 to 2.7 V, so the calibration runs
       at a VDDH that the line never sees.
     - minor
     - None needed. The replica's switches work at equal DC levels, and the tap crossing of the replica alone
       stays between codes 3.47 and 3.84 from VDDH 2.2 to 2.8 V, so the pick is 3 as at 3.3 V.
     - a DC sweep of the replica alone at VDDH 2.2 to 2.8 V, run for this review from a script that is not in the repository
   * - 26
     - No sense threshold under a supply's minimum can hold reset to 90% of a supply that ends at 1.32 or
       3.6 V on a 1 ms ramp, so the 1 ms hold must stay reported as missed and not folded into the fast cases.
     - serious
     - power_on_reset keeps every case, the 1 ms ramps included. It stayed missed until the ramp-end detector
       (Design failures, "Reset released early on a 1 ms ramp"); in the clean-clone CI run of aff353c the 1 ms
       ramps hold 124 to 231 us past the later supply's 90% and the row is met. The fast ramps and dips are
       held to the same bar in a row of the project's own, power_on_reset_fast.
     - por at every corner (hold_us, hold_fast_ramps_and_dips_us)
   * - 27
     - The detector's margin over the level at which a shifter stops switching is smallest at ss, -40 C and
       VDDH 3.0 V, which no CI corner runs.
     - minor
     - Run there among the crossings: the margin is 0.093 V at ss_cold_3v0, and the least, 0.087 V, at ss
       with bcs resistors.
     - por at the four crossings (release_margin_v, recorded in Crossings)

Review of the ramp-end detector
-------------------------------

The ramp-end detector (slope MIMs into diodes, mirrors against a resistor, the output NOR and the fast-ramp
kill) was given, with the specification alone, to a reviewer who had no part in it, after the por bench had
been run on its first sizes. The reviewer saw the change and not the rest of the reset, and ran its own
decks of the detector with the trigger replaced by a source.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 28
     - The 0.5 um diodes mirrored 68 to 76 times, not 92, and the rhigh part of the reference resistor fell to
       0.68 Mohm at 125 C with bcs resistors, so on a hot 1 ms ramp the mirror lost to the resistor early. In
       18 of 162 ramp cases reset was released under 90% of the supply, at ff, bcs and 125 C at 0.756 V.
     - serious
     - Diodes of 2 by 2 um with mirrors of 184 and 224 um keep the ratios of 92 and 112, and the reference is
       1.5 Mohm of rppd alone, whose value moves a few percent with temperature. The 1 ms ramps now hold 124 to
       229 us past the later supply's 90% at the four corners. The slow deck runs 190 us past the later ramp,
       since release comes up to about 80 us after it.
     - por at every corner and at the crossings (hold_vddl_first_1ms_us, hold_vddh_first_1ms_us)
   * - 29
     - A 1 um2 diode has a threshold sigma of 7 mV, 20 to 25% of a subthreshold current. In 30 fixed-seed
       samples at tt, 5 released early, at VDDL 0.84 to 0.95 V.
     - serious
     - The 4 um2 diodes of row 28. The reviewer's decks of the fixed detector held past the ramp's end in all
       of 20 seeds, by 28 to 50 us.
     - the reviewer's mismatch decks only. The por bench runs no mismatch, which stays open.
   * - 30
     - A dip to 0.6 or 0.7 V that recovers at a 1 ms ramp's rate drives the slope node below its rest on the
       fall, so the diode never reaches its slope current on the way up, and reset is released at 0.9 V.
     - serious
     - The por bench gains that case (dip_0p6v_slow: 0.6 V for 5 us, back at a 1 ms ramp's rate).
       It is a bench of its own, por_recovery, held to the project's row power_on_reset_slow_recovery. It holds
       7.2 us at ss_cold and is missed at tt (-155.4 us), ss_hot (-97.2 us) and ff_cold (-240.4 us), as the
       reviewer found. The reviewer's standing bias was not built: near its rest it refills the node too
       slowly (Design failures, "Reset released early on a 1 ms ramp"). Instead slope_l is pulled up to VDDL
       through 3 Mohm while det is high. `signoff sim signoff/shimstep.toml por_recovery` on the schematic of
       0a610c4 holds 145.8, 192.5, 122.8 and 159.7 us at tt, ss_hot, ff_cold and ss_cold, and
       `signoff sim benches/crossings.toml por_recovery` 159.0 to 159.3 us at the crossings ss_cold_3v0 and
       ff_wcs, 135.1 us at ff_hot_low and 131.8 us at ss_bcs. The row is met.
     - por_recovery at every corner (power_on_reset_slow_recovery)
   * - 31
     - 10 to 20 mV of ripple at 100 kHz to 1 MHz on a 1 ms ramp dips the mirror current under the resistor's
       once, and the output latches released.
     - minor
     - No change beyond row 28. With row 28's sizes the reviewer's deck held through 20 mV at 100 kHz.
       No bench of the project adds ripple to a ramp.
     - the reviewer's ripple decks only

The reviewer found no fault on the 1, 10 and 30 us ramps, on supply steps and 100 mV of 10 MHz ripple in use,
in the dips' assertion, in the release edge, in the device ratings through 1 us ramps and power-down, in the
leakage at 125 C, or in static current after release.

Design failures
===============

Each note gives what failed in simulation, why, and the fix that is now in the design. The runs named are
`signoff sim` runs of the schematic at tt unless a corner is named.

Series switches lose power through the body
-------------------------------------------

The first line used hv NMOS switches with their bodies tied straight to vss. sparam gave 12.49 dB of reference
loss at 6 GHz (14.69 dB at ss_hot) against the 10 dB limit. A 300 um switch of L 0.45 um lost 0.40 dB at 0.1 GHz
and 1.08 dB at 6 GHz, because RF current flows through the junction capacitances into the body resistance. With
the body floated through 1 Mohm the same switch stays at 0.39 dB. The line switches now sit in isolated p-wells
(the kit's isolbox) with their bodies tied to vss through rhigh, as the switch of the reference design does
("A C-Band CMOS Bi-Directional T/R Chipset for Phased Array Antenna", Section 2-1).

With the well's ring tied straight to vddh, the ring junction grounded the body at RF again and the switch lost
0.84 dB. The ring is now fed through 40 kohm of rhigh as well, which gives 0.47 dB at tt and 0.67 dB at ss_hot.
Reference loss at 6 GHz fell from 12.49 dB to 6.31 dB at tt and is 7.78 dB at ss_hot.

False operating point of the isolated wells
-------------------------------------------

ngspice settled the kit's isolbox with the well near VDDH - 9.7 V and 160 uA through the body resistor, even at
VDDH 0 V, which is not physical. Every body now has a nodeset at 0 V and every ring one at 3.3 V. Direct Newton
also stopped on singular matrices with the shifters and wells, so every deck of the line starts its operating
point from gmin stepping (noopiter), which gave the same result to 1e-12.

Pads drifting over corners
--------------------------

At ss_cold the 2 and 4 dB bits came out 0.23 dB light and the RMS error 0.66 dB, with the best code at 7. Their
series arms were mostly switch on-resistance, which does not follow the rppd sheet of the shunt arm, and the pad
path's switches shifted differently from the through path's. Pad and through switches are now both 300 um and the
pad arms are all rppd, so a bit alone moves at most 0.06 dB over the corners.

Replica missing the best code
-----------------------------

The first replica picked 1 to 3 codes away from the code best at RF (5 against 4 at ss_hot, 2 against 1 at
ff_cold, 3 against 4 at ss_cold). An rhigh trim of about 210 ohm in the divider's upper arm and a narrower first
reference switch brought the pick onto the best code at all four corners. That was a fit at those corners, and it
failed between them: with its switches' sources at 0.6 and 1.5 V the replica followed VDDH, so at ss, -40 C and
VDDH 3.0 V it picked 6 where the line wanted 4.

The replica now tracks by construction. Both arms are 2 kohm and carry equal switches at equal DC levels, the
rhigh trim is gone, every arm resistor is rppd of one length in two halves, and an always-on leg at the
reference arm's input loads it as the comp copy legs load the attenuated arm. A DC sweep of the replica alone
over tt, ss and ff, the three resistor corners, -40, 27 and 125 C and VDDH 3.0, 3.3 and 3.6 V (81 points, each
an operating point of cir/replica.sp at that condition) puts the tap crossing between codes 3.45 and 3.61, so
the pick is 3 everywhere. The first design spanned 3.27 to 4.20 over the same grid.

Calibration blind to the rppd sheet
-----------------------------------

With the replica fixed at code 3, sparam on the extracted core gives these best codes and RMS amplitude errors,
the latter the worst of the pick and one code either side. The first two columns are from the core with each
gate finger extracted as a transistor of its own (CI run of 768ff55), the last two from the core with its fingers
merged ("Fingers extracted as separate transistors" below; `signoff sim signoff/shimstep.toml sparam` at each
corner, 2026-12-22):

.. list-table::
   :header-rows: 1

   * - Condition
     - Best code, fingers apart
     - RMS error (dB), fingers apart
     - Best code, merged
     - RMS error (dB), merged
   * - tt
     - 3
     - 0.239
     - 2
     - 0.316
   * - ss_hot
     - 3
     - 0.223
     - 3
     - 0.209
   * - ff_cold
     - 2
     - 0.437
     - 1
     - 0.554
   * - ss_cold
     - 4
     - 0.320
     - 3
     - 0.265
   * - ff_cold at VDDH 3.0 V
     - 1
     - 0.446
     - 1
     - 0.557

The runs are `signoff sim signoff/shimstep.toml sparam --corner tt,ss_hot,ff_cold,ss_cold` (the row at VDDH
3.0 V from the at-variant that pick_offset_low_supply adds). The same sparam on the schematic core with typical transistors gave a best code of
1 with bcs resistors and capacitors and 4 with wcs ones, so the best code follows the rppd sheet, about two
codes for 10% of sheet, and hardly the transistors or the temperature. The same split on the extracted core
(`signoff sim benches/crossings.toml sparam --corner tt_bcs,tt_wcs`) was started and stopped unfinished, to
leave the cores to the CI run, and is not recorded. Every
step of the line is rppd against the fixed 50 ohm ports and the fixed switch resistance. At bcs the 0.5 and
1 dB bits are 11% heavy, the 2 and 4 dB bits 3% heavy, because the fixed switch resistance is a large share of
their series arms, the large bits 0.1 dB heavy at code 0, and the comp legs 11% strong. The replica holds
nothing but rppd ratios and switches, and a change of sheet is to it the same as a change of switch resistance,
which it must cancel to stay off VDDH and temperature. No ratio on the chip carries the 50 ohm, so the
calibration cannot follow the sheet. The rms_amplitude_error row is missed at ff_cold and at every bcs
condition. This is the first recorded attempt on that row with the replica tracking by construction.

The second attempt keeps the line and moves the pick. The replica had put ref_tap midway between rep_tap at
codes 3 and 4, the code at which the 8 dB state alone was 8.00 dB, while the code best at RF over the states
that use the comp legs was 2 at tt. The best code sits one code either side of that over the corners (1 at
ff_cold, 3 at ss_hot and ss_cold), so a pick at the typical best code leaves every corner within one code. The
always-on leg on ref_in now loads it as the copy legs load rep_in midway between codes 2 and 3 (17.4 kohm in
place of 13.3 kohm), and the lower arm is 413 ohm in place of 411 ohm, the upper arm 535 ohm, so that the arm
stays at 2 kohm. At tt on the extracted core, rep_tap is then 3.3 mV over ref_tap at code 2 and 3.0 mV under it
at code 3, a crossing at 2.52, and the pick is 2 at every corner and supply end. The line is unchanged.

.. list-table::
   :header-rows: 1

   * - Condition
     - Best code
     - Pick
     - RMS error (dB)
   * - tt
     - 2
     - 2
     - 0.198
   * - ss_hot
     - 3
     - 2
     - 0.245
   * - ff_cold
     - 1
     - 2
     - 0.394
   * - ss_cold
     - 3
     - 2
     - 0.397
   * - ff_cold at VDDH 3.0 V
     - 1
     - 2
     - 0.395
   * - ss_cold at VDDH 3.0 V
     - 3
     - 2
     - 0.381

These are `signoff sim signoff/shimstep.toml sparam --corner tt` and `--corner ss_hot,ff_cold,ss_cold` on the
extracted core, 2026-12-23. rms_amplitude_error, pick_offset and pick_offset_low_supply are met at every
corner, but with 0.003 to 0.006 dB of margin at ff_cold and ss_cold, where the row's worst of the pick and
one code either side is the code two away from the best. The sheet still moves the best code, and a process
whose sheet spreads wider than the kit's corners would miss. A line with less sheet sensitivity (a smaller
share of switch resistance in the small bits) would add margin.

The crossings then showed the margin gone where bcs passives meet fast or typical transistors: the best code
is 0 at ff_hot_low and at tt_bcs with VDDH 3.0 V, while it is 3 at ss_hot, ss_cold and with wcs passives
(Crossings). The row judges the worst of the pick and one code either side, so a fixed pick must lie within
one code of every best code, and four best codes, 0 to 3, leave no such pick: the pick of 2 puts code 3
into the row at tt_bcs with VDDH 3.0 V (0.405 dB) and at ff_hot_low (0.429 dB), and a pick of 1 would put
code 0 into it at ss_cold, where the code two away from the best already gives 0.397 dB.

Why the line follows the sheet, in numbers from a two-port calculation of ideal pads between 50 ohm ports
(`python3`, 2026-12-23): a matched T-pad's loss is stationary under a common scaling of its arms, because its
series arms raise the loss with R as much as its shunt arm lowers it, so scaling all arms by 0.9 or 1.1 moves
an 8 dB pad by 0.020 and 0.017 dB and a 16 dB pad by 0.024 and 0.019 dB. A shunt leg's loss goes as Z0/R, so
the same scaling moves a 0.5 dB leg to 0.55 or 0.46 dB (11% and 9%). This is the split seen on the extracted
core: the large bits move about 0.1 dB, the 0.5 and 1 dB shunt bits 11%. No DC ratio on the chip holds the
50 ohm of the ports, so the calibration cannot cancel it, and the two recorded attempts above moved only the
pick. A third attempt has to change the line: either the 0.5 and 1 dB bits in a form whose loss is
stationary in the sheet (a switched T-pad needs 1.4 ohm series arms at 0.5 dB, less than one 300 um switch,
and each such bit adds two series switches to the reference loss, which is 8.69 dB of 10 at ss_hot on the
extracted core), or the large pads' arms given switch shares that make them move against the small bits'
mean in the states the comp section serves, with the replica drawn to match. Each redraws the core and sets
the trims again on the extracted netlist. The third attempt, below, takes the second way.

The third attempt draws the large pads off match. A bit's step depends only on its resistances over the port
impedance, so scaling the rppd arms and the switches together is the same as scaling the 50 ohm the other
way. With the pad's series switches cancelling the through path's, the step's sensitivity to the sheet is
then minus its sensitivity to the port impedance. A matched pad is stationary there, and the through
switches' loss leaves every T step about 0.05 dB heavy at -10% sheet, the same sign as the shunt bits. A pad
whose arms both sit above the matched values is lighter at low sheet instead, while its switch cancellation
holds to 0.04 dB per unit of log on-resistance (ideal two-ports with the kit's rppd contact resistance and a
4.66 ohm switch, from an operating point of the 300 um switch at tt, in Python, 2026-12-24). The series arms
of the 2, 8 and 16 dB pads are now 1.3 times their old values, with the shunt arms set to keep each step,
so that the 2 dB step holds with the sheet and the 8 and 16 dB steps move against the 0.5 and 1 dB bits in
the states that the comp section serves. The shunt arms of the two large pads were then made 0.07 dB heavier
to bring the best code back to 2 at tt. The replica's pad arms are scaled with the line's (516 ohm series,
1278 ohm shunt), which takes its attenuated arm to 2.25 kohm, and the reference arm's upper and lower
resistors are set again (724 and 455 ohm), so that both first switches sit at the same level at the
deciding trials and the tap crossing is at 2.50 at tt. An operating point of cir/replica.sp alone puts the
crossing between 2.47 and 2.60 over tt, ss and ff, the three resistor corners, -40, 27 and 125 C and VDDH
3.0, 3.3 and 3.6 V, so the pick stays 2.

At 5.5 GHz with typical transistors the 8 dB state at code 0 is now -0.292 dB with bcs resistors and
capacitors and -0.283 dB with wcs ones, where it was -0.139 and -0.301 dB. The 16 dB state is -0.288 and
-0.154 dB (-0.206 and -0.292 dB before), and the 2 dB state +0.019 and +0.002 dB (-0.028 and -0.116 dB
before). The best code now stays between 1 and 3 at every corner and crossing, and the pick is 2
everywhere:

.. list-table::
   :header-rows: 1

   * - Condition
     - Best code, second attempt
     - RMS error (dB), second attempt
     - Best code, third attempt
     - RMS error (dB), third attempt
   * - tt
     - 2
     - 0.198
     - 2
     - 0.222
   * - ss_hot
     - 3
     - 0.245
     - 2
     - 0.190
   * - ff_cold
     - 1
     - 0.394
     - 2
     - 0.296
   * - ss_cold
     - 3
     - 0.397
     - 3
     - 0.296
   * - ss_cold at VDDH 3.0 V
     - 3
     - 0.381
     - 3
     - 0.279
   * - ff_hot_low
     - 0
     - **0.429**
     - 1
     - 0.319
   * - ss_bcs
     - 1
     - 0.398
     - 2
     - 0.296
   * - ff_wcs
     - 3
     - 0.314
     - 2
     - 0.205
   * - tt_bcs
     - 1
     - **0.401**
     - 1
     - 0.298
   * - tt_bcs at VDDH 3.0 V
     - 0
     - **0.405**
     - 1
     - 0.301
   * - tt_wcs
     - 3
     - 0.353
     - 2
     - 0.248

The third attempt's figures are from ``signoff sim benches/crossings.toml sparam --corner
tt,ss_hot,ff_cold,ss_cold,ff_hot_low,ss_bcs,ff_wcs,ss_cold_3v0,tt_bcs,tt_wcs --samples 0 -j 7`` on the
extracted core (2026-12-24), the second attempt's from Crossings and the table above. The worst RMS error is
now 0.319 dB against 0.429 dB, and no condition has less than 0.08 dB of margin. Phase and match moved
as well. At tt, ss_hot, ff_cold and ss_cold the RMS phase error went from 1.95, 3.66, 1.40 and 2.32 deg to
2.00, 2.00, 3.16 and 1.79 deg against the 6 deg row, since the off-match pads now lag their through states by
up to 1.8 deg at tt. The return loss went from 19.2, 22.0, 17.9 and 17.2 dB to 19.5, 16.8, 17.7 and 16.8 dB,
and the reference loss rose by at most 0.06 dB (the second attempt's figures from ``signoff sim
signoff/shimstep.toml sparam`` at those corners on the line before the change, 2026-12-24). The calibration still cannot see the sheet, and what is left of its effect
is the 0.5 and 1 dB bits' own error, 0.09 and 0.17 dB with typical transistors and bcs resistors, which no form of those bits can remove.

DC pick one code above the search
---------------------------------

cal at tt loaded code 2 where the DC pick said 3, with rep_tap 1.0 mV above ref_tap at code 2 and 6.1 mV below it
at code 3. Both were right about the taps. The DC pick counted the codes whose tap lies above the reference, while
the controller keeps a trial bit only while the tap at the trial code lies above it, which returns one code less.
The divider had been set half an LSB light to suit the count. The DC pick now runs the controller's own search on
the swept taps, and the divider is half an LSB heavy as planned. In the present replica ref_tap lies midway
between rep_tap at codes 3 and 4 at tt.

Replica code step compressed
----------------------------

One code first moved rep_tap by 0.87% instead of 1.16%. Pulling the replica's input node down raises the gate drive
of its switches, which lowers their on-resistance and partly cancels the leg. In the present replica the first
switch is 200 um and 1% of its arm, so that effect is gone, and each copy leg is sized for the step that its core
leg gives the line at 5.5 GHz at tt (0.088, 0.203 and 0.422 dB), which is 12% under the leg's DC step. A DC sweep
of the replica at tt gives steps of 0.088, 0.202 and 0.421 dB.

Large bits too sensitive to on-resistance
-----------------------------------------

With 100 um pad switches the 8 and 16 dB bits were 0.33 dB heavy at ss_hot even at code 0, outside the range of the
comp section. The pad switches were made 200 um, and later 300 um for the corner drift below.

Phase error of the pad states
-----------------------------

The pad states lagged the through states by 3 to 6 degrees, about 9 degrees RMS. A MIM at the middle node of each
through path brings the two paths' phases together. Its value is now set on the extracted core (next note but one).

Pads and comp legs off in the line
----------------------------------

Designed at DC, the pads came out 0.3 to 0.7 dB light and the comp legs 10% light in the line, because the through
loss and the local line impedance differ from 50 ohm at RF. Both are trimmed in the line, now on the extracted
core.

Phase and steps moved by the drawn wiring
-----------------------------------------

On the extracted core at tt, sparam gave 10.2 deg of RMS phase error against the 6 deg limit, and a best code of 5
against a pick of 3. pad_b's strap ran from the top of the T-pad back over the bit to pad_out and carried 37 to
47 fF, and the wiring on pad_a and mid added more, so every pad state lagged its through state (-6.7, -4.3 and
-3.1 deg for the 2, 4 and 8 dB states at 5 GHz). The wiring also lowered the line's impedance at the shunt nodes,
so the 0.5 and 1 dB bits came out 0.10 and 0.25 dB light, and the 8 and 16 dB bits 0.43 and 0.41 dB light
against the planned 0.30 dB. In the 16, 4 and 8 dB bits each series arm now sits over its own pad switch, with
pad_c on a TopMetal1 strap. The phase MIMs, the T-pads' shunt arms, the shunt legs and the comp legs were then set
on the extracted netlist at tt. sparam on the extracted core now gives 1.59 deg and a best code of 3 at tt, and
3.18 deg at ss_hot. The schematic, which has none of the wiring, now gives 9.84 deg at tt and is no longer a
model of the line.

Comparator offset from its own load and switches
------------------------------------------------

Three causes of the first comparator's offset were found and fixed in turn, each by cmpoffset:

- One latch output alone carried the output inverter and its load, which gave -4.4 mV of offset through Miller
  coupling. Both outputs were given matched inverter stages.
- When the tail opened, the input pair's channel charge pulled its drains about 1.1 V below vss, turning their
  precharge switches back on, so their mismatch set the offset.
- A 20/0.5 um tail drove the pair at about 1.5 V of overdrive, where the kit's length mismatch dominated.

Before the second fix the whole-circuit run at tt loaded code 7 where the DC pick was 4. The comparator decided
high at every trial, for example with rep_tap 10 mV below ref_tap at code 4.

Comparator kickback through the taps
------------------------------------

The taps drive the comparator through about 400 ohm (rep_tap) and 300 ohm (ref_tap), and about 500 and 320 ohm
with the present replica. The input pair's gate charge moves with the tail and drains during evaluation, and the
unequal resistances turned it into -3.84 mV of offset (+3.66 mV with the resistances swapped). The inputs were
then sampled through hv NMOS switches onto 1 pF MIMs while the clock was low, so the taps are cut off during the
decision. The kit applies about 3 nm of length mismatch to every device whatever its area, so the pair and latch
went to long channels.

Comparator held difference
--------------------------

The sampled comparator opened its switches before its tail turned on. The pair's channel then formed from the
isolated 1 pF hold capacitors, which were about as large as the pair's gate capacitance, and the switches'
channel charge split unequally behind 400 and 300 ohm. Clocked as the controller clocks it, the held difference
was 0.68 times the input less 0.6 mV at tt, and the deciding trial kept 0.88 mV of its half LSB. We had written
this up as a decision turning over during a long evaluation, with a latch that holds its first decision as the
fix. That was wrong: both latch outputs rise together to about 1 V before they split, so such a latch would read
1 on every trial and return code 7. The fixes, each found by cmpoffset clocked as the controller clocks it:

- The tail now turns on while the inputs are still sampled, with the pair's drains and the latch outputs
  clamped, so the pair's channel forms from the taps. The switches open once the kick has settled, and the
  hold capacitors are 3.8 pF.
- With a slow opening edge, up to 0.3 mV of held offset remained, and its sign changed when the sources were
  swapped. The switches now open on a 0.2 ns edge into 1.8 pF input capacitors.
- With only the outputs clamped, the pair was sampled in triode and the hold gain was 1.00, but the released
  latch integrated with little gain from the pair, so its own mismatch reached the input 3 to 6 times over. The
  first samples of a 30-sample run gave offsets of 1.5 to 4.5 mV or beyond the bench's range, and the run was
  stopped. The drains are clamped too.
- With the drains clamped, a 2/4 um tail with a boost and 24/3 um pair units gave a sigma of 1.21 mV over 30
  samples, the worst at -3.70 mV. Pair units of 48/1.5 um and 8/3 um latch NMOS brought it to 0.85 mV.
- A starved-inverter delay before the switches opened ranged from 22 to 62 ns over the corners, which left the
  ss_hot decision 86 ns into the evaluation. The delay is now an rhigh and MIM time constant.
- With two inverter stages on each latch output, the load on out moved the offset by 0.4 mV per 15 fF. Each
  output now drives four matched stages.

cmpoffset (schematic) now gives a hold gain of 0.95 and a held error of -0.006 mV at tt, and 0.948 to 0.963 and
within 0.011 mV at ss_hot, ff_cold, ss_cold and ss_cold with VDDH 3.0 V. Over 30 samples at tt the offset sigma
is 0.85 mV. The gain is short of 1 because the pair leaves saturation as the latch fills.

No reset after a VDDL dip
-------------------------

With the discharge diode alone, the RC node of the power-on reset stayed a diode drop above vss after a VDDL dip,
and the Schmitt trigger came back released. por gave -0.40 us of hold for both the 1 us and the 5 us dip. An lv PMOS
now takes the node down to about 0.35 V, the Schmitt trigger's falling threshold is higher, and a 74 fF MIM from
vddl to the trigger output makes it wake in reset. The hold after the dips then was 6.2 us and 7.6 us at tt.

At ss_cold the 1 us dip still gave -0.40 us, because the PMOS fades into weak inversion near its threshold at
-40 C and leaves the node too high. The node is now also emptied by an hv NMOS whose gate is det, which sits at
VDDH while VDDL is absent. por then held reset for 8.1 us at tt, 9.3 us at ss_hot, 5.5 us at ff_cold and 15.2 us at
ss_cold, the dips included, in the first landing. The planted fault por_no_discharge takes this NMOS out again.

Reset released early on a 1 ms ramp
-----------------------------------

With a detector that follows the level from which a shifter switches, a VDDH sense that trips at 2.16 to
2.73 V, and the 10 us RC delay after both, por holds reset through every 1 and 10 us ramp and every dip at all
four corners (5.9 to 14.9 us after the later supply reaches 90%). On the 1 ms ramps reset is released 135 to
280 us before the later supply reaches 90% of its final value (-135.1 us at ss_hot, -279.6 us at ff_cold, by
`signoff sim signoff/shimstep.toml por --corner NAME`, schematic). Each sense threshold must stay under its
supply's minimum, 1.08 or 3.0 V, while 90% of a supply that ends at 1.32 or 3.6 V is 1.19 or 3.24 V, and on a
1 ms ramp the supply takes 140 to 300 us to cover that gap, thirty times the RC delay. No threshold alone can
hold reset there. This was the first recorded attempt on power_on_reset.

The second attempt adds a ramp-end detector. A MIM from each supply drives a hv diode, 10 pF from VDDL and
4 pF from VDDH, which gives about 11 nA on a 1 ms ramp. The diodes are mirrored 92 and 112 times onto a node
that 750 kohm of rhigh and 250 kohm of rppd pull up, and an inverter on that node holds rst_n low while either
supply still rises at a 1 ms ramp's rate. rst_n is now the NOR of the Schmitt trigger and the detector, and
the mirrors reach the node only while reset is asserted, so supply ripple in use cannot reset the chip. A
diode's current decays as 1/t after the ramp ends, with n*Vt over the slope giving 25 to 47 us. A first cut
that sank the mirror on the RC node therefore held reset past the end of the 1.25 ms slow deck at ss_hot and
ss_cold, and the detector now acts at the output instead, where the RC's delay does not add to the tail. A
slope sense of 3 pF and 1 pF into 10 Mohm keeps both diodes empty on ramps faster than about 20 mV/us, so the
1 and 10 us ramps and the dips still release on the RC delay.

With its first sizes (0.5 um diodes, a reference of rhigh and rppd) the row was met at all four corners,
with the 1 ms ramps held 34.0 to 130.2 us, but a fresh review (Design review, "Review of the ramp-end
detector") showed it released early when hot, at bcs resistors and in mismatch, and at the ff_hot_low
crossing it was released 39.5 us before VDDL reached 90%. The diodes are now 2 by 2 um with mirrors of the
same ratios, and the reference is 1.5 Mohm of rppd alone. The detector adds about 12,100 um2 of MIM.
With `signoff sim signoff/shimstep.toml por --corner tt,ss_hot,ff_cold,ss_cold` (schematic) power_on_reset is
now met at all four corners. The 1 ms ramps hold 123.8 to 229.5 us past the later supply's 90%, the least at
ff_cold with VDDL later, and the 1 and 10 us ramps and the dips hold 5.93 to 17.09 us, as with the first
design. This second attempt meets the row.

The same review found that a VDDL dip which comes back at a 1 ms ramp's rate is not held, because the fall
drives each slope node under its rest and the diode never reaches its slope current on the way up. The bench
por_recovery runs that case (0.6 V for 5 us), and the project's row power_on_reset_slow_recovery is missed at
tt, ss_hot and ff_cold (-155.4, -97.2 and -240.4 us) and met at ss_cold (7.2 us). This is the first recorded
attempt on that row. The next is a small standing current in each diode while reset is asserted and a clamp
that holds the slope node near vss as the supply falls.

In the second attempt on power_on_reset_slow_recovery we did not build the standing bias. Near its rest, a
follower that gives the diode a current I refills the 11 pF slope node only with a time constant of
C*n*Vt/I, some 0.4 ms at 1 nA, which is most of the recovery. It would also lift the node far above its rest
on the fast return of a partial dip, where the fast-ramp kill does not act, because the kill's gate only
comes back to where the fall took it from. Instead, an hv NMOS switch (xmn_track_l, 0.5 by 1 um) in series
with 3 Mohm of rhigh (xr_track, about 500 um2) pulls slope_l up to VDDL while det is high. On a slow
recovery det stays high for some 200 us after the dip, so the diode is well on when det falls and the slope
current then holds it. The 33 us time constant of xr_track with the node means that a 5 us dip which comes
back fast lifts the node only part of the way, and it still ends under its rest. The switch alone, without
xr_track, held reset to the end of the fast deck after four of its five dips at ff_cold.

While the new devices were sized, runs stopped on "Timestep too small" as the Schmitt trigger or the
detector's output flipped, in the fast deck at tt, ff_cold and ss_cold and in por_recovery at ff_cold and
ss_cold, each time at another place. The wire loads of upper, lower and snap are now 2 fF, with which most
of them go to their end. The figures below come from `signoff sim signoff/shimstep.toml por --corner NAME` and
`signoff sim signoff/shimstep.toml por_recovery --corner NAME` on the schematic of b621bd0, 2026-12-23.

.. list-table::
   :header-rows: 1

   * - corner
     - por.hold_us (us)
     - 1 ms ramps, VDDH later / VDDL later (us)
     - por.hold_fast_ramps_and_dips_us (us)
     - por_recovery.hold_us (us)
   * - tt
     - 8.45
     - 147.7 / 160.1
     - 8.45
     - 145.5
   * - ss_hot
     - 9.12
     - 207.4 / 231.0
     - 9.12
     - 192.7
   * - ff_cold
     - 5.93
     - 123.9 / 128.6
     - 5.93
     - 122.8
   * - ss_cold
     - 14.87
     - 160.1 / 177.0
     - 14.87
     - no figure

power_on_reset and power_on_reset_fast are met at all four corners, with the same fast figures as before to
0.01 us. power_on_reset_slow_recovery is met at tt, ss_hot and ff_cold. At ss_cold the por_recovery run stops
on "Timestep too small" at 18.7 us, as the trigger flips at start-up before the dip, so the row has no figure
there and is still missed. A netlist that differed only in the wire loads (cw_upper and cw_snap at 1 fF) went
to its end at ss_cold with 159.5 us. The planted fault's patched copy now runs to its end at every corner,
tt included, and misses power_on_reset_fast there (-0.40 us, 2 missed resets).

That stop, and the cal stops of the next CI run, are traced in "Steps lost as the reset's trigger flipped"
below. With the fix there, `signoff sim signoff/shimstep.toml por por_recovery --corner tt,ss_hot,ff_cold,ss_cold`
on the schematic of the circuit committed as 0a610c4 (2026-12-23) gives por_recovery.hold_us of 145.8, 192.5,
122.8 and 159.7 us, so power_on_reset_slow_recovery is met at all four corners. por gives the fast-ramp and
dip holds of the table above to 0.01 us, and 1 ms ramps held 148.1 / 160.5, 207.1 / 231.0, 123.9 / 128.6 and
160.1 / 177.0 us (VDDH later / VDDL later). The row is met at its second attempt.

Steps lost as the reset's trigger flipped
----------------------------------------

The clean-clone CI run of d5f09e0 (2026-12-23) ended SIGNOFF FAIL: the cal pick decks at tt and in sample 6
stopped on "Timestep too small" at 11.38 us, as reset was released, with the trouble put on the p-well diode
of the first drawn well. The chip runs and the other 32 cal runs went to their end. por_recovery at ss_cold
had stopped the same way at 18.7 us as the trigger flipped at start-up, and every run of this kind put the
trouble on a node that stood still: a VDDL rail behind its 1 ohm source, a well diode, a flip-flop node.

Each run was taken again with ngspice alone from a copy of its folder, with one change at a time. Most
single changes let one run through and stopped another: wire loads of 3 or 5 fF on trig, 5 fF on stack or
track, the trigger's feedback devices with source and drain swapped, 2 ohm supply sources, rshunt, trtol=1,
a 5 ns step limit; itl4=100 changed nothing. With 5 fF on trig, the cal pick decks and por_recovery at ss_cold ran through, but
the fast deck at ss_cold stopped at 63.1 us, again as the trigger flipped. Before each stop, rst_n drifted a
few microvolts under vss while the trigger's output started to fall. Newton's voltage tolerance is 1 uV, so
an iteration could be taken as settled while the trigger's high-gain nodes, in weak inversion at -40 C, were
not. With vntol at 0.1 uV the cal pick deck of tt, the fast deck at ss_cold and at the ss_bcs crossing, and
por_recovery at ss_bcs, all of which had stopped, ran to their end, and the pick deck at tt took 17 s where
its stopped run had taken 31 s; the pick deck of sample 6 was not run with vntol.

The clean-clone CI run of 0a610c4, with vntol=1e-7 in the por and cal decks, then stopped in two other
places: the cal transient of sample 10 at 13.15 us in the search, and the planted reset fault's patched copy
in the fast deck at tt at 11.6 us. Without vntol the same sample 10 deck ran to its end, and
`signoff sim signoff/shimstep.toml cal` at tt with 30 samples and at ss_hot, ff_cold and ss_cold ran all 34
decks to their end on this circuit (code error 0 in each, tap crossing sigma 0.083 LSB, 2026-12-23). The cal
decks therefore keep ngspice's tolerances with Gear integration.

For the reset's decks the stops were then counted rather than chased one at a time. por_recovery at ss_cold
and at the ss_bcs crossing was run with eleven values of one wire load (cw_rmid, 1.0 to 2.0 fF) under each
set of options, 22 runs a set, with ngspice alone from copies of the signoff folders:

.. list-table::
   :header-rows: 1

   * - Options added to Gear and reltol=1e-4
     - Runs stopped of 22
   * - none
     - 8
   * - vntol=1e-7
     - 7
   * - abstol=1e-14
     - 7
   * - vntol=1e-7, abstol=1e-14
     - 3
   * - vntol=1e-7, abstol=1e-14, trtol=1
     - 1
   * - a 20 ns step limit in place of 0.2 us
     - 3
   * - trtol=1
     - 2
   * - vntol=1e-7, trtol=1
     - 2
   * - vntol=1e-7, chgtol=1e-16
     - 1
   * - vntol=1e-7, chgtol=1e-17
     - 2
   * - chgtol=1e-17
     - 0
   * - chgtol=1e-17, trtol=1
     - 0
   * - vntol=1e-7, chgtol=1e-17, trtol=1
     - 0

Almost every stop fell where the ramp-end detector released, at 521 or 549 us, and the waves up to it show
the node between the two series PMOS of the output NOR at 0.2 V with both devices in weak inversion at
-40 C. ngspice's charge tolerance of 1e-14 C is more than the whole charge of a node of a few
femtofarads, so its truncation error could not limit the step there. With chgtol at 1e-17 C those nodes
count, and trtol=1 asks seven times less error of every node. The reset's decks now set vntol=1e-7,
chgtol=1e-17 and trtol=1. The trigger's feedback devices are written with their sources on the side that
drives them, which is the same device to the model, and trig has 5 fF of wire load, as its output runs to four
gates beside xc_wake; these two changes were kept from the search above.

With these options `signoff sim signoff/shimstep.toml por por_recovery` at tt, ss_hot, ff_cold and ss_cold,
`signoff sim benches/crossings.toml por por_recovery` at the four crossings, and `signoff sim` of por on a
copy patched with the planted reset fault at the four corners all ran to their end (2026-12-23, schematic);
the fault misses power_on_reset_fast at each corner. The cost is time: the fast deck at tt took 490 s, against
314 s with chgtol alone. The options do not make a stop impossible, and a run that stops on timestep is
still a failed run.

Operating points slowed by the detector's hysteresis
----------------------------------------------------

The detector that copies a shifter's fight first had 30 mV of hysteresis, from a PMOS that bypassed one of its
four limiters while det was high. With it in the deck, every operating point of the line took about three
times as long in gmin stepping (six states of sparam's line deck at tt with bcs resistors: 29.9 s against
15.8 s without the bypass and 15.7 s with the first detector, all with KLU and under the same load), and the
400 operating points of sparam at tt and at tt with bcs resistors ran past the bench's 25 minutes. The
bypass is gone. A glitch of det near its trip can only reset the controller and force the safe state, and the
reset's Schmitt trigger keeps its own hysteresis. The line's decks now also use the KLU solver, which gave the
same S-parameters to 1e-11.

Transient stopped on an isolbox diode
-------------------------------------

With the KLU solver in the chip and cal decks, the clean-clone CI run's chip bench at ff_cold stopped at 17.5 us
("Timestep too small ... trouble with xdut.xline.xcore.xwell0.xdpwdnw", the p-well diode of the first drawn
well), and cal at the ss_bcs crossing stopped the same way at 10.9 us; without KLU that cal run met (Crossings). The same chip deck at ff_cold, run with
ngspice alone from the CI run's folder, got past that point both without KLU and with KLU and Gear integration. KLU also
made the run's memory grow faster (12.3 GB after 32 minutes against 7.8 GB without it). The chip and cal decks
no longer use KLU; the line's operating-point decks keep it, where it gave the same S-parameters to 1e-11.
The run without KLU at ff_cold went to its end in 2207 s with a peak of 9.06 GB. Its waves, read with
shimstep.chip's measure and the DC pick of 3 that cal printed at ff_cold in the same CI run, gave 0 sequence
errors, code 3, a worst burst error of 0.361 dB (word 63) and 10.8 uA of idle current, all within their limits.
This is a plain ngspice run from a copy of the CI folder, not a signoff run.

Steps lost in the clean-clone CI runs
-------------------------------------

That run, the first with the fingers merged, took 50 minutes and ended SIGNOFF FAIL on three ngspice stops, all
"Timestep too small":

- cal at tt samples 10 and 16, at 12.6 and 12.7 us, on the p-well diode of the first drawn well (the 16 dB pad's
  input switch), with trapezoidal integration, while the well's body and ring stood still at 0 and 3.3 V. The
  deck of sample 16 stopped at the same place with Gear integration. With 1 Tohm from every node to ground both
  went to their end, but sample 12, which the CI run had carried through, then stopped at 12.57 us in the same
  way. With steps of at most 5 ns all three go to their end, with the same release, calibration time and held
  differences to 0.01 mV as the other variants, so cal's transient now takes steps of at most 5 ns.
  Over 30 samples at tt with those steps (`signoff sim signoff/shimstep.toml cal --corner tt --samples 30`), the
  pick deck of sample 21 then stopped the same way on the n-well diode of another well as reset released, at
  11.4 us; with Gear integration, as with steps of at most 5 ns, it goes to its end, and the pick deck now uses
  Gear integration.
- por at ss_cold, at 18.8 us in the fast deck, on the upper node of the reset's Schmitt trigger as it flipped,
  now that the deck runs without KLU and without the other cases beside it. The trigger's two inner nodes had no
  wire load. With 1 fF each, an estimate of their wiring, the deck goes to its end, as it also did with steps of
  at most 10 ns.

Before that run, a plain ngspice run of the planted reset fault at ff_cold had stopped 472 us into the slow deck's
VDDL-first ramp, with the 1 us print step as its largest step. The slow deck's steps are held to 0.2 us since
899fffd, and in the CI run the patched copy ran to its end at all four corners (-0.40 us over the fast ramps and
dips, 2 missed resets).

The clean-clone CI run of ac136c8, with those settings, took 2717 s (45 minutes) and stopped three times more in
the same way: cal at tt sample 18 at 12.93 us on the same p-well diode, the chip run at ss_cold at 26.9 us on it
too, and por at tt at 11.86 us on the trigger's upper node in the 1 us dip case, now with its wire load. Each
change of step, integration method or wire load has moved these stops to other samples and corners without
removing them, and no setting is yet known that rules them out; the rows they leave without a figure are on the
pending list with this cause. A stopped deck run again with ngspice alone stopped at the same time, but the next
clean-clone CI run, of 47e833c with the same circuit and benches, carried cal sample 18 through.

The difference between those two runs is the extracted netlist. Two clean builds of the same layout give
Magic's capacitors in a different order each time, though the same set of them (`make layout` twice in two
clones, compared with every capacitor's nets put in name order). The matrix order then differs, the
round-off differs, and the stops land on other runs. layout/extract.py now writes the capacitors sorted by
their nets and value and numbers them afresh, so two builds of one layout give the same netlist byte for byte
(two clean builds compared by checksum). A stop found in one run is then found again in every clean build on
this machine, and a run that goes to its end in one build does so in the next.

We also tried a second run, with tighter steps, of any transient that stopped. The three stopped decks
of the CI run of ac136c8 were run again with ngspice alone from that run's folders. cal sample 18 went to its end
with steps of at most 4 ns, and the reset's fast deck at tt with a relative tolerance of 5e-5. The chip
run at ss_cold stopped again at 27.1 us with steps of at most 8 ns and went to its end in 28 minutes with
Gear integration. Lowering trtol did nothing, because ngspice sets it to 1 for every deck that holds the
co-simulated controller. The second run was dropped again, because signoff voids every run in which
ngspice printed an error, and a bench that hid the first run's error from it would work round that rule.
The figures therefore come from a single run of each deck.

On the netlist of 7b0746a, signoff sim runs of every transient bench (`signoff sim signoff/shimstep.toml cal chip
por por_recovery` at the four corners, cal with its 30 samples at tt) found one stop: cal sample 29 at 12.76 us
in the search, on the same p-well diode, with steps of at most 4 ns. With 5 ns and the detector's first sizes
it had been sample 23. The three mismatch rows of cal are on the pending list for that sample. The clean-clone
CI run of 7b0746a stopped on that sample too, at the same time, and in one run that the signoff sim runs above had
not covered: the planted reset fault's patched copy, whose fast deck at tt stopped at 42.0 us on the VDDL rail
of the 1 us dip case. That run took 3253 s (54 minutes) on 8 cores, within the 60 minutes allowed and far over
the 30 aimed at.

The deck of sample 29, run again with ngspice alone from its folder, stopped at the same 12.76 us. Every
node of the 16 dB pad's well stood within microvolts of its level, while the comparator's outputs, cmp and
the line node changed sign from one step to the next through the search, by 10 to 20 uV on the outputs.
That is the point-to-point ringing of trapezoidal integration, and the Newton failure that ends it is
named on whichever device last fails its current test, here the well diode with 500 kohm in series. With
Gear integration the same deck goes to its end in the same time (82 s) with the same code, release and
ready. cal now integrates with Gear in both its decks, and
`signoff sim signoff/shimstep.toml cal --corner tt --samples 30` on the extracted core went to its end
in every sample: code error 0, calibration time 1.70 to 1.80 us and a crossing sigma of 0.098 LSB, so
calibration_time_mismatch, calibration_code_mismatch and tap_crossing_spread are met (schematic around the
extracted core, 2026-12-23). The chip bench keeps trapezoidal integration, because Gear damps the
5.8 GHz burst that its burst error is read from.

Fingers extracted as separate transistors
-----------------------------------------

Magic gives each gate finger of a drawn switch as a transistor of its own: 593 hv NMOS in the extracted core
against the schematic's 34, each of one finger with its own drain and source areas. The kit's model treats a
one-finger device's gate edges as outer ones, so each finger carried more capacitance than a finger inside a
device of many. A small deck of a 300 um, L 0.45 um switch, off, with no junction area, gave 4.59 mS of
susceptance at 6 GHz as 30 one-finger devices against 3.20 mS as one device of 30 fingers, the schematic's form;
with the drawn areas the figures were 6.47 and 4.76 mS. Every extracted figure before this fix therefore had
about a third more off capacitance in each switch than the drawn switches have, the comp legs had been sized to
that line, and each run evaluated 613 transistor models where 35 serve.

layout/extract.py now merges the fingers that share gate, body, length and both diffusion nets into one device
of ng fingers, with the widths added and each net's drawn areas and perimeters added on its side, as an LVS
compare merges them. The kit's model takes the given areas as they are, and its mismatch scales with the total
width. The netlist then holds 34 hv NMOS and one hv PMOS, as the schematic, and signoff's pex check passes on it.

On the merged core at tt (`signoff sim signoff/shimstep.toml sparam --corner tt`, 2026-12-22) the 8 dB state at
code 0 is 0.06 dB heavier than before (-0.239 against -0.298 dB at 5.5 GHz), the best code at RF is 2 where it was
3, and the RMS amplitude error over the pick and one code either side is 0.316 dB where it was 0.239 dB. The comp
legs step the 8 dB state by 0.100, 0.216 and 0.439 dB and the 24 dB state by 0.914 dB with leg 3, within 3% of
their earlier figures. The gate lines settle faster: levelshift over 200 samples at ss_cold gives 45.5 ns at worst
with no failure, where the separate fingers gave 50.8 ns in sample 67. The same runs take a third to a half of the
time (cal at tt 3.6 minutes against 10.5 in the CI run before, sparam 2.5 against 8, each run outside CI
while other runs shared the machine).

Whole-circuit run out of memory and CI over its time
----------------------------------------------------

An ngspice chip run grew to 6 to 9 GB over its 37 us, though it saves 44 vectors, and the clean-clone CI run of
768ff55 took 130 minutes on 8 cores against the 60 allowed; the next one, of 9ea4867, was stopped at 120 minutes.
The memory came from the models' SOA check: with SWSOA set, the kit's models print a line on every evaluation of
a device past its limits, and ngspice's memory grows with them (an 8 us start of the chip deck at tt: 202 MB and
88 s with the check, 98 MB and 73 s without it). The check is now on only at the 3.6 V corners, as "shimstep
architecture", section "Device stress", asks. The time had four causes besides the separate fingers above:

- The pick deck of cal stepped its codes in a transient whose print step of 1 ns was also its largest time
  step, and ran the bench clock while reset held. It now takes steps of up to 20 ns with the clock stopped.
- cal's transient ran the clock through the 10 us that reset holds. The clock now starts at 4 us, before the
  earliest release at any corner or crossing, and the bench fails if reset is released within a clock period of
  the clock's start.
- cmpoffset's staircase was held to 0.5 ns steps by its print step. It now takes steps of up to 2 ns, which gave
  the same offset at tt to 0.1 uV.
- por ran its 1 ms ramps and the nine trials of its shifter probe beside all ten fast cases, whose circuits
  cost as much on each step at 0 V as in use, and the probe's steps were held to 1 ns. The fast cases, the
  slow ramps and the probe are now three decks of the command bench shimstep.por, and the probe takes steps
  of up to 5 ns: 200 s at tt against 449 s, with the same holds to 0.001 us on the fast cases and the same
  probe level. The fast deck dropped KLU, with which the planted reset fault's run at ss_cold had stopped on
  timestep as VDDL returned from its 5 us dip.

With these cuts the clean-clone CI run of 899fffd took 3001 s (50 minutes) on 8 cores, against the 60 minutes
allowed and the 30 aimed at. The chip runs at the two 3.6 V corners, 18 to 20 minutes each and started after
the 34 cal runs, set its length.

Unused controller state left ready high
---------------------------------------

After an unused state returned to reset, ready stayed high for one clock, which tb_ctrl caught. The default branch of
the state machine now clears ready and the strobe and turns the replica off.

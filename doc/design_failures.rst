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

Calibration blind to the rppd sheet (open)
------------------------------------------

With the replica fixed at code 3, sparam (schematic) gives these best codes and RMS amplitude errors, the
latter the worst of the pick and one code either side:

.. list-table::
   :header-rows: 1

   * - Condition
     - Best code
     - RMS error (dB)
   * - tt
     - 3
     - 0.213
   * - ss_hot
     - 4
     - 0.294
   * - ff_cold
     - 1
     - 0.509
   * - ss_cold
     - 5
     - 0.383
   * - tt, resistors and capacitors bcs
     - 1
     - 0.515
   * - tt, resistors and capacitors wcs
     - 4
     - 0.365

The runs are `signoff sim signoff/shimstep.toml sparam --corner tt,ss_hot,ff_cold,ss_cold` and
`signoff sim benches/crossings.toml sparam --corner tt_bcs,tt_wcs`. The best code does not move with the
transistors or the temperature at typical resistors, and moves about two codes for 10% of rppd sheet. Every
step of the line is rppd against the fixed 50 ohm ports and the fixed switch resistance. At bcs the 0.5 and
1 dB bits are 11% heavy, the 2 and 4 dB bits 3% heavy, because the fixed switch resistance is a large share of
their series arms, the large bits 0.1 dB heavy at code 0, and the comp legs 11% strong. The replica holds
nothing but rppd ratios and switches, and a change of sheet is to it the same as a change of switch resistance,
which it must cancel to stay off VDDH and temperature. No ratio on the chip carries the 50 ohm, so the
calibration cannot follow the sheet. The rms_amplitude_error row is missed at ff_cold and at every bcs
condition. This is the first recorded attempt on that row with the replica tracking by construction. Lowering
the line's own sheet sensitivity (a smaller share of switch resistance in the T-bits' series arms, with wider
switches and a new line) is the next.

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
through path now brings the two paths' phases together.

Pads and comp legs off in the line
----------------------------------

Designed at DC, the pads came out 0.3 to 0.7 dB light and the comp legs 10% light in the line, because the through
loss and the local line impedance differ from 50 ohm at RF. Both are now trimmed in the line.

Comparator offset from its own load and switches
------------------------------------------------

Three causes were found and fixed in turn, each by cmpoffset:

- One latch output alone carried the output inverter and its load, which gave -4.4 mV of offset through Miller
  coupling. Both outputs now drive two matched inverter stages.
- When the tail opened, the input pair's channel charge pulled its drains about 1.1 V below vss, turning their
  precharge switches back on, so their mismatch set the offset. Those switches are gone, and the tail takes the
  clock two inverters later through a weak stage.
- A 20/0.5 um tail drove the pair at about 1.5 V of overdrive, where the kit's length mismatch dominated. A 4/2 um
  tail and an 80/1.5 um pair brought the sigma from 1.46 mV to 1.17 mV.

Before the second fix the whole-circuit run at tt loaded code 7 where the DC pick was 4. The comparator decided
high at every trial, for example with rep_tap 10 mV below ref_tap at code 4. With the fixed comparator cal loads
code 3 against a DC pick of 3.

Comparator kickback through the taps
------------------------------------

The taps drive the comparator through about 400 ohm (rep_tap) and 300 ohm (ref_tap). The input pair's gate charge
moves with the tail and drains during evaluation, about 40 uA from both inputs, and the unequal resistances turned
it into -3.84 mV of offset (+3.66 mV with the resistances swapped), so decisions at 3 mV were wrong. A weaker tail
only reduced it, and a 2/4 um tail left the latch unresolved 45 ns into evaluation at ss_hot. Each input is now
sampled through an hv NMOS onto a 1 pF MIM while the clock is low, so the taps are cut off during the decision.
cmpoffset, now fed through the chip's 400 and 300 ohm, gives -0.08 mV at tt and +0.33 mV with the sources
swapped.

The kit applies about 3 nm of length mismatch to every device whatever its area, which cost 0.63 mV of sigma per
pair device at L 1.5 um. The pair and latch are now L 3 um, and cmpoffset over 30 fixed-seed samples at tt gives a
sigma of 0.84 mV, the worst sample at 2.13 mV.

Comparator decision turning over in a long evaluation (open)
-------------------------------------------------------------

cal over 30 fixed-seed samples at tt loaded a code 2 LSB from its DC pick in 7 samples, and one LSB low in the
nominal run. In the nominal run the held inputs differ by +0.5 mV at trial code 3, and the comparator's output goes
high about 25 ns into the evaluation and falls back to low about 25 ns later, so the controller reads 0 at the end
of its compare clock. The offset bench reads its decision after 50 ns of evaluation and never saw this. With the
inputs held on isolated 1 pF capacitors, the swing of the input pair's drains couples back onto the held gates
while a small difference is still regenerating. The calibration_code_mismatch row stays open, with 2 LSB as its
figure, until the comparator holds its first decision (a set-reset latch on its outputs, or a shorter evaluation
pulse) or the held inputs are made stiff enough.

No reset after a VDDL dip
-------------------------

With the discharge diode alone, the RC node of the power-on reset stayed a diode drop above vss after a VDDL dip,
and the Schmitt trigger came back released. por gave -0.40 us of hold for both the 1 us and the 5 us dip. An lv PMOS
now takes the node down to about 0.35 V, the Schmitt trigger's falling threshold is higher, and a 74 fF MIM from
vddl to the trigger output makes it wake in reset. The hold after the dips then was 6.2 us and 7.6 us at tt.

At ss_cold the 1 us dip still gave -0.40 us, because the PMOS fades into weak inversion near its threshold at
-40 C and leaves the node too high. The node is now also emptied by an hv NMOS whose gate is det, which sits at
VDDH while VDDL is absent. por now holds reset for 8.1 us at tt, 9.3 us at ss_hot, 5.5 us at ff_cold and 15.2 us at
ss_cold, the dips included. The planted fault por_no_discharge takes this NMOS out again.

Unused controller state left ready high
---------------------------------------

After an unused state returned to reset, ready stayed high for one clock, which tb_ctrl caught. The default branch of
the state machine now clears ready and the strobe and turns the replica off.

# shimstep

shimstep is a self-calibrating 6-bit digital step attenuator IP for IHP SG13G2. It covers 0 to 31.5 dB in 0.5 dB
steps from 5 to 6 GHz at 50 ohm, and sits in each channel of a 5.8 GHz phased-array beamformer. The 8 dB and 16 dB
bits are made 0.3 dB light, and a switched-shunt compensation section with a 0.1 dB LSB makes up the difference.
Their pads are drawn above the matched resistance, so that their steps move with the rppd sheet against the shunt
bits' and the code best at RF stays within one code of the pick. Its 3-bit code is found at start-up by comparing a
DC replica of the 8 dB section with a matched rppd divider, so the attenuation steps track process, supply and
temperature. The line's switches are hv NMOS in isolated p-wells whose bodies and rings are tied off through
high-value resistors, and series spiral inductors between the switch nodes make the chain a 50 ohm artificial line.

## Block diagram

```
rf1 ─L─[16 dB T]─L─[0.5 sh]─L─[2 dB T]─L─[1 sh]─L─[4 dB T]─L─[comp sh]─L─[8 dB T]─L─ rf2
     L: inductor2 spirals of the 50 ohm artificial line (cir/rf_line.sp)
     switches, pads, comp section and replicas: cir/core.sp, drawn by layout/core.py
        [8 dB replica + comp copy] rep_tap ─┐      ┌─ ref_tap [through replica + rppd divider]
                                            └─ StrongARM on VDDH ─┘
                                                     │ cmp
clk, att[5:0] ─ shimstep_ctrl (FSM, state register, decoder) ─ 16 level shifters + drivers ─ gates
por (RC + Schmitt, VDDL and VDDH sense) ─┘            ready, code[2:0]
  + ramp-end detector
```

## Results

Two runs give the figures below, and every figure says which:

- **ext**: the RF core drawn by `layout/core.py` and extracted (Magic, capacitance, one isolbox for each drawn
  well, the fingers of each switch merged into one device as the schematic draws it), with the line inductors on
  the project's model and every other block on the schematic. From the run of `signoff run
  signoff/shimstep.toml` that `.ci/run` made in a clean clone of commit 18747a6 on 2026-12-24, with the large
  pads drawn off match (verdict SIGNOFF OPEN; spec section 1573 s, faults 534 s, the whole CI run 2168 s and
  235 core-minutes on 8 cores).
- **sch**: the whole circuit on the schematic (kit transistors with estimated junction areas and wire loads), from
  the clean-clone CI run of the first landing (commit 272dbae, 2026-12-22), before the replica, comparator and
  reset were redesigned. The schematic has none of the drawn wiring and is no longer a model of the line
  (Design failures, "Phase and steps moved by the drawn wiring").

Blocks outside the core (shifters, detector, comparator, reset, controller) are on the schematic in both.

| row | limit | tt sch | tt ext | ss_hot sch | ss_hot ext | ff_cold sch | ff_cold ext | ss_cold sch | ss_cold ext | bench |
|---|---|---|---|---|---|---|---|---|---|---|
| RMS amplitude error, 64 states, 5 to 6 GHz | 0.4 dB max | 0.213 | 0.222 | 0.209 | 0.190 | 0.235 | 0.296 | 0.248 | 0.296 | sparam |
| RMS phase error | 6 deg max | 1.04 | 2.00 | 2.30 | 2.00 | 1.83 | 3.16 | 1.30 | 1.79 | sparam |
| return loss, both ports, all states | 10 dB min | 16.2 | 19.5 | 16.8 | 16.8 | 14.8 | 17.7 | 15.8 | 16.8 | sparam |
| reference loss at 6 GHz | 10 dB max | 6.31 | 6.94 | 7.78 | 8.74 | 5.44 | 5.93 | 5.73 | 6.34 | sparam |
| pick offset from the best code at RF (own row) | 1 LSB max | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | sparam |
| pick offset at VDDH 3.0 / 3.6 V (own rows) | 1 LSB max | | 0 / 0 | | - / 0 | | 0 / - | | 1 / - | sparam |
| RMS amplitude error at VDDH 3.0 V (own row) | 0.4 dB max | | | | | | | | 0.279 | sparam |
| calibration time from reset release | 15 us max | 1.77 | 1.70 | 1.79 | 1.80 | 1.79 | 1.80 | 1.74 | 1.80 | cal |
| calibration code against the DC pick | 1 LSB max | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | cal |
| calibration code, 30 samples at tt | 1 LSB max | 2 (missed) | 0 (1.70 to 1.80 us) | | | | | | | cal |
| tap crossing sigma, 30 samples at tt (own row) | 0.25 LSB max | | 0.080 | | | | | | | cal |
| whole circuit, failed sequence checks | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | chip |
| whole circuit, worst burst error at 5.8 GHz | 0.5 dB max at tt | 0.238 | 0.135 | | 0.148 | | 0.214 | | 0.166 | chip |
| idle current, both supplies | 20 uA max at tt | 6.16 | 7.66 | | 5.60 | | 10.9 | | 8.19 | chip |
| level-shifter failures, 200 samples | 0 | | | | | | | 0 | 0 | levelshift |
| gate settling to 10%, worst of 200 samples | 50 ns max | | | | | | | 43.0 | 45.0 | levelshift |
| reset hold after the later supply, 1 us to 1 ms ramps | 0.2 us min | 8.15 | 8.46 | 9.28 | 9.13 | 5.55 | 5.94 | 15.2 | 14.9 | por |
| the 1 ms ramps alone, VDDH later / VDDL later | 0.2 us min | | 148 / 160 | | 207 / 231 | | 124 / 129 | | 160 / 177 | por |
| hold after a dip that recovers at a 1 ms rate (own row) | 0.2 us min | | 145.8 | | 192.8 | | 123.2 | | 159.7 | por_recovery |
| input P1dB at 5.8 GHz (stretch) | 12 dBm min | 16.9 | 18.0 | | | | | | | p1db |
| comparator offset sigma, 30 samples (own row) | 1.2 mV max | 0.84 | 0.734 | | | | | | | cmpoffset |
| line return loss at 6 GHz (own row) | 14 dB min | 14.6 | 14.6 | | | | | | | line |

In the ext columns the blocks outside the core are on the schematic too. A dash marks a supply end at which that
corner already runs. In the sch columns the reset had neither its 1 ms ramps nor its ramp-end detector. Bold
figures miss their limit. The burst error and the idle current are judged at tt only, and the other corners are
printed. The reset's decks run with tighter charge, truncation and voltage tolerances than ngspice's defaults,
after runs at ss and -40 C lost their step (Design failures, "Steps lost as the reset's trigger flipped").

Printed and not judged, ext: the best code at RF is 2, 2, 2 and 3 at tt, ss_hot, ff_cold and ss_cold, the pick
is 2 at every corner, and the RMS amplitude error with the code held at 2 (precal) is 0.085, 0.112, 0.203 and
0.160 dB. The models' SOA check, on at the two 3.6 V corners, reports 1,464 excesses at ff_cold and 1,900 at
ss_cold, because the hv devices see VDDH across their gate oxide, above the 3.0 V limit of the model cards.

The calibration cannot see the rppd sheet against the 50 ohm ports, and with matched pads the crossings with
bcs resistors missed the RMS amplitude row. The large pads are now drawn off match, and the worst RMS amplitude
error over the corners and crossings is 0.319 dB (Design failures, "Calibration blind to the rppd sheet", and
Crossings). Every miss is on the list in `signoff/pending`, which CI prints, with its cause and the number of
attempts. The Python model, the logic's sign-off bench, the OpenROAD flow and the datasheet are
not built yet. Design failures and their fixes are in doc/design_failures.rst, the review findings in
doc/design_review.rst, the drawn core in doc/core_layout.rst and the crossing runs in doc/crossings.rst.

![Attenuation error of the 64 states at tt](doc/state_error_tt.png)

The plot is made by `make plots` from the sparam run at tt (extracted core). The drawn core, made by
`make layout-png`:

![Drawn core](doc/core_layout.png)

## Ports

| port | type | level | use |
|---|---|---|---|
| rf1, rf2 | RF | 0 V DC | 50 ohm ports, either can be the input |
| vddl | supply | 1.08 to 1.32 V | logic, POR, level-shifter inputs |
| vddh | supply | 3.0 to 3.6 V | drivers, replica drive, comparator |
| vss | ground | 0 V | one ground, tied to the substrate |
| clk | input | VDDL CMOS | 10 MHz, needed for calibration and to load a state |
| att[5:0] | input | VDDL CMOS | attenuation word, LSB 0.5 dB, loaded on every rising clk after ready |
| ready | output | VDDL CMOS | high once the code is loaded |
| code[2:0] | output | VDDL CMOS | calibrated compensation code, for test |

## Getting started

The project needs the machine's ngspice 45, Icarus Verilog 13, Magic, the IHP SG13G2 kit under `PDK_ROOT`, and
`signoff`, the project's sign-off command, which judges every row against the specification's limits. The last
line that `signoff run` prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list in `signoff/pending`.

Draw and extract the core, run the whole circuit at the typical corner, and print its sequence checks (the
figures are in build/signoff/chip.txt and the rest in the log that it names):

    python3 -m pip install numpy scipy scikit-rf pytest matplotlib klayout && make chip

Run the tests (pytest, then `signoff run` on each configuration in `signoff/`), as CI does:

    python3 -m pip install numpy scipy scikit-rf pytest matplotlib klayout && make test

`make crossings` runs each block's shortest bench at the crossings that CI does not run, `make plots` and
`make layout-png` remake the pictures.

## Layout of the repository

| folder | holds |
|---|---|
| cir/ | one SPICE subcircuit a file, the top in cir/shimstep.sp, the inductor model in cir/inductor2.lib |
| rtl/, tb/ | the controller in SystemVerilog and its Icarus benches |
| benches/ | ngspice decks of the deck benches and of the reset's command bench, the crossing corners |
| shimstep/ | Python command benches and measurements |
| layout/ | the klayout.db script of the core, its extraction and picture |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | pytest, tests/faults (planted bugs) |
| doc/ | design review table, notes on design failures, the drawn core, the crossing runs, plots |

Core layout
===========

The core (cell ``core`` of ``cir/core.sp``) is drawn by ``layout/core.py``, a klayout.db script that places the
kit's PCells (SG13_dev) one at a time and wires them in a single cell. ``make layout`` writes
``build/layout/core.gds`` and the extracted netlist ``build/layout/core.spice``. The line inductors are not part
of the cell and stay on the project's model.

.. image:: core_layout.png

Floorplan
---------

The sections sit in one row in the order of the line, from left to right: 16, 0.5, 2, 1, 4 dB, the comp section,
8 dB, and the replica beside the 8 dB bit. Every switch sits in its own isolbox with the bottom of the well's inner
box at y = 0, so all wells line up.

- A T bit places its five switches side by side in the order pad_in, thru_in, thru_shunt, thru_out, pad_out.
  The in and out buses run under the row, where the inductors land, and mid and the pad taps run over it.
- In the 16, 4 and 8 dB bits each series arm of the T-pad sits over its own pad switch, so pad_a and pad_b drop
  straight onto their switches. A TopMetal1 strap joins the far heads of both arms at pad_c, and the shunt arm
  sits over the first arm. The long run is on pad_c, where the T's impedance is lowest, most of all in the 16 dB
  pad, so its capacitance costs less phase than it did on pad_b.
- The 2 dB bit's series arms are 150 um wide and do not fit side by side. Its T-pad is stacked: the first series
  arm, the pad_c band, then the shunt arm and the second series arm, whose far end comes down to pad_out.
- The phase MIMs sit under the row. Their bottom plates reach the vss track and a TopMetal1 strap takes each top
  plate up to its node. The 2 dB bit's MIM is 17.9 um wide and 10 um high so that it stays clear of the in bus.
- Beside each switch, a channel holds its ring, body and gate rhigh. The far ends of these resistors drop on
  Metal2 to horizontal Metal3 tracks under the row: vss, vddh, then the gate lines.
- The drain and source strips of a switch are joined on Metal2 over the half of the finger nearest their bus
  only. Full-length Metal2 fingers of both nets side by side added about 45 fF across each 300 um switch and
  0.8 dB to the extracted reference loss at tt (7.35 against 6.59 dB in refloss).
- The replica holds both arms in one array of rppd halves of 19 um. The lower half of every pair lies in the lower
  row and its upper half in the upper row at the point reflected through the array's centre, so every pair has
  the array's centre as its centroid. A 10 um dummy on vss ends each row. The switches of both arms sit under
  the array, the power switch and the divider's mid switch over it, and the comp copy under the tracks.

The cell is 960.3 um by 155.3 um (149,170 um2, the figure ``core.area_um2`` of ``signoff run signoff/core.toml``).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Port
     - Layer
     - Where
   * - n16_in, n16_out, n2_in, n2_out, n4_in, n4_out, n8_in, n8_out
     - TopMetal2
     - pad over the in or out bus, between the pad and the through switch
   * - n05, n1, ncomp
     - TopMetal2
     - pad over the leg's node strap, above the section
   * - g_thru*, g_pad*, g_shunt*, g_comp0 to g_comp3, g_replica_off
     - Metal3
     - left end of the section's gate track, at the bottom of the cell
   * - vss, vddh
     - Metal3
     - left end of the first two tracks
   * - rep_tap, ref_tap
     - Metal2
     - the replica's tap tracks, under and over the array

Gate nodes
----------

Each switch gate node behind its gate rhigh carries a Metal1 text, which the extracted netlist keeps as the net's
name, so that benches can probe the gates of the drawn core:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Net
     - Gate of
   * - x16_gt_in, x16_gt_out (likewise x8\_, x4\_, x2\_)
     - the through path's series switches
   * - x16_gp_sh (likewise x8\_, x4\_, x2\_)
     - the through path's shunt switch
   * - x16_gp_in, x16_gp_out (likewise x8\_, x4\_, x2\_)
     - the pad path's switches
   * - x1_g_int, x05_g_int
     - the 1 and 0.5 dB leg switches
   * - xcomp_g0 to xcomp_g3
     - the comp leg switches
   * - xreplica_g0 to xreplica_g2
     - the replica's comp copy switches

These are the schematic's nets with the hierarchy joined by an underscore (``x16.gt_in`` is ``x16_gt_in``).
The levelshift bench probes all of them on the extracted core, and at tt (``signoff sim signoff/shimstep.toml
levelshift --corner tt --samples 0``) it gave 0 failures and 33.2 ns of settling.

Isolated wells in the extracted netlist
---------------------------------------

Magic extracts no isolbox, so ``layout/extract.py`` builds the netlist that the benches simulate, and CI builds
it from the GDS:

- It flattens the GDS, puts every text that names a port of the schematic on its pin purpose and labels the body
  tap and the ring of each well, which it finds by its nBuLay. Other texts, such as the gate nodes above, stay
  plain labels and name inner nets.
- Magic extracts the devices and the wiring capacitance (no resistance) of that copy.
- Magic gives each resistor body a node of its own, with capacitance and no DC path. The kit's rppd and rhigh
  models already hold the body's capacitance to the substrate, so that part is dropped, and half of the rest goes
  to each end of the resistor.
- Magic gives each gate finger as a transistor of its own. Fingers with the same gate, body, length and
  diffusion nets are merged into one device of ng fingers, with the widths and each net's drawn areas and
  perimeters added, as the schematic draws them (design failure notes, "Fingers extracted as separate
  transistors"). The core then holds 34 hv NMOS and one hv PMOS, as the schematic.
- For each nBuLay it adds one kit isolbox, sized from the nBuLay (0.4 um inside the well's outer edge), between
  the nets found at the body tap and the ring and vss, with a nodeset of 0 V on the body and 3.3 V on the ring.

The signoff configuration names this file as the core's ``extracted`` netlist, and its pex check matches it
against the schematic, isolboxes included.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Check
     - Command
     - Result
   * - DRC, the kit's KLayout deck
     - ``run_drc.py --path=build/layout/core.gds --topcell=core --mp=1 --no_density``, and ``drc`` of
       ``signoff run signoff/core.toml``
     - 0 errors
   * - extracted netlist against the schematic
     - ``pex`` of ``signoff run signoff/core.toml``
     - match, 2,835 fF of wiring
   * - LVS
     - ``lvs`` of ``signoff run signoff/core.toml``
     - not run, see below
   * - reference loss at 6 GHz, extracted
     - ``signoff run signoff/core.toml`` (refloss)
     - see below

The signoff lvs check stops on the schematic: it reads every isolbox of ``cir/att_*.sp`` and ``cir/comp.sp`` as
neither a subcircuit nor a kit device. The kit's KLayout deck, which signoff uses for a layout with an isolbox,
would also leave each well's ring open, because the ring's contacts lie under Recog.diode and are no ntap, and
nBuLay connects to nothing else. The pex match above stands in, and the row is on the pending list.

The planted layout fault ``tests/faults/ring_contacts_missing.patch`` leaves out the contacts on the top side of
every isolbox ring, and the drc check fails on it (LU.d). A mismatch of the extracted netlist is an error of the
pex check rather than a failure, so a slip that only LVS would see cannot serve as the planted fault while the
lvs check cannot run.

Setting on the extracted core
-----------------------------

The wiring of the drawn core lags every pad path against its through path and lowers the line's impedance at
the shunt nodes. In the first sparam trial on the extracted core at tt (code 0), the 2, 4 and 8 dB states sat at
-6.7, -4.3 and -3.1 deg at 5 GHz and -8.1, -5.6 and -4.3 deg at 6 GHz. At 5.5 GHz the 0.5 and 1 dB bits came out
0.10 and 0.25 dB light, the 2 dB bit 0.32 dB heavy, and the 8 and 16 dB bits 0.43 and 0.41 dB light against the
planned 0.30 dB, so the best code moved from 3 to 5.

The pad_b strap was shed first (see the floorplan above), and the following were then set on the extracted
netlist at tt, each in both the schematic and the drawing:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Devices
     - Set for, at 5.5 GHz and code 0
     - Now
   * - xc_mid of the 2, 4 and 8 dB bits, xc_pad_in and xc_pad_out of the 16 dB bit
     - each pad state 0.6 deg behind its through state, against the shunt bits' lead
     - 270.7, 131.4 and 44.5 fF, and 16.6 fF each
   * - xr_series_in and xr_series_out of the 2, 8 and 16 dB T-pads
     - 1.3 times the matched arm, so that the steps hold or rise with the rppd sheet (Design failures,
       "Calibration blind to the rppd sheet")
     - l 4.03, 3.865 and 3.24 um
   * - xr_shunt of the 2, 4, 8 and 16 dB T-pads
     - 2 and 4 dB on their steps, 8 and 16 dB light enough that the best code is 2 at tt
     - l 9.605, 3.59, 4.305 and 2.945 um
   * - xr_leg of the 0.5 and 1 dB bits
     - their steps
     - l 4.415 and 2.86 um (about 340 and 150 ohm with the switch)
   * - xr_leg0 to xr_leg3 of the comp section
     - 0.098, 0.211, 0.430 and 0.890 dB, the steps that they gave in the schematic's line
     - l 11.33, 5.745, 2.685 and 1.785 um

The legs give their steps beside the 8 dB state, and the 0.8 dB leg beside both large bits, where the decoder
uses it. The schematic alone no longer meets the RF rows, since it has none of this wiring.

Results
-------

The sparam bench on the extracted core, with its fingers merged and the divider set for a pick of 2
and the large pads drawn off match (`signoff sim benches/crossings.toml sparam --corner
tt,ss_hot,ff_cold,ss_cold,...`, 2026-12-24), gave:

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 16

   * - Figure, extracted
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - limit
   * - reference loss at 6 GHz (dB)
     - 6.94
     - 8.74
     - 5.93
     - 6.34
     - 10 max
   * - return loss (dB)
     - 19.5
     - 16.8
     - 17.7
     - 16.8
     - 10 min
   * - RMS amplitude error (dB)
     - 0.222
     - 0.190
     - 0.296
     - 0.296
     - 0.4 max
   * - RMS phase error (deg)
     - 2.00
     - 2.00
     - 3.16
     - 1.79
     - 6 max
   * - DC pick, best code at RF
     - 2, 2
     - 2, 2
     - 2, 2
     - 2, 3
     - 1 LSB apart

The amplitude error row takes the worst of the pick and one code either side. At the pick alone it is 0.093 dB
over the states that use the comp legs at tt. The best code still moves with the rppd sheet, which the replica
cannot see, but the off-match large pads hold it between 1 and 3 at every corner and crossing (Design failures,
"Calibration blind to the rppd sheet"), where it ran from 0 to 3 before. The worst figure, 0.319 dB, is at the
ff_hot_low crossing.

The phase error is largest at ff_cold. The off-match pads lag their through states by up to 1.8 deg at tt, and
the shunt bits lead theirs by 1 to 2 deg.

The schematic alone at tt (the same bench with the core on ``cir/core.sp``) gives 6.46 dB of reference loss,
15.3 dB of return loss, 0.412 dB of RMS amplitude error, 8.78 deg of RMS phase error and a best code of 1
(`signoff sim signoff/shimstep.toml sparam --corner tt --schematic`, 2026-12-24).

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
  The in and out buses run under the row, where the inductors land, and mid and the pad taps run over it. The
  T-pad is stacked over the row: the first series arm, the pad_c strap, then the shunt arm and the second series
  arm, whose far end comes back down to pad_out.
- The phase MIMs sit under the row. Their bottom plates reach the vss track and a TopMetal1 strap takes each top
  plate up to its node.
- Beside each switch, a channel holds its ring, body and gate rhigh. The far ends of these resistors drop on
  Metal2 to horizontal Metal3 tracks under the row: vss, vddh, then the gate lines.
- The drain and source strips of a switch are joined on Metal2 over the half of the finger nearest their bus
  only. Full-length Metal2 fingers of both nets side by side added about 45 fF across each 300 um switch and
  0.8 dB to the extracted reference loss at tt (7.35 against 6.59 dB in refloss).
- The replica holds both arms in one array of rppd halves of 19 um. The lower half of every pair lies in the lower
  row and its upper half in the upper row at the point reflected through the array's centre, so every pair has
  the array's centre as its centroid. A 10 um dummy on vss ends each row. The switches of both arms sit under
  the array, the power switch and the divider's mid switch over it, and the comp copy under the tracks.

The cell is 970.5 um by 155.3 um (150,764 um2, the figure ``core.area_um2`` of ``signoff run signoff/core.toml``).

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

Isolated wells in the extracted netlist
---------------------------------------

Magic extracts no isolbox, so ``layout/extract.py`` builds the netlist that the benches simulate, and CI builds
it from the GDS:

- It flattens the GDS, puts every port text on its pin purpose and labels the body tap and the ring of each
  well, which it finds by its nBuLay.
- Magic extracts the devices and the wiring capacitance (no resistance) of that copy.
- Magic gives each resistor body a node of its own, with capacitance and no DC path. The kit's rppd and rhigh
  models already hold the body's capacitance to the substrate, so that part is dropped, and half of the rest goes
  to each end of the resistor.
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
     - match, 2,848 fF of wiring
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

Results
-------

Reference-state loss at 6 GHz of the line with the extracted core (refloss, ``signoff run signoff/core.toml``),
against the schematic's with its estimated wire loads (sparam of the last CI run):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - reference loss, extracted (dB, 10 max)
     - 6.63
     - 8.35
     - 5.77
   * - reference loss, schematic (dB)
     - 6.31
     - 7.78
     - 5.44

A trial of the sparam bench at tt with the core as a leaf cell on its extracted netlist (a copy of the models
configuration under ``build/``) gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - extracted
     - schematic
     - limit
   * - reference loss at 6 GHz (dB)
     - 6.63
     - 6.31
     - 10 max
   * - return loss (dB)
     - 19.8
     - 16.2
     - 10 min
   * - RMS amplitude error (dB)
     - 0.390
     - 0.213
     - 0.4 max
   * - RMS phase error (deg)
     - 10.2
     - 1.04
     - 6 max
   * - DC pick against the best code at RF (LSB)
     - 2 (pick 3, best 5)
     - 0
     - 1 max

The phase row fails on the extracted core. The wiring adds 9 to 34 fF to ground on pad_a, 37 to 47 fF on
pad_b, whose strap runs from the top of the pad back over the bit to pad_out, and 14 to 24 fF on each mid node,
so each pad path lags its through path. At code 3 the 2, 4 and 8 dB states sit at -6.7, -4.3 and -2.4 deg at
5 GHz and -8.1, -5.6 and -3.6 deg at 6 GHz. The phase MIMs, which were set on the schematic, need setting again
on the extracted core, and a T-pad drawn with pad_b next to pad_out would shed most of the pad_b strap.

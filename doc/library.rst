Library
=======

javor draws every layout from leaf devices that Magic's sky130A device generators produce, placed and wired as laygo2 objects and written back to Magic through laygo2's Magic interface.

Leaf devices
------------

``javor.leaf.leaf(device, w=..., l=..., nf=... or nx=...)`` runs ``magic::gencell`` in batch for one parameter set, in a run folder of its own under ``build/leaf/work/``. The generated cell is renamed ``leaf_NAME``, moved so that its full bounding box starts at the origin, saved as ``.mag`` and GDS, and extracted. The terminals are read from that extraction: each device line of the ``.ext`` names its terminal nodes, and the met1 shapes of each node are found by connectivity on the leaf's GDS, probed at the node's point. The result is cached in ``build/leaf/leaf_NAME.json``, keyed on the kit, the generator, the parameters and the scripts, so a second build starts no Magic.

.. list-table::
   :header-rows: 1

   * - device
     - generator
     - terminals
   * - ``nfet_01v8``, ``pfet_01v8``, ``pfet_01v8_lvt``
     - ``sky130_fd_pr__nfet_01v8`` and the pfet variants, without their own guard ring, gate contacts on top
     - ``S0``, ``D0``, ``S1`` ... left to right, ``G0`` ... per finger
   * - ``res_high_po``
     - ``sky130_fd_pr__res_high_po_0p35`` to ``_5p73``, one per fixed width
     - ``A0`` (bottom) and ``B0`` (top) per bar

Below l = 0.26 um the generator alternates the gate contacts of a multi-finger device between bottom and top whatever is asked, so the switches are drawn with one finger.

Grids
-----

laygo2 coordinates are integer nanometres, and Magic runs in its internal 5 nm unit. ``javor.tech.sky130a`` places on the 5 nm manufacturing grid and routes on three grids, each with vertical wires on one layer and horizontal wires on the next. A track pitch is the widest via pad across the track plus the layer's spacing.

.. list-table::
   :header-rows: 1

   * - grid
     - vertical
     - horizontal
     - via
     - pitches (nm)
   * - ``li1_met1``
     - li1
     - met1
     - mcon
     - 340, 400
   * - ``met1_met2``
     - met1
     - met2
     - via1
     - 400, 420
   * - ``met3_met2``
     - met3
     - met2
     - via2
     - 630, 420

Magic paints a contact type over the cut and its base enclosure, so a via is drawn as that contact box with the extra metal that the rules ask for around it.

Primitives
----------

.. list-table::
   :header-rows: 1

   * - primitive
     - module
     - layout
   * - differential switch pair
     - ``javor.primitives.switch_pair``
     - two one-finger nfets, the second mirrored, with the shared source on one met2 strap and each drain on its own
   * - source-degenerated current cell
     - ``javor.primitives.current_cell``
     - ten columns, each a res_high_po segment under a source nfet whose source stripe lands on the resistor's top contact, the drains on one met2 strap, the gates on one met1 bar, and the cascode centred above. A P+ tap strip between the rows keeps the middle of the source row within 15 um of a tap.
   * - P+ and N+ guard rings
     - ``javor.primitives.guard_ring``
     - a closed tap ring 0.41 um wide, contacted to li1 and met1, with the contacts kept 0.5 um from the corners. The N+ ring lies in an nwell that covers it and what it encloses.

Export
------

``javor.magic.write_layout`` turns a laygo2 design into a Tcl script with ``laygo2.interface.magic.export``, runs it in Magic with the leaf folder on the search path, and writes ``build/mag/CELL.mag`` and ``build/gds/CELL.gds``. Pins are labelled on metal in the top cell. Steps that laygo2 cannot express are done with ``klayout.db`` on the GDS and listed in ``build/report/CELL.txt``. No cell needs such a step yet, so every report reads "none".

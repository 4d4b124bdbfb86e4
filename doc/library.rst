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

A primitive whose vias sit on its leaves' stripes routes on a grid whose tracks lie at given places instead of on a pitch. ``routing_grid(..., xs=..., ys=...)`` builds such a laygo2 grid, and refuses two tracks closer than the layer's pitch. ``javor.primitives.routing.Tracks`` wraps it, so that a wire or a via is asked for at a point in nanometres and drawn by laygo2's ``route`` and ``via`` on the grid, and a point off the tracks raises ``ValueError``. The current-mirror array and the DAC core route every met2 track and met3 line this way. Wires that cannot lie on a grid, such as a strap over a leaf's stripes or a tie to the guard ring, are listed in ``build/report/CELL.txt``.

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
     - two one-finger nfets on one source diffusion stripe, the left one mirrored and the right one placed so that their source stripes coincide, with its gate contact at the bottom to clear the left gate's. Below l = 0.185 um the generator stretches the finger pitch to keep a gate contact clear of the next gate, so the pair is then drawn as the generator's two-finger device, whose gates are contacted on opposite sides and stay separate. com lands on a via1 on the shared stripe, each drain goes to its own met2 strap (outp left, outn right), and each gate has its own met1 bar (swp left, swn right).
   * - source-degenerated current cell
     - ``javor.primitives.current_cell``
     - ten columns, each a res_high_po segment under a source nfet whose source stripe lands on the resistor's top contact, the drains on one met2 strap, the gates on one met1 bar, and the cascode centred above. A P+ tap strip between the rows keeps the middle of the source row within 15 um of a tap.
   * - current-mirror array
     - ``javor.primitives.mirror_array``
     - one-finger source segments on a common-centroid pattern, over a row of their degeneration resistors drawn by one generator call with as many bars as the row has places, the bars given to the devices by the interdigitated placer with a dummy at each end. Each row of segments carries met2 tracks under the gate contacts, one for the gates, one for each device's drains, one for each device's sources and one for vss. Each device's drains and sources are joined on their own vertical met3 line, which lands on the row tracks with a via2, and the source lines run on down to the device's track over the resistor heads. A dummy has its gate, source and drain joined in met1 over the top of the device and tied to its row's vss track, which runs on to the guard ring. P+ tap strips lie under the array and between its rows, and the resistor bottoms share one met1 rail.
   * - P+ and N+ guard rings
     - ``javor.primitives.guard_ring``
     - a closed tap ring 0.41 um wide, contacted to li1 and met1, with the contacts kept 0.5 um from the corners. The N+ ring lies in an nwell that covers it and what it encloses. With ``metal=False`` the ring stops at li1, so that met1 wires can cross it.
   * - device rows
     - ``javor.primitives.rows``
     - one-finger transistors and one-bar resistors in rows, each row in a guard ring of its own kind (P+ around nfets, N+ in an nwell around pfets) and the rings stacked with a routing channel between each two. See below.

Device rows
~~~~~~~~~~~

``draw_rows(design, grid, groups, ports)`` draws the latches and the bias block, cells of a few tens of devices with many nets. ``groups`` lists the rings from the bottom up, each holding one row, or two rows that face each other across a channel inside the ring. Each device is placed in a column, as wide as the widest leaf in it plus 0.9 um, so that one column pitch holds the same device position in every row. Every transistor has its gate contact on one side of the row, chosen by the row, and its source and drain leave on the other side. A resistor's bottom contact leaves downwards and its top contact upwards.

Every terminal reaches the channel on its side on a 0.14 um met1 column, which ends on a via1 to a met2 track of its net. Tracks lie at a pitch of 0.46 um and are 0.28 um tall, as tall as the via pads on them. Tracks are given by the left-edge rule, under the order that columns impose: a column from below that lies within 0.4 um of a column of another net from above must end on a lower track. A channel whose columns would have to lie both above and below each other is refused with the nets named, and the devices must then be reordered. A net in more than one channel, or one that leaves the cell, climbs on a met3 trunk in one of two lanes 0.315 um either side of a column boundary. Two trunks share a lane only where their spans of channels do not meet.

The rings are drawn without met1, so that columns cross them. A supply terminal that crosses its own ring (vss for an nfet, vdd for a pfet) lands on the ring's li1 with an mcon. Inside a ring of two rows the ring's supply has a track of its own, tied to both sides of the ring. vss runs on a met3 trunk over the left sides of the P+ rings and vdd over the right sides of the N+ rings, each joined to every ring of its kind. A supply that would reach a ring of the other kind, or a channel outside its ring, is refused.

Placers
-------

``javor.placers`` arranges matched devices as a pattern, a list of rows of device names with the bottom row first, and places leaves on that pattern. ``common_centroid(counts, rows=None)`` takes an ordered dict of device names and segment counts. The segments are placed in pairs of slots that are point-symmetric about the array centre, both slots of a pair holding the same device, so the centroid of each device lies exactly on the centre. One device can have an odd count, and its odd segment takes the centre slot, which needs an odd number of rows and of columns. Slots beyond the segment count hold dummies, also in point-symmetric pairs, and these pairs take the outermost slots. The slots are filled in order of distance from the centre. Each pair goes to the device with the fewest of its own slots beside the pair, and then to the device furthest behind its share, so a device is spread over the array instead of being gathered in one part of it. Without ``rows`` the shape with the smallest area, ring included, is chosen. A ring of dummies one slot wide surrounds the pattern, except that ``rows=1`` gives a single row with one dummy at each end. The DAC core (three units of 10 segments and a replica of one) comes out as 5 by 7 slots with four filler dummies, or 7 by 9 with the ring.

``interdigitated(counts, dummies=1)`` places the segments in one row with ``dummies`` dummy slots at each end. The segments are dealt by the largest deficit against each device's share, as in Bresenham's line algorithm, so four ``a`` and two ``b`` give ``a b a a b a``. With three or more devices that order can leave a device unevenly spaced, so the order is searched with backtracking until the spacing of every device varies by at most one slot and its running count stays within one segment of its share. A long row of several devices can use up the search budget, and the plain deficit order is then kept.

Both patterns raise ``PlacementError``, a ``ValueError``, for an empty dict, a count that is not a positive integer and a device named like the dummy. ``common_centroid`` also refuses two or more devices with odd counts, and an even number of rows when one count is odd. The message names the devices concerned.

``place(design, grid, pattern, leaves, origin=(0, 0))`` places one leaf per slot on a uniform pitch, with ``leaves`` giving a leaf for every name in the pattern, the dummy included. A slot is as wide as the widest leaf plus 0.4 um and as tall as the tallest leaf plus 1.2 um, the spacings between the current cell's columns and rows, rounded up to the 5 nm grid. ``slot(leaves)`` returns that size, from which the drawn area of an array follows. Each leaf is centred in its slot on the 5 nm grid and is not mirrored. The function returns the instances by device name and the bounding box of all the slots.

Simulation and mismatch
-----------------------

``javor.spice`` writes the model lines of one corner of a specification file for either of the kit's model sets. The combined continuous models under ``libs.tech/combined`` are the ones that signoff simulates, and ``libs.tech/ngspice/sky130.lib.spice`` holds the ``tt_mm`` section that the specification names. It runs a deck in batch on one thread in a folder of its own, and reads the figures a deck prints as ``name = number`` and the tables it writes with ``wrdata``. A missing, garbled or non-finite value raises ``SpiceError``.

``javor.mismatch`` fits Pelgrom coefficients from one Monte Carlo run of single devices for each model set, in which every instance draws its own mismatch. Each nfet_01v8 instance is read at two gate voltages, which gives its dVt and dbeta, and sigma(dVt) and sigma(dbeta) over four sizes are fitted as Avt and Abeta over the square root of the gate area. Each res_high_po width is run at four lengths, and the variance is split into a head term in ohm and a body term in percent um. ``kit_coefficients`` reads the same terms from the kit's model files, and ``compare`` sets the two side by side at one size.

Export
------

``javor.magic.write_layout`` turns a laygo2 design into a Tcl script with ``laygo2.interface.magic.export``, runs it in Magic with the leaf folder on the search path, and writes ``build/mag/CELL.mag`` and ``build/gds/CELL.gds``. Pins are labelled on metal in the top cell. Steps that laygo2 cannot express are done with ``klayout.db`` on the GDS and listed in ``build/report/CELL.txt``, with the wires drawn off the routing grids. No cell needs such a step yet, so that part of every report reads "none".

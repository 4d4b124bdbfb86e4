DAC core
========

``dac_core`` holds the three unit current sources of the DAC with their cascodes and switch pairs, and the replica segment that the bias block diode-connects. The units and the replica are built from one current-mirror array of identical segments, so the 1:10 ratio of a unit to the replica is set by count and the matching by the common-centroid pattern. ``blocks/dac/layout.py`` assembles the cell from the library's primitives with the sizes of ``blocks/dac/sizing.toml``, and ``blocks/dac/dac_core.spice.j2`` is its schematic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - vb
     - gates of every source segment, set by the replica in the bias block
   * - vcas
     - gates of the three cascodes
   * - rep
     - drain of the replica segment, which the bias block feeds with 10 uA through its cascode
   * - swp1 to swp3, swn1 to swn3
     - switch gates of units 1 to 3, rail to rail
   * - outp, outn
     - current outputs, shared by the three units
   * - vss
     - ground, the sources' degeneration resistors and the P+ guard ring

The drain nets of the units' segments (cs1 to cs3), their shared source nets at the top of the degeneration (s1 to s3) and the cascodes' drains (com1 to com3) are labelled in the top cell as well, for the placement checker and for the probes of the bias testbench.

Floorplan
---------

The resistor row lies at the bottom, the source array above it and the three cascodes with their switch pairs at the top, all inside one P+ guard ring. P+ tap strips, contacted in li1 and joined to the ring, run under the array, between its rows and under the cascodes, so that no n-diffusion lies more than 15 um from a tap.

The source array is ``common_centroid`` of ten segments for each unit and one for the replica on three rows, which gives three rows of eleven with two filler dummies and a dummy ring, 5 by 13 slots of 2.73 by 17.79 um. The placer's own shape for this list, 5 by 7 in a 7 by 9 ring, has two slots fewer but would leave the array 14 um narrower than the resistor row and 35 um taller. The map below has the top row first (1 to 3 are the units, R the replica, D a dummy).

.. code-block:: text

   D D D D D D D D D D D D D
   D D 3 2 1 3 2 3 1 2 3 1 D
   D 2 1 3 2 1 R 1 2 3 1 2 D
   D 1 3 2 1 3 2 3 1 2 3 D D
   D D D D D D D D D D D D D

The 33 degeneration bars are one ``res_high_po`` leaf of 33 bars, drawn by the generator at its own pitch of 1.17 um, and the interdigitated placer gives them to the devices with a dummy bar at each end.

.. code-block:: text

   D 1 2 3 1 2 3 1 2 3 R 1 2 3 1 2 3 1 2 3 1 2 3 1 2 3 1 2 3 1 2 3 D

A unit's ten segments share one source node with its ten resistors in parallel, where the current cell gives each segment its own resistor. The two are the same to first order in current, output resistance and mismatch, and the shared node needs one wire a unit between the array and the resistor row.

Each unit's cascode sits over the array with its drain stripe over the unit's drain line, and its switch pair beside it with the com via level with the cascode's drain strap, so that one met2 strap joins them. vcas runs on met2 across the three cascodes' gate bars. outp and outn rise from the switch straps on met3 to two met2 buses over the switches. The DAC top draws the core without the two buses and joins the risers by its own output trees (``doc/dac.rst``).

Wiring
------

The array routes on laygo2 grids whose tracks lie at the leaves' stripes (``javor.primitives.routing.Tracks``). Each row of segments carries met2 tracks under the gate contacts: the gates (vb), vss, then the drains and the sources of each device. A segment lands on its tracks with a via1 on its gate contact, its drain stripe and its source stripe. A dummy has its gate, source and drain joined in met1 over the top of the device and tied to the vss track, which runs on to the guard ring on both sides. Each net is joined over the rows by a vertical met3 line with a via2 on each of its tracks. The unit drain lines run on to the cascodes, and the source lines run down to their tracks over the resistor heads. A line that lands on one track only (the replica's drain) runs on to the next track, to meet met3's minimum area. The wires drawn off the grids are listed in ``build/report/dac_core.txt``.

Placement checker
-----------------

``make check-placement`` runs ``javor.checks.placement`` on ``build/mag/dac_core.mag``. It flattens the cell in Magic, extracts it in the ngspice(si) style, and reads each device's position and terminal nets from the ``.ext`` file. The matched devices are those with their gate on vb and a diffusion on cs1, cs2, cs3 or rep, grouped by that net. The array is every device of their model and size, dummies included, and its centre is the centre of their bounding box. The check fails when a group's centroid lies more than 0.05 um from that centre, when a matched device has no array device on one of its four sides within one and a half pitches along the row or column and half a pitch across it, or when the layout, a leaf or the extraction is missing or cannot be read.

A device's position is the marker that Magic writes on its device line, one unit at the lower-left corner of the gate. Every segment is the same unrotated leaf, so the marker lies at the same offset from every gate centre and the centroids are exact. A rotated segment would be placed wrong by (w - l) / 2.

The fault entry ``centroid_swap`` applies ``tests/faults/centroid_swap.patch``, which exchanges a segment of unit 1 with its neighbour of unit 3 in the map, rebuilds the layouts and runs ``make check-placement``, which must print ``from the array centre``. Each of the two units then moves by one slot pitch over ten segments, 0.273 um, and ``tests/test_faults.py`` compares the checker's offsets with that figure.

Figures after extraction
------------------------

The figures come from ``signoff run signoff/dac.toml`` in the work tree at commit 5917ebc, with vcas at both ends of each corner's own window (``doc/sizing.rst``), read from ``build/signoff/dac/spec/values.csv``. The testbenches are described in ``doc/benches.rst``. The three units gave the same current, output resistance and settling time within 0.01 uA, 0.01 kOhm and 0.1 ps at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 20 24 20 20

   * - Corner
     - vcas window, V above vb
     - unit_ua (low end, high end)
     - rout_kohm (least, 2000 or more)
     - settle_ps (largest, 120 or less)
   * - tt
     - 0.290, 0.545
     - 100.40, 100.08
     - 3355
     - 77.6
   * - ss_cold
     - 0.260, 0.555
     - 100.45, 100.09
     - 4413
     - 111.9
   * - ss_hot
     - 0.345, 0.485
     - 100.39, 100.11
     - 2501
     - 112.8
   * - ff_cold
     - 0.250, 0.585
     - 100.44, 100.09
     - 3451
     - 41.5
   * - ff_hot
     - 0.340, 0.520
     - 100.29, 100.08
     - 2332
     - 51.4

Before the windows were given for each corner, the run of ``.ci/run`` on a fresh clone of commit 6226ffd put vcas at 0.345 and 0.425 V at every corner and gave a least rout of 2479 kOhm (ff_hot) and a largest settling time of 111.7 ps (ss_hot). The low end now lies under 0.345 V at every corner but ss_hot, where the source still keeps its 50 mV of margin, and the high end above 0.425 V, where the cascode keeps 20 mV of Vds over Vdsat in the sizing model. The least rout, 2332 kOhm at ff_hot, comes at the corner's low end.

Over 30 samples at tt, with vcas at the low end of the tt window, the run at commit 5917ebc gave 3 sigma about the mean of 0.70, 0.59 and 0.59 % for the three units against 1.05 % (the sample logs were not kept). The run at commit 6226ffd, with vcas at 0.345 V, gave standard deviations of 0.218, 0.196 and 0.177 % and means of -0.053, -0.005 and 0.058 %, which gives 3 sigma about the mean of 0.71, 0.59 and 0.59 %. Their rms, 0.198 %, lies 9 % under the 0.217 % that the sizing script predicts under the combined models that signoff simulates, and inside the band of a 30-sample estimate (0.74 to 1.26 times the true sigma). The prediction of 0.347 % under ``tt_mm`` cannot be checked in signoff, which runs the combined models only.

Every row of the core is met except its area. The cell measures 40.4 by 133.1 um, 5,374 um2 against the 4,300 um2 of the ``core_area`` row. The resistor row and the source array with its dummy ring alone would take about 4,520 um2 inside the same guard ring (38.7 by 110.2 um of devices, plus 0.84 um of ring and implant on each side), because a 16 by 1.5 um segment fills a slot of 48.6 um2 and the ring and fillers take 34 of the 65 slots. The row stays unmet at these sizes. Four arrangements were drawn, and only the committed one was signed off.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Arrangement
     - Area (um2)
     - Source
   * - three rows, switch pairs beside the cascodes (committed)
     - 5,374
     - signoff
   * - three rows, switch pairs over the cascodes as in the unit cell
     - 5,809
     - signoff, first draft
   * - one row of 33 with a dummy at each end and no dummy rows
     - 5,658
     - scratch copy, laygo2's box with the ring
   * - the placer's own 5 by 7 in a 7 by 9 ring
     - 6,811
     - scratch copy, laygo2's box with the ring

DAC bias block
==============

``dac_bias`` sets the gate bias of the DAC's current sources from the 10 uA that the bandgap's bias output sinks into the iref pin, and generates the cascode gate voltage vcas from that current alone. The iref pin is also the gate line vb of ``dac_core``. iref flows through a cascode of one tenth of a unit's cascode width into the replica segment of the core, so the replica is diode-connected through the cascode and vb settles where one segment carries 10 uA, which sets each unit of ten segments to 100 uA. The replica's source sees the Vds of a unit segment, because its cascode has the gate and the current density of a unit's cascode. ``blocks/dac/dac_bias.spice.j2`` is the schematic, with the sizes of the ``[bias_branch]`` section of ``sizing.toml``, and ``blocks/dac/layout.py`` draws the layout.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - iref
     - the DAC's reference input, sinking 10 uA, and the gate line vb of ``dac_core``
   * - vcas
     - cascode gates of ``dac_core``
   * - rep
     - drain of the core's replica segment
   * - vdd
     - supply of the cascode-bias branch
   * - vss
     - ground, the degeneration resistors and the P+ guard ring

Circuit
-------

The cascode-bias branch needs no matching to the units, so its devices lie here and not in the core's array. A copy of one source segment (``xcopy`` with ``xcopy_degeneration``, gate on vb) conducts 10 uA, which a PMOS mirror (``xmirror_in``, ``xmirror_out``, 16 by 2 um) pushes into vcas. From vcas the current falls through a level shift of four res_high_po segments of 0.69 by 18.78 um (about 38 kOhm in all) to the foot of a second copy of the iref path, a cascode gated by vcas over a segment with its own degeneration. The foot therefore sits within a few millivolts of vb, every MOS and degeneration term cancels, and vcas lies above vb by the mirrored current times the shift resistance. The copy segment has no cascode, so the branch starts by itself as soon as iref lifts vb. The block draws 20 uA from vdd, against the 30 uA of the budget.

The offset is a current times a resistance, so it follows the sheet resistance of res_high_po, which spans -15.6 % (ff_cold) to +18.5 % (ss_hot) of its typical value. The least offset that keeps 50 mV of source margin also moves with the corner, from about 0.26 V at ff_cold to about 0.36 V at ss_hot (the offset less the margin above 50 mV, from the schematic runs), and the shift moves the same way. The shift spans 124 mV over the corners, more than the single 80 mV window (0.345 to 0.425 V) that the sizing script first gave for every corner, so the offset left that window at ss_hot and ff_cold while the source margin and the cascode margin held at every corner. The sizing script now gives each corner its own window (``[bias.tt]`` to ``[bias.ff_hot]`` in ``sizing.toml``, see ``doc/sizing.rst``), from 50 mV of source margin at the low end to 20 mV of cascode margin at outp = 0.6 V at the high end, and the row ``bias_vcas_window`` judges the offset against the window of its corner. A low-W/L diode in place of the resistor spans at least 115 mV and moves the wrong way with temperature, and a current set by a transistor voltage over a resistor, which would cancel the sheet resistance, needs 100 to 190 kOhm and more than 30 uA.

Layout
------

The block is drawn by ``javor.primitives.rows`` from its schematic's devices in two rings side by side (``BIAS_ROWS`` and ``BIAS_MIRROR_ROWS`` in ``blocks/dac/layout.py``), so that it is no taller than its longest resistor and fits in the DAC's column under the core. The nfets and the resistors lie in one row inside a P+ ring: the copy, its degeneration, the cascode, the four shift segments, the level cascode, the level degeneration and the level segment. The shift's segments alternate their bottom contacts so that they join on both sides of the row. The two pfets of the mirror lie in an N+ ring to the right, its well a group gap (0.6 um) clear of the P+ ring. The two rings join mirror and vcas on two met2 tracks over their tops, and iref, vcas and rep leave at the top edge on met3, towards the core.

The block measures 34.1 by 29.7 um, 1,013 um2 against the 700 um2 of the stretch row ``bias_area``, which it misses. Its height is the 18.78 um shift segments with their heads, the two channels and the ring, and its width is ten columns of the P+ ring, each as wide as its device plus a 0.9 um lane, and the mirror's ring. The resistors alone are 106.8 um of 0.69 um bar. An estimate by reasoning, not drawn, puts a layout with every resistor split into segments of 8 to 9.4 um, the nfets in two fingers and the P+ ring in two rows at about 920 um2, so 700 um2 needs a denser placement of the resistors than the rows give, such as the core's interdigitated resistor row, and no such attempt was made. The previous layout, with the mirror's ring over the P+ ring of two rows, measured 15.4 by 72.0 um (1,111 um2) and did not fit under the core.

Figures after extraction
------------------------

The figures come from ``signoff run signoff/dac.toml`` in the work tree at commit 5917ebc, on the extracted ``dac_bias`` of the two-ring layout and ``dac_core``, read from ``build/signoff/dac/spec/values.csv``. The testbench is described in ``doc/benches.rst``. Without mismatch the three units are alike at DC, and they print the same figures to the last digit, so the table gives one value for each. The testbench prints the offset, and its post script (``blocks/dac/benches/vcas_margin.py``) sets it against the corner's window of ``sizing.toml`` and prints the margin to the nearer end, which is the low end at every corner except ss_hot. The offset column is that end plus or less the margin.

.. list-table::
   :header-rows: 1
   :widths: 10 11 10 12 11 11 11 12 12

   * - Corner
     - vb_v (0.6 to 1.2)
     - vcas offset, V
     - window, V
     - vcas_margin_mv (0 or more)
     - unit_ua (98 to 102)
     - margin_mv (50 or more)
     - cascode_mv (0 or more)
     - supply_ua (30 or less)
   * - tt
     - 0.734
     - 0.379
     - 0.290 to 0.545
     - 89.4
     - 100.1
     - 127.8
     - 157.8
     - 20.2
   * - ss_cold
     - 0.799
     - 0.404
     - 0.260 to 0.555
     - 144.0
     - 100.1
     - 176.1
     - 144.6
     - 20.0
   * - ss_hot
     - 0.714
     - 0.447
     - 0.345 to 0.485
     - 37.9
     - 100.1
     - 134.8
     - 55.6
     - 20.2
   * - ff_cold
     - 0.745
     - 0.323
     - 0.250 to 0.585
     - 73.3
     - 100.1
     - 113.3
     - 239.7
     - 20.4
   * - ff_hot
     - 0.657
     - 0.359
     - 0.340 to 0.520
     - 19.3
     - 100.1
     - 69.0
     - 157.1
     - 20.6

Every row of the block was met at every corner. The offsets and the other figures agree with those of the previous layout (commit 69677bf) to the digits shown. The 30-sample mismatch of the offset was not run in signoff; a schematic run at tt gave a sigma of 6.8 mV.

DAC
===

``dac`` is the 2-bit NRZ current-steering feedback DAC: three thermometer-coded units of 100 uA, each steered to outp or outn at the rising edge of clk, so that code c (0 to 3) gives a differential output current of (2c - 3) times the unit current. It joins three cells, each documented on its own: the latch row ``dac_retiming`` (``doc/retiming.rst``), the core ``dac_core`` with the units and the replica segment (``doc/dac_core.rst``), and the bias block ``dac_bias`` (``doc/bias.rst``). ``blocks/dac/dac.spice.j2`` is the schematic and ``dac`` in ``blocks/dac/layout.py`` draws the layout.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.8 V (1.71 to 1.89 V), the latch row and the bias block's mirror, on the latch row's met2 bus at the top; the settling rows assume ideal supplies
   * - vss
     - supply
     - ground and substrate, on the latch row's met2 bus and the core's P+ ring; the settling rows assume ideal supplies
   * - clk
     - input
     - 500 MHz clock, rail to rail, active rising edge, with 30 ps edges at the pin, on met3 at the top edge
   * - t0, t1, t2
     - input
     - thermometer code of units 1 to 3, stable 200 ps before the rising edge and held 100 ps after it, on met3 at the top edge
   * - iref
     - input
     - 10 uA sunk by the DAC from the bandgap's bias output, on the core's met3 gate line vb
   * - outp, outn
     - output
     - current outputs, compliance 0.6 to 1.2 V, on met3 over the middle unit

Inside the top cell, the hold nodes of the retimers (hp1 to hp3, hn1 to hn3), the switch gates (swp1 to swp3, swn1 to swn3), the common-source nodes (com1 to com3), the source and drain nets of the units' segments (s1 to s3, cs1 to cs3) and the leaf clocks (ck1 to ck3) are labelled, so that a testbench can set or probe them.

Floorplan
---------

.. image:: dac_layout.png
   :width: 200

The picture is rendered by ``make picture`` (``blocks/dac/picture.py``) from ``build/gds/dac.gds``. The cells are stacked in one column of the core's width, from the bottom up: the bias block, the core, and the latch row over the switch pairs. The latch row is moved 0.5 um to the right, so that each retimer's gate trunks come down beside their switch pair and clear of the core's output risers, and it stays inside the core's outline. The bias block and the latch row reach 2.3 um and 0.6 um into the core's outline, over its ring, where the core has no met2 or met3. The top is drawn flat: ``blocks/dac/layout.py`` copies the shapes of the three cells into it and draws the wiring between them.

* swn of each unit comes straight down on met3 from its trunk beside the pair and crosses to the gate bar at the pair's top on met2. swp comes down left of the cascode on the pair's left, to the level of its gate bar under the pair, and crosses to the bar on met2, over the cascode.
* outp and outn leave each switch pair on a met3 riser. The outer units' risers join on a met4 bus whose middle, over the middle unit, is the pin on met3. The middle unit's riser ends lower and takes a U on met4, half a unit pitch out and back (outp to the left, outn to the right), before it climbs to the pin, so that every unit reaches its pin by the same length of wire. The trees lie between the cascodes' gate bus and the tops of the switch pairs, outn a track over outp at each level. The core drawn alone keeps its met2 output buses.
* iref, rep and vcas run from the bias block's top edge into the core on met4, which no cell uses: iref to the bottom of the core's vb line, rep to the bottom of the replica's drain line, and vcas straight up to the cascodes' gate bus. iref and rep turn over the bias block, below the via of vcas, so that the three cross nothing on met4.
* The bias block's vdd climbs on met4 along the column's right side to the latch row's vdd bus, where it lands on the last retimer's vdd trunk. The bias block's vss trunk and the first retimer's vss trunk land on the core's ring.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Cell
     - Width, um
     - Height, um
     - Area, um2
   * - ``dac_core``
     - 40.38
     - 133.10
     - 5,374
   * - ``dac_retiming``
     - 39.54
     - 64.04
     - 2,532
   * - ``dac_bias``
     - 34.11
     - 29.70
     - 1,013
   * - ``dac``
     - 40.38
     - 222.39
     - 8,980

The areas are signoff's bounding boxes (``CELL.area_um2``) from ``signoff run signoff/dac.toml`` in the work tree at commit 5917ebc. In ``dac`` the core is drawn without the output buses that ``dac_core`` has over its switch pairs, which makes it shorter. The locked ``area`` row holds ``dac`` to 10,000 um2, and the project's stretch row ``dac_area`` to the 9,000 um2 of the area budget. The bias block misses its stretch row ``bias_area`` (700 um2), see ``doc/bias.rst``.

Step testbench
--------------

``blocks/dac/benches/step.sp`` runs on the extracted ``dac``: codes 0, 3 and 0, each held three periods, t applied 200 ps before the rising edge at the clk pin and replaced by its complement after the 100 ps hold, the hold nodes set to code 0 by ``.ic``, loads returned to node 0 and a 5 ps maximum step. Its measurement is ``step.inc``, which ``cells_step.sp`` includes as well. The method is described in ``doc/benches.rst``.

The figures below come from ``signoff run signoff/dac.toml`` in the work tree at commit 5917ebc (``build/signoff/dac/spec/values.csv`` and the run logs under ``build/signoff/dac/spec/step/``). The crossing columns time the settling from the latest gate crossing, and the two moves are vb and vcas at the edge 2 ns after each code change against the last edge of that code. Neither is judged by a row.

.. list-table::
   :header-rows: 1
   :widths: 12 13 13 13 13 12 12 12

   * - Corner
     - settle_rise_ps (400 or less)
     - settle_fall_ps (400 or less)
     - from crossing, rise
     - from crossing, fall
     - spread_ps (15 or less)
     - vb move, mV
     - vcas move, mV
   * - tt
     - 310.9
     - 268.9
     - 153.3
     - 121.1
     - 0.37
     - 0.128
     - 1.15
   * - ss_cold
     - 350.5
     - 320.9
     - 150.8
     - 132.9
     - 0.51
     - 0.095
     - 1.07
   * - ss_hot
     - 384.6
     - 345.4
     - 184.9
     - 159.6
     - 0.43
     - 0.117
     - 1.07
   * - ff_cold
     - 204.9
     - 196.9
     - 78.9
     - 78.3
     - 0.31
     - 0.147
     - 1.18
   * - ff_hot
     - 264.4
     - 233.7
     - 128.6
     - 106.1
     - 0.29
     - 0.202
     - 1.11

Over 30 mismatch samples at tt in the same run, the spread ran from 0.82 to 2.89 ps (sample 24) against the 15 ps of ``switching_spread_mc``, with a mean of 1.75 ps. ``settle_rise_ps`` ran from 309.1 to 313.0 ps and ``settle_fall_ps`` from 267.1 to 271.0 ps, which no row judges over mismatch.

The locked rows ``switching_spread``, ``switching_spread_mc`` and ``area`` are met. The locked rows ``settle_rise`` and ``settle_fall`` are met with ideal supplies and with clk and t driven by ideal sources with 30 ps edges. A slower clock edge at the pin lengthens the settling at ss_hot, and resistance in the supply feeds lets the clk and t edges move the output current out of its band after it has settled, and either can make the rows fail. The project's stretch row ``dac_settle_rise`` (350 ps) is missed at ss_cold and ss_hot, and ``dac_settle_fall`` is met.

Cost of the top's wiring
~~~~~~~~~~~~~~~~~~~~~~~~

``cells_step`` wires the extracted ``dac_retiming``, ``dac_core`` and ``dac_bias`` as the DAC by ideal nets, and ``step`` runs the same stimulus on the extracted ``dac``. The difference is what the top's own wiring costs.

The figures come from the same run.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - cells_step rise, ps
     - step rise, ps
     - difference
     - cells_step fall, ps
     - step fall, ps
     - difference
   * - tt
     - 285.7
     - 310.9
     - +25.2
     - 274.6
     - 268.9
     - -5.8
   * - ss_cold
     - 332.3
     - 350.5
     - +18.2
     - 324.0
     - 320.9
     - -3.0
   * - ss_hot
     - 363.8
     - 384.6
     - +20.9
     - 349.7
     - 345.4
     - -4.3
   * - ff_cold
     - 207.7
     - 204.9
     - -2.8
     - 191.8
     - 196.9
     - +5.1
   * - ff_hot
     - 249.0
     - 264.4
     - +15.3
     - 234.0
     - 233.7
     - -0.3

The top costs up to 25 ps on the rising step and gains a few picoseconds on the falling one. The gate nets carry more wire in the top: 7.3 to 7.5 fF on swp and 5.2 to 5.5 fF on swn, against 5.0 fF on each in the latch row and the core drawn apart. Most of the cost, though, comes from the coupling of each swp into its unit's cascode source cs (0.29 to 0.35 fF) and into vcas (0.08 to 0.20 fF), where the core drawn alone has 0.02 and 0.009 fF. At the rising step swp swings up and kicks vcas, and through it the cs nodes and vb, which recover over nanoseconds. At tt vcas stands 4.5 mV high 2 ns after the step and vb 0.4 mV (probe on a copy of the run folder of ``signoff sim signoff/dac.toml step --corner tt`` at commit 0f295cc), and the output current still lies 3.4 to 4.4 uA above its final value from 340 to 400 ps after the rising edge, against a band of 6 uA (probe on a copy of the tt run folder of the run at commit 5917ebc).

The share of the coupling was measured by removing the twelve coupling capacitors between the six gate nets and vcas, iref, rep and the cs and s nodes from copies of the extracted netlist of the run folders (``signoff sim`` at tt and ss_hot at commit 5917ebc's layout). Without them the step testbench gave 287.5 and 280.0 ps at tt and 367.8 and 355.6 ps at ss_hot, within 6 ps of ``cells_step``, and vcas moved by 0.02 mV. The rest of the difference is the heavier gate wiring. Four other routes of swp were drawn and extracted, and none settled faster: the one with the least coupling to cs, under the cascode on met1, put 1.1 fF more on swp and settled in 350.6 ps at tt and 401.4 ps at ss_hot (``doc/design_review.rst``, row 63).

Extraction
----------

signoff extracts ``dac`` with capacitance only (``parasitics = "c"``, its default), and every figure above comes from that netlist. With ``parasitics = "rc"`` the extracted netlist holds 25,383 resistors and 2,297 capacitors, against none and 606.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Extraction
     - CPU time of one simulated period at tt
     - settle_rise_ps, settle_fall_ps at tt
     - settle_rise_ps, settle_fall_ps at ss_hot
   * - capacitance only
     - 1.25 to 1.74 s
     - 310.9, 268.9
     - 384.6, 345.4
   * - rc
     - about 380 s
     - 1815.4, 1835.5
     - 1045.5, 1050.2

The capacitance-only cost is ngspice's own transient time (``rusage``) of the step testbench, 10.6 to 14.9 s for its 8.5 periods in three runs of ``signoff sim signoff/dac.toml step --corner tt --samples 0`` in the work tree at commit c7e50f0, one after another while other runs shared the machine. The rc runs used a copy of ``signoff/dac.toml`` with ``parasitics = "rc"`` on ``dac`` (not committed): ``signoff sim`` extracted the netlist, and its step testbench did not end within signoff's 30 minutes, so the same run folders were run again by ngspice alone, with no time limit, on the layout of ``dac`` at commit c7e50f0 (unchanged since). At tt the transient took 3,241 s of one core for the same 3,604 time points, about 250 times the capacitance-only cost, and at ss_hot 3,373 s.

With wire resistance the DAC fails its settling rows by far. At tt the gates cross 227 ps after the clk edge, against 158 ps with capacitance only, the output current does not settle within 1.59 ns of the crossing, and the gates of the three units cross up to 13.1 ps apart against 0.4 ps. At ss_hot the gates cross 270 ps after the edge, against 200 ps, settling takes 1045.5 and 1050.2 ps, and the spread is 12.3 ps. In the rc netlist the sources of the latch row's nfets lie 195 to 511 ohm from the vss port and its pfets 128 to 352 ohm from the vdd port, and the core's degeneration resistors 38 to 46 ohm from the vss port (effective resistance through the extracted resistor network, computed on the netlist by a script that is not in the repository). The latch row's guard rings are li1 alone, so that met1 can cross them, and each meets its supply trunk at one point, so every retimer's supply current runs along li1. ``doc/design_review.rst`` (row 71) gives the fix that the rows need, which this build step does not make.

Two probes on copies of the tt run folder, run to the end of the rising step alone, separate the supplies from the signal wiring. As extracted, the probe gave the same 1815 ps as the whole run: the gates cross 227.5 ps after the edge, and the current leaves the band again at the falling clock edge (26.6 uA at 1.0 ns) and at the next change of t, with vb moving by up to 6.9 mV. With every resistor inside vss and inside vdd set to 1 mOhm, the gates cross 162.5 ps after the edge, within 5 ps of the capacitance-only netlist, the glitches at the clock and t edges are gone, and the current settles in 678 ps: it lies 8.0 uA above its final value at 500 ps and 2.3 uA at 1 ns. The supply network therefore sets the gate delay and the glitches, and the resistance of the signal wiring alone still leaves a tail that misses 400 ps.

The rc netlist costs far more than the 1.5 times that would allow it in sign-off, so signoff extracts ``dac`` with capacitance only and the rc figures are given here alone. The locked rows ``settle_rise_rc``, ``settle_fall_rc`` and ``switching_spread_rc`` hold the rc extraction to the same 400 ps and 15 ps at every corner. They need the second view ``dac_rc`` and the short ``step_rc`` testbench, which are not built yet, and stay open in ``signoff/pending``.

CI budget
~~~~~~~~~

The whole ``signoff run signoff/dac.toml`` at commit 5917ebc took 208 s for its spec group on eight cores, and the step testbench ran 35 times (five corners and 30 samples at tt), about 300 simulated periods. At 1.25 to 1.74 s a period, the testbenches that follow need, in periods of the extracted ``dac`` and core-minutes of one thread:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Testbench or fault
     - Runs
     - Periods
     - Core-minutes
   * - step (built)
     - 35
     - 298
     - 6.2 to 8.6
   * - levels, 9 periods a run
     - 35
     - 315
     - 6.6 to 9.1
   * - toggle, 10 periods a run
     - 5
     - 50
     - 1.0 to 1.5
   * - rout, held steps with no maximum step
     - 5
     - none
     - about 2, from the 5 s a run of the architecture's review probe, not measured here
   * - faults ``degeneration_short`` and ``cascode_short_mismatch``, levels over 30 samples each
     - 60
     - 540
     - 11.3 to 15.7
   * - fault ``cascode_short``, rout at every corner
     - 5
     - none
     - about 2, as rout
   * - three rebuilds of the layouts and extractions for the faults
     - 3
     - none
     - about 2, not measured here

That is about 30 to 40 core-minutes of simulation for the DAC top's benches and faults together, against the 35 core-minutes that the architecture gives the cell benches, the top's benches and the four fault entries. A levels run that holds each code two periods after a lead period keeps to 9 periods; holding steps for fewer periods is the first cut if the budget breaks.


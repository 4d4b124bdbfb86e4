DAC retiming
============

Each unit of the DAC has a retimer, ``dac_retimer``, which samples its thermometer bit at the rising edge of clk and drives the unit's switch gates rail to rail for the whole period that follows. The clock reaches the three retimers through ``dac_clock``, three branches of one length from the clk pin, each ending in a leaf inverter that drives one retimer alone. ``dac_retiming`` places the clock tree and the three retimers as the latch row that lies over ``dac_core``. The schematics are ``blocks/dac/dac_retimer.spice.j2``, ``dac_clock.spice.j2`` and ``dac_retiming.spice.j2``, with the sizes of the ``[retimer]`` section of ``sizing.toml``, and ``blocks/dac/layout.py`` draws the layouts.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell
     - Port
     - Function
   * - ``dac_retiming``
     - clk
     - 500 MHz clock, rail to rail, active rising edge
   * -
     - t0, t1, t2
     - thermometer bits of units 1 to 3, stable 200 ps before the rising edge
   * -
     - swp1 to swp3, swn1 to swn3
     - switch gates of units 1 to 3, leaving at the bottom edge on met3
   * -
     - vdd, vss
     - supplies, on two met2 buses over the retimers
   * - ``dac_clock``
     - clk, ck1 to ck3, vdd, vss
     - the clk pin and the three leaf inverters' outputs
   * - ``dac_retimer``
     - ckb, t, swp, swn, vdd, vss
     - inverted clock from the leaf inverter, the bit and the two switch gates

Circuit
-------

The retimer follows the wide-tuning-range receiver paper (Section III-C, feedback DAC design). A local inverter turns the leaf clock ckb back into clk. A static master latch, transparent while clk is low, takes t and gives m and mb. Two complementary precharged latches evaluate at the rising edge of clk. The PMOS-precharged latch holds its outputs pa and pb high while clk is low and, at clk high, pulls one low through an NMOS tail on clk, its inputs and a cross-coupled pair. The NMOS-precharged latch holds na and nb low while clk is low and pulls one high through a PMOS tail on ckb. Each latch returns to its precharge level in the low half period, so neither drives a switch gate. A set/reset hold stage does: its node hp is pulled down by na and up by pb, hn is pulled down by nb and up by pa, and two weak cross-coupled inverters hold both nodes while both latches are precharged. One inverting driver for each gate turns hp into swp and hn into swn. Both gates therefore hold for the whole period (NRZ) and change only just after the rising edge.

The NMOS-precharged latch runs on ckb, one inverter earlier than the PMOS-precharged latch on clk. Through the inverting drivers it makes the rising gate edge, and the later latch makes the falling edge, so the gate voltages cross high and one switch is always conducting.

At the falling clock edge the master opens while the tail of the PMOS-precharged latch is still on for one inverter delay. The cross-coupled nfets over that latch's inputs cut its falling side off once it has decided, so a change of m in that window does not fire its second output. Without them the undecided output dipped by 210 mV at schematic level, and by up to 585 mV with a slowed local clock.

Clock tree
----------

The clk pin lies over the middle retimer. The outer branches run one retimer pitch sideways on met2 and down on met3 to their leaf inverters. The middle branch runs half a pitch out and back in a U, so that the three branches have one length. Each leaf inverter (two nfets of 4 um and two pfets of 3 um) sits over its retimer with its output on the retimer's ckb trunk, and drives that retimer's clock load alone. The clk pin sees the three leaf inverters' gates, about 60 fF.

Layout
------

The retimer is drawn by ``javor.primitives.rows`` from its schematic's devices in eight rows, each in a guard ring of its own, P+ around the nfets and N+ in an nwell around the pfets (``RETIMER_ROWS`` in ``blocks/dac/layout.py``). Every nfet row faces the pfet row above it across their sources and drains, so the drains of an inverter meet in one channel. From the bottom up the rows hold the drivers and the hold keepers, the hold stage's pulls with the NMOS-precharged latch, the PMOS-precharged latch with the local inverter, and the master. swp and swn leave at the bottom edge, ckb and t at the top edge. The three retimers lie side by side with their outlines touching, 39.5 um in all against the core's 40.4 um, and the leaf inverters, drawn the same way, lie over them. The latch row labels each retimer's hold nodes on their trunks in its top cell (hp1 to hp3 and hn1 to hn3), so that a testbench on the joined cells can set them with ``.ic``.

Figures after extraction
------------------------

The figures come from ``signoff run signoff/dac.toml`` in the work tree at commit ca6a9a8, with the 5 ps maximum step, read from ``build/signoff/dac/spec/values.csv``. The three retimers agree within 0.3 ps and 2 mV at every corner, so each cell of the table gives the largest of the three (the lowest for the crossing level). The testbench is described in ``doc/benches.rst``.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - insertion_ps (30 or less)
     - delay_ps (200 or less)
     - crossing_v (1.3 or more)
     - hold_mv (100 or less)
     - spread_ps (10 or less)
     - supply_ma (0.55 or less)
   * - tt
     - 19.1
     - **212.5**
     - 1.696
     - 3.5
     - 0.22
     - **0.687**
   * - ss_cold
     - 20.6
     - **273.5**
     - 1.603
     - 2.9
     - 0.17
     - **0.630**
   * - ss_hot
     - 23.9
     - **267.5**
     - 1.629
     - 3.5
     - 0.31
     - **0.668**
   * - ff_cold
     - 14.8
     - 160.1
     - 1.720
     - 4.4
     - 0.13
     - **0.710**
   * - ff_hot
     - 18.0
     - 175.9
     - 1.763
     - 4.8
     - 0.18
     - **0.769**

Over 30 mismatch samples at tt the spread of the three switching instants (``retiming_spread_mc``) ranged from 0.69 to 2.83 ps against 10 ps. The latch row measures 39.5 by 83.3 um, 3,291 um2, against the 2,000 um2 of the stretch row ``retiming_area``.

The delay misses its 200 ps row at tt and at both slow corners, the supply current misses the 0.55 mA of the latches' budget line at every corner, and the area misses its 2,000 um2 line (all three stretch rows, printed as missed). At schematic level the same circuit gave 118 to 150 ps and 0.32 to 0.42 mA. The wiring of the rows adds 5 to 14 fF to each inner net (``signoff extract``), as much as the gates on it, and the schematic gives its devices no drain and source area, so the junctions of the extracted devices come on top. The late path runs through five stages. The gates cross far higher than the bound asks (1.6 to 1.76 V), because the falling edge comes well after the rising one, so the delay is set by the falling edge alone.

Step size
~~~~~~~~~

Both retiming testbenches run at a 5 ps maximum step. ``make step-check`` runs the retiming testbench at tt and ss_cold with the committed step and with a 1 ps step and compares every figure. At commit ca6a9a8 every insertion, delay and spread figure agreed within 0.16 ps and every hold figure within 0.007 mV, and the crossing levels within 0.93 mV except that of retimer 2 at tt, which lay 1.05 mV under the 1 ps figure. The check therefore exits non-zero, a listed miss against the 1 mV asked of it, on a level 0.4 V above its bound. One run at the 5 ps step took 12.7 to 14.1 s of CPU against 41.4 to 46.7 s at 1 ps, extraction included.

On the joined cells
~~~~~~~~~~~~~~~~~~~

The ``cells_step`` testbench runs the extracted latch row with ``dac_core`` and ``dac_bias`` wired as the DAC (``doc/benches.rst``). The figures come from the same run as the table above.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - settle_rise_ps (350 or less)
     - settle_fall_ps (350 or less)
     - crossing_rise_ps (150 or less)
     - crossing_fall_ps (150 or less)
     - vb_departure_mv (0.5 or less)
     - vcas_departure_mv (0.5 or less)
   * - tt
     - 338.6
     - 332.1
     - 126.2
     - 127.3
     - 0.0011
     - 0.0099
   * - ss_cold
     - **396.1**
     - **386.1**
     - 122.7
     - 123.2
     - 0.0044
     - 0.049
   * - ss_hot
     - **420.5**
     - **410.0**
     - **153.1**
     - **153.8**
     - 0.0024
     - 0.022
   * - ff_cold
     - 256.1
     - 254.3
     - 96.1
     - 99.1
     - 0.0008
     - 0.0062
   * - ff_hot
     - 294.7
     - 289.1
     - 118.8
     - 119.0
     - 0.0019
     - 0.011

The spread of the three gate crossings was 0.12 to 0.30 ps. At ss_hot the settling (420 ps) is over the locked 400 ps of the DAC's settling rows before the top's own wiring, so the latch row must still take back about 70 ps there.

Redesign attempts
-----------------

Three retimers were drawn and measured on their extracted netlists to bring the row within its lines. None is committed, because each broke the NRZ hold or the setup time of the joined cells. Each was run in the work tree from commit c8babd8 with the 5 ps step, by ``signoff sim signoff/dac.toml retiming`` and ``signoff sim signoff/dac.toml cells_step``, and the runs were not repeated. Sizes in um at l = 0.15 um.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Attempt
     - Latch row (worst corner)
     - Joined cells
     - Why not kept
   * - 1. The hold stage drives the gates directly: a 6 um pfet on the PMOS-precharged latch sets a gate and a 1.5 um nfet on the NMOS-precharged latch resets it, with 0.42 um cross-coupled keepers. The PMOS-precharged latch (2 um inputs, 3 um tail, no cross-coupled nfets) evaluates on the pin's clk, the NMOS-precharged latch (4 um) on the leaf's ckb, and the master on a delayed clock. The leaf inverter (5 um n, 2 um p) sits in the retimer's own rows.
     - delay 152.2 ps (ss_cold), crossing 1.364 V, hold 78.7 mV, insertion 25.8 ps, supply 0.435 to 0.519 mA, area 2,165 um2. Every row met but the area.
     - Settling unreadable at four corners: the gates, held by the keepers alone while both latches precharge, moved by tens of mV at the falling clock edge and at the t edge, and the output current by up to about 12 uA, outside the 6 uA band at the end of the search.
     - NRZ hold (review row 52)
   * - 2. Attempt 1 with 1 um keepers and 0.6 um precharge.
     - crossing 1.149 V (ss_cold), delay 169.6 ps, supply 0.551 mA (ff_hot)
     - Settling still unreadable at four corners.
     - crossing level, NRZ hold
   * - 3. Attempt 1 with holders that conduct only while both latches precharge (a 2 um pfet on clk and a 2 um nfet on ckb, shared by the two gates, over 1 um data devices), the master on the pin's clk with no delayed clock, and a 1 um and 2 um master inverter. Then with 6 um master pfets and 1 um precharge.
     - No crossing at ss_cold: t reached m too late and the latches took the old code. With 6 um master pfets every corner switched, but a gate departed by up to 1,150 mV (ss_hot), area 2,320 um2.
     - Settling of 1.24 to 1.90 ns where it could be read.
     - setup at ss_cold, NRZ hold (review row 53)

The attempts show where the time and current go. Clocking the PMOS-precharged latch from the pin and setting the gate straight from it takes the leaf inverter, the local inverter and the driver out of the late path, and the extracted delay fell from 274 to 152 ps at ss_cold with 0.52 mA. The switch gate of a 16 um switch then needs a low-impedance hold through both half periods, which the inverting drivers of the committed retimer give (3 to 5 mV of departure) and which weak keepers or clocked holders did not. A driver on each gate does not combine with the faster latch on its own. Through an inverting driver the rising gate edge comes from the NMOS-precharged latch, whose clock is at best one inverter after the pin, so a PMOS-precharged latch on the pin's clk would make the falling edge first and the gates would cross low. A non-inverting buffer of two inverters between attempt 1's hold nodes and the gates held the gates within 3 mV but crossed 300 ps after the pin at tt in a schematic run with estimated wiring (2 um set devices against 0.42 um keepers, 1 and 2 um then 4 and 8 um inverters), not drawn. The remaining way is the committed topology with its five stages each made faster, within the supply line.

Hand estimate of the delay
--------------------------

Each stage of the late path is taken as its load charged through half the supply by the on-current of its driver, t = C (vdd / 2) / I, with a step at its input. The on-currents at tt, |Vgs| = |Vds| = 1.8 V and l = 0.15 um, are 476 uA per um for nfet_01v8 and 183 uA per um for pfet_01v8 (one operating point in ngspice). The load of a node is its wiring in the extracted retimer, 1.75 fF per um of gate on it and 0.8 fF (nfet) or 1.0 fF (pfet) per um of drain or source on it. The falling gate also carries one switch gate of 16 um and the testbench's 5 fF.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16

   * - Stage
     - Load (fF)
     - Drive (mA)
     - Delay (ps)
   * - clk pin to ck, two 4 um leaf nfets
     - 47.4
     - 3.81
     - 11.2
   * - ck to clk, the 4 um local pfet
     - 36.8
     - 0.73
     - 45.2
   * - clk to pa, three 4 um nfets in series
     - 29.9
     - 0.63
     - 42.4
   * - pa to hn, the 4 um hold pull-up
     - 42.2
     - 0.73
     - 51.8
   * - hn to swn, the 4 um driver nfet
     - 49.3
     - 1.90
     - 23.3
   * - sum, clk pin to swn at half the supply
     -
     -
     - 174

On the extracted latch row at tt (``run.sp`` of the ``signoff sim signoff/dac.toml retiming --corner tt`` run at commit 8859e25, with the inner nodes saved), swn crossed half the supply 235 ps after the clk pin, and ck, the local clk and hn crossed it at 19, 69 and 198 ps. The estimate lies 26 % under the simulation, the shortfall of step inputs against the real edges, and within a factor of 2 as the check asks. The crossing itself comes earlier than swn's half-supply point, at 212 ps, because the gates cross at 1.7 V.

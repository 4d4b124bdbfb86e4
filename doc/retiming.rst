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

The retimer is drawn by ``javor.primitives.rows`` from its schematic's devices in eight rows, each in a guard ring of its own, P+ around the nfets and N+ in an nwell around the pfets (``RETIMER_ROWS`` in ``blocks/dac/layout.py``). Every nfet row faces the pfet row above it across their sources and drains, so the drains of an inverter meet in one channel. From the bottom up the rows hold the drivers and the hold keepers, the hold stage's pulls with the NMOS-precharged latch, the PMOS-precharged latch with the local inverter, and the master. swp and swn leave at the bottom edge, ckb and t at the top edge. The three retimers lie side by side with their outlines touching, 39.5 um in all against the core's 40.4 um, and the leaf inverters, drawn the same way, lie over them.

Figures after extraction
------------------------

The figures come from ``signoff run signoff/dac.toml`` in the work tree at commit 69677bf, read from ``build/signoff/dac/spec/values.csv``. The three retimers agree within 0.3 ps and 2 mV at every corner, so each cell of the table gives the largest of the three (the lowest for the crossing level). The testbench is described in ``doc/benches.rst``.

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
     - 19.2
     - **212.5**
     - 1.696
     - 3.4
     - 0.21
     - **0.687**
   * - ss_cold
     - 20.7
     - **273.6**
     - 1.604
     - 2.9
     - 0.18
     - **0.630**
   * - ss_hot
     - 24.0
     - **267.6**
     - 1.630
     - 3.5
     - 0.29
     - **0.667**
   * - ff_cold
     - 14.9
     - 160.1
     - 1.724
     - 4.4
     - 0.13
     - **0.709**
   * - ff_hot
     - 18.0
     - 176.0
     - 1.765
     - 4.8
     - 0.17
     - **0.768**

Over 30 mismatch samples at tt the spread of the three switching instants (``retiming_spread_mc``) ranged from 0.70 to 2.83 ps against 10 ps.

The delay misses its 200 ps row at tt and at both slow corners, and the supply current misses the 0.55 mA of the latches' budget line at every corner (both stretch rows, printed as missed). At schematic level the same circuit gave 118 to 150 ps and 0.32 to 0.42 mA. The wiring of the rows adds 5 to 14 fF to each inner net (``signoff extract``), as much as the gates on it, and the late path runs through five stages. The gates cross far higher than the bound asks (1.6 to 1.77 V), because the falling edge comes well after the rising one, so the delay is set by the falling edge alone. The locked rows that these figures feed belong to the DAC top: its supply row (1.2 mA) keeps room for 0.77 mA here with 0.33 mA of units and bias, and its settling rows (400 ps from the pin) keep about 130 ps after a 270 ps retimer for the switch edge and the settling of com, against 110 ps of core settling at ss_hot.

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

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

FIGURES

DAC retiming
============

Each unit of the DAC has a retimer, ``dac_retimer``, which samples its thermometer bit at the rising edge of clk and drives the unit's switch gates rail to rail for the whole period that follows. The clock reaches the three retimers through ``dac_clock``, three branches of one length from the clk pin, each ending in a leaf inverter that serves one retimer alone. ``dac_retiming`` places the clock tree and the three retimers as the latch row that lies over ``dac_core``. The schematics are ``blocks/dac/dac_retimer.spice.j2``, ``dac_clock.spice.j2`` and ``dac_retiming.spice.j2``, with the sizes of the ``[retimer]`` section of ``sizing.toml``, and ``blocks/dac/layout.py`` draws the layouts.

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
     - clk, ckb, t, swp, swn, vdd, vss
     - the pin's clock, the inverted clock from the leaf inverter, the bit and the two switch gates

Circuit
-------

The retimer follows the wide-tuning-range receiver paper (Section III-C, feedback DAC design). A static master latch, transparent while clk is low, takes t and gives m and mb. Two complementary precharged latches evaluate at the rising edge of clk. The PMOS-precharged latch holds its outputs pa and pb high while clk is low and, at clk high, pulls one low through its inputs and an NMOS tail, both on the pin's clk. The NMOS-precharged latch holds na and nb low while clk is low and pulls one high through a PMOS tail on ckb, the leaf inverter's output. Each latch returns to its precharge level in the low half period, so neither drives a switch gate. A set/reset hold stage does: its node hp is pulled down by na and up by pb, hn is pulled down by nb and up by pa, and two weak cross-coupled inverters hold both nodes while both latches precharge. One inverting driver for each gate turns hp into swp and hn into swn. Both gates therefore hold for the whole period (NRZ) and change only just after the rising edge.

The rising gate edge comes from the NMOS-precharged latch through a hold pull-down and a driver pfet, and the falling edge from the PMOS-precharged latch through a hold pull-up and a driver nfet. The PMOS-precharged latch is the faster of the two, so its hold pull-ups (3.15 um) are narrower than the pull-downs (4 um) and its driver nfets (2.3 um) narrower than the driver pfets (two of 3.5 um). The falling edge then comes late enough that the gates cross high and one switch always conducts. The nfets on the crossing path are low-Vt (``nfet_01v8_lvt``): the leaf inverter's, the hold pull-downs and the PMOS-precharged latch's. The kit's low-Vt pfet has no model under l = 0.35 um, so every pfet is a regular one.

The master's pfet side and its feedback nfet take the pin's clk, its nfet side and its feedback pfet take ckb. The master closes at the rising edge, so m must settle within the 200 ps setup time of the port, and its pfet stack (two of 3.5 um in parallel at each level) sets that at ss_cold. At the falling edge the PMOS-precharged latch's tail turns off first, on the pin's clk, so that latch needs no guard against a change of m. The master's pfet side opens at the same moment but can only raise mb, which turns the NMOS-precharged latch's input on mb off. m follows one inverter later, after ckb has turned that latch's tail off.

Clock tree
----------

The clk pin lies over the middle retimer. The outer branches run one retimer pitch sideways on met2 and down on met3 to their retimers, and the middle branch runs half a pitch out and back in a U, so that the three branches have one length. Each branch ends on its retimer's clk trunk, which carries the pin's clock to the leaf inverter, the PMOS-precharged latch and the master. The leaf inverter (two low-Vt nfets of 3 um and one pfet of 2 um) is drawn in its retimer's rows and drives that retimer's ckb alone.

The clk pin sees the three leaf inverters and the clocked devices of the three PMOS-precharged latches and masters. At tt the clock source delivered 193 and 204 fC over two rising edges, about 110 fF at 1.8 V, against 132 fC (73 fF) for the previous latch row, whose latches took their clock from a local inverter (the retiming testbench at commit c42e631 and at commit 11339dd, with the source's current saved and integrated over each rising edge, a review probe). The clock driver outside the DAC supplies that charge, the equivalent of about 33 uA more at 500 MHz, and the latch row's supply row does not count it.

Layout
------

The retimer is drawn by ``javor.primitives.rows`` from its schematic's devices in eight rows of six columns, each row in a guard ring of its own, P+ around the nfets and N+ in an nwell around the pfets (``RETIMER_ROWS`` in ``blocks/dac/layout.py``). Every nfet row faces the pfet row above it across their sources and drains, so the drains of an inverter meet in one channel. From the bottom up the rows hold the drivers and the hold keepers, the hold stage's pulls with the NMOS-precharged latch, the PMOS-precharged latch with the leaf inverter, and the master. ckb therefore runs over the middle four rows only. Devices over 3.5 um are split into parallel halves in free slots (the leaf nfet, the NMOS-precharged latch's tail and the master's pfets), so that no row is taller than 4 um of gate width. swp and swn leave at the bottom edge, clk and t at the top edge. The three retimers lie side by side with their outlines touching, 39.5 um in all against the core's 40.4 um, with the supply buses and the clock tree over them. The latch row labels each retimer's hold nodes on their trunks in its top cell (hp1 to hp3 and hn1 to hn3), so that a testbench on the joined cells can set them with ``.ic``, and each ckb trunk as ck1 to ck3.

``dac_retimer`` drawn alone leaves the leaf inverter's slots empty, and ``dac_clock`` draws the three leaf inverters in rings of their own over the retimers' places. Both are library cells for drc and lvs only, since ``dac_retiming`` is drawn flat.

Figures after extraction
------------------------

The figures come from ``signoff run signoff/dac.toml`` in the work tree at commit c42e631, with the 5 ps maximum step, read from ``build/signoff/dac/spec/values.csv``. The three retimers agree within 0.1 ps and 4 mV at every corner, so each cell of the table gives the largest of the three (the lowest for the crossing level). The testbench is described in ``doc/benches.rst``.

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
     - 16.2
     - 155.3
     - 1.452
     - 6.8
     - 0.10
     - 0.484
   * - ss_cold
     - 17.7
     - 196.8
     - 1.343
     - 5.6
     - 0.14
     - 0.443
   * - ss_hot
     - 20.7
     - 197.0
     - 1.417
     - 6.5
     - 0.11
     - 0.472
   * - ff_cold
     - 12.7
     - 124.0
     - 1.528
     - 6.8
     - 0.09
     - 0.499
   * - ff_hot
     - 15.3
     - 133.9
     - 1.575
     - 7.5
     - 0.08
     - 0.545

Over 30 mismatch samples at tt the spread of the three switching instants (``retiming_spread_mc``) ranged from 0.20 to 3.52 ps against 10 ps. The latch row measures 2,532 um2 against the 2,000 um2 of the stretch row ``retiming_area``, which it misses: its 40 devices a retimer need eight rows of six slots, and each ring with its channel takes 5 to 8.6 um of height.

Every row of the latch row is met but the area, with 3 ps of delay, 43 mV of crossing level and 5 uA of supply current to spare at the worst corners. The previous latch row (commit 11339dd) took 274 ps, 0.77 mA and 3,291 um2.

The setup time was probed by moving each code's edge on t later than the 200 ps that the port allows, in copies of the retiming testbench's run folders of the same signoff run. Every edge switched with 150 ps of setup at ss_cold, 130 ps at ss_hot and 110 ps at tt and ff_hot, and the latches took the previous code with 130 ps at ss_cold and 110 ps at ss_hot. The master's pfets set that margin. With the row's devices resized in its extracted netlist by a script that was not committed, master pfets of 3 um failed at ss_cold with 150 ps, and 4 um held with 130 ps for 3 uA more. No testbench sweeps the setup time, so these probes are its only record. In the same way the complement of each code was applied 20, 40 and 60 ps after the edge instead of 100 ps, at tt, ss_cold, ff_cold and ff_hot, and every edge still switched, with the gates held within 8 mV. The master closes on the pin's clk and on ckb, well inside the port's 100 ps hold time.

Step size
~~~~~~~~~

Both retiming testbenches run at a 5 ps maximum step. ``make step-check`` runs the retiming testbench at tt and ss_cold with the committed step and with a 1 ps step and compares every figure. At commit c42e631 every insertion, delay and spread figure agreed within 0.14 ps and every hold figure within 0.06 mV, but the crossing levels lay 4.4 to 5.4 mV under the 1 ps figures against the 1 mV asked. The check therefore exits non-zero, a listed miss. The 5 ps step reads the level low, on the safe side of its lower bound, 43 mV above it at the worst corner. The gates now cross lower on their edges than in the previous latch row, where the levels agreed within 1.05 mV. A probe at tt with a 2.5 ps step put the levels within 0.9 mV of the 1 ps figures for 18.5 s of CPU against 9.8 s at 5 ps (ngspice alone on the run folder of the same signoff run). One run of the check took 15.5 s of CPU at the 5 ps step and 48.9 s at 1 ps at tt, extraction included.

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
     - 285.6
     - 274.5
     - 130.0
     - 128.2
     - 0.0034
     - 0.030
   * - ss_cold
     - 332.2
     - 323.8
     - 135.1
     - 137.7
     - 0.0024
     - 0.028
   * - ss_hot
     - **363.6**
     - 349.5
     - **166.4**
     - **165.5**
     - 0.0022
     - 0.019
   * - ff_cold
     - 207.6
     - 191.6
     - 83.3
     - 74.2
     - 0.0030
     - 0.024
   * - ff_hot
     - 249.0
     - 233.9
     - 115.0
     - 107.5
     - 0.0016
     - 0.010

The spread of the three gate crossings was 0.08 to 0.14 ps. Settling misses its 350 ps stretch row at ss_hot alone, by 14 ps, and lies 36 ps under the 400 ps of the DAC's locked settling rows before the top's own wiring. The time from the crossing to settled misses its 150 ps at ss_hot, where it grew from 153 to 166 ps. The gates now cross at 1.42 V rather than 1.63 V there, so the common-source node dips deeper while both switches conduct and recovers after the crossing. At ss_hot the output current overshoots by 14.5 % of the step 278 ps after the edge and decays into the 1 % band with a time constant of 26 to 30 ps (the ss_hot run folder of the same signoff run, rerun with the gates and the current written out, a review probe). With driver nfets of 3.45 um and hold pull-ups of 3.15 um, settling came to 354 ps for 0.549 mA and 199.5 ps of delay (the exploration script, on the extraction of attempt 7 before its master pfets were widened from 3 to 3.5 um). It was not kept, because it left the supply and delay rows 1 uA and 0.5 ps from their lines.

Redesign attempts
-----------------

Each attempt was run in the work tree with the 5 ps step. Attempts 1 to 3 were drawn from commit c8babd8 and measured by ``signoff sim signoff/dac.toml retiming`` and ``signoff sim signoff/dac.toml cells_step``. Attempts 4 to 6 were drawn and extracted in the work tree before commit c42e631. Attempt 4 was measured by ``signoff sim``, and attempts 5 and 6 by the retiming testbench on their extracted netlists, in decks assembled by an exploration script that was not committed. Attempt 7 is committed. No run was repeated. Sizes in um at l = 0.15 um, the delay at the worst corner, the crossing level at the lowest and the supply current at the highest.

.. list-table::
   :header-rows: 1
   :widths: 30 26 22 22

   * - Attempt
     - Latch row
     - Joined cells
     - Why not kept
   * - 1. The hold stage drives the gates directly: a 6 um pfet on the PMOS-precharged latch sets a gate and a 1.5 um nfet on the NMOS-precharged latch resets it, with 0.42 um cross-coupled keepers. The PMOS-precharged latch (2 um inputs, 3 um tail, no cross-coupled nfets) evaluates on the pin's clk, the NMOS-precharged latch (4 um) on the leaf's ckb, and the master on a delayed clock.
     - delay 152.2 ps, crossing 1.364 V, hold 78.7 mV, supply 0.519 mA, area 2,165 um2
     - Settling unreadable at four corners: the gates, held by the keepers alone while both latches precharge, moved by tens of mV at the falling clock edge and at the t edge.
     - NRZ hold (review row 52)
   * - 2. Attempt 1 with 1 um keepers and 0.6 um precharge.
     - crossing 1.149 V, delay 169.6 ps, supply 0.551 mA
     - Settling still unreadable at four corners.
     - crossing level, NRZ hold
   * - 3. Attempt 1 with holders that conduct only while both latches precharge, and the master on the pin's clk with a 4 um pfet stack, then 6 um.
     - No crossing at ss_cold with 4 um master pfets. With 6 um a gate departed by up to 1,150 mV (ss_hot), area 2,320 um2.
     - Settling of 1.24 to 1.90 ns where it could be read.
     - setup at ss_cold, NRZ hold (review row 53)
   * - 4. The committed topology of commit 11339dd (hold stage and inverting drivers) with the PMOS-precharged latch on the pin's clk and no cross-coupled nfets, the local inverter kept for the master alone (0.42 um and 1 um), the leaf inverter (5 um and 2 um) in the retimer's rows, NMOS-precharged latch 6 um, hold pull-ups 3 um, driver nfets 2 um.
     - delay 213.4 ps, crossing 1.435 V, supply 0.679 mA, area 2,767 um2
     - not run
     - delay, supply. The local inverter's input and output trunks ran side by side over the whole retimer and coupled 6.4 fF.
   * - 5. Attempt 4 with the master on the pin's clk and no local inverter, its pfets 6 um.
     - No crossing at ss_hot: the master's 1.5 um nfet stack took about 185 ps to pull mb down after t, and the latches took the previous code. With 3 um nfets (the retiming testbench only, on the extracted netlist resized): delay 207.2 ps, supply 0.563 mA, area 2,791 um2.
     - not run
     - delay, supply
   * - 6. Attempt 5 redrawn with devices over 3.5 um split into parallel halves, master nfets 3 um, NMOS-precharged latch inputs 4 um and tail 8 um, PMOS-precharged latch 1.5 um, hold pull-ups 3.5 um, drivers 3.5 um pfets and 2 um nfets.
     - delay 207.4 ps, crossing 1.262 V, supply 0.539 mA, area 2,496 um2
     - not run
     - delay, crossing level
   * - 7. Attempt 6 with low-Vt nfets on the crossing path (leaf, hold pull-downs, PMOS-precharged latch), hold pull-ups 3.15 um, driver nfets 2.3 um, master pfets 3.5 um.
     - delay 197.0 ps, crossing 1.343 V, supply 0.545 mA, area 2,532 um2
     - settling 363.6 ps at ss_hot
     - committed

Attempts 1 to 3 showed that the switch gate of a 16 um switch needs a low-impedance hold through both half periods, which the inverting drivers give (5 to 8 mV of departure) and which weak keepers or clocked holders did not. Attempts 4 to 7 keep the drivers and take the local inverter out of the late path: the PMOS-precharged latch and the master run on the pin's clk. The PMOS-precharged latch then evaluates within 30 to 50 ps, well before the NMOS-precharged latch, so the falling gate edge is held back by narrow hold pull-ups and driver nfets, which also saves current. Between attempts 6 and 7 the delay was bound by the crossing level at ss_cold and the rising edge at ss_hot. A coordinate search over ten sizes in steps of 15 % (a script resizing the extracted devices of attempt 6 and keeping its wiring), stopped after its first pass, reached 210.6 ps at 1.349 V and 0.540 mA. The low-Vt nfets gave the last 10 ps.

Hand estimate of the delay
--------------------------

Each stage of the crossing path is taken as its load charged through half the supply by the on-current of its driver, t = C (vdd / 2) / I, with a step at its input. The on-currents at tt, with the magnitudes of Vgs and Vds at 1.8 V and l = 0.15 um, are 476 uA per um for nfet_01v8, 543 uA per um for nfet_01v8_lvt and 183 uA per um for pfet_01v8 (one operating point in ngspice). The load of a node is its wiring in the extracted latch row of commit c42e631, 1.75 fF per um of gate on it and 0.8 fF (nfet) or 1.0 fF (pfet) per um of drain or source on it. The rising gate also carries one switch gate of 16 um.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16

   * - Stage
     - Load (fF)
     - Drive (mA)
     - Delay (ps)
   * - clk pin to ckb, two 3 um low-Vt leaf nfets
     - 42.3
     - 3.26
     - 11.7
   * - ckb to nb, the 8 um tail and 4 um input pfets in series
     - 18.6
     - 0.49
     - 34.4
   * - nb to hn, the 4 um low-Vt hold pull-down
     - 36.8
     - 2.17
     - 15.3
   * - hn to swn, two 3.5 um driver pfets
     - 41.1
     - 1.28
     - 28.9
   * - sum, clk pin to swn at half the supply
     -
     -
     - 90

On the extracted latch row at tt (the retiming testbench with the inner nodes of retimer 1 written out every 5 ps, run by ngspice on the row that ``signoff extract`` drew from commit c42e631), ckb, nb, hn and swn crossed half the supply 15, 67, 92 and 127 ps after the clk pin at the falling code of 9 ns. The estimate lies 29 % under the simulation, the shortfall of step inputs against the real edges, and within a factor of 2 as the check asks. The crossing itself comes later than swn's half-supply point, at 155 ps, because the gates cross at 1.45 V.

Design review
=============

The architecture and the locked specification of javor were read for faults before design work began. Each row below gives a failing case, its severity, the fix and the test or run that covers it. Rows 1 to 8 come from that first reading, rows 9 and 10 from a second reading of the same documents, row 11 records a limit of the locked rows, and rows 12 to 17 were found while the unit cell was built and signed off. Rows 18 to 22 come from a reading of build steps 2 and 3 after the unit cell was signed off, rows 23 to 29 were found while the sizing script, the placers and the resized cells were built, rows 30 to 35 while the DAC core and its placement checker were drawn, and rows 36 to 44 while the retimers, the clock tree, the latch row and the bias block were built. Rows 45 to 51 come from the third review round, the design review of the DAC top, held after the latch row and the bias block were signed off. No limit was eased for any of them.

Where the test or run comes with a later build step (architecture, Build order), the row names that step, and the run has not been made yet. Rows 45 to 51 name the issue that brings it instead. Rows 52 to 62 were found while the latch row was redesigned and the ``cells_step`` testbench was built, rows 63 to 71 while the bias block was redrawn and the DAC top and its step testbench were built, and row 72 in a reading of the DAC's documents.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A precharged latch falls back to its precharge level while clk is low. With one latch driving each switch gate, every cell steers to the same output for the second half of the period (code 1 gives -100 uA, then 300 uA of either sign), and the DAC is return-to-zero. The settling window ended at 0.95 ns and the ratio rows cannot see the change.
     - blocks acceptance
     - Each switch gate is driven from a set/reset hold stage fed by both precharged latches. The step testbench takes its final value from 1.6 to 1.95 ns and searches to 1.95 ns. The locked row ``nrz_hold`` bounds the difference of the clk-high and clk-low means to 1 % of a unit.
     - Rows ``nrz_hold``, ``settle_rise`` and ``settle_fall``, and the averaging test on a waveform with unequal half periods. Build step 3, not run yet.
   * - 2
     - With the cascode of unit 1 shorted, the degenerated source alone still gives 130 to 330 kOhm over 0.6 to 1.2 V. ``rout_outp`` stays above 110 kOhm against its 20 kOhm bound, so the fault entry fails on a clean tree.
     - breaks the flow
     - Locked rows ``rout_cascode_unit1`` to ``rout_cascode_unit3`` hold each unit alone on outp to 1 MOhm or more. The fault has two entries, ``cascode_short`` on ``rout_cascode_unit1`` and ``cascode_short_mismatch`` on ``mismatch_unit1``, because the short also raises the current of unit 1 by more than 1 %. The rout testbench runs at reltol 1e-5 and its method is checked on an ideal 1 MOhm resistor.
     - Faults ``cascode_short`` and ``cascode_short_mismatch`` and the rout method test, build step 3, not run yet. The unit-cell testbench of build step 1 prints the same least dV/dI for one unit, with its method checked on an ideal 1 MOhm resistor.
   * - 3
     - The headroom stack left out the source margin, the drop across the 50 ohm load and the slow corners. It came to 0.62 V at ss_cold (res high, 15 mV across the load) and 0.67 V at ss_hot against 0.6 V, which puts the cascode in triode on the lowest output step.
     - degrades margin, and blocks the fix of row 2
     - The stack is recomputed at both ss corners with res high: degeneration 0.14 V, source Vdsat 0.14 V plus 0.05 V of margin, cascode Vdsat 0.11 V on a wide cascode and 0.02 V across a wide switch, 0.46 V in all. The rout testbench drives the output pins directly.
     - Rows ``rout_outp``, ``rout_outn`` and ``rout_cascode_unit1`` to ``rout_cascode_unit3`` at ss_cold and ss_hot. Build step 3, not run yet.
   * - 4
     - While the PNPs are nearly off, the Banba core restores with about 10 uV at a quarter of nominal current at 27 C, and with less at -40 C, which is below the amplifier offset. A start-up circuit that releases at 25 % leaves about half of the mismatch samples with vref near 0.15 V.
     - blocks acceptance
     - The start-up circuit stays on until vref exceeds 0.45 V (75 % of nominal) and then turns off completely. A schematic run forces an amplifier offset of +10 mV and -10 mV at every corner for both supply ramps.
     - Rows ``startup`` and ``startup_mc``, and ``make startup-offset``. Build step 6, not run yet.
   * - 5
     - The resistor budget assumed a width that no generator draws (60 um2 at 1.5 kOhm needs w = 3.75 um) and left out the head term (115 ohm at 3.7 % for w = 2.85 um). Sigma(R) is then 0.43 % and not 0.32 %. A 1:10 replica cannot be built from the four segments that were planned.
     - degrades margin
     - Units and replica are built from identical segments at one of the fixed generator widths, ten for each unit and one for the replica. The sizing script includes the head term. The resistor area budget rises to 2,300 um2.
     - Sizing script tests in build step 2 and rows ``mismatch_unit1`` to ``mismatch_unit3`` in build step 3, not run yet. The current cell of build step 1 is drawn in ten segments.
   * - 6
     - Every kit PNP cell has its own closed P+ collector ring tied to vss. Abutted dummies then form a closed P+ loop, and a check that takes the array box from the emitters or bases passes with the guard ring removed.
     - breaks the flow
     - The guard-ring check takes the box from the full extents of the PNP cells and requires a separate closed ring of P+ tap, contacted to vss, that touches no PNP cell. Its tests include the faulted layout and an array of abutted dummies.
     - Fault ``guard_ring_removed`` and the guard-ring check tests. Build steps 5 and 6, not run yet.
   * - 7
     - The CI estimate added up to 28 minutes and not 25. Its 18 minutes of single-threaded ngspice runs take about 72 minutes on 2 cores, which brings CI to about 80 minutes against a limit of 60.
     - breaks the flow
     - CI is budgeted at 100 core-minutes at most and 50 minutes of wall time when pinned to two cores (``taskset -c 0,1``). Transients are kept short, with a 1 us maximum step on the 1 ms ramp.
     - The CI times on all cores and pinned to two cores, reported at the close of every build step from step 1 on.
   * - 8
     - With the pfet_01v8_lvt input pair at 5 uA per side, the amplifier tail has only 75 mV of headroom at ss, -40 C and 1.71 V.
     - degrades margin
     - The input pair runs at 2 uA per side or less, which keeps 120 mV or more.
     - The bandgap testbenches at ss_cold. Build step 6, not run yet.
   * - 9
     - The port allows t[2:0] to settle 200 ps before the rising edge, but every testbench changed t 500 ps after the falling edge, with clk low and 500 ps of setup. A master latch that needs 300 ps at ss_cold then passes every row and takes wrong codes from a quantizer that meets the port. No hold time was stated and t never changed while clk was high. When t changes during the high phase, the master opens at the falling edge while the NMOS-precharged latch on the inverted clock evaluates for one more inverter delay, and it can reset a switch gate half a period early. The settling and ``nrz_hold`` rows cannot see this, because t equals the held code at every falling edge. The case holds for the architecture as written, whose testbenches give neither the setup time of the port nor a change of t while clk is high.
     - breaks the flow
     - The port states a hold time of 100 ps at the pin. The levels, step and toggle testbenches apply each code exactly 200 ps before the rising edge and replace it with its complement once the hold time ends, so the complement is present at every falling edge.
     - Rows ``settle_rise``, ``settle_fall``, ``switching_spread``, ``switching_spread_mc``, ``nrz_hold`` and ``supply_current``. Build step 3, not run yet.
   * - 10
     - With vdd settled at 1.71 V and -40 C, en steps high and the core stays in the dead zone with vref near 0.2 V. ``enable_settle`` measures the time to 0.1 % of the final vref, which a stuck core also reaches within 5 us, so the row passes. The startup rows tie en to vdd and ramp the supply, and the forced-offset runs use only those ramps, so a core that starts on a ramp but not from en can be signed off. The case holds for the architecture as written. Note that ``enable_settle`` is also a stretch row and gates nothing.
     - breaks the flow
     - The enable testbench prints the final vref as well, and the project row ``enable_vref`` bounds it to 0.54 to 0.66 V at every corner, so the testbench fails unless the core has started. The en step with vdd settled is added to the forced-offset runs.
     - Rows ``enable_settle`` and ``enable_vref``, and ``make startup-offset``. Build step 6, not run yet.
   * - 11
     - A shorted cascode leaves the degenerated source alone, which still gives 130 to 330 kOhm per unit. The 20 kOhm rows ``rout_outp`` and ``rout_outn`` therefore cannot fail under the ``cascode_short`` fault.
     - none, a limit of the locked rows
     - None. The 20 kOhm rows bound the output resistance of the whole DAC, which sets the second-order distortion of the loop (above 10 kOhm for a tone under -80 dBc, after "A Wide-Tuning-Range Sigma-Delta-Based Direct RF-to-Digital Receiver", Section III-C), and not the work of each cascode. The cascode is held by ``rout_cascode_unit1`` to ``rout_cascode_unit3``.
     - Faults ``cascode_short`` on ``rout_cascode_unit1`` and ``cascode_short_mismatch`` on ``mismatch_unit1``. Build step 3, not run yet.
   * - 12
     - The middle of the ten-column source row and the cascode lie more than 15 um from the cell's P+ ring, so Magic's full rules report LU.2 (N-diffusion to P-tap distance) in ``current_cell`` and ``dac_unit``.
     - blocks sign-off
     - A P+ tap strip, contacted to li1 and joined to the ring, runs between the resistors and the source row, and a second one between the cascode and the switch pair in ``dac_unit``. The strips carry no met1, so the resistor-to-source wires cross them.
     - ``signoff run signoff/dac.toml``, drc on all three cells.
   * - 13
     - Below l = 0.26 um Magic's nfet generator alternates the gate contacts of a multi-finger device between bottom and top, whatever contact placement is asked for. A two-finger switch then has its two gates on opposite sides.
     - degrades the layout
     - The switches are drawn with one finger, and the generators refuse another finger count for the switch and the source segment.
     - ``tests/test_primitives.py``, and lvs on ``switch_pair`` and ``dac_unit``.
   * - 14
     - Magic drops the res_high_po device from a leaf's extraction when ``extract`` runs straight after ``gds write``, so the leaf has no terminals.
     - breaks the flow
     - The leaf script extracts before it writes the GDS, and a leaf whose extraction has no device line raises an error.
     - ``tests/test_leaf.py`` (an extraction without a device line fails).
   * - 15
     - With a 4 um switch the drop across the switch at ss_hot is 63 mV against the 0.02 V line of the headroom budget.
     - degrades margin
     - The switch is 12 um wide, which drops 21 mV at ss_hot.
     - Testbench ``unit`` (``switch_mv``), schematic run at ss_hot.
   * - 16
     - At ss_hot the headroom stack of the unit is 0.535 V against the 0.46 V design target. Both Vdsat lines exceed their budget at 125 C, because the budget left out the fall of mobility with temperature. The stack is still inside the 0.60 V limit, and the source keeps 62 mV of margin.
     - degrades margin
     - The sizing script holds the stack to 0.46 V at ss_cold and ss_hot with res high. The chosen point (a 16 x 1.5 um source and two 10 um cascode fingers at l = 0.5 um) has a simulated stack of 0.458 V at ss_hot.
     - ``make sizing`` (confirming runs), row ``unit_source_margin`` at every corner, and ``doc/sizing.rst``.
   * - 17
     - signoff fails a pending row under which nothing fails. A stretch row never fails, and a fault row fails only once a ``[[fault]]`` exists, so the rows ``loop_sndr_nrz``, ``loop_sndr_rz`` and the four DAC faults cannot stay open while they are not built.
     - breaks the flow
     - The six rows were first kept with reasons that started with ``tool:``. That was wrong, because signoff was not at fault: a locked row may be dropped while a ``brief:`` row holds its part. The rows are removed, and ``brief:dac:fault_degeneration_short``, ``brief:dac:fault_cascode_short``, ``brief:dac:fault_centroid_swap`` and ``brief:handover:cifb_loop`` hold them. signoff prints the two loop rows as stretch rows not measured.
     - ``signoff run signoff/dac.toml``, and the open-items list printed by CI.
   * - 18
     - The core array would hold three units of ten segments, the replica (one) and a cascode-bias segment (one). Only one device with an odd count can take the centre of a point-symmetric pattern, so the placer refuses the list, or the placement checker fails on a clean layout and the ``centroid_swap`` entry catches nothing.
     - breaks the flow
     - Only the units and the replica are in the matched array, with the replica in the centre slot of an odd-by-odd pattern. The cascode-bias branch needs no matching and sits in the bias block.
     - ``tests/test_placers.py`` centres the real ``dac_core`` list and refuses two odd counts, ``centroid_swap`` is caught in ``signoff run``, and the cascode-bias branch is drawn in ``dac_bias`` (``doc/bias.rst``), outside the array.
   * - 19
     - The kit has two mismatch model sets. An extracted unit of ten nfet W = 10, L = 2 segments on res_high_po 1.41 x 51 has a unit sigma of 0.12 % under the combined continuous models that signoff simulates, and 0.18 to 0.24 % under the ``tt_mm`` section of ``sky130.lib.spice``, which the specification names. A unit sized to 0.45 % under the first set would reach about 0.9 % under the second.
     - degrades margin, and may block acceptance under the named models
     - The sizing script fits its Pelgrom coefficients under both sets from Monte Carlo runs of single devices, compares them with the kit's parameters, and sizes against the larger prediction.
     - ``tests/test_mismatch.py`` (synthetic data with known coefficients, and a 30-sample resistor Monte Carlo inside the chi-square band of the fitted body term), and the ``units`` testbench sigma against the prediction in ``doc/sizing.rst``.
   * - 20
     - The first sizing search bounded sigma, headroom, rout and area, but not the common-source node. A wide cascode for headroom (4 x 20 um) puts 86 fF on com, a time constant of 48 ps and 220 ps to 1 % at ss_hot, so the settling budget reaches 420 ps before wiring. Rout was accepted at exactly 1 MOhm with an ideal vcas.
     - blocks acceptance at ss_hot
     - The search bounds the time constant of com to 25 ps at ss_hot with a wiring allowance, and holds each unit's rout to 2 MOhm or more over the vcas window that the bias block is given.
     - ``tests/test_sizing.py`` (a candidate at 26 ps and one at 1.99 MOhm are refused), the ``unit`` testbench rows ``unit_rout`` (at both ends of the window) and ``unit_settle``, and later ``settle_rise``, ``settle_fall`` and ``rout_cascode_unit*``.
   * - 21
     - The clock testbench measured the spread alone, and the retimer testbench timed t from the retimer's own clk. A two-stage buffer tree delays the clock by 96 to 120 ps at ss_cold, which uses up the 100 ps hold time of t at the pin and adds to the settling measured from the pin, while every cell testbench passes.
     - breaks the flow
     - The insertion delay from the pin to each retimer is printed at every corner against a 30 ps budget line, t is timed at the clk pin, and the settling budget carries a clock-tree line. The tree has one leaf inverter for each retimer and no buffer chain (row 36).
     - Rows ``retiming_insertion`` and ``retiming_delay`` of the ``retiming`` testbench on the extracted latch row, which times t and every delay from the clk pin (``doc/retiming.rst``). ``settle_rise`` and ``settle_fall`` come with the DAC top, not run yet.
   * - 22
     - The CI estimate counted about 40 fault runs, while the locked rows need 65 (30 levels runs for each of the two mismatch faults and 5 rout runs). One rout run simulates about 140 periods, so at 1 to 2 s a period on the extracted top the testbenches and faults take 58 to 115 core-minutes against 50.
     - breaks the flow
     - The DAC's share of CI is budgeted in simulated periods, and the cost of one period is measured on the first extracted top. Steps are held for fewer periods before anything else is cut.
     - The CI times in each closing note. The extracted latch row alone costs about 4.4 s of one core for each period (the ``retiming`` testbench, 9.5 periods in 42 s at tt with a 1 ps step), more than the 1 to 2 s assumed for the whole top. The cost on the top is measured when the DAC top is built, not yet.
   * - 23
     - With the two switches on separate source stripes, no unit cell in the search meets the time constant of com (25 ps at ss_hot) together with rout of 2 MOhm over the vcas window. Rout at ss_hot is set at the low end of the window, where the segments keep only 50 mV of margin, so the cascode needs the intrinsic gain of a 0.5 um length, and a 0.5 um cascode wide enough for the headroom put about 44 fF on com. The least time constant with rout at 2 MOhm was 27.3 ps, and a probe found at most 1.3 MOhm at 25 ps.
     - degrades margin
     - The switch pair is drawn on one shared source stripe, as the architecture's primitive describes, which takes about half of the switch junction off com. The search then keeps candidates that meet all four bounds, and the chosen point has 24.5 ps. The search still gives up the time constant first when nothing meets every bound, because the settling budget (320 ps) keeps 80 ps to its 400 ps limit.
     - ``make sizing`` and its search record in ``doc/sizing.rst``, row ``unit_settle`` (115.1 ps at ss_hot), and later ``settle_rise`` and ``settle_fall``.
   * - 24
     - The fits find dVt and dbeta strongly correlated, from two gate voltages (0.65 and 1.0 V), and under ``tt_mm`` that two-point model misses the current spread at 0.8 V by 28 to 30 %. A prediction with the correlation read 0.343 % for a unit whose 40-unit Monte Carlo under ``tt_mm`` gave 0.394 %, over the 0.35 % target (a run in ngspice's default mode).
     - degrades margin
     - The prediction adds the dVt and dbeta terms as independent, which gave 0.386 % for that unit. The sizing script measures the chosen unit in a 40-unit Monte Carlo under both model sets and prints it beside the prediction.
     - ``make sizing`` (0.347 % predicted, 0.344 % measured under ``tt_mm``), and rows ``units_mismatch1`` to ``units_mismatch3``.
   * - 25
     - The vcas window from the sweep tables put the least simulated source margin of a kept unit at 42.2 mV in one run and 49.9 mV in the committed one, under the 50 mV it was set for.
     - degrades margin, and fails ``unit_source_margin``
     - The confirming runs move the window up in 5 mV steps until every simulated margin reaches 50 mV, and repeat the runs. In the committed run the first kept unit's window moved up by 5 mV, and the chosen unit needed no move.
     - ``make sizing`` (confirming runs) and row ``unit_source_margin`` (52.3 mV at ss_hot).
   * - 26
     - At sizes other than those of build step 1 the current cell broke. Below l = 0.26 um the cascode's gate contacts alternate between the rows, and the single vcas bar shorted vcas to the cascode drain. With an odd finger count the last drain stripe was left off the output strap. A met2 riser could land beside a via and not on it (met2.2), and a via snapped to a met2 track could push its met1 onto the gate contacts (met1.2).
     - breaks the flow at other sizes
     - The two gate rows are joined on met1 to the left of the device, the output strap runs over every stripe, the risers jog onto the nearest drain via, and the via rows sit a quarter of the stripe from each end.
     - drc, lvs and pex in ``signoff run`` on 39 variants over the search ranges, run once in scratch copies of the tree. CI runs only the committed sizes.
   * - 27
     - In the ``unit`` testbench the ideal gate edges cross at half of vdd, and the gate charge coupled through the switches drives the outp current to about -230 uA at tt just after the edge (seen with the sizes of build step 1). ``settle_ps`` therefore includes a recovery that the DAC, whose gate signals cross high, will not show.
     - none, the figure reads long
     - None. The figure bounds the cell with margin, and the step testbench of build step 3 measures the loaded output with the retimers' own gate edges.
     - Row ``unit_settle``.
   * - 28
     - Two one-finger switch leaves laid on one source stripe fail poly.2 below l = 0.185 um, because each gate contact pad then lies 200 nm from the other gate's end cap. Magic's generator stretches the finger pitch of a multi-finger device below that length, but never that of one finger.
     - breaks the flow at the committed switch length
     - Below l = 0.185 um the pair is the generator's own two-finger device, whose gates are contacted on opposite sides and stay separate nets. At 0.185 um and above two overlapped one-finger leaves are used.
     - drc, lvs and pex in ``signoff run`` (switch_pair and dac_unit at l = 0.15 um), and ``tests/test_primitives.py``. Switch widths of 4, 10 and 16 um at 0.15 um and 10 um at 0.2 and 0.3 um were run once in scratch copies of the tree.
   * - 29
     - The sizing runs used ngspice's default mode, while signoff and the kit's own start-up file use the hsa compatibility mode. The unit's rout at ss_hot read about 1.3 % lower without it, and the fitted combined Avt came out 3.83 against 4.03 mV um.
     - degrades margin
     - ``javor.spice`` writes ``set ngbehavior=hsa`` into the start-up file of every run folder.
     - ``make sizing``, whose committed run is in the hsa mode.
   * - 30
     - The placer's own shape for the core list (5 by 7 slots in a 7 by 9 dummy ring) makes the source array 24.6 um wide, against 38.7 um for the row of 33 degeneration bars. Drawn that way in a scratch copy of the tree, the core came out at 6,811 um2 (laygo2's box with the ring, not signed off).
     - degrades area
     - The core asks for three rows (3 by 11 in a 5 by 13 ring), which is 35.5 um wide, so the array and the resistor row are nearly of one width.
     - Figure ``dac_core.area_um2`` in ``signoff run`` (5,374 um2), and ``tests/test_placers.py`` on three rows of the core list.
   * - 31
     - The replica's drain line lands on one met2 track only, so its met3 is a via pad under met3's minimum area (met3.6, 0.24 um2).
     - breaks the flow
     - A met3 line on one track is run on to the next track of the grid.
     - drc on ``dac_core`` in ``signoff run``.
   * - 32
     - A via1 on a cascode's gate bar with its met1 pad along the stripes came 115 nm from the cascode's source and drain stripes (met1.2).
     - breaks the flow
     - The vcas vias lie with their met1 pad along the bar, which keeps 145 nm.
     - drc on ``dac_core`` in ``signoff run``.
   * - 33
     - With the switch pair stacked over the cascode as in the unit cell, each unit column is 31 um tall and the core 5,809 um2.
     - degrades area
     - The switch pair sits beside its cascode with the com via level with the cascode's drain strap, and vcas runs on met2 over the switches. The core is 5,374 um2. The ``core_area`` row (4,300 um2) stays unmet, because the array and the resistors alone take about 4,520 um2 at the committed sizes.
     - Row ``core_area`` (stretch, missed), ``doc/dac_core.rst``.
   * - 34
     - Magic's ``.ext`` device line gives a one-unit marker at the lower-left corner of a gate, not the gate's outline, and the default sky130A ngspice style folds a factor of 1E6 into the scale line. A checker that took either at face value would misplace rotated segments or read the layout a million times too large.
     - breaks the checker
     - The checker extracts in the ngspice(si) style and refuses a unit larger than 10 um. The core's segments are identical and unrotated, so the marker offset is common to all of them and drops out of every centroid. A rotated segment would still be placed wrong by (w - l) / 2, which no test covers.
     - ``tests/test_placement.py`` (scale lines, hand-written extractions, a layout run through Magic), and ``tests/test_faults.py`` (0.273 um offset of the swapped units against one slot pitch over ten).
   * - 35
     - The checker first looked for neighbours only to the left and right. Taking away the dummy rows above and below the array left every centroid and every row unchanged, and the check passed.
     - weakens the check
     - A matched device now needs an array device on each of its four sides, no further than one and a half pitches along the row or column and half a pitch across it. The pitch is the median spacing of the array's rows or columns, so one device out of place does not change it.
     - ``tests/test_placement.py``: an extraction without the dummy rows (written as a listed miss, now failing as it should), and the reach just inside and just past each limit on every side.
   * - 36
     - A clock tree of metal only makes its three branches one net. signoff refuses its schematic ("the schematic holds no device"), and the insertion delay to each retimer cannot be told apart from the pin, because there is no node of a branch to probe.
     - breaks the flow
     - ``dac_clock`` holds one inverter at the end of each branch, which drives its retimer alone, so each branch has an equal load and its own net (ck1 to ck3). The retimer takes the inverted clock and makes clk with a local inverter. Its drivers are inverting, so that the earlier NMOS-precharged latch makes the rising gate edge and the gates still cross high.
     - lvs of ``dac_clock`` and ``dac_retiming`` in ``signoff run``, and row ``retiming_insertion``.
   * - 37
     - In the first draft of the device rows a column was marked as coming from above when it came from below, so the order that columns impose on tracks was reversed. A gate column of one net then ended across the column of another, and LVS of a scratch cell found its input and output shorted.
     - breaks the flow
     - A column's side follows the direction in which its terminal leaves its device.
     - ``tests/test_rows.py`` (facing gates keep the lower net on the lower track, in both orders), and lvs of every rows cell in ``signoff run``.
   * - 38
     - Two via pads of one net on a 0.14 um met2 track stood out of it 60 nm on each side with 55 nm between them, a notch under met2's spacing (met2.2).
     - breaks the flow
     - Tracks are 0.28 um tall, as tall as the pads on them.
     - drc on ``dac_retimer`` in ``signoff run``.
   * - 39
     - With 0.78 um between columns, a trunk's via pad came 85 nm from the pad of a 2.3 um wide device's outer stripe (met1.2), because the lane's distance had been reckoned from a narrower leaf.
     - breaks the flow
     - Columns are 0.9 um apart, so that a lane 0.315 um from the boundary keeps 0.4 um from the nearest column's centre.
     - drc on ``dac_bias`` in ``signoff run``.
   * - 40
     - A port trunk from a channel next to the cell's edge was a via pad and 0.3 um of met3, under met3's least area (met3.6).
     - breaks the flow
     - Trunks that leave the cell run on 0.7 um past the outermost track.
     - drc on ``dac_bias`` in ``signoff run``.
   * - 41
     - The vcas window of ``sizing.toml`` is one band (0.345 to 0.425 V) for every corner, while the least offset that keeps 50 mV of source margin runs from about 0.26 V (ff_cold) to 0.36 V (ss_hot). The bias block's offset, a current times a res_high_po resistance, spans 0.323 to 0.447 V over the corners and leaves the window at ff_cold and ss_hot, although the source margin (69 mV or more) and the cascode margin (56 mV or more) hold at every corner.
     - degrades margin
     - The sizing script gives each corner its own window, from 50 mV of source margin to 20 mV of cascode margin at outp = 0.6 V, confirmed by schematic runs at both ends (``[bias.tt]`` to ``[bias.ff_hot]`` of ``sizing.toml``). The stand-in bias of the core testbenches picks the corner's window from vdd and the temperature, and ``bias_vcas_window`` judges the margin to the nearer end. The shift itself is unchanged: it follows the need in direction, and a current that cancels the sheet resistance needs 100 to 190 kOhm and more than 30 uA.
     - Row ``bias_vcas_window``, met at every corner at commit 5917ebc with 19.3 mV (ff_hot) to 144.0 mV, the core's stretch rows at both ends of every window, and the tests of the stand-in and of ``vcas_margin.py``.
   * - 42
     - In the first retimer sizing the master's stacked 0.75 um pfets raised mb at about 13 mV/ps, so at ss_cold m was still high at the edge with t applied 200 ps before it.
     - blocks acceptance at ss_cold
     - The master's clocked inverter, its output inverter and its feedback are sized apart, the clocked inverter's pfets at 4 um.
     - Schematic runs at every corner (``doc/retiming.rst``), and row ``retiming_delay`` at ss_cold.
   * - 43
     - On the extracted latch row the retimer's crossing delay is 212 ps at tt and 274 ps at ss_cold against the 200 ps row, where the schematic gave 118 and 150 ps. The rows' wiring adds 5 to 14 fF to each inner net, as much as the gates on it, and the falling gate edge, which sets the crossing, runs through five stages (leaf inverter, local inverter, PMOS-precharged latch, hold pull-up, driver). The row's supply current is 0.63 to 0.77 mA against the 0.55 mA budget line for the same reason.
     - degrades margin, and may block the settling rows of the DAC top at the slow corners
     - None committed in this build step. A tuning run in a scratch copy of the tree (a second local clock pfet, doubled tails and hold pull-ups, and rows rearranged to shorten the late path, then separate local clocks for the master and the latches) logged delays of about 190 to 195 ps at the slow corners with crossing levels of 1.24 to 1.42 V. Those runs were not repeated here, and their changes were not brought into the committed design.
     - Rows ``retiming_delay`` and ``retiming_supply`` (stretch, missed), and the hand estimate in ``doc/retiming.rst`` (174 ps against 235 ps at tt).
   * - 44
     - The latch row measures 3,291 um2 and the bias block 1,111 um2, against budget lines of 700 and 500 um2. With the core's 5,374 um2 the three come to 9,776 um2 before the top's own wiring, against the locked area row of 10,000 um2. Each device row of the primitive sits in a ring of its own with channels on both sides, every column of a block is as wide as its widest device in any row, and the 16 um devices of the bias block are drawn with one finger.
     - may block acceptance of the DAC top's area row
     - None in this build step. Two rows of one kind in one ring, columns of their own width in each ring, and fingered wide devices would each take area back; the DAC top must take it back before its area row can be met.
     - Figures ``dac_retiming.area_um2`` and ``dac_bias.area_um2`` in ``signoff run``.
   * - 45
     - The rout testbench as first planned stepped the driven pin in a transient and held each step for 1 ns. Below about 0.93 V the switch is in triode, so each 0.1 V step couples about 6 mV into vcas, which recovers with a time constant near 14 ns. At tt code 3 gave chords of 23, 86 and 129 kOhm and then negative ones, and unit 1 alone gave 184 kOhm and then negative ones, so all five rout rows fail on a healthy DAC and the ``cascode_short`` entry catches nothing. A DC sweep of the same held state gave 6,856 kOhm.
     - blocks acceptance
     - The rout figures come from a transient with clk held low, t static and the hold state set by ``.ic``, with each 0.1 V step held 300 ns (about 20 time constants of vcas) and read over its last 20 ns. The deck fails unless every switch gate lies within 50 mV of its rail. A DC sweep cannot be used, because ``.nodeset`` held the state at tt but let every gate fall to 0.34 V at ss_cold. The held steps matched the DC sweep within 0.1 % at tt and held the state at ss_cold. At tt the figure is cross-checked against two transients with the clock running, each started from its own operating point.
     - Rows ``rout_outp``, ``rout_outn`` and ``rout_cascode_unit1`` to ``rout_cascode_unit3`` and the running-clock cross-check come with the issue "The DAC's levels, rout and toggle benches", and have not been run yet. The least-chord method of ``rout.inc`` is checked now on an ideal 1 MOhm resistor.
   * - 46
     - The testbenches returned the 0.9 V load sources to vss, so the output currents closed their loop without passing through the vss source. The locked supply row counts the current returned through vss with the output currents included. A toggle testbench wired this way would print about 0.72 and 0.80 mA at tt and ff_hot where the true figure is about 1.02 and 1.10 mA, and show 33 % of margin where there is 8 %.
     - the testbench measures the wrong thing
     - The load sources and capacitors return to node 0. A known-answer test checks that the vss figure equals the vdd current plus the output currents.
     - Row ``supply_current`` and the toggle testbench's known-answer test come with the issue "The DAC's levels, rout and toggle benches", and have not been run yet.
   * - 47
     - The area budget lines could not close as they were split. At the committed sizes the array with its dummy ring and the resistor row take about 4,520 um2, over the core's 4,300 um2 line, and the dummies cannot shrink because the placement checker counts only full-size devices as neighbours. The bias block does not fit beside the 40 um wide core and latch row and must be stacked, which puts the 8,000 um2 target out of reach. A 2 mV bound on the peak disturbance of vcas needs four to five times its present capacitance, which does not fit in 700 um2, while vcas is back within 0.11 mV by 1.9 ns.
     - degrades margin, and one drafted row could not pass
     - The core's line becomes 5,400 um2, about its drawn area, the latch row is given 2,000 um2 and the bias block 700 um2, all stacked in one column, for a DAC design target of 9,000 um2 against the locked 10,000 um2. The bias row bounds the departure of vcas at the next edge and not its peak. A sizing that minimises the drawn footprint is the later way to a smaller DAC.
     - Figures ``dac_core.area_um2``, ``dac_retiming.area_um2`` and ``dac_bias.area_um2`` in ``signoff run`` now (row 44). Row ``area`` of the DAC top and the bias row come with the issue "The DAC top through sign-off, with its bias block redrawn and its step bench", and have not been run yet.
   * - 48
     - Under ``tt_mm`` of ``sky130.lib.spice``, which the specification names, the extracted ``dac_core`` gave a unit sigma of 0.377 and 0.386 % in two probes at the review, over the 0.35 % target, while signoff simulates only the combined models (0.155 to 0.175 %). No row run in CI would see a resize that raises the ``tt_mm`` figure, and with the error of a 30-sample estimate 3 sigma under ``tt_mm`` can reach about 1.45 % against the 1.5 % bound.
     - degrades margin
     - A stretch row of the project, ``core_mismatch_tt_mm``, runs a DC Monte Carlo of the core under ``tt_mm`` over 30 samples with 3 sigma at most 1.05 %, and any resize of the core is judged on it. signoff drops the kit's model lines from a deck, so the row needs a command bench that writes its own decks.
     - Row ``core_mismatch_tt_mm``, not written yet, and none of the issues named in this table brings it. Until then the only run under ``tt_mm`` is the 40-unit schematic Monte Carlo of ``make sizing`` (0.344 %, row 24).
   * - 49
     - The settling budget gave 130 ps from the gate crossing to 1 % settling, while 133 ps at tt and 160 ps at ss_hot were measured. A latch row that met its 190 ps line would still leave 323 to 350 ps against the 320 ps target.
     - degrades margin
     - The latch row is given 200 ps from the clk pin to the gate crossing and 150 ps from the crossing to 1 % settling, a design target of 350 ps against the locked 400 ps.
     - Row ``retiming_delay`` holds the latch row to 200 ps (stretch, missed by the committed latch row, row 43), and rows ``cells_settle_rise``, ``cells_settle_fall``, ``cells_crossing_rise`` and ``cells_crossing_fall`` of the ``cells_step`` testbench hold the joined cells to 350 ps and 150 ps (stretch, missed at ss_cold and ss_hot, ``doc/retiming.rst``). Rows ``settle_rise`` and ``settle_fall`` come with the step testbench of the issue "The DAC top through sign-off, with its bias block redrawn and its step bench", and have not been run yet.
   * - 50
     - With no initial state set, the operating point at ss_cold left every hold stage undecided and every switch gate at 0.34 V. The first edge charged the common-source nodes and kicked vcas up by 0.4 V and vb by 0.35 V, and the unit currents read three times too large for about 100 ns. Every row measured in the first 50 periods was wrong, at that corner only.
     - the testbench measures the wrong thing
     - Each retimer's hold nodes are labelled in the top cell, and every transient starts from an operating point with ``.ic`` on them set to the first code.
     - In part now by the ``cells_step`` testbench, which starts every transient from ``.ic`` on each retimer's hold nodes hp and hn, labelled hp1 to hn3 in the top cell of ``dac_retiming``. The DAC top's testbenches at ss_cold come with the issues "The DAC top through sign-off, with its bias block redrawn and its step bench" and "The DAC's levels, rout and toggle benches", and have not been run yet.
   * - 51
     - A 2 um gap cut across the P+ ring of ``dac_core``, and one across an N+ ring of a retimer, each passed drc and lvs, because the rest of the ring keeps it one net.
     - a fault that no check sees
     - A ring check reads each built layout with ``klayout.db`` and fails unless every ring is closed and contacted all the way round.
     - The ring check and its gap cases, with the issue "The DAC's three remaining faults and the ring check". They have not been run yet, and the open item ``review:library:guard_ring_gaps`` in ``signoff/pending`` stands for them.

   * - 52
     - A retimer whose hold stage drives the switch gates directly (set by a 6 um pfet on the PMOS-precharged latch, reset by a 1.5 um nfet on the NMOS-precharged latch, with 0.42 um cross-coupled keepers) met every row of the latch row on its extracted netlist, but the gates, held by the keepers alone while both latches precharge, moved by tens of mV at the falling clock edge and at the edge of t. On the joined cells the output current moved by up to about 12 uA, 2 % of the 600 uA step, after the current had settled, so no settling time could be read at four corners.
     - blocks acceptance of the settling rows and of ``nrz_hold``
     - None kept. Keepers of 1 um lowered the crossing level to 1.15 V at ss_cold, and clocked holders (attempt 3 of ``doc/retiming.rst``) failed at ss_cold. The committed retimer keeps its inverting drivers, whose gates hold within 3 to 5 mV.
     - ``cells_step``, whose ``settle.inc`` ends the run when the current lies outside the band at the end of the search. The attempts were run in the work tree and not committed (``doc/retiming.rst``).
   * - 53
     - With the master's pfet side clocked by the pin's clk, so that the delayed clock could be left out, t reached m too late at ss_cold with the master's 4 um pfet stack and 1 um output inverter. The latches took the previous code at the edge, and the retiming testbench found no crossing.
     - blocks acceptance at ss_cold
     - The committed retimer (attempt 7 of ``doc/retiming.rst``) clocks the master's pfet side from the pin's clk with two 3.5 um pfets at each level of its stack and 3 um nfets, and switches with 50 ps of setup to spare at ss_cold (row 57).
     - Row ``retiming_delay`` at ss_cold, whose ``crossing.inc`` ends the run when a gate pair does not switch, and the setup probes of row 57.
   * - 54
     - Under the trapezoidal rule the pin currents of the joined cells ring by 5 to 12 uA, alternating in sign from one time point to the next, and the 1 % band of 6 uA read that ringing as a settling time of 612 ps where Gear's method gave 339 ps at tt.
     - the testbench measures the wrong thing
     - ``cells_step`` integrates with Gear's method, which moved the gate crossings by under 0.1 ps.
     - ``cells_step``, and ``doc/benches.rst``.
   * - 55
     - The final value of the settling measurement is the mean over 1.6 to 1.95 ns after the edge, and t turns to the next code 1.8 ns after the edge. Any coupling of t into the output current falls inside the final value and at the end of the search.
     - the figure may read long
     - None. The window is the one that the DAC's locked settling rows define, so the joined cells are measured as the DAC top will be. With the committed latch row the current stays in its band through the t edge at every corner.
     - ``cells_step`` at every corner.
   * - 56
     - At commit ca6a9a8 the 5 ps maximum step of the retiming testbenches gave the crossing level of retimer 2 at tt 1.05 mV below the 1 ps step, against the 1 mV agreement asked of it. Every delay, insertion and spread figure agreed within 0.16 ps, and every other level within 0.93 mV.
     - none, the level is 0.4 V above its 1.3 V bound
     - None. The 5 ps step is kept, at about a third of the cost. The redrawn latch row widened the gap (row 58).
     - ``make step-check`` at tt and ss_cold, which exits non-zero on the crossing levels, a listed miss (``doc/retiming.rst``).
   * - 57
     - The redrawn retimer's master closes at the pin's rising edge, when the PMOS-precharged latch evaluates, so its pfet stack must carry t to m within the port's 200 ps setup time. With two 3 um pfets at each level it switched at ss_cold with 170 ps of setup but took the previous code with 150 ps.
     - degrades margin
     - Two 3.5 um pfets at each level: every edge switches with 150 ps of setup at ss_cold and 130 ps at ss_hot, and the latches fail with 130 ps at ss_cold. Two 4 um pfets held with 130 ps at ss_cold for 3 uA more (the exploration script of row 62), and were not taken.
     - Probes on copies of the retiming testbench's run folders with the code edges moved later (``doc/retiming.rst``). No testbench sweeps the setup time, and none is planned.
   * - 58
     - With the redrawn latch row the 5 ps step reads the crossing levels 4.4 to 5.4 mV under the 1 ps step at tt and ss_cold, against the 1 mV asked. The gates now cross lower on their edges, where they move faster. Every delay, insertion and spread figure agreed within 0.14 ps.
     - none, the 5 ps step reads low, 43 mV above the 1.3 V bound at the worst corner
     - None. The 5 ps step of the architecture is kept. A 2.5 ps step put the levels within 0.9 mV at tt for about twice the cost (a probe), which would apply to the retiming testbench alone.
     - ``make step-check``, a listed miss.
   * - 59
     - The PMOS-precharged latch and the master now take the pin's clk, so the clk pin carries about 110 fF where the previous latch row put 73 fF on it (charge of a rising edge at tt). The clock driver outside the DAC supplies the difference, the equivalent of about 33 uA at 500 MHz, and no supply row of the DAC counts it.
     - changes the interface
     - Stated in ``doc/retiming.rst``. The DAC's datasheet must give the capacitance of the clk pin.
     - The charge probe of ``doc/retiming.rst``. The datasheet comes with build step 4 and is not written yet.
   * - 60
     - The gates of the redrawn latch row cross at 1.42 V at ss_hot, where the previous row crossed at 1.63 V. The common-source node dips deeper while both switches conduct, and the output current overshoots by 14.5 % of the step after the crossing and decays with the node's time constant. On the joined cells settling takes 363.6 ps at ss_hot, and 166.4 ps from the crossing, against the stretch rows' 350 and 150 ps.
     - degrades margin, 36 ps under the locked 400 ps before the top's wiring
     - None kept. Driver nfets of 3.45 um gave 354 ps at 0.549 mA and 199.5 ps of delay (``doc/retiming.rst``).
     - Stretch rows ``cells_settle_rise``, ``cells_crossing_rise`` and ``cells_crossing_fall``, missed at ss_hot, and the DAC's locked settling rows when the step testbench comes.
   * - 61
     - The latch row takes 2,532 um2 against the 2,000 um2 of its budget line. Each retimer holds 40 devices in eight rows of six slots, and each ring with its channel takes 5 to 8.6 um of height, so the retimer is 58 um tall.
     - degrades margin on the DAC's locked area row
     - None in this build step. Fewer rings, with two rows of one kind in a ring, or a narrower column pitch are the levers.
     - Stretch row ``retiming_area``, missed, and the DAC's locked ``area`` row when the top comes.
   * - 62
     - Attempts 5 and 6 of the latch row, the sizing search between them and the setup and settling alternatives were measured in decks assembled by an exploration script that resized the devices of an extracted netlist and kept its wiring. The script is not in the repository, so those figures cannot be repeated from it.
     - none on the design, the record is weaker
     - The committed design's figures all come from ``signoff run`` and from probes on its own run folders. The exploration figures are marked as such in ``doc/retiming.rst``.
     - None.
   * - 63
     - The top's gate wiring couples each swp into its unit's cascode source (0.29 to 0.35 fF to cs) and into vcas (0.08 to 0.20 fF), against 0.02 and 0.009 fF in the core drawn alone. At a code step the swing of swp moves vcas by about 4.5 mV at tt, which recovers over some 10 ns, and with it the cs nodes and vb, so the output current keeps a tail of 3 to 4 uA near the 6 uA band. Settling takes 310.9 and 268.9 ps at tt and 384.6 and 345.4 ps at ss_hot on the extracted ``dac``, against 285.7 and 274.6 ps and 363.8 and 349.7 ps on the joined cells. Removing the twelve gate-to-bias coupling capacitors from the extracted netlist gave 287.5 and 280.0 ps at tt and 367.8 and 355.6 ps at ss_hot, and vcas moved by 0.02 mV.
     - degrades margin, 15 ps under the locked 400 ps at ss_hot
     - None kept. Cutting windows of wire from a flat copy of the layout and extracting it again put three quarters of the coupling to cs on the met2 jog where it crosses the cascode's cs stripes and vcas gates (fringe, about 0.23 fF), and most of the coupling to vcas on the met3 risers of units 2 and 3, which cross the vcas bus. Four other routes were drawn and extracted: swp over the output trees on met4 and down on the pair's right (0.05 to 0.19 fF to vcas, 325.5 ps rising at tt), across the cascode between its two straps and down between the cascode and the pair (0.32 to 0.34 fF to cs), under the source strap to a met1 stub below its bar (0.29 to 0.36 fF to cs), and under the cascode on met1 and up to the bar on the pair's right (0.08 to 0.11 fF to cs, 0.08 to 0.19 fF to vcas, 1.1 fF more on swp). The last rose to 350.6 ps at tt and 401.4 ps at ss_hot, over the locked 400 ps, so none was better than the committed route.
     - Rows ``settle_rise`` and ``settle_fall`` at every corner, and the probes on copies of the step testbench's run folders (``doc/dac.rst``).
   * - 64
     - ``dac_settle_rise`` misses its 350 ps stretch row at ss_cold (350.5 ps) and ss_hot (384.6 ps). The joined cells already missed it at ss_hot (363.8 ps, row 60), and the top's wiring adds 21 ps there (row 63).
     - degrades margin
     - None in this build step.
     - Stretch rows ``dac_settle_rise`` and ``dac_settle_fall``.
   * - 65
     - The bias block takes 1,013 um2 against the 700 um2 of its stretch row. Its resistors are 106.8 um of 0.69 um bar in segments of 15.9 and 18.8 um, and the rows give each column a 0.9 um lane.
     - none on the locked rows, the DAC meets its 9,000 um2 stretch row
     - None in this build step. Shorter resistor segments need a sizing change and more columns, about 920 um2 by an estimate that was not drawn, so 700 um2 needs a denser resistor placement than the rows give.
     - Stretch row ``bias_area``.
   * - 66
     - A via3 pad 320 nm wide on a met3 line of 330 nm with a via2 pad beside it left 5 nm notches, which Magic and KLayout read as met3 spacing errors next to the core's neighbouring lines.
     - breaks the flow
     - The via3's met3 pad is as wide as the via2's (330 nm), and the via3 on a core line is stacked on the line's end via2.
     - drc on ``dac`` in ``signoff run``.
   * - 67
     - The bias block's mirror ring placed one lane from the P+ ring put its well over the P+ tap, which shorted vdd to vss through the well and failed lvs on ``dac_bias`` and ``dac``.
     - breaks the flow
     - The mirror's well lies a group gap (0.6 um) clear of the P+ ring's tap.
     - lvs and drc on ``dac_bias`` and ``dac`` in ``signoff run``.
   * - 68
     - With ``parasitics = "rc"`` the extracted ``dac`` holds 25,383 resistors, and the step testbench takes 3,241 s of one core at tt against 10.6 to 14.9 s with capacitance only, for the same 3,604 time points. It did not end within signoff's 30 minutes.
     - none on the design; the locked rc rows stay open until their testbench fits CI
     - signoff extracts ``dac`` with capacitance only. The rc figures come from runs of the same decks outside signoff (``doc/dac.rst``). The locked rc rows need the view ``dac_rc`` and a shorter testbench, not built yet.
     - The cost runs of ``doc/dac.rst``.
   * - 69
     - On the schematic netlists at tt, the step testbench read settling times of about 1,190 and 1,215 ps, because the output current dips by about 3.6 uA just after the falling clock edge at 8 ns, against a 6 uA band. On the extracted ``dac`` at tt the differential current stays within 1.5 uA of its final value from 7.6 to 8.6 ns, across the falling edge, and its clk-high and clk-low means from 9 to 11 ns differ by 0.05 uA (a probe on a copy of the run folder of ``signoff sim signoff/dac.toml step --corner tt`` at commit c7e50f0).
     - unknown, a schematic figure only
     - None. The cause was not traced.
     - The schematic runs of build step 4 (``brief:dac:schematic_runs``).
   * - 70
     - A stand-in bias run at a vdd and temperature that match no corner sets vcas to 0 / 0, and ngspice fails with its generic message that the operating point could not be simulated, which does not name the cause.
     - none, the run fails as it must
     - None.
     - ``tests/test_benches.py`` (a pair off the corners must fail the run).
   * - 71
     - With ``parasitics = "rc"`` the step testbench on ``dac`` read settling times of 1815 and 1836 ps at tt against 400 ps, a clk-to-crossing delay of 227 ps against 158 ps with capacitance only, and a switching spread of 13.1 ps. In that netlist the sources of the latch row's nfets lie 195 to 511 ohm from the vss port and its pfets 128 to 352 ohm from the vdd port, and the core's degeneration resistors 38 to 46 ohm from the vss port (effective resistance through the extracted resistor network alone, by a script that is not in the repository). The rows' guard rings are li1 only, so that met1 crosses them, and each ring meets its met3 supply trunk at one point, so the supply current of a row runs along li1 (about 75 ohm a micrometre). A single met3 trunk joins the latch row's vss to the core's ring.
     - blocks acceptance after extraction with wire resistance; the capacitance-only figures do not see it
     - None in this issue. The rows need supply rails in metal along each row, joined to the trunks at every channel, and the core's ring wider ties to the latch row's and bias block's vss. A probe with every resistor inside vss and vdd set to 1 mOhm crossed the gates within 5 ps of the capacitance-only netlist and removed the glitches at the clock and t edges, but still settled in 678 ps at tt, so the resistance of the signal wiring needs work as well, which was not traced further (one rc run of the step testbench takes about 55 minutes of one core).
     - The rc runs of ``doc/dac.rst`` and the effective-resistance calculation on their netlist. The locked rows ``settle_rise_rc``, ``settle_fall_rc`` and ``switching_spread_rc`` judge it and stay open in ``signoff/pending``.
   * - 72
     - The documents named neither condition of the settling rows: 30 ps clk edges at the pin and ideal supplies.
     - documents only
     - Both named in the DAC port tables and the step testbench section.
     - None; every testbench uses both.

Open questions
--------------

The settling time at the slow corners depends on device sizes and the retimers' delay, and is judged only when the DAC top is built. On the joined cells it is 363.6 ps at ss_hot (row 60). The switching spread over mismatch is measured on the extracted latch row: at most 3.52 ps over 30 samples at tt, against 10 ps.

Design review
=============

The architecture and the locked specification of javor were read for faults before design work began. Each row below gives a failing case, its severity, the fix and the test or run that covers it. Rows 1 to 8 come from that first reading, rows 9 and 10 from a second reading of the same documents, row 11 records a limit of the locked rows, and rows 12 to 17 were found while the unit cell was built and signed off. No limit was eased for any of them.

Where the test or run comes with a later build step (architecture, Build order), the row names that step, and the run has not been made yet.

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
     - None yet. Schematic runs put a 16 um source and four 20 um cascode fingers near the target, which the sizing script of build step 2 must weigh against matching and settling.
     - Row ``unit_source_margin`` at every corner, and ``doc/sizing.rst``.
   * - 17
     - signoff fails a pending row under which nothing fails. A stretch row never fails, and a fault row fails only once a ``[[fault]]`` exists, so the rows ``loop_sndr_nrz``, ``loop_sndr_rz`` and the four DAC faults cannot stay open while they are not built.
     - breaks the flow
     - Those six rows stay in ``signoff/pending`` with reasons that start with ``tool:`` and say that they are not built yet.
     - ``signoff run signoff/dac.toml``, which prints them as notes.

Open questions
--------------

Two results depend on device sizes and cannot be judged from the architecture: the settling time at the slow corners, and the switching spread over mismatch. The mismatch of the kit's nfet_01v8 is about four times larger at minimum size, so the latch devices must be drawn above minimum.

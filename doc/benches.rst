Testbenches
===========

Every testbench is a plain ngspice deck with a title line under ``blocks/BLOCK/benches/``. signoff runs it on the extracted netlist of the block at each corner of the locked specification, and judges each figure the deck prints. Its run folders have no ``.spiceinit``, so every deck sets ``num_threads=1`` in its control section before the first analysis. Each measurement (settling, crossing, spread, averaging) lives in an include file that a test deck also runs on piecewise-linear waveforms with known answers.

The testbenches of the DAC core, the bias block, the latch row and the joined cells are built, and of the DAC top the step testbench. The levels, rout and toggle testbenches of the DAC come with build step 3 of the architecture (Build order), the model and loop testbenches with build step 4, and the bandgap testbenches with build step 6.

DAC core
--------

``dac_core`` holds the three unit current cells of the DAC and the replica segment of its bias. Each unit is ten source segments on res_high_po degeneration, a cascode and a switch pair, and the three units share outp and outn. Its schematic is rendered by ``make netlists`` into ``build/netlist/dac_core.spice``, and signoff supplies the cell itself to every testbench.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Port
     - Connection in the testbenches
   * - vb
     - source gates, set through the bias stand-in
   * - vcas
     - cascode gates, from the bias stand-in
   * - rep
     - replica segment drain, fed through the stand-in cascode
   * - swp1 to swp3, swn1 to swn3
     - switch gates of units 1 to 3, driven by ideal sources between 0 and vdd
   * - outp, outn
     - held at 0.9 V by ideal sources at the pins
   * - vss
     - ground

Bias stand-in
~~~~~~~~~~~~~

The core and matching testbenches bias the core from ``bias_standin``, which ``make netlists`` renders from ``blocks/dac/bias_standin.spice.j2`` into ``build/netlist/bias_standin.spice`` with the sizes of ``blocks/dac/sizing.toml``. It contains a single cascode of a tenth of a unit's total cascode width, with its drain on vb, its gate on vcas and its source on rep. An ideal 10 uA from vdd into vb, which is one segment's current, therefore flows through the stand-in cascode into the replica segment of the core. The replica is diode-connected through the cascode, so vb settles where the replica carries 10 uA, which sets every unit to its full current, and the replica source sees the Vds of a unit segment. The testbenches hold no device sizes of their own.

vcas is an ideal VCVS above vb, in place of the second replica branch of the bias block. Ideal elements are allowed only in testbenches. The offset spans the window that the bias block must deliver at the corner of the run. ``sizing.toml`` gives one window per corner, ``[bias.tt]`` to ``[bias.ff_hot]``, each with ``vcas_offset_min`` and ``vcas_offset_max`` and the corner's ``vdd`` and ``temp``. A deck does not know its corner by name, so the VCVS picks the window with nested conditions on the ``vdd`` parameter and ``temper``, within 5 mV and 0.5 C. A pair that matches no corner gives vcas = 0 / 0, and the operating point fails rather than run on another corner's window. The subcircuit parameter ``high`` selects the end, 0 (the default) for the low end and 1 for the high end.

``blocks/dac/size.py`` sets each corner's window for the chosen unit. The low end is the least offset on a 5 mV step that keeps 50 mV of source margin at that corner. The high end is the largest offset at which the unit still keeps 20 mV of cascode Vds over Vdsat at outp = 0.6 V and a first-step rout of 2.2 MOhm in the sweep model, 10 % over the bound. The confirming runs of the unit's schematic at both ends then move the low end up where the source margin falls under 50 mV, and the high end down where the cascode leaves saturation or rout falls under 2 MOhm.

Core testbench
~~~~~~~~~~~~~~

``blocks/dac/benches/core.sp`` measures each unit in turn with the other two steered to outn. The switch gates are PWL sources whose time-zero value is taken by the operating point and the DC sweep, and the control section changes them with ``alter``. For the operating point and the sweep, unit k has swp at vdd and swn at 0. For the transient, unit k starts on outn and swp rises while swn falls, each over the full swing in 30 ps (100 to 130 ps, 50 % point at 115 ps), and unit k is then returned to outn before the next unit. The transient runs to 1 ns with a maximum step of 1 ps, and the whole testbench runs at reltol 1e-5 because a 0.1 V step moves the outp current by only 50 nA at the 2000 kOhm bound.

Every analysis runs for each unit at both ends of the corner's vcas window (``alterparam bias_standin high=...`` and ``reset``). ``vcas_offset_v`` is printed at each end, low end first, with no row. ``unit_ua`` is printed six times, once for each unit at each end, and every value is judged. ``rout_kohm`` and ``settle_ps`` are printed three times each, in unit order, and each takes the worse end of its unit.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Method
     - Row (stretch, every corner)
   * - ``unit_ua``
     - current into outp with unit k alone on outp, at each end of the window
     - ``core_unit_current``, 98 to 102 uA
   * - ``rout_kohm``
     - outp stepped from 0.6 to 1.2 V in 0.1 V steps with unit k alone on outp, least dV/dI between adjacent steps (``rout.inc``), least of the two ends
     - ``core_rout``, at least 2000 kOhm
   * - ``settle_ps``
     - settling of the outp current after unit k is steered from outn to outp (``settle.inc``), larger of the two ends
     - ``core_settle``, at most 120 ps

``settle_ps`` runs from the 50 % point of the gate edges to the last time the outp current lies outside its final value plus or minus 1 % of the step. The final value is the time-weighted mean over 0.8 to 1 ns, the step is taken from the first point of the transient, and the search runs to 1 ns. Note that the outp current includes the charge that the gate edges couple through the switches, which is part of what has to settle.

The testbench saves only v(outp), i(vout), v(vb) and v(vcas). Saving every node and device vector of the kit models doubles the run time, and ``reset`` drops the save list, so it is given again at each end of the window.

Matching testbench
~~~~~~~~~~~~~~~~~~

``blocks/dac/benches/core_mismatch.sp`` runs three operating points with vcas at the low end of the tt window. Before each, ``alter`` steers one unit to outp and the other two to outn, and the unit current is read in the outp source. A sample keeps its mismatch across the three operating points. A mismatch of the replica moves the three units alike, so it drops out of the errors.

The error of unit k is (I_k - mean) / mean * 100 * sqrt(3/2), with the mean taken over the three units, as in the mismatch rows of the DAC.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Method
     - Row (stretch, tt only, 30 samples)
   * - ``unit1_error_pct`` to ``unit3_error_pct``
     - each unit current against the mean of the three
     - ``core_mismatch1`` to ``core_mismatch3``, 3 sigma about the mean within -1.05 to 1.05 %

Bias testbench
~~~~~~~~~~~~~~

``blocks/dac/benches/bias.sp`` runs ``dac_core`` on the bias block ``dac_bias`` in place of the stand-in. ``make netlists`` renders the block from ``blocks/dac/dac_bias.spice.j2`` with the ``[bias_branch]`` section of ``sizing.toml``, and signoff supplies both cells. An ideal 10 uA from vdd drives the iref pin, which is also the core's vb. The bias block takes vdd through a 0 V source (``vmeter``), so its own current is read apart from iref. outp is driven at 0.6 V and outn at 0.9 V.

The first operating point, with every unit on outn, gives the bias figures. Three more follow, each with one unit steered to outp by static gates as in the matching testbench. After the run, ``blocks/dac/benches/vcas_margin.py`` (the bench's ``post``) reads ``vcas_offset_v`` from ``run.log`` in ``$SIGNOFF_DIR``, takes the window of ``$SIGNOFF_CORNER`` from ``sizing.toml`` and prints ``vcas_margin_mv``. A log without exactly one ``vcas_offset_v`` or a corner without a window makes it exit non-zero with no figure.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Method
   * - ``vb_v``
     - voltage of the iref pin
   * - ``vcas_v``
     - voltage of the cascode gates
   * - ``vcas_offset_v``
     - vcas less vb
   * - ``vcas_margin_mv``
     - the nearer of vcas_offset_v less the low end and the high end less vcas_offset_v, in mV, against the corner's window; negative outside it
   * - ``supply_ua``
     - current in ``vmeter``
   * - ``unit_ua``
     - current into outp with unit k alone on outp, printed in unit order
   * - ``margin_mv``
     - Vds of unit k's source segments less their Vdsat, with unit k alone on outp, printed in unit order
   * - ``cascode_mv``
     - Vds of unit k's cascode less its Vdsat, with unit k alone on outp at 0.6 V, printed in unit order

Devices are renumbered in the extracted netlist, so a segment's Vdsat cannot be read in the core. The testbench therefore holds a probe nfet of the source segment's size and one of a cascode finger's size for each unit, from ``build/netlist/probes.spice``, which ``make netlists`` renders from ``blocks/dac/probes.spice.j2`` with the sizes of ``sizing.toml``. Each probe has its source on vss and its gate, drain and body set by ideal sources from the probed nets, v(iref), v(xcore.sk) and v(xcore.csk) for the segment and v(vcas), v(xcore.csk) and v(xcore.comk) for the cascode, so that it sees the device's Vgs, Vds and Vsb. The probes draw no current from the core. On the schematic the probe's Vdsat equals that of the unit's segment to six digits at every corner. The nets s1 to s3 (the tops of the units' degeneration), cs1 to cs3 and com1 to com3 are labelled in the layout of ``dac_core``.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Row (stretch, every corner)
     - Figure
     - Bound
   * - ``bias_iref_pin``
     - ``vb_v``
     - 0.6 to 1.2 V, the compliance of the bandgap's bias output
   * - ``bias_vcas_window``
     - ``vcas_margin_mv``
     - at least 0 mV, inside the corner's window of ``sizing.toml``
   * - ``bias_unit_current``
     - ``unit_ua``
     - 98 to 102 uA
   * - ``bias_source_margin``
     - ``margin_mv``
     - at least 50 mV
   * - ``bias_cascode_margin``
     - ``cascode_mv``
     - at least 0 mV, the cascode saturated
   * - ``bias_supply``
     - ``supply_ua``
     - at most 30 uA

Tests
~~~~~

Each measurement is tested on decks under ``tests/cases/benches/``.

The rout method reads 1000 kOhm on an ideal 1 MOhm resistor, as the hand calculation gives (0.1 V over 100 nA), and 990 kOhm reads below 1000 kOhm. The least step is found at either end of the sweep, and a missing or short current vector ends the run with an error.

The settling method runs on piecewise-linear currents with the edge at 115 ps. A rising and a falling ramp settle at the hand-calculated 84 ps, and two ramps settle at 121 ps and 119 ps, just past and just inside the 120 ps bound. A current that enters the band and rings back out is timed from its last entry (335 ps), as is a falling current that undershoots the band (135 ps). A missing current vector, a constant current and a current still outside the band at the end of the window each end the run with an error.

The core and matching testbenches also run whole on ``tests/cases/benches/core_ideal.sp``, which replaces the stand-in and the core with ideal elements. There, unit k sinks a set current plus v(outp)/r_k into outp, scaled by its swp gate over vdd raised to a power p_k, and r_k and p_k take different values at the two ends of the window.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Testbench
     - Expected result
   * - ``core.sp``
     - ``unit_ua`` equals the set current plus 0.9 V / r_k for each unit and end. ``rout_kohm`` equals the lesser r_k of each unit, with the lesser value at the low end for one unit and at the high end for another. ``settle_ps`` equals 100 ps + 30 ps * 0.99^(1/p) - 115 ps for the greater p_k of each unit (14.7 ps for p = 1) within 0.01 ps, so a unit left stepping in the next transient changes the figure.
   * - ``core_mismatch.sp``
     - with currents of 99, 100 and 101.5 uA in two orders, the errors agree with the formula evaluated in the test

The rendered ``bias_standin`` is checked against ``sizing.toml`` for a cascode of one segment's share of the width between vb and rep and for the vcas window, and the rendered ``dac_core`` for a single replica segment with its drain on rep. The core and matching testbenches must instantiate ``dac_core`` as ``xdut`` with the ports of the cell in ``signoff/dac.toml``, neither may contain a device size, and the 10 uA of iref must equal the unit current over the number of segments.

The bias testbench runs whole on ``tests/cases/benches/bias_ideal.sp``, where the bias block passes iref into a 70 kOhm replica and sets vcas a given offset above it, each unit sinks a set current into outp and holds its s and cs nets at set voltages, and the probe nfet is a level 1 device. vb reads 0.7 V, the offset and supply current read their set values, and each margin, of the segment and of the cascode, equals the set Vds less the level 1 Vdsat, which is Vgs less the threshold with its body term. For unit 2 the hand calculation gives 34.4 mV (Vgs 0.58 V, threshold 0.434 V, Vds 0.18 V). The testbench must instantiate ``dac_bias`` and ``dac_core`` with the ports of the cells, iref must carry one segment's current, and each probe must be an instance of the rendered probe of the source segment or of a cascode finger, whose size and model follow ``sizing.toml``.

DAC retiming
------------

``dac_retiming`` holds the clock tree ``dac_clock`` and the three retimers of the DAC, ``xretimer1`` to ``xretimer3`` (``doc/retiming.rst``). The tree brings the pin's clk to each retimer and ends in one leaf inverter for each, whose output is the net ``ck1``, ``ck2`` or ``ck3`` of ``dac_retiming``. Each retimer takes one bit of t[2:0] into a master latch that is transparent while clk is low, evaluates it at the rising edge in two complementary precharged latches, and drives the two switch gates of its unit through a set/reset hold stage, so that both gates hold for the whole period. signoff supplies ``dac_retiming`` and ``switch_pair`` to the testbenches.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Port
     - Connection in the testbench
   * - clk
     - ideal 500 MHz pulse from 0 to vdd with 30 ps edges, rising 50 % points at 1 ns + k * 2 ns
   * - t0 to t2
     - one ideal source, the same bit on all three
   * - swp1 to swp3, swn1 to swn3
     - the gates of one ``switch_pair`` each, with com sunk by an ideal 100 uA to vss and outp and outn held at 0.9 V by ideal sources
   * - vdd
     - ideal source at the supply of the corner
   * - vss
     - ground

Retiming testbench
~~~~~~~~~~~~~~~~~~

``blocks/dac/benches/retiming.sp`` runs one transient to 19 ns with a maximum step of 5 ps. ``make step-check`` runs it at tt and ss_cold both as committed and with a 1 ps step, and fails unless every delay, insertion and spread figure agrees within 0.5 ps and every voltage figure within 1 mV. The bit on t0 to t2 is 0, 0, 1, 1, 0, 1, 0, 1, 0 at the nine rising edges from 1 to 17 ns. Each code is complete 200 ps before the 50 % point of its edge at the pin and is replaced by its complement 100 ps after it, with 30 ps edges timed at their 50 % points. The first two edges bring the gates out of the state in which the transient starts, the repeated 1 at 7 ns must leave them alone, and every edge from 9 ns on switches them. The switching edges are therefore those at 5, 9, 11, 13, 15 and 17 ns. The testbench saves only the six gate voltages, the three leaf clocks and the current of the vdd source.

``insertion_ps``, ``delay_ps``, ``crossing_v`` and ``hold_mv`` are printed three times each, in retimer order, and ``spread_ps`` and ``supply_ma`` once.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Figure
     - Method
     - Row
   * - ``insertion_ps``
     - from the 50 % point of the rising clk edge at the pin to the 50 % point of the falling leaf clock of the retimer, v(xdut.ck1) to v(xdut.ck3) (``edge.inc``), largest over the nine edges
     - ``retiming_insertion``, at most 30 ps at every corner
   * - ``delay_ps``
     - from the 50 % point of the clk edge at the pin to the zero crossing of swp minus swn (``crossing.inc``), largest over the six switching edges in both directions
     - ``retiming_delay``, at most 200 ps at every corner
   * - ``crossing_v``
     - mean of swp and swn at that crossing, lowest over the six switching edges
     - ``retiming_crossing``, at least 1.3 V at every corner
   * - ``hold_mv``
     - largest deviation of the high gate from vdd and of the low gate from 0 (``hold.inc``), worse of the window from 5.4 to 9 ns (the repeated 1) and the window from 13.4 to 15 ns (an alternating 0)
     - ``retiming_hold``, at most 100 mV at every corner
   * - ``spread_ps``
     - latest less earliest crossing instant of the three retimers at one edge (``spread.inc``), largest over the six switching edges
     - ``retiming_spread``, at most 10 ps at every corner
   * - ``supply_ma``
     - mean current out of the vdd source over 10.5 to 14.5 ns (``mean.inc``)
     - ``retiming_supply``, at most 0.55 mA at every corner

``blocks/dac/benches/retiming_spread.sp`` runs the same stimulus to 11 ns only, and prints ``spread_ps`` as the larger spread of the switching edges at 5 ns (rising) and 9 ns (falling). It serves the row ``retiming_spread_mc``, at most 10 ps in each of 30 mismatch samples at tt, at about half the cost of the full testbench.

The gates must cross high, so that one switch is always on. At the crossing both gates stand at the crossing level and share the unit current, and com falls to that level less the Vgs of a switch at half the unit current. The cascode under the pair stays saturated only while com stays above vcas less the cascode's threshold. ``blocks/dac/benches/crossing_bound.sp``, a testbench with no row, which ``signoff run`` therefore skips and ``signoff sim`` runs, finds that level on ``dac_core`` and ``dac_bias``: it holds both gates of unit 1 at one level, the outputs at 0.9 V, and sweeps the level down until the cascode's Vds meets its Vdsat, read by a probe as in the bias testbench. In the run of ``signoff sim signoff/dac.toml crossing_bound`` on the extracted cells of commit 8859e25 the level was 1.181 V at tt, 1.279 V at ss_cold, 1.278 V at ss_hot, 1.095 V at ff_cold and 1.083 V at ff_hot. The bound of ``retiming_crossing``, 1.3 V, is the highest of these rounded up, and holds at every corner. It is a DC bound: during the crossing the capacitance on com carries part of the charge, so com dips less than the DC level says.

Each crossing is searched from the falling clock edge 1 ns before its rising edge to the next rising edge, 2 ns after it. A gate pair that switches back inside that window, as a return-to-zero stage would at the falling edge, crosses twice, so the measurement ends the run instead of printing a figure. The hold windows open 400 ps after an edge, which leaves the delay bound and the gate edges behind, and close at the next rising edge. Each therefore holds a falling clock edge with the complement of the code on t, where a leaking retimer would move its gates.

The supply current is read in the vdd source, unlike in the DAC testbenches. The tails of the loads are sunk to vss and fed from the held outputs, so the figure holds the retimers and the gate charge of the switch pairs and nothing else. The charge that the clk source delivers to the leaf inverters and to the latches' clocked devices is not in it (``doc/retiming.rst``, Clock tree). The window is two whole periods of the alternating code, with one rising and one falling switch of every gate, and both of its ends fall where clk is low and t is quiet.

Measurements
~~~~~~~~~~~~

The testbench takes each figure from an include file that the caller feeds with vectors and scalars of the include's own prefix.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Include
     - Inputs
     - Result
     - Ends the run on
   * - ``crossing.inc``
     - ``cross_t``, ``cross_p``, ``cross_n``, ``cross_ref``, ``cross_from``, ``cross_to``
     - ``cross_ps``, from ``cross_ref`` to the zero crossing of p minus n in the window, and ``cross_v``, the mean of p and n at that instant
     - no crossing or more than one in the window
   * - ``edge.inc``
     - ``edge_t``, ``edge_v``, ``edge_level``, ``edge_sense`` (1 rising, -1 falling), ``edge_ref``, ``edge_from``, ``edge_to``
     - ``edge_ps``, from ``edge_ref`` to the first crossing of ``edge_level`` in that direction in the window
     - a direction other than 1 or -1, or no crossing in that direction
   * - ``hold.inc``
     - ``hold_t``, ``hold_p``, ``hold_n``, ``hold_vdd``, ``hold_from``, ``hold_to``
     - ``hold_mv``, the largest deviation in the window of the higher gate from ``hold_vdd`` and of the lower gate from 0, with the higher gate taken at ``hold_from``
     - equal gates at ``hold_from``, or gates that swap inside the window
   * - ``mean.inc``
     - ``mean_t``, ``mean_y``, ``mean_from``, ``mean_to``
     - ``mean_value``, the time-weighted mean in the window
     - nothing beyond the common checks
   * - ``spread.inc``
     - ``spread_instants``, in seconds
     - ``spread_ps``, the latest less the earliest instant
     - fewer than two instants

Every include except ``spread.inc`` also ends the run on a missing input, vectors of unequal length, a time vector out of order, or a window that is reversed or reaches outside the run. An error prints a line that starts with ``Error:`` and the name of the include, and the run ends with ``quit 1``, so no figure is printed. Each include clears its own result first, so a result left from an earlier call is never printed in place of a new one.

Waveforms are taken as linear between time points, as ngspice interpolates them. Crossings are placed by linear interpolation, and the extremes that ``hold.inc`` looks for lie on time points or on the ends of the window.

Tests
~~~~~

Each include is tested on decks under ``tests/cases/benches/`` that run it on piecewise-linear waveforms, with the clock edge at 1 ns.

The crossing method reads 199 ps and 201 ps on symmetric 30 ps ramps, either side of the 200 ps bound, and 115 ps on a pair that switches the other way. A pair whose falling gate is twice as slow as its rising gate crosses at 1.2 V and 120 ps (0.06 u = 1.8 - 0.03 u at u = 20 ps), and two pairs that swing between 0.83 and 1.79 V and between 0.79 and 1.79 V cross at 1.31 V and 1.29 V, either side of the 1.3 V bound. A glitch through zero and back and a pair that switches and returns inside the window each cross twice and end the run, as do a window without a crossing, a missing or short gate vector, a missing clock edge, a reversed window and a window past the end of the run.

The edge method reads 29 ps and 31 ps on falling 30 ps edges, either side of the 30 ps bound, and 110 ps where a rising ramp from 1100 ps passes a third of the swing. On a signal that falls twice it takes the first crossing (29 ps), or the second when the window opens after the first (315 ps), and after a rising crossing it takes the falling one (115 ps). A signal that only rises, searched for a falling crossing, ends the run, as do a direction of 0, a missing or short signal vector, a missing level, and a window that starts before the run or is reversed.

The hold method reads 99 mV and 101 mV on a drooping high gate, either side of the 100 mV bound. A high gate 80 mV down with the low gate 30 mV up, and the reverse, both read 80 mV. With n as the high gate, 60 mV over the supply, and p 40 mV under ground, it reads 60 mV. A window that closes at 1.1 ns partway down a droop of 0.2 V/ns from 0.5 ns reads 120 mV, and ignores a larger deviation after the window. Gates that swap inside the window and gates at one level where it opens end the run, as do a missing or short gate vector, a missing supply level and a window that is reversed or ends after the run.

The averaging method reads 1.19 mA and 1.21 mA, either side of the 1.2 mA bound of ``supply_current``, on 1 mA with two triangles of 0.4 ns base and 1.9 or 2.1 mA peak in two 2 ns periods. A ramp of 1 mA/ns averaged over 0.5 to 1.5 ns with 0.3 ns steps reads its value at 1 ns, 1 mA. A missing or short current vector, a missing window end and a window that is reversed or ends after the run each end the run.

The spread method reads 9 ps and 11 ps, either side of the 10 ps bound, and 7 ps with the earliest instant first and with it last. A single instant or none ends the run.

The testbench also runs whole on ``tests/cases/benches/retiming_ideal.sp``, whose retimers play set waveforms on their leaf clocks and gates and draw set currents from vdd. The gate waveforms follow the code sequence of the testbench. ``tests/cases/benches/retiming_ideal.py`` writes that file, and a test checks that the committed file is its output. The spread testbench runs on the same ideal cells and reads 40 ps, the spread at 5 ns.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Figure
     - Expected result on the ideal retimers
   * - ``insertion_ps``
     - 28, 25 and 22 ps, the largest at one edge of retimer 1, at every edge of retimer 2 and at the first edge of retimer 3
   * - ``delay_ps``
     - 180, 190 and 170 ps, the largest at the third, the first and the last switching edge
   * - ``crossing_v``
     - 0.72, 0.9 and 1.08 V, that is 1.8 V times the falling ramp over the sum of both ramps (20 / 50 at one edge, 30 / 60 and 30 / 50)
   * - ``hold_mv``
     - 40, 60 and 35 mV, the worst in the repeated code, in the alternating period and alike in both, with a 300 mV droop outside both windows ignored
   * - ``spread_ps``
     - 40 ps, from crossings at 150, 190 and 155 ps after the edge at 5 ns
   * - ``supply_ma``
     - 0.85 mA, from 0.2, 0.3 and 0.25 mA and 200 fC at each of the two edges in the 4 ns window

A glitch that takes retimer 3's gates across each other and back at 14.6 ns ends the run in ``crossing.inc``. The test also reads the clk and t sources back from the testbench and checks every edge of t against the setup and hold rule, and checks that only the retimers and the supply source sit on vdd, with each load's tail sunk to vss.

cells_step
----------

``blocks/dac/benches/cells_step.sp`` runs the three extracted cells of the DAC, ``dac_retiming``, ``dac_core`` and ``dac_bias``, wired as the DAC, before the top exists. It steps the code from 0 to 3 and back, and reads how long the output current takes to settle, how far apart the three units switch and how far a code change moves the bias nodes. signoff supplies the three cells.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Net
     - Connection in the testbench
   * - clk
     - ideal 500 MHz pulse from 0 to vdd with 30 ps edges, rising 50 % points at 1 ns + k * 2 ns, as in the retiming testbench
   * - t
     - one ideal source on t0 to t2 of ``dac_retiming``
   * - iref
     - ideal 10 uA from vdd, into the iref pin of ``dac_bias`` and the vb pin of ``dac_core``
   * - vcas, rep
     - between ``dac_bias`` and ``dac_core``
   * - swp1 to swp3, swn1 to swn3
     - from ``dac_retiming`` to ``dac_core``
   * - outp, outn
     - each through a 0 V meter at the pin to an ideal 0.9 V source behind 50 ohm, in parallel with 100 fF, with the source and the capacitor returned to node 0
   * - vdd, vss
     - ideal source at the supply of the corner, and 0 V

The code is 0 at the rising edges at 1, 3 and 5 ns, 3 at 7, 9 and 11 ns, and 0 again at 13, 15 and 17 ns. Each code is complete 200 ps before its edge and turns to its complement 100 ps after it, as in the retiming testbench. The transient starts from an operating point in which ``.ic`` sets each retimer's hold nodes to code 0 (hp at vdd and hn at 0, so that the inverting drivers put every unit on outn). The nodes are named as in the schematic (``xretiming.xretimer1.hp``), and ``dac_retiming`` labels them hp1 to hp3 and hn1 to hn3 on their trunks in its top cell. The run ends at 17.05 ns, just past the last edge that a figure reads, with a maximum step of 5 ps, and saves only the six gates, the two pin meters, vb and vcas.

The testbench integrates with Gear's method. Under the trapezoidal rule the pin currents ring by several uA after each switching edge, alternating in sign from one time point to the next, and the 1 % band of 6 uA reads that ringing as late settling. On the extracted cells at tt, Gear's method moved the gate crossings by under 0.1 ps against the trapezoidal rule, and changed the cost of the run by no measurable amount.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Method
     - Row (stretch, every corner)
   * - ``settle_rise_ps``, ``settle_fall_ps``
     - from the 50 % point of the clk edge at 7 ns (13 ns) to the last time the pin current of outp less that of outn lies outside its final value plus or minus 1 % of the step (``settle.inc``)
     - ``cells_settle_rise``, ``cells_settle_fall``, at most 350 ps
   * - ``crossing_rise_ps``, ``crossing_fall_ps``
     - the same settling, timed from the latest of the three gate crossings (``crossing.inc``, ``settle.inc``)
     - ``cells_crossing_rise``, ``cells_crossing_fall``, at most 150 ps
   * - ``spread_ps``
     - latest less earliest gate crossing, larger of the two changes (``spread.inc``)
     - ``cells_spread``, at most 10 ps
   * - ``vb_departure_mv``, ``vcas_departure_mv``
     - vb or vcas at the rising edge after a change (9 and 15 ns) against its value at the last edge of the same code (11 and 17 ns), larger of the two changes (``departure.inc``)
     - ``cells_vb_departure``, ``cells_vcas_departure``, at most 0.5 mV

The final value is the mean over 1.6 to 1.95 ns after the edge, and the search runs to 1.95 ns, as in the step testbench of the DAC. ``settle.inc`` takes the step from the first point it is given, so the testbench passes it the current from 500 ps before the edge, where the current rests on the previous code, to the end of the search. Each crossing is searched from the falling clock edge before its rising edge to 2 ns after it, as in the retiming testbench. The deck also writes ngspice's own analysis time to its log (``rusage``), from which the cost of one simulated period is read for the CI budget.

One run simulates 17.05 ns, 8.5 periods of the clock. At tt, on the committed latch row, ngspice's analysis took 11.2 to 13.6 s of one core in three runs alone (``signoff sim signoff/dac.toml cells_step --corner tt --out build/mine/cs_tt`` in the work tree at commit c42e631, the first with a comment of the retimer's schematic not yet written) and 15.5 s in the whole ``signoff run`` of the same tree, where every bench and sample ran beside it. One simulated period of the joined cells therefore costs 1.3 to 1.8 s of one core. The previous latch row (commit ca6a9a8) took 15.6 s with the five corners run side by side and 20.5 s in the whole ``signoff run``, 1.8 to 2.4 s a period, and review row 22 assumed 1 to 2 s for the whole DAC top.

After the transient the deck names the nodes it probes (``step_swp`` and ``step_swn``, the gate nets less their unit number, and ``step_vb`` and ``step_vcas``) and includes ``step.inc``, which makes every measurement above and prints the figures. The DAC's step testbench includes the same file. ``step.inc`` ends the run when a name is not set, and clears each measurement's inputs before it sets them, so that a probe that names no node cannot leave the previous unit's vector in place.

The three cells are drawn alike, and the bias of a settled DAC barely moves, so ``spread_ps`` and the two departures can read a few femtoseconds or microvolts. The bench entry in ``signoff/dac.toml`` therefore lists them in ``as_printed``.

``departure.inc`` takes ``departure_t``, ``departure_v``, ``departure_at`` and the later ``departure_ref``, and returns ``departure_mv``, the difference between the node's values at the two instants without its sign, each placed by linear interpolation. Besides the common checks, it ends the run on an instant given as more than one value, an instant outside the run, or a settled instant that does not follow the departure.

Tests
~~~~~

The settling method reads 349 ps and 351 ps, either side of the 350 ps bound, on currents stepped from -300 to 300 uA with the edge at 1 ns and the final value over 2.6 to 2.95 ns. Timed from a crossing at 1.2 ns, the same currents read 149 ps and 151 ps, either side of the 150 ps bound.

The departure method reads 0.49 mV and 0.51 mV, either side of the 0.5 mV bound, 0.3 mV on a node below its settled value and 0.4 mV on a node that still drifts at the later instant. A missing or short node vector, a time vector out of order, a missing or doubled instant, instants in the wrong order and an instant before or after the run each end the run.

The testbench also runs whole on ``tests/cases/benches/cells_ideal.sp``. Its retimers hold two resistors as hold nodes, for the ``.ic``, and ramp their gates over 30 ps with set crossing delays at each change, its units sink 100 uA into outp or outn in proportion to their gates, and a 12 uA pulse into outp sets the last entry into the band. Its bias block moves vb and vcas by set amounts around the edges after each change.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Expected result on the ideal cells
   * - ``settle_rise_ps``, ``settle_fall_ps``
     - the set times, 330 ps and 340 ps
   * - ``crossing_rise_ps``, ``crossing_fall_ps``
     - the set times less the latest crossing, which falls on a different unit in each direction
   * - ``spread_ps``
     - 40 ps, against 25 ps at the other change
   * - ``vb_departure_mv``, ``vcas_departure_mv``
     - 0.45 mV and 0.8 mV, against 0.3 mV and 0.2 mV at the other change

The ideal cells run twice, with the larger spread and the larger vcas move at the rising change and then at the falling one, and the larger vb move at the other. The test also reads the deck back. The cells must take the ports of ``signoff/dac.toml`` with iref on the core's vb, each load must return to node 0 through its meter, ``.ic`` must set the hold nodes to code 0, t must follow the code sequence with its setup and hold times, and one thread must be set before the transient.

The step testbench runs whole on ``tests/cases/benches/dac_ideal.sp``, the same ideal cells wired as ``dac`` by its schematic, in two cases that mirror each other: the settling times differ by direction, the latest crossing falls on unit 3 at one change and on unit 2 at the other, and the larger spread (35 ps against 15 ps), vb move and vcas move each fall on a different change in each case. Every figure must come out at its set value. A gate probe or a vcas probe that names no node, a probe name left unset, and an ideal top whose unit 3 lacks its swn each end the run with the include's error and no figure. The test also reads the deck back, as for ``cells_step``, and checks each ``.ic`` and probe name against the nets of the rendered schematic.

DAC
---

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.8 V (1.71 to 1.89 V); the settling rows assume ideal supplies
   * - vss
     - supply
     - ground and substrate; the settling rows assume ideal supplies
   * - clk
     - input
     - 500 MHz clock, rail to rail, active rising edge, with 30 ps edges at the pin
   * - t[2:0]
     - input
     - thermometer code from the quantizer, stable from 200 ps before to 100 ps after the rising edge of clk at the pin
   * - iref
     - input
     - 10 uA reference current sunk by the DAC
   * - outp, outn
     - output
     - current outputs, compliance 0.6 to 1.2 V

The master latches close only when their own clk rises, after the delay of the clock tree, so t[2:0] must hold for 100 ps past the edge at the pin. A quantizer that meets the port may change t at any time outside that window, including while clk is high.

Stimulus
~~~~~~~~

Each output is loaded with an ideal 0.9 V source behind 50 ohm in parallel with 100 fF, except in the rout testbench, which drives the pins directly from ideal sources. clk comes from an ideal 500 MHz source with 30 ps edges, and iref is an ideal 10 uA source from vdd. Supply current is read in the vss source.

The latches are dynamic, so no testbench uses the DC operating point of a clocked state. Every figure comes from a transient with the clock running, and every average is taken over exact whole periods.

The edges of t[2:0] last 30 ps. In the levels, step and toggle testbenches, each code is complete exactly 200 ps before the 50 % point of the rising clock edge at the pin, which is the setup time the port allows. The code stays until the hold time ends 100 ps after that point, and t[2:0] then carries its complement until the next code is applied. The complement is therefore present at every falling edge, where a retiming stage that leaks would reset a switch gate half a period early. In the toggle testbench the complement of each code is the next code, so t changes once a period, at the end of the hold time.

The rout and model testbenches hold each code constant through the measurement, with its edge complete 200 ps before the first rising edge that takes it. Input activity would only add noise to their averages.

Testbenches
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 44 24 22

   * - Testbench
     - Method
     - Prints
     - Rows
   * - levels
     - Codes 0, 1, 2 and 3, each held two periods, from ``.ic`` on the hold nodes. The current is averaged over the second whole period of each code and over each of its halves (not built yet).
     - ``unit1_error_pct`` to ``unit3_error_pct``, ``nrz_hold_pct``
     - ``mismatch_unit1`` to ``mismatch_unit3``, ``nrz_hold``
   * - rout
     - clk held low, t static and the hold stage set by ``.ic`` to code 3 with outp driven from 0.6 to 1.2 V in 0.1 V steps and outn held at 0.9 V, then code 0 with the two outputs exchanged, then each unit alone on outp (t = 001, 010, 100). Each step is held 300 ns and read over its last 20 ns, with no maximum time step, at reltol 1e-5 (not built yet).
     - ``outp_kohm``, ``outn_kohm``, ``unit1_kohm`` to ``unit3_kohm``
     - ``rout_outp``, ``rout_outn``, ``rout_cascode_unit1`` to ``rout_cascode_unit3``
   * - step
     - Codes 0, 3, 0, each taken at three rising edges, on the extracted ``dac`` (``blocks/dac/benches/step.sp``), with the stimulus, loads, ``.ic``, integration method and step of ``cells_step`` and its measurement ``step.inc``. The hold nodes are named through the top's schematic (``xdac.xretiming.xretimer1.hp``), the gates as ``xdac.swp1`` and the bias nodes as iref and ``xdac.vcas``. It also prints ``crossing_rise_ps``, ``crossing_fall_ps`` and the two departures, which no row judges.
     - ``settle_rise_ps``, ``settle_fall_ps``, ``spread_ps``
     - ``settle_rise``, ``settle_fall``, ``switching_spread``, ``switching_spread_mc``
   * - toggle
     - Codes 0 and 3 alternating for 10 periods, mean over the last 8 whole periods (not built yet).
     - ``supply_ma``
     - ``supply_current``
   * - model
     - Command testbench. Icarus runs the Verilog model and ngspice the extracted netlist, for each code.
     - ``code0_error_pct`` to ``code3_error_pct``
     - ``model_code0`` to ``model_code3``
   * - loop
     - Command testbench. The levels and rout testbenches run on the extracted netlist, then the numpy CIFB loop takes their figures.
     - ``sndr_nrz_db``, ``sndr_rz_db``
     - ``loop_sndr_nrz``, ``loop_sndr_rz``

Measurements
~~~~~~~~~~~~

The error of unit k is its current against the mean of the three, times sqrt(3/2), with each unit current taken from the difference of two adjacent code levels.

``nrz_hold_pct`` is the largest difference, over the four held codes, between the mean differential current in the clk-high and the clk-low half periods, in percent of one unit. A return-to-zero cell fails it by about 100 %.

The output resistance is the least dV/dI between adjacent voltage steps of the driven pin.

The settling time runs from the 50 % point of the rising clock edge at the pin to the last time the differential output current (outp minus outn) lies outside its final value plus or minus 1 % of the step. The final value is the mean over 1.6 to 1.95 ns after the edge, and the search runs to 1.95 ns, so the falling edge at 1.0 ns lies inside it.

The switching instant of a cell is the zero crossing of its differential switch-gate voltage, probed on nets labelled in the top cell. ``spread_ps`` is the latest less the earliest instant of the three cells, over both step directions.

Each measurement has a known-answer test. The rout method runs on an ideal 1 MOhm resistor in place of the DAC, the settling and crossing measurements on piecewise-linear waveforms with set times, and the averaging on a waveform whose half-period means differ by a set amount.

Bandgap
-------

Testbenches
~~~~~~~~~~~

The bias output sources its current into an ideal 0.9 V source.

.. list-table::
   :header-rows: 1
   :widths: 10 44 24 22

   * - Testbench
     - Method
     - Prints
     - Rows
   * - startup
     - vdd ramped from 0 V in 1 us and in 1 ms, with a maximum step of 1 us on the slow ramp. en is tied to vdd, and vref is read 20 us after the ramp ends.
     - ``vref_v``
     - ``startup``, ``startup_mc``
   * - dc
     - Transient to steady state at the corner.
     - ``vref_v``, ``ibias_ua``
     - ``vref``, ``bias_current``
   * - temp
     - vref over -40 to 125 C in 5 C steps, box method.
     - ``tc_ppm``
     - ``tempco``
   * - psrr
     - AC on vdd at 1 MHz.
     - ``psrr_db``
     - ``psrr``
   * - enable
     - vdd settled at the corner's supply with en low, then en stepped high. The run ends 20 us after the step.
     - ``settle_us``, ``vref_v``
     - ``enable_settle``, ``enable_vref``

Enable
~~~~~~

``settle_us`` runs from the 50 % point of en to the last entry of vref into 0.1 % of its final value, which is vref at the end of the run. A core that stays in the dead zone also settles, to a wrong value, so the time alone cannot show a start. The testbench therefore prints the final vref as ``vref_v``, and the project row ``enable_vref`` in the project's own configuration requires it to lie within 0.54 to 0.66 V at every corner. That row is binding, because the locked ``enable_settle`` row is a stretch row and gates nothing.

Forced offset
~~~~~~~~~~~~~

The extracted netlist has no place to insert an amplifier offset, so ``make startup-offset`` runs the schematic with a forced offset of +10 mV and -10 mV at every corner. It covers both supply ramps of the startup testbench and the en step with vdd settled of the enable testbench, and reads vref as those testbenches do. Its results go into the datasheet.

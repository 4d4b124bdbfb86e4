Testbenches
===========

Every testbench is a plain ngspice deck with a title line under ``blocks/BLOCK/benches/``. signoff runs it on the extracted netlist of the block at each corner of the locked specification, and judges each figure the deck prints. Each measurement (settling, crossing, spread, averaging) lives in an include file that a test deck also runs on piecewise-linear waveforms with known answers.

Only the unit-cell testbench is built. The DAC testbenches come with build step 3 of the architecture (Build order), and the bandgap testbenches with build step 6.

DAC unit cell
-------------

``blocks/dac/benches/unit.sp`` holds ``dac_unit`` with its switch gates static (swp at vdd, swn at 0), both outputs driven at the pins, and a bias stand-in: an ideal 10 uA into a replica of one source segment on one degeneration segment under a cascode of a tenth of the unit's width, whose drain is vb. vcas is an ideal source 0.33 V above vb, in place of the bias block's second replica branch.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Method
     - Row (stretch, every corner)
   * - ``unit_ua``
     - current into outp, outp and outn at 0.9 V
     - ``unit_current``, 98 to 102 uA
   * - ``rout_kohm``
     - outp stepped from 0.6 to 1.2 V in 0.1 V steps, least dV/dI between adjacent steps (``rout.inc``), reltol 1e-5
     - ``unit_rout``, at least 1000 kOhm
   * - ``unit_margin_mv``
     - Vds of the source above the replica source's Vdsat, outp at 0.6 V
     - ``unit_source_margin``, at least 50 mV

The rout method is tested on decks under ``tests/cases/benches/``: an ideal 1 MOhm resistor reads 1000 kOhm, as the hand calculation gives (0.1 V over 100 nA), 990 kOhm reads below the bound, the least step is found at either end of the sweep, and a missing or short current vector ends the run with an error.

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
     - 1.8 V (1.71 to 1.89 V)
   * - vss
     - supply
     - ground and substrate
   * - clk
     - input
     - 500 MHz clock, rail to rail, active rising edge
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
     - Codes 0, 1, 2 and 3, each taken at four rising edges. The current is averaged over the last two whole periods and over each half period.
     - ``unit1_error_pct`` to ``unit3_error_pct``, ``nrz_hold_pct``
     - ``mismatch_unit1`` to ``mismatch_unit3``, ``nrz_hold``
   * - rout
     - Code 3 with outp driven from 0.6 to 1.2 V in 0.1 V steps and outn held at 0.9 V, then code 0 with the two outputs exchanged. Then each unit alone on outp (t = 001, 010, 100). Each step is held four periods and averaged over whole periods, at reltol 1e-5.
     - ``outp_kohm``, ``outn_kohm``, ``unit1_kohm`` to ``unit3_kohm``
     - ``rout_outp``, ``rout_outn``, ``rout_cascode_unit1`` to ``rout_cascode_unit3``
   * - step
     - Codes 0, 3, 0.
     - ``settle_rise_ps``, ``settle_fall_ps``, ``spread_ps``
     - ``settle_rise``, ``settle_fall``, ``switching_spread``, ``switching_spread_mc``
   * - toggle
     - Codes 0 and 3 alternating for 40 periods, mean over the last 32.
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

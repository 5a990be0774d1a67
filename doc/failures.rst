Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that is now in the design. Figures are schematic figures from development runs unless a bench is named.

Bias and preset
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The constant-gm core collapsed with its PMOS gate line at 0.2 V.
     - W = 8 µm, L = 2 µm PMOS devices needed 1.3 V of source-gate voltage at 10 µA.
     - Widened the core PMOS devices to W/L = 16.
   * - The ladder taps sat 30 to 40 mV off, with the follower tails in triode.
     - A tap at 3/8 of vdd left the tail nodes at 0.06 V, and PMOS input pairs have no headroom at vlo at ss and −40 °C, since |Vt| is 1.0 to 1.2 V.
     - Every follower compares a resistor-divided copy of its output with one half-vdd tap on an NMOS pair, with wider pairs.
   * - A plain operating point found the zero-current state of the core.
     - A kick capacitor precharged while ``pd`` is high does nothing in a DC solution.
     - Added a two-diode start-up stack that removes the zero-current solution and draws nothing once the core runs.
   * - Systematic tap offsets of −16 and +12 mV.
     - Drain-voltage mismatch in the 1:4 output mirrors.
     - Resized the output mirror devices (MPU4 to 19.5 µm, MND8 to 2.15 µm).
   * - The supply drew 69 to 83 µA with ``pd`` high.
     - Cutting the ladder at the bottom left the reference at vdd, so the V/R amplifier conducted backwards into a clamp.
     - Moved the cut to a top PMOS. The power-down current is now at most 1.4 µA.
   * - The preset missed 10 mV at ss_hot_low (11.7 mV) and ss at −40 °C with high R and C (17.4 mV).
     - The vhi PMOS switch (about 3.6 kΩ) and vlo NMOS switch (2 kΩ) were too weak, and follower gain fell where the constant-gm current is 0.68 of nominal.
     - Widened the switches (80 µm PMOS on the vhi path to C1) and raised the follower tails.
   * - vhi overshot and settled slowly.
     - A 133 kΩ by 0.37 pF pole in the follower's feedback divider.
     - Compensated both feedback dividers with MIM capacitors trimmed in the ``preset`` bench.
   * - An apparent 7% drift of the bias output current in a development bench.
     - Trapezoidal ringing in a 0 V ammeter's capacitive branch current. The device current was constant.
     - Benches read the device's drain current instead.

Oscillator and splitter
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The starving bias mirror collapsed, with its PMOS diode node at 0.3 V, and the V-to-I ran out of headroom with its source above its drain.
     - pfet_01v8 has a threshold near 1.0 V at L of 0.5 µm and more.
     - A short, wide PMOS summing diode holds the V-to-I drain near 1.0 V, with separate masters for the starving lines.
   * - The corner spread was larger than planned: ff_cold_high ran 1.57 times tt in band 0, not 1.32.
     - Small MIM units spread about ±20% through their edge term, on top of the resistor spread.
     - Larger 2.2 µm units, more bank capacitance and a wider fine range. Coverage at tt is now 325 to 1873 MHz.
   * - The top band's overlap fell to 9.5% at ff and 125 °C, 1.71 V.
     - Widening the starving devices compressed the top band through charge sharing on the virtual rails.
     - Stronger ring inverters (PMOS 16 µm, NMOS 5 µm). The overlap is now 38 to 41%.
   * - With wire-load estimates added, the top band reached only 1621 MHz at tt.
     - Off capacitance of the band switches.
     - Band switch widths cut to 0.35 of their first size. The top band is now 1869 MHz.
   * - Splitter skew of −13.5 ps.
     - The pass-gate path was faster than the inverter path.
     - Pass gate narrowed to 0.6/1.2 µm. Skew is now within 6.3 ps at the three corners.
   * - The ``vco`` bench took 465 s at tt with the whole divider as the splitter's load.
     - Eighty transient points through the four-cell divider.
     - The bench loads the splitter with divider cell 1 and a capacitor for cell 2's clock input. Frequencies agree with the whole-divider run to 0.01% at tt.
   * - Band names printed wrongly from the ``vco`` bench.
     - ngspice reads ``f_b$&band_lo`` in an ``echo`` as the variable ``band_lo``.
     - The names are written as ``f_b{$&band}_lo_mhz``.

Duty-cycle corrector
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The integrating nodes' common mode collapsed to 0.1 to 0.8 V.
     - The PMOS loads gave less than the sinks, through the models' width dependence and the tail's channel-length modulation.
     - Loads about 20% stronger than the sinks, and W = 8 µm two-diode upper clamps.
   * - The integrating nodes then sat near 1.35 V, too high for the buffer's input pair.
     - pfet_01v8 needs 1.1 to 1.3 V across its diode loads.
     - Wider clamps bring the levels to 1.33 and 0.6 V.
   * - The output duty read 0.85% high while the pin's average sat at vdd/2.
     - The output rise was slower than its fall (121 ps against less, at P/N = 2), and the pump averages the pin, so an unequal edge shape reads as duty.
     - P/N = 3 and a larger last stage. The residue is 0.25%.
   * - The pump's common-mode feedback lost gain when vcp − vcn reached about 0.2 V, and a long-channel version starved its tails.
     - Too little linear range in the common-mode pairs.
     - Degenerated split-tail pairs (25 kΩ).
   * - The pump's common mode sat 66 mV low.
     - Tail and diode devices ran at different drain voltages.
     - Loads at 1.12 times the diode.
   * - Adjust steps compressed to 0.04% near code −15.
     - The first code of the stepped run had not settled from its preset.
     - The first code is held 150 ns from a preset vcp − vcn of −0.18 V, with a wider sense pair and tails.
   * - At ss_hot_low and 1200 MHz the duty was still moving by 0.5 to 0.7% after 70 ns.
     - The duty loop's time constant is about 20 ns there.
     - Settling of 110 ns at 1200 MHz and 200 ns at 600 MHz in the ``dcc`` bench.
   * - The adjust bench printed end codes of 0 and 30 as duties.
     - An indexed ``let`` into ``vector(31)`` did not store the per-code duties.
     - The bench tracks the end codes and the smallest step in scalar variables.
   * - Joining the DAC currents to vcp needed a 1 Ω resistor, which is no real element.
     - The DAC output had no node of its own in the pump.
     - The DAC currents enter at the sources of the pump's sense pair.

Divider
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Ratios 8 to 15 could not be set with four 2/3 cells alone.
     - A three-cell chain needs cell 3's mode input high in every cell-3 cycle, and no wiring of the cells' own pins gives that without also forcing it in normal use.
     - A small gate (``div_ext``, NOR and inverter) drives cell 3's mode input with the OR of cell 4's mode output and ``ext``.
   * - At ff and 125 °C, 1.71 V, clocked at 0.3 GHz, 20 of 24 ratios counted wrong.
     - Dynamic nodes of cells 3 and 4 leak through the lvt devices during their long phases.
     - PMOS keepers on the state nodes and half-keepers on the precharged nodes.
   * - With those keepers, N = 16 to 23 still failed at 0.3 GHz.
     - With p low, the swallow node floats low while the clock is high and leaks up through the off clock PMOS.
     - A keeper on that node too.
   * - The first version of that keeper cut the top toggle rate at tt to 2.3 to 2.6 GHz.
     - It discharged the node before a late mode input arrived, which breaks the late capture that cell 1 relies on. NMOS keepers on the outputs slowed the critical path as well.
     - The keeper is gated from a sense inverter on the node and the clock, and the NMOS output keepers were removed. Cell 1 now divides at 3.5 GHz at tt and 3.97 GHz at ff_cold_high.
   * - The ratio bench took almost six minutes at tt.
     - ``alterparam`` with ``reset`` reloads the models for each ratio, and the first divider edge came only after about 21 input cycles from a cold start.
     - The bench sets the ratio pins with ``alter`` and starts from an ``.ic`` state one input edge before a divider edge.

Phase detector and charge pump
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The PFD's master latch would not set at ss and −40 °C with high R and C.
     - The two-high PMOS set stack lost the ratio fight with the lvt keeper.
     - The keeper's pull-down is gated by the clock, and the set stack is 1.5 µm wide.
   * - The reset pulse was 455 ps, then 307 ps at tt.
     - Delay inverters and a NAND, NAND and inverter chain in the reset path.
     - One AOI21 clears both flip-flops, with no added delay. The pulse is 164 to 265 ps over the corners.
   * - A node of the AOI shorted to a node of the delay line.
     - Both were named ``ra``. A missing measure showed it.
     - Renamed.
   * - The replica-bias amplifier of the pump stopped tracking above about 1.3 V, and a PMOS input pair cannot reach 0.4 V at ss and −40 °C.
     - pfet_01v8 has a threshold near 1 V, which puts the NMOS pair's PMOS diode loads near 0.8 V.
     - Cascoded mirrors instead of replica bias.
   * - Up and down currents differed by 8.5% at tt and 16% at ss and −40 °C with binary-weighted widths.
     - The kit's binned models give a different current a micron at different widths.
     - Every leg is built from 10 µA unit devices, drawn as fingers of one device. The mismatch is now 0.46%.
   * - The PMOS reference sat in triode (0.09 V across it).
     - A quarter-size cascode-bias diode adds only about 0.09 V for a PMOS.
     - A self-biased resistor cascode, which also removed a circular bias loop.
   * - A net charge of −5.9 fC a cycle at zero phase error at tt.
     - The first complementary drives (inverter against pass gate) broke the NMOS switch pair before making it, so the pump's source node discharged.
     - Make-before-break drives from an overlap generator. The net charge is −0.53 fC at code 5.
   * - ``inwin`` read 0 for ±0.5 ns at ff_cold_high.
     - The sample delay was only 0.80 ns there.
     - A longer resistor in the RC delay. The delay is 1.23 ns at tt and 0.95 to 1.73 ns over corners.
   * - The PFD settled mid-rail in the operating point of the whole loop, drawing 377 µA.
     - With ref and fb both low and ``rst`` low, the static flip-flops have a mid-rail DC solution.
     - Benches hold ``pfd_rst`` high through the operating point and release it at 0.5 ns, as the logic does after power-up.

Whole loop
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first transistor loop run settled to a phase error of about 115 ps at tt, and the model comparison read 109%.
     - The PFD started mid-rail (above), the reference was aligned to a divider edge while the loop settles at its own static offset, and the model was compared with the absolute error.
     - The PFD is held in reset through the operating point, the reference is aligned to the divider less the static offset measured on the PFD and pump at the lock voltage, and the model is compared with the change of error from the last edge before the step.
   * - The loop settles with the divider lagging by 17 ps at tt but 130 ps at ss_hot_low at pump code 3, which misses ``lock`` there (still open). The PFD and pump alone balance their charge at a lag of 46 ps at tt and 169 ps at ss_hot_low.
     - The PFD and pump deliver a net charge at zero phase error (−1.35 fC a cycle at tt, and −2.46 fC at ss_hot_low at code 5), which the loop cancels with a lag of fb. The oscillator gain is twice the plan's, so the pump code for a 1.7 MHz bandwidth is only 3 and the same charge costs twice the time.
     - Open. The charge balance of the pump's switches and the PFD's drive edges must be trimmed; the ``lock`` row at ss_hot_low is pending on it.
   * - The operating point of the oscillator deck does not converge at ff_cold_high with vctrl at 0.4 V or 1.22 V (still open for the loop bench).
     - The running ring has no well-conditioned DC solution at ff and −40 °C; gmin and source stepping fail and the transient operating point never ends.
     - The ``vco`` bench holds the ring stopped through each operating point and releases it 0.5 ns into the run. The loop bench keeps a running ring and fails at ff_cold_high after its 600 s bound; moving it to the same start is open.
   * - 45 ns of the whole deck took 107 s, so the VCO gain search alone would have taken over 15 minutes.
     - Every oscillator point ran the whole IP.
     - The gain search runs bias, ring, splitter, divider and one DCC integrator only, with the ring kicked by an ``.ic`` so that its bias is settled at once. A point takes about 12 s.
   * - The loop model raised a broadcasting error on measured values.
     - A numpy scalar times a ``poly1d`` broadcasts instead of scaling.
     - Loop parameters are stored as plain floats, with a test that numpy scalars give the same response.

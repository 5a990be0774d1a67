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
     - A tap at 3/8 of vdd left the tail nodes at 0.06 V, and PMOS input pairs have no headroom at vlo at ss and −40 °C, since their threshold magnitude is 1.0 to 1.2 V.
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
   * - The jitter estimate read 19.0 ps at tt, 20.9 ps at ss_hot_low and 15.6 ps at ff_cold_high against 12 ps, with 14.8 ps from the control path and 10.1 ps from the bias references at tt.
     - The starving masters ran at 1/8 of the ring current, so the thermal noise of the masters and of the ``iref`` port diode reached the ring amplified eight times, and the 0.25 pF line capacitors did not filter it.
     - Masters at the ring devices' own size, the floor current's gate behind a 2 MΩ and 6.8 pF low-pass (12 kHz), and the V-to-I and floor scaled to keep the tuning curve. The estimate is now 7.7, 8.9 and 7.0 ps.
   * - The ring drifted by about 1% over 100 ns after enable.
     - The enable switch stepped the floor mirror's drain by 0.96 V, which coupled 1.2 mV into the filtered gate, and the filter took about 70 ns to recover.
     - The enable switches only the V-to-I, so the floor keeps flowing while the ring is off.
   * - Pulling nb low against the summing mirror drew 1.0 to 1.8 mA with the ring disabled.
     - With nb low, the short mirror device carries about three times the floor current.
     - A series switch in that mirror's drain.
   * - With the series switch at W = 80 µm the top of the tuning range was 1.2% low at tt, and the gain at 1200 MHz is still 12% lower at ss_hot_low.
     - The switch's drop lowers the mirror's current at the top of the range (72 mV at ss_hot_low).
     - W = 160 µm. The remaining loss at ss_hot_low is open; a PMOS switch in the mirror's source is the candidate.
   * - The floor filter could not charge in time after ``pd`` is released.
     - Its capacitor charges from the 10 µA of ``iref`` alone.
     - A bypass switch shorts the filter resistor while the ring is off and for about 2 µs after enable, and the logic waits 1.5 µs for the bias instead of 1 µs.
   * - The jitter bench's oscillator noise deck hung at ff_cold_high.
     - Fixed gmin and source stepping fail on the running ring there, and the transient operating point that follows never ends.
     - Dynamic stepping with a raised iteration count.
   * - The jitter bench left the floor filter's resistor (1.0 ps at tt) out of its total and could not see the filter on the bias references.
     - The control-path devices were a fixed list, and the bias line came from a frequency step of ``iref_vco`` times its unfiltered noise.
     - Every oscillator device off the ring counts as control path, and the bias references are taken through the noise of nb and pb, with the ``iref_vco`` route kept as a check.
   * - Band names printed wrongly from the ``vco`` bench.
     - ngspice reads ``f_b$&band_lo`` in an ``echo`` as the variable ``band_lo``.
     - The names are written as ``f_b{$&band}_lo_mhz``.
   * - After a start or a band change the oscillator crept by 300 to 2300 ppm over about 250 ns (schematic, band 15 and band 8 at vdd/2, three corners).
     - A switched-out bottom plate followed its ring node through the MIM and was held only by its switch's drain junction, which rectified the swing and pulled the plate below 0 V.
     - A minimum PMOS keeper on the switch's own gate line ties each switched-out plate to its ring node. The drift is now 33 to 106 ppm and the same at band 0, where no plate is switched out. The keepers cost about 7% of the top band (1719.8 MHz at tt, 1332.6 MHz at ss_hot_low).
   * - With the plates held, the top band at ss and −40 °C with high R and C (a crossing of the corners) reaches 1179.6 MHz, short of 1200 MHz (``vco`` bench, run X3; 1266.6 MHz in run X).
     - Each keeper's gate and junctions load its ring node whenever its plate is switched out, about 7% of the top band at every corner.
     - Not fixed. A 6% smaller V-to-I degeneration reached only 1192.4 MHz there (attempt 1), because the top band at that crossing is set by the ring's drive and node capacitance more than by the control current. The case stays open.
   * - With the plates held, the ring still ran 74 ppm slow 50 to 100 ns after enable and drifted by 35 ppm from 100 to 150 ns to 250 to 300 ns (band 13, vctrl 0.9 V, tt), with ``fl``, ``pb`` and ``nb`` all recovering at 100 ns.
     - Turning on the V-to-I stepped the PMOS diode shared with the floor by 33 mV. Through the floor mirror's gate-drain capacitance this moved ``fl`` by 0.09 mV, at 2300 ppm of frequency for each mV, and the bypassed filter restored it through the port diode and bypass switch (about 15 kΩ with 6.8 pF).
     - The floor and the V-to-I each have their own diode and master (104 and 80 µm, one 160 µm pair before), summed at the masters' drains. The drift is now below 0.1 ppm. The band edges moved by −3.3 to +0.6% (``vco`` bench at tt), and the supply current at band 13 and 0.9 V rose by 26 µA.
   * - A first layout of that core (three slices whose every net ran on shared channel tracks, with a node bus the width of the core) ran its top band at 374 MHz at ss, 1.71 V and −40 °C (``ring`` bench, extracted), 0.32 of its schematic. Each node carried about 149 fF against about 41 fF in the schematic (first table below).
     - The node's tracks and risers added 72 to 76 fF, and each switched-out plate hung 44 fF of wire and junction on its node through 30 µm risers to switches at the far side of the rows. The estimate of 5 fF of wiring a node was far too low.
     - The slices were redrawn with each bit's switch and keeper under its own column and the node's tracks kept to its own devices. On the old stage this gave 744 MHz there.
   * - At ss, 1.71 V and −40 °C the starving PMOS and its switch could not pull a drawn node up fast enough. At the top of the range the PMOS master carries 432 µA with pb at 0.42 V (0.26 V of overdrive over a 1.03 V threshold), and the switch's threshold is 0.92 V.
     - The PMOS stack of starving source and switch shares 1.71 V, so more control current barely helps, and the drawn node's wiring doubled the load.
     - The stages are starved on the NMOS side only. The PMOS switches (24 µm) run from vdd and the sinks mirror the master 3:1 (42 µm). The extracted top band there is now 1318 MHz (second table below for the node).
   * - With the PMOS switches unstarved the ring could not be stopped in its old state (n1 low, n2 high, n3 low).
     - With n3 low the PMOS switch of stage 1 pulls n1 up against its 0.84 µm stop device.
     - The stop state holds n3 high as well, through a PMOS stop device, so no switch is on against a stop device. Every node carries a stop device of each kind with the unused one held off, so the three slices stay alike. A bench that sets initial conditions on the ring should set n3 to vdd.
   * - With 3.8 µm units and the old switch widths (0.42 to 3.36 µm), band 14 ran faster than band 15 at ss_hot_low and the map lost its overlap (−46.6%, ``vco`` bench on the extracted core at ss_hot_low).
     - Each switch had the width chosen for 2.2 µm units, so its bottom plate swung from −0.53 to 0.90 V with the node and a switched-in bit hardly loaded it at the top bands.
     - The switches are 1.3, 2.6, 5.2 and 5.2 µm. Bit 3 keeps the width of bit 2, because it is switched in only in the bands below about 560 MHz.
   * - With the switches widened, the fine range at ss_hot_low was only 1.12 times in the top band, against a step of 1.18 times from band 14 to band 15.
     - The NMOS switches at twice the minimum length (8 µm at 0.3 µm) limited the fall at the top of the range, so the sink no longer set the period there.
     - The NMOS switches are four 2 µm units at 0.15 µm, and the sinks 3:1. The range is now 1.22 times with 30% overlap at the top (extracted, development runs), and the bottom band at ff_cold_high is 583 MHz. The shorter NMOS switches raise their flicker noise.
   * - The drawn core draws 3.49 mW at 1219 MHz at tt in band 12 with vctrl at 1.0 V, and 3.10 mW at 1202 MHz in band 13 with vctrl at 0.6 V, against 3 mW (extracted core, development runs). The schematic bias draws 3.13 and 2.37 mW more.
     - The unstarved PMOS switch conducts against the starved sink while its input falls slowly, and each node switches about 140 fF at the top band with the bank out.
     - The core's own draw is not changed. The bias's pb branch (XMNP and XMPD with XCPB and XMOP), which the core no longer uses, is removed and ``pb`` is tied to vdd inside the bias. With the lower floor of the row below, the bias draws 1.55 mW at 1214 MHz in band 13 with vctrl at 0.775 V and 2.01 mW at 1203 MHz in band 12 with vctrl at 1.025 V. At band 13 and 0.6 V its supply current fell from 1315 to 693 µA (extracted core with the schematic bias, development runs at tt).
   * - At ff, 125 °C and 1.71 V with low R and C (a crossing of the corners) the bands no longer overlap: the least overlap is −28.4%, and the bottom band starts at 619.6 MHz (``vco`` bench on the extracted core, development run). At the three corners the overlap is 22.3 to 37.7%, and at ss and −40 °C 40.6%.
     - With the rise unstarved only the fall is tuned, and at that crossing each band's fine range is 1.09 to 1.13 times against band steps of up to 1.14 times.
     - The floor mirror is cut from 27.7 to 19 times ``iref`` (about 220 µA at tt) and the V-to-I degeneration from about 1.6 to 1.2 kΩ, so the master current spans 516 to 864 µA at the crossing. Its least overlap is now 15.5% and the bottom band starts at 580.0 MHz (``vco`` bench on the extracted core). The overlap is 59.6% at tt, 52.1% at ss_hot_low and 59.8% at ff_cold_high, where the bottom band starts at 495.5 MHz. At ss, 1.71 V and −40 °C the top band reaches 1303.2 MHz (1303.6 MHz in the ``ring`` bench) with 59.9% overlap. The gain at 1200 MHz rose to 539 and 594 MHz/V at tt (bands 12 and 13 at vmid), 534 MHz/V at ss_hot_low and 409 MHz/V at ff_cold_high (development runs), against 380 to 440 MHz/V at tt before. A 14 times floor with about 0.95 kΩ widened the top band's fine range further (1.20 times against 1.15) but set the gain near 740 MHz/V at tt, so it was not taken.
   * - On the extracted core with the 8-unit bit 3, band 8 ran no faster than band 7 at ss_hot_low (576.37 against 576.39 MHz at vmid, ``band_order`` bench, run H), so ``band_order`` read 1.
     - Bit 3's 5.2 µm switch grounds only about seven of its eight units' plates within an edge at ss_hot_low, so band 7 ran as fast as band 8.
     - Bit 3 has ten units a node. Band 8 is now 12% above band 7 at ss_hot_low and 16% at ff_cold_high, and ``band_order`` reads 0 at every corner. A 10.4 µm switch also restored the order but its junction took the top band at ss and −40 °C from 1318 to 1254 MHz (``ring`` bench), against 1299 MHz with ten units.
   * - At ff, 1.89 V and 125 °C with low R and C (a crossing of the corners) band 0 ran at 641.9 MHz at vctrl = 0.4 V, over the 600 MHz of ``core_band_low_edge`` (``ring`` bench, run B1), and the logic's cold starts around the model fitted there ended N = 12 and 13 in ``cal_error`` (``calibration`` bench, run B2).
     - The floor's PMOS diode and its copy were 0.15 µm long. The copy drains into ``ps``, about 0.8 V above ground, while the diode sits one vsg below vdd, so the copy ran at 0.96 to 2.21 times the floor over the crossings (2.21 at this one, 1.72 at ff, 1.89 V and −40 °C), and the master current at 0.4 V was 668 µA on a 240 µA floor. The ring therefore followed the supply and the temperature through the copy. The sign-off corners pair ff with −40 °C, where the copy was smaller.
     - The floor's mirror is 0.5 µm long and copies within 3% at every crossing, and the V-to-I's is 0.3 µm long and copies within 7% at the top of the range. With the floor no longer inflated at the fast corners, it is raised from 19 to 27 times ``iref`` and the degeneration from about 1.2 to 1.8 kΩ, which keeps each band's fine range at 1.34 to 1.75 times and the trim's codes at 2 and 3. Over the twelve crossings band 0 at 0.4 V is at most 451.8 MHz (ff, 1.89 V, 125 °C) and band 15 at vdd − 0.4 V at least 1364.9 MHz (ss, 1.71 V, −40 °C), from 1283.2 MHz before (``ring`` bench, run X1). The jitter estimate rose from 4.33 to 7.39 ps at tt, within its 12 ps (runs B6 and K1).
   * - With both PMOS mirrors 0.5 µm long, the model's band map drifted by up to 2.3% in its first window at vlo after the ring's release (125 °C crossings, development run B3).
     - While ``en`` is low XMSW leaves the V-to-I's diode without current, so ``pv`` rose toward vdd, and at vlo the few µA that XMV carries took tens of ns to slew it back across the longer devices' gates.
     - The V-to-I's mirror is 0.3 µm long and 120 µm wide, and a 5 µA bleed from the floor's gate line keeps its diode biased while ``en`` is low. Ten cycles from 6 ns after the release now agree with the settled frequency within 0.03% at vlo at every crossing (development runs).

The node capacitance of the ring core by part is given below for the first layout of the old stage and for the drawn core as it stands. Gate and junction parts are the kit model's capacitances at ss, 1.71 V and −40 °C with every ring node held at vdd/2 and the control at the top of its range. The bank part is the switched-out plates' junctions and their extracted wire, and the wiring part is the node's own extracted wire, both from ``signoff extract``. Wire from a node to its own plates is in parallel with the MIM units and is listed apart. The figures are in fF.

.. list-table::
   :header-rows: 1

   * - Layout
     - Node
     - Next stage's gates
     - Drain junctions
     - Switched-out bank
     - Tap or output buffer
     - Wiring
     - Total
     - Wire to own plates
   * - First (old stage)
     - n1, n2, n3
     - 19.7
     - 10.5
     - 42.6 to 43.7
     - 2.1
     - 71.5 to 75.5
     - 146.5 to 151.5
     - 23.1
   * - Drawn (NMOS-starved stage)
     - n1, n2, n3
     - 23.5
     - 15.4
     - 39.8 to 40.4
     - 2.1
     - 57.1 to 58.2
     - 138.4 to 139.6
     - 37.3 to 37.4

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
   * - On the extracted core the duty loop overshot by 5% of duty from a start at vcp = vcn, and the 1200 MHz cases still moved by 0.10 to 0.22% over their last 20 ns (``dcc`` bench, all three corners).
     - The integrator outputs carry 32 fF of extracted wiring against the 5 fF estimate, so their slopes are slower and the same vcp − vcn moves the duty further (at 600 MHz and 40% input the settled vcp − vcn fell from 0.216 to 0.137 V). The higher loop gain met the same sense filter pole, whose node ``s`` also gained 32 fF of wiring against 2 fF.
     - The sense filter resistor is halved to 40 kΩ. The overshoot is 1.1% and the 0.5% settling time 61 ns at tt and 1200 MHz, and every case of the duty loop moves by at most 0.046% over its last 20 ns at the three corners with five samples (run M in the README).
   * - The 1200 MHz duty wandered by ±0.1% from cycle to cycle of a settled loop.
     - A largest time step of a fiftieth of the period put the interpolated crossings up to a few picoseconds off, differently in each cycle.
     - A largest time step of a hundredth of the period.
   * - At ss and −40 °C (a crossing of the corners) the stepped adjust run read 53.0, 29.7 and 39.1% at codes −15 to −13 and was not monotonic (``make crossings``, run X).
     - The duty loop rang there and had not settled from its preset within the first code's 150 ns.
     - The damped pump (40 kΩ sense filter) gives a monotonic run there, with a smallest step of 0.26% (run X2). Its range of 42.6 to 58.4% was still short of 42%.
   * - A DAC reference 13% stronger (1.7 µA a unit) was tried to widen that range. Code −15 then read 48.3% at ss and −40 °C after its 150 ns, and the first step at ss_hot_low shrank to 0.17%.
     - The larger swing of vcp − vcn at code −15 takes longer than the first dwell from the bench's preset, and the first code saturates further at ss_hot_low.
     - Not kept.
   * - The adjust range was 42.6 to 58.4% at ss and −40 °C against 38.8 to 61.9% at tt (runs X2 and M).
     - The duty step of a code goes as the DAC unit current times the pump's sense degeneration XRD over vdd. A unit mirrored from the constant-gm current goes as about 1/(µR²), so the step fell with mobility at cold and with high R, and the narrow reference mirror fell further, to 0.120 of the bias against 0.15.
     - Each DAC takes its unit from a V/R reference that holds half vdd across six segments identical to XRD (1.2 µA a unit at tt). The step is 0.67 to 0.69% a code at every corner, and the range is 40.5 to 60.6% at ss and −40 °C and 40.0 to 60.4% at the CI corners (run Q).
   * - With the V/R DAC, code −15 read 25.6% at ss and −40 °C and the run was not monotonic (−4.9%).
     - The bench's preset of vcp − vcn (−180 mV at 0.885 V) was far from where code −15 now settles (−31 mV at 1.074 V at tt), and the loop slews vcp − vcn by only about 1 mV/ns there.
     - The adjust bench starts at the tt settling point of code −15.
   * - Joining the DAC currents to vcp needed a 1 Ω resistor, which is no real element.
     - The DAC output had no node of its own in the pump.
     - The DAC currents enter at the sources of the pump's sense pair.
   * - With correction off, the output duty still moved by 0.0955% over the last 20 ns of the 100 ns case (``dcc`` bench, tt sample 2, run Z), against a limit of 0.1%.
     - The disabled pump tied vcp and vcn to the tap of its 40 kΩ reference divider, so the two 5 pF capacitors settled through 20 kΩ with a time constant of about 200 ns. With both sides on its own reference the common-mode feedback sees no error, so the mismatch of the loads and tails also pushed the held level up. The common mode was still rising through 0.906 V at the end of the case (development deck, tt, extracted pump).
     - While ``en`` is low, a second divider of two 2.5 kΩ bars is switched onto vcm by a 20 µm PMOS and a 4 µm NMOS at the supply ends, where both have full gate drive and drop about 60 mV. It draws 0.34 mA with correction off and nothing with correction on. The common mode now comes within 1 mV of its held level (0.907 V) about 65 ns into the case (development deck, tt, extracted pump). The correction-off case moves by at most 0.0029% over its last 20 ns, and the worst ``dcc_drift`` of any case is 0.0094% (``dcc`` bench, tt sample 3, run D).
   * - The first drawing of the divider switches failed LVS, with upper and lower merged into vdd and vss.
     - The switches were drawn as multi-finger units at L = 0.15 µm, whose diffusions do not sit on the script's stub pitch, so stubs landed on the wrong diffusions and gates.
     - Each switch is built from repeated single-finger units (five W = 4 µm PMOS, one W = 4 µm NMOS).
   * - The pump then failed nwell.2a (nwell spacing under 1.27 µm) in KLayout and Magic.
     - The 0.84 µm PMOS of the enable inverter sat between the 2 µm short switches and the 4 µm divider switches, so its shorter nwell left a notch on each side.
     - The inverter goes last in its row.
   * - Once the pump had its power-down devices, ``duty_correction`` read 1.819% at ss_hot_low in mismatch sample 5 (1.739% before the output buffer was reduced), against 1.5% (``signoff sim`` of the ``dcc`` bench on commit a03de9c).
     - The new devices changed every mismatch draw, and the draw exposed the pump's tail mirrors: at L = 1 µm their current mismatch flows through the 17 kΩ XRD and gave 0.70% of the 1.48% in that sample, ahead of the loads (0.31%), the sense pair (0.26%) and the vcm divider (0.09%). By the kit's mismatch parameters the pump's offset was 0.46% of duty, one sigma.
     - The bias mirror family (XNB, XNTP, XNTN and XNC1 to XNC4) is 2 µm long with twice the width, the same W/L, and the pump is redrawn 4 µm taller. Its offset is 0.31% of duty by the same estimate, and ``duty_correction`` reads 0.755% at worst at ss_hot_low (run QM).
   * - With the output buffer's converter tail cut to 60 µA and its mirrors to 3 µm and 1.25 µm, the 1200 MHz ``dcc`` cases at ss_hot_low ran to their 150 ns bound and ``dcc_drift`` reached 0.074%.
     - The smaller mirrors shifted the uncorrected duty and spread it further with mismatch, so the settled vcp − vcn moved up to 35 mV from the bench's preset.
     - The tail is 80 µA with 4 µm and 1.6 µm mirrors. Every case closes again, with ``dcc_drift`` at most 0.0199% at ss_hot_low.
   * - At ss, 1.71 V and −40 °C (a crossing of the corners) the ``dcc_adjust`` bench read codes −15 to −13 as 40.28, 42.41 and 41.53% and codes 8 and 9 as 56.39 and 56.36%, so ``duty_adjust_monotonic`` read −0.878% there (``make crossings``, run X1), where run G had read 0.47% on an earlier pump.
     - The deck's step of a fiftieth of a cycle (16.7 ps). At that step the trapezoidal integration of the duty loop rings numerically at this crossing, so the duty of a held code swings by about ±1% (code −15 read 38.9 to 41.1% in readings 20 ns apart from 118 to 198 ns, run A1) and each 35 ns reading samples the swing. At 5 ps a held code settles. The circuit's settled codes are in order, and at the three CI corners the same step reads them in order.
     - At this crossing the codes are read by the ``dcc_adjust_settled`` deck of ``make crossings``: a 5 ps step, each code held until three readings 20 ns apart agree within 0.005%, and the 31 codes as six runs of six side by side, each started from vcp − vcn scaled to its first code from the tt point of code −15. Run A3: 40.52 to 60.70%, in steps of 0.624 to 0.707%. Halving the step to 2.5 ps moves codes −15 to −12 by 0.021 to 0.039% and their steps by at most 0.018% (run A1). The circuit is unchanged.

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
     - Every leg is built from 10 µA unit devices, first drawn as fingers of one device (0.46% with ideal reference currents, see below).
   * - Fed from ``bias_cgm``, up and down differed by 2.1% at tt and 4.3% at ff_cold_high at code 3, and by up to 6.5% at code 2 at ff_cold_high.
     - The models give a multi-finger device a different current from the same number of single units (a W = 8 µm nf = 4 device carries 4.8 times a W = 2 µm device at L = 0.5 µm).
     - Every leg and every ratioed mirror output of the pump is a repeated unit instance. The mismatch is at most 0.49% over the three corners.
   * - The PMOS reference sat in triode (0.09 V across it).
     - A quarter-size cascode-bias diode adds only about 0.09 V for a PMOS.
     - A self-biased resistor cascode, which also removed a circular bias loop.
   * - A net charge of −5.9 fC a cycle at zero phase error at tt.
     - The first complementary drives (inverter against pass gate) broke the NMOS switch pair before making it, so the pump's source node discharged.
     - Make-before-break drives from an overlap generator. The net charge is −0.53 fC at code 5.
   * - ``inwin`` read 0 for ±0.5 ns at ff_cold_high.
     - The sample delay was only 0.80 ns there.
     - A longer resistor in the RC delay. The delay is 1.23 ns at tt and 0.95 to 1.73 ns over corners.
   * - A static phase offset of 169 ps at ss_hot_low at code 3 (−2.5 fC a cycle).
     - The dummy buffer held the dummy node 13 to 33 mV below the output, because its plain mirrors ran their two sides at different drain voltages, its 4× outputs were multi-finger devices and the legs' idle mismatch current loaded the dummy. The steered nodes jumped at every switch.
     - Wide-swing cascode mirrors on the pump's own cascode lines, with repeated output units. The dummy node tracks the output within 1 mV up to vdd − 0.5 V.
   * - After that fix the offset still ran from −136 ps at code 1 to +25 ps at code 5 over the corners.
     - The dn dummy switch was driven from the NAND in one gate, so it turned off as the dn switch turned on, and the switch drew its channel charge (about 1.4 fC) from the output. The dn current also stopped two gates later than the up current.
     - Two inverters after the NAND on ``dnb``, and the NOR pull-ups and one pull-down resized to even the edges. The offset is now within 5.8 ps at codes 1 to 5 at the three corners.
   * - The offset bench found ``bias_cgm`` in a low-current state at ff_cold_high.
     - ``gminsteps=20`` selects ngspice's fixed gmin stepping, which fails on ``bias_cgm``, and the transient operating point that follows lands in that state.
     - Every bench leaves gmin and source stepping at ngspice's dynamic form (one step), and the offset bench checks the charge slope before it prints a figure.
   * - A 10 ps maximum step moved the code 1 offset by 3 ps.
     - The step grows across the PFD and pump edges.
     - A 2 ps step with a 5 ps maximum in the offset bench, and ``trtol=1`` in the model bench's edge decks.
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
   * - The loop settled with the divider lagging by 17 ps at tt but 130 ps at ss_hot_low at pump code 3, which missed ``lock`` there.
     - The PFD and pump delivered a net charge at zero phase error, which the loop cancels with a lag of fb, and the pump code for a 1.7 MHz bandwidth is only 3.
     - The pump and PFD were balanced at the cause (see the pump entries above). The settling run now settles at −3.8 ps at tt and −15.9 ps at ss_hot_low.
   * - The operating point of the oscillator deck did not converge at ff_cold_high with vctrl at 0.4 V or 1.22 V.
     - The running ring has no well-conditioned DC solution at ff and −40 °C. Gmin and source stepping fail and the transient operating point never ends.
     - Every deck that holds the ring keeps it stopped through the operating point and releases its enable 0.5 ns into the run, with one ring node kicked by an ``.ic``.
   * - One whole-transistor loop run took 41 to 45 CPU minutes a corner.
     - About 98,000 time points of 530 devices, most of them switching at 1.2 GHz.
     - The two-run fallback in the ``loop`` bench: a settling run with a phase-domain oscillator and divider that emit fb only, and ten reference cycles of the whole transistor IP from its settled state. The whole run is ``make loop-full``.
   * - The settling run started far from lock and slipped cycles (vctrl 0.27 V instead of 0.90 V).
     - Fixed gmin and source stepping fail on these decks, and ngspice falls back to a transient operating point, which drops every ``.ic``.
     - Dynamic stepping, still bounded by count, and a deck with ``.ic`` fails when its log shows a transient operating point.
   * - The settling run's operating point needed 18,000 iterations.
     - The behavioural phase source has a gain of about 2e10 V/V from vctrl onto a node held by 1 TΩ only.
     - The source is zero at time 0, so it is off in the operating point.
   * - The ten-cycle run drifted by 10 to 12 ps a cycle from its start.
     - Releasing the PFD and the ring puts a repeatable step of 30 to 36 mV (about 27 fC) on vctrl.
     - A 1.5 ns run measures that step and takes it off the start state.
   * - The transistor ring ran about 500 ppm faster in the ten-cycle run than the tuning runs predicted.
     - At fixed vctrl the ring speeds up by 200 to 565 ppm over its first 250 ns. The bottom plates of switched-out band capacitors float and recover over hundreds of nanoseconds (see the oscillator entries).
     - The second tuning run also counts over the ten-cycle run's own window, and that shift is applied to the first point too.
   * - The ten-cycle run read 250 to 440 ppm of output frequency error at every corner while its divider was within 40 to 86 ppm.
     - The DCC started from a fixed state and its delay was still settling through the ten cycles.
     - The DCC starts from the state in which the oscillator tuning runs end, about 300 ns after their own start.
   * - The tuning deck's operating point did not converge at ff_cold_high with the rebuilt oscillator.
     - The TSPC divider cells have no DC state.
     - Every loop deck sets the divider's state by ``.ic``, as the ``divider`` bench does.
   * - With the divider set, the ten-cycle run started 1.8 to 9 ns off.
     - The divider now gives an edge within 2 ns of the release, and with the PFD released the alignment run pumped vctrl down for 20 ns before its first reference edge, so its divider edge differed from the ten-cycle run's.
     - The PFD stays in reset through the kick and alignment runs, and in the ten-cycle run until 2 ns before the first reference edge, which is aligned to the first divider edge after 10 ns.
   * - 45 ns of the whole deck took 107 s, so the VCO gain search alone would have taken over 15 minutes.
     - Every oscillator point ran the whole IP.
     - The gain search runs bias, ring, splitter, divider and one DCC integrator only, with the ring kicked by an ``.ic`` so that its bias is settled at once. A point takes about 12 s.
   * - The loop model raised a broadcasting error on measured values.
     - A numpy scalar times a ``poly1d`` broadcasts instead of scaling.
     - Loop parameters are stored as plain floats, with a test that numpy scalars give the same response.
   * - Once the band plates were held, the ten-cycle run read a correction sign of 0 at ss_hot_low (net charge 0.60 fC against a residual error of −0.94 ps).
     - The run starts at the settling run's balance point, and the transistor loop's own balance point differs from it by a few picoseconds, so a residual of about 1 ps has no sign to correct. Before, the oscillator's creep pushed the error off by several picoseconds and supplied the perturbation.
     - The sign is taken from a second ten-cycle run whose reference starts 20 ps early. Its net charge and residual are 3.27 fC and 13.99 ps at tt, 3.08 fC and 4.98 ps at ss_hot_low, and 6.59 fC and 13.65 ps at ff_cold_high (loop bench, schematic). The lock figures still come from the run started at the balance point.
   * - On the drawn ring core the correction run read a correction sign of 0 at ss_hot_low (net charge 2.98 fC against a residual of −2.21 ps, development run H), and at tt its residual was only 2.40 ps.
     - The transistor loop's balance point now differs from the phase-domain settling run's by up to about 20 ps, so the 20 ps early start left a residual of either sign when taken against the settling run.
     - The extra charge and error of the correction run are taken against the ten-cycle run, which starts at the same point less the 20 ps. On run H's raw files this gives 2.30 fC against 6.11 ps at tt and 1.69 fC against 5.88 ps at ss_hot_low, and run C reads 1 at every corner.
   * - ``make loop-full`` stopped at ss_hot_low before the step with its last ten cycles drifting 0.202 ps a cycle, against 0.2, at its bound of 90 cycles (run F).
     - At ss_hot_low the loop's last picoseconds settle slowly: the drift fell only from 0.31 to 0.20 ps a cycle over cycles 76 to 91. tt and ff_cold_high closed the same window at cycles 72 and 69.
     - The bound before the step is 130 cycles. The drift limit is unchanged. In run F2 (commit bac7491) ss_hot_low closed that window after 95 cycles and met every figure.

Model bench and block measurements
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The ladder taps read 1.87, 1.19 and 0.145 V at ff_cold_high, and the pump currents came out of order.
     - ``gminsteps=20`` selects fixed gmin stepping, which fails on ``bias_cgm`` and falls through to a transient operating point in a wrong state.
     - Dynamic gmin stepping, and any measurement deck whose log shows failed source stepping or a transient operating point fails.
   * - The calibration bench could not fit the model at four crossings of the corners: the band sizing run found one period in its 3 ns window at ss, 1.71 V and −40 °C, two windows measured again 10 ns after a band change drifted by 0.056% and 0.087% there, and at 125 °C the lower bands' runs were run again at a finer step (development runs B3 and B5).
     - The sizing windows were set at the three corners, where band 15 runs above 900 MHz at vlo, against 729 MHz at that crossing. At ss and −40 °C some windows still drift 10 ns after a start or a band change. The lower bands' guesses at vhi, scaled by band 15's own tuning ratio, fell up to 29% low at 125 °C, because the lower bands tune over a wider ratio than band 15.
     - The sizing windows are 5 and 24 ns, each three periods or more at that crossing, the windows measured again settle for 40 ns, and the lower bands' step has a margin of 1.3. Every crossing's map is trusted (run X1).
   * - At tt and ff, 1.71 V and 125 °C, with an interim bias whose gain was about 1.5 times the present one, the calibration bench stopped on the static offset at code 1, whose charge slope was 1.20 and 1.45 times the pump current (development run B4).
     - The logic picked code 1 at those crossings, and there the pump's charge slope at code 1 is further from its current than the 20% that the measurement trusts. The cause of that slope is not found.
     - The calibration bench measures the static offset only at the codes that the logic can pick at the crossing, codes 2 and 3 with the present bias (run X1). The code-1 slope is listed under the README's open problems.
   * - The divider's operating point did not converge at ff_cold_high.
     - The TSPC cells have no defined DC state.
     - ``.ic`` on the cell states, as in the ``divider`` bench.
   * - Static-offset charges were 0.3 fC off, with a charge slope of 12.7 µA at a 10 µA code.
     - The default truncation tolerance let the step grow across the PFD and pump edges.
     - ``trtol=1`` with a 0.1 ns maximum step, within 0.3 ps of a 10 ps-step run at a quarter of its time.
   * - The lock window search read leads of 1.25 to 2 ns as in window.
     - The same step growth, with a 0.5 ns maximum step.
     - ``trtol=1`` on the window decks.
   * - Changing the pump code inside one transient left the charge 5 to 10 fC off for several cycles.
     - Each code change disturbs the pump bias.
     - One transient per code, each from its own operating point.
   * - Band-map segments failed their settling check at ss_hot_low (1.4% at the first band, 0.08% after band 7 to 8).
     - The ring starts slower at ss, and band bit 3 switches the most capacitance.
     - 25 ns of first settling, and 4 ns plus 2 ns per bit position after each band change.
   * - A band's frequency depended on the segments before it, by up to 1% (band 15 at vlo at tt), and crept by 0.14% over 400 ns after a band change.
     - The bottom plate of a switched-out MIM unit floats. Right after the switch opens it swings to −0.67 V, so its switch conducts, and it recovers over more than 300 ns.
     - Open in ``vco_ring``. The band map is measured in a fixed band order with the settling above, and the loop bench measures the ring over the ten-cycle run's own window (see the loop entries).
   * - The ISF read 6.5 ps of edge scatter.
     - The kicks started while the ring was still settling, and one period was fitted over the whole run.
     - Kicks from 27 ns, and a drift plus a step fitted to at most four clean edges either side of each kick.
   * - The ISF phases bunched between 0.11 and 0.62 of the cycle at ss_hot_low.
     - The kicks were placed on 1/1200 MHz while the ring ran 0.35% slow.
     - A short run of the same ring measures the period before the kicks are placed.
   * - The pump gain of the jitter estimate read 4.9 µA instead of 31.4 µA inside signoff.
     - With signoff's start-up file, the second operating point after ``alter`` failed.
     - One operating point and an AC analysis at 1 kHz, in a deck of its own.
   * - Resistor noise was missing from the jitter estimate.
     - ngspice names resistor noise ``onoise_r.*`` with a ``_1overf`` part.
     - Those names are read too, and the parts must add up to the total output noise.
   * - The edge model placed a divider edge 0.38 ps off when its sub-steps were made 16 times finer.
     - The edge was found from a parabola fitted to the rate over the whole sub-step.
     - Two Simpson corrections over the part of the sub-step up to the edge. The difference is now under 0.01 ps.
   * - With the band bits swapped, the model bench stopped in the band map's settling check before it reported the order.
     - The map judged every window as it went, and windows sized from a guess linear in the band code held only 2 to 3 periods on bands slower than their guess.
     - The map and ``band_order_errors`` are reported first. Short windows are measured again sized from the frequency they gave, drifting ones after 25 ns more settling, and a problem still left fails the bench after the figures.
   * - The same fault aimed at the ``vco`` bench voided its run.
     - The bench re-sizes a run after a failed measure, and signoff voids a run with any failed measure.
     - The fault is caught by ``band_order`` in the ``model`` bench (7 errors at each corner).
   * - In run C the model bench stopped at ss_hot_low in the jitter estimate: the edge deck gave no rising edge of ``out`` after settling, so the seven model rows were not measured there.
     - The edge deck held vcp and vcn together at their common mode, and the drawn ring's own duty of about 58% at the splitter left the two integrators' outputs without a crossing (o2p stayed above o2n), so ``out`` stayed high.
     - The edge deck runs the DCC pump and DACs at code 0, starts vcp and vcn at their common mode and measures the edges after 130 ns, when the duty loop has settled. The jitter reads 4.33, 5.30 and 3.89 ps at tt, ss_hot_low and ff_cold_high (run C2).
   * - The jitter estimate's edge deck reached its operating point at ff_cold_high only through ngspice's transient fallback, which ignores the .ic levels, so vcp and vcn started about 0.97 V apart and the duty loop needed most of the deck to settle.
     - The deck holds the whole divider, whose TSPC cells have no DC state, and unlike the loop decks it did not set the divider's state.
     - The edge deck sets the divider's state by .ic as the loop decks do, and the pump starts near its settled point from the splitter's duty. Every deck of the estimate now fails on a transient operating point, as the block decks do. The window after settling starts at 80 ns instead of 130 ns, with the same estimate at the three corners (4.33, 5.30 and 3.89 ps, model bench, development run on the extracted cores).

Logic
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Divider-clocked flip-flops stayed unknown after reset with the divider idle.
     - They had no reset of their own that acts without a divider edge.
     - The divider clock domain has its own reset synchroniser, asserted asynchronously.
   * - A variable that was read but never assigned passed the lint.
     - Yosys's SystemVerilog reader drives it from a constant x, which ``check`` does not report.
     - ``rtl/lint.sh`` looks for that pattern itself and fails on it.
   * - Yosys reported every mapped flip-flop output as undriven.
     - The Liberty cells' port directions were unknown to it.
     - ``read_liberty -lib`` before synthesis.
   * - Icarus 13 rejected ``inside``.
     - The operator is not supported there.
     - Plain comparisons.
   * - Two deliberate faults in the bring-up code (ignoring ``busy``, reading before waiting) first passed every unit test.
     - The register fake cleared the old result bits at the moment it raised ``busy``.
     - The fake can raise ``busy`` late and keep the old result bits until the calibration ends, and two relock tests use this.
   * - In the OpenROAD flow the divider-clocked counter missed its 3.21 ns period at the slow corner by 1.61 ns before repair and 0.83 ns after.
     - The platform's adder map built the 10-bit incrementer as a ripple of half adders.
     - ``ADDER_MAP_FILE`` is left empty so that ABC builds the incrementer. Setup slack after routing is now 0.50 ns.
   * - The flow bench printed a worst slack of 0.0000.
     - ``sta::worst_slack_cmd`` returns seconds.
     - The timing script prints ``report_worst_slack -digits 4`` in ns.

Layout of the duty-cycle corrector core
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The integrator failed metal1 minimum area on its unused gate pads (14 errors in the KLayout deck, 42 in Magic's).
     - The generator's pads on 0.15 um gates are 0.29 x 0.23 um, under 0.083 um², where no via lands on them.
     - A 0.32 x 0.26 um metal1 patch on every gate pad.
   * - Metal2 spacing errors at the via landings of the integrator's output tracks.
     - The 0.32 and 0.37 um via1 and via2 landings stuck out of 0.30 um tracks and left notches.
     - The metal2 tracks are 0.38 um tall.
   * - A small metal3 island at the end of each vss shield of the integrator.
     - The last via2 of a shield sat past the shield's end.
     - The shields run 0.7 um further.
   * - outp and outn of the integrator differed by 0.62 fF in the first extraction.
     - The single-finger ABBA order put outn's drains beside son and tail stripes while outp's faced each other, and the clamp row gave the two tracks unequal spans.
     - The drains of outp and outn face each other at the A-B boundaries and the clamp row spans are equal (0.26 fF). The tail straps now cross both output tracks (0.15 fF).
   * - The model bench stopped with "no device XML1 in subcircuit dcc_integrator" once the integrator was simulated from its layout.
     - The jitter estimate named the integrator's devices as in the schematic, and the extracted netlist renumbers them finger by finger.
     - The estimate finds the devices on each output, and the bias tails under their sources, by their nets.
   * - The core's duty row failed as "no layout yet" although both drawn cells were extracted.
     - The core bench listed the buffer, the DACs and the bias generator as cells without a layout.
     - Only the two drawn cells are listed. The core bench loads them with the buffer's schematic, feeds the three bias inputs from bench current sources, and leaves out the DACs, which code 0 turns off.
   * - Tap spacing errors (difftap.3) between the pump's guard rings.
     - Rings placed edge to edge left their tap bars 0.25 um apart.
     - Neighbouring rings overlap so that their tap bars coincide.
   * - MIM spacing errors (capm.11, capm.2b_a) beside the pump's capacitors.
     - Via3 landings and the vcp and vcn wires came within 1 um of a MIM and its bottom plate.
     - They keep 1.34 um from every MIM and 1.2 um from its bottom plate.
   * - A 5 pF integrating capacitor could not be drawn as one 50 x 50 um MIM.
     - The kit's MIM generator stops at 30 um a side.
     - Each capacitor is four 25 x 25 um units in parallel, in the schematic as in the layout.

Quadrature output
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - The first interpolator reached only 87.7 to 149.9° at the pins at 1200 MHz and 45.1 to 103.7° at 600 MHz (tt), against 65 to 115°.
     - Input b's pull-up and pull-down opened only after input a had switched, so the untimed edge stayed on a. The output duty swung from 65% to 35% over the control, and the Q duty loop pulled outq back by about half of each move.
     - b's pull-up is free and the steering offsets are gone, so the duty follows the ring's over the control.
   * - The interpolator's a end sat 77° after ``out`` at 1200 MHz (tt).
     - An inverting gate and a two-stage output buffer added their delays to the Q path's insertion.
     - Each input gate is a bare transmission gate, and the timed edge is the drivers' fall on their NMOS sinks, through one output inverter.
   * - The first sensor never reset: in the first whole quadrature deck at tt the phase sat at 150° while vqp − vqn rose steadily.
     - Its stacked set window of about 50 ps could not overpower the latch's cross-coupled pull-up, so the latch stayed set and the pump railed.
     - Each rising pin edge becomes a short pulse on a single W = 6 µm pull-down of the latch, with a stronger cross-coupled pair.
   * - The sensor's latch was 8.6 ps asymmetric, and then its set edge moved by about 0.4° per 5% of the duty of ``out`` at 1200 MHz.
     - The middle node of the set stack, charged by the level of ``i``, loaded the latch only at reset. With a single device on the latch, the NOR's middle node then floated.
     - One device on each latch node, and the NOR's pull-up has the delayed input at its top, so its middle node is precharged while ``i`` is low.
   * - The sensor's null moved by about 1° per 0.28% of its divider ratio, up to 0.9° over the corners.
     - Its w = 0.35 and w = 0.69 µm resistors drift apart by 1.6 to 3% at ss and ff.
     - The phase sums use eight equal w = 0.35 µm branches and no ratio.
   * - The cases of the first quadrature bench failed at 1200 MHz with periods of ``out`` that held no edge of ``outq``.
     - The Q path starts about 13 ns after ``quad_en``, and the phase was read from 10 ns.
     - The phase is read from 30 ns on.
   * - In the clean-clone CI of commit 78c4ea8 the loop bench failed at tt: the whole-IP decks' operating point fell back to a transient operating point, which drops their .ic state. The same deck had converged by gmin stepping before the pump's bias mirrors were lengthened (run QL).
     - The lock-window sampler's slave latch in the PFD holds either state while its clock is stopped, and Newton hung between the two. The Q path was not the cause: the deck without it failed too.
     - The whole-IP decks set the latch's nodes with ``.nodeset``, and the operating point converges by gmin stepping again (the failing deck rerun alone).
   * - Settled from the midpoint at tt (run QA), the quadrature phase at 1200 MHz and code −15 swung between 70.9 and 113.2° with a period of about 230 ns, and at 600 MHz it wandered between 87.9 and 91.5°.
     - The interpolator's gain near 90° is 456 and 555°/V at tt and ff_cold_high at 1200 MHz (run QI), and at 600 MHz the phase jumped from 57 to 99° within about 20 mV of control. With the sensor's 0.091 V/µs a degree the loop crossed over near 40 rad/µs, beyond the 37 ns pole of the phase sums, which their 50 fF junction capacitors, their 300 kΩ resistors and the sense pair's gate set.
     - The sense pair's sources each have 22 kΩ to the shared tail, which cuts the small-signal rate to 0.040 V/µs a degree at tt and leaves the slew at 1.16 V/µs for 30° of error (1.60 before). The sums' resistors are half as long and their junction capacitors 20 fF, which brings the sums' pole from 37 to about 13 ns. A diode each way between vqp and vqn holds their difference near 0.8 V, beyond the interpolator's ±0.4 V, so the control cannot wind up far from its range (sensor alone: run QD). Outside CI (run QQ) every case at the three corners settles without swinging, but from a rail at ss_hot_low it takes about 2.16 µs, which the pending list carries.
   * - With a tail on each side of the degenerated sense pair and 73 kΩ between its sources, the sensor's offset spread from −2.68 to 4.24° over five mismatch samples at tt, against 0.24 to 1.94° before.
     - The two tails' mismatch current crossed the resistor between the sources, about 5 mV of offset a percent.
     - One shared tail, a resistor under each source, whose mismatch is a fraction of a millivolt at 2.5 µA, and 32 µm² loads: −0.32 to 1.86° over the same five samples (run QD).
   * - With 25 time steps a cycle the single-cycle phase of ``outq`` scattered by 1.2 to 1.6° (standard deviation) at tt and ss_hot_low, its 16-cycle windows by about 0.6°, and no case could close within 0.05°. At 50 steps a cycle the scatter was still 0.42° at ff_cold_high.
     - The edges were interpolated across steps of up to 33 ps (14° at 1200 MHz), from a waveform whose steps the truncation error sets edge by edge.
     - The quadrature decks take steps of at most 8.3 ps, a hundredth of the 1200 MHz period, at every frequency: the scatter is then 0.08°, as at 200 steps a cycle, and the mean phase agrees with 200 steps within 0.02° (run QT).
   * - Started from their presets, the first preset-refining runs began 15 to 30° away from their settled phase at tt.
     - The Q path starts about 13 ns after the ring, and until ``outq`` toggles the sensor's latch stays set and the Q duty pump sees a static pin, so both pumps pushed their capacitors off the preset before the first phase window.
     - Each preset case holds vqp, vqn and the Q pump's nodes at their preset values for its first 40 ns, as the ``dcc`` bench holds its pump's average, and starts within about 1° of its preset.
   * - At ss_hot_low the quad bench's settle case from a rail stopped with an error at its bound of 2580 cycles instead of reporting that it had not closed (run QQ).
     - The last pause was asked for at the transient's own stop time, which the transient reaches without passing, so its stop condition never held.
     - The last pause comes a time step before the bound, and the case then reports its figures as unclosed.

Continuous integration time
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - A clean clone's CI on commit 82b2009 failed (run T): the loop bench's runs at the three corners, the ``dcc`` bench's nominal runs at ss_hot_low and ff_cold_high, and the ``pfd``, ``offset`` and ``cp`` benches' runs reached their wall-time guards (10 to 40 minutes), so 22 of the 47 rows gave no value. The 25 rows that gave a value were met.
     - Development runs at low priority shared the machine with it. Under that load the loop bench's runs, about 21 CPU minutes each on an idle machine, took over 40 minutes of wall time, and every bench's guard had been set near its idle time.
     - Every bench's guard was raised, the loop bench's from 40 to 90 minutes. In run U, alone on the machine with the three configurations at once, no run used more than two thirds of its guard (the loop bench 60.6 of 90 minutes, the vco bench 39.3 of 60). The runs themselves stay bounded by their own counts.
   * - Shorter settling in the ``dcc`` bench's binding cases (90 to 140 ns instead of 150 and 200 ns, each case started from the settled point of the run's earlier cases) left drift of up to 0.122% against the 0.1% of ``dcc_drift`` (development run on the mismatch samples).
     - Besides vcp and vcn, the 600 MHz cases carry a slower settling part that a closer start of the pump does not remove.
     - Not adopted. The binding cases keep 150 ns at 1200 MHz and 200 ns at 600 MHz.
   * - A time step of a fiftieth of a period in the ``dcc`` bench cut its CPU time by about 35%, but moved the duty of a mismatch sample by up to 0.07% and its drift between the two windows to 0.058% where a hundredth of a period gives 0.002% (development run on the mismatch samples, compared with run T).
     - Each edge then falls on fewer time points, and the interpolated crossing moves by about 0.5 ps.
     - Not adopted. The step stays a hundredth of a period.
   * - The CI of commit 43e9d9f was refused: it had not ended after 120 minutes. The models configuration was still running; ``dcc_core`` had passed after a 2780 s spec.
     - Run U had already taken 121.5 minutes (779 CPU minutes). Every binding and wide ``dcc`` and ``core`` case ran its fixed 150 or 200 ns although most had settled well before; the ``vco`` bench timed five control voltages in every band where the rows read only the two ends; the pump fault's three model runs ran two and then one, because signoff gives each of a configuration's three faults a third of its eight cores; and the three configurations put about 20 processes on the 8 cores at the start, where an ngspice process used about 30% more CPU time than on a lightly loaded machine (the model bench at tt: 1735 CPU s in run U's spec against 1311 s in its fault run).
     - The binding and wide cases close once settled (next entry), the ``vco`` bench times only the two ends of bands 1 to 14, the ten-cycle and correction runs of the ``loop`` bench run side by side, and the models configuration runs on nine cores so that each fault gets three, with ``dcc_core`` on two and ``vco_core`` on one. Its time is under CI time in the README.
   * - A first close rule for the binding and wide cases, two duty windows 20 ns apart within 0.02%, closed a 1200 MHz case at 78 ns on a turning point of its duty, 0.09% below where it settled (development run W, tt sample 1: 49.913% against 50.004%).
     - The duty loop overshoots once; around the turning point two windows 20 ns apart read alike.
     - A case now closes once three windows 10 ns apart agree within 0.02% (a fifth of the 0.1% that ``dcc_drift`` allows), checked every 10 ns from 60 ns on and bounded by the old 150 and 200 ns. vcp and vcn start from a common mode of 0.915 V at 1.8 V instead of 0.885 V, near where they settle at tt (about 0.92 V), which took the old start about 100 ns and 0.03% of duty to reach. In development run W the cases closed after 98 to 197 ns, and the duty of the mismatch samples moved by up to 0.06% against run U's fixed-time figures at ss_hot_low (within 0.02% at tt), where run U's cases still crept by about 0.01% each 20 ns.

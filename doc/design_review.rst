Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below has a failing case worked through the plan's own numbers, a fix that the plan now carries, and the test or run that covers it. No limit of the specification was eased. A second round of cases (L1 to L5) was found later by reading the plan against the specification, and each was checked against the built blocks where one exists. A third round (V1 to V4) read the revised plan for the calibration, the two-run loop fallback and the model against the first loop's measured figures. A fourth round (W1 to W5) read the additions for the drawn ring core and the quadrature strobe output against the built netlists and their figures.

Status words: *built* means the covering bench or row exists in this repository and runs in CI; *pending* means the part that will carry the check is not built yet, and the named key stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - The counter counts the divider output, so the count difference from vlo to vhi is about 12.8 at both N = 12 and 24. A pump code proportional to N over that difference doubles the bandwidth from N = 12 to 24, and no constant meets 1 to 3 MHz at both N with two counts of error.
     - high
     - Calibrate with the divider at 8, so that the count difference measures the oscillator gain itself, and set the code to round(K·N / count difference). The pump's unit current comes from the same V/R reference as the VCO, so Icp·R stays constant over corners.
     - Pump unit current from ``iref_cp`` (V/R) in ``cp`` and ``bias_cgm``: built. Logic bench case ``equal_gain_codes`` (equal gain at N = 12 and 24 gives codes in the ratio 1:2) and model rows ``bandwidth_n12``, ``bandwidth_n24``, ``phase_margin_n12``, ``phase_margin_n24`` printed at both count-error extremes: built.
   * - R2
     - Thirty-two windows of 32 cycles with an exact count take 20.5 µs, so cold start is about 32 µs. An exact count bounds the frequency error only to 3%. Returning vctrl from vhi to vmid through R was not budgeted.
     - high
     - The PFD reports ``inwin``. Lock is declared after 32 cycles of ``inwin`` and one exact count. The preset drives C1 directly. Budget 13.6 µs.
     - ``inwin`` in ``pfd`` and the preset path in ``loop_filter``: built. Model row ``cold_lock`` at every N from 12 to 24 and the logic cases ``false_lock`` (2% frequency offsets and 5 ns phase errors must not assert lock): built.
   * - R3
     - With a ±30% spread the top band is 1155 MHz at ss_hot_low. A constant-gm starving current moves as 1/(µR²), so coverage would need 5:1.
     - high
     - Starving current referred to a vdd-proportional voltage across res_high_po, so the frequency follows 1/(R·C). Bands from at most 440 to at least 1750 MHz at tt, fine range of at least 22%.
     - ``vco`` bench rows ``band_low_edge``, ``band_high_edge``, ``band_overlap`` at three corners: built. Crossing runs of the ``vco`` bench (``make crossings``, recorded in the README): 177 to 1364 MHz at ss and −40 °C, 410 to 2214 MHz at ff and 125 °C, 1.71 V (run X1).
   * - R4
     - A four-step binary search can end on a band that cannot reach N, and a threshold of "more than the fine range" lets a band four counts short pass, so the loop rails and no error is reported.
     - high
     - A fifth window on the neighbour, keep the band nearest the target at vmid, accept only with a count to spare at vlo and vhi, try the other neighbour once, then ``cal_error``.
     - Logic bench cases ``band_map_shift`` (band maps shifted over ±30%), ``bands_short`` (bands short by 1, 5, 12 and 25% end in ``cal_error`` with the loop open) and ``band_boundary_sweep``: built.
   * - R5
     - Sensing out against outb cancels the pulse-width distortion that both chains share, so 12.5 ps of rise-fall skew uses the whole 1.5% at 1200 MHz unseen.
     - medium
     - The DCC pump senses the output pin alone against vdd/2 from a res_high_po divider. The outb chain is dropped.
     - ``dcc_pump`` senses ``out`` against a res_high_po divider, and the ``dcc`` bench prints the pin's duty: built. The skewed-buffer run on a copy at ss_hot_low and ff_cold_high (``make buffer-skew``, the last buffer PMOS cut from 110 to 64 µm, about 21 ps of skew at tt): built, outside CI, with its result in the README (run S).
   * - R6
     - With no PFD reset or pump enable, the pump drives vctrl about half the time into a ladder of 2.7 kΩ or more during calibration: 74 mV of error, 15% low count difference.
     - medium
     - ``pfd_rst`` and ``cp_en`` from the logic, ladder taps through followers, the preset drives vctrl and C1 directly, 0.3 µs settle.
     - ``pfd`` reset, ``cp`` enable, the followers in ``bias_cgm`` and the preset switches in ``loop_filter``: built. The ``preset`` bench holds the vctrl error over each count window below 10 mV as the project's rows ``preset_error`` and ``preset_settle``: built.
   * - R7
     - The loop bench's CPU time was a best case: 20 to 33 minutes a corner against the 30-minute rule.
     - medium
     - The two-run fallback of the specification (see V3), with the whole run as ``make loop-full`` outside CI.
     - The ``loop`` bench prints ``settle_time_points``, ``transistor_time_points`` and the CPU seconds of each run at each corner, and the README records them: built.
   * - R8
     - Half a reference period of sampling delay costs 10.8° at 3 MHz. C1 = 16 pF gives 53 to 57° over the R and C corners.
     - medium
     - C1 = 22 pF, C2 = 0.8 pF. The model includes the sampling delay.
     - ``loop_filter`` values, the linear model in ``model.loop_model`` with the 10 ns delay, and the edge model compared with the settling run by ``loop.model_error_pct``: built. Model rows ``phase_margin_n12`` and ``phase_margin_n24``: built.
   * - R9
     - Two 0.5 pF chains take about 8 mW, not 6.
     - medium
     - With one chain (R5) the buffer drives 0.5 pF: 5 mW budget, about 12.5 mW for the IP.
     - ``loop.power_mw`` at tt: built.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - L1
     - The lock window sampled only 1 ns after ref. A divider edge that leads ref by up to about 19 ns sets dn, the late ref edge sets up, the reset clears both, and the sample reads in-window. Lock could be declared with nanoseconds of error.
     - high
     - ``pfd`` samples up and dn twice, 1 ns after ref and 1 ns after fb, and reports ``inwin`` only when both samples read low.
     - ``pfd`` bench cases with fb leading and lagging by 0.5 and 5 ns, held as the project's rows ``lock_window_*``: built. Lock declaration in the logic (32 cycles of ``inwin`` and an exact count) with the logic bench cases ``false_lock``: built.
   * - L2
     - With 4% overlap between bands, a wanted frequency 2% from both edges can fail the band check in both bands, since counts near the edges read 65 or 66 and 62 or 63. At N = 12 and ff_cold_high the lowest edge counts 62.6. A retry adds 3.2 µs to 13.6 µs.
     - medium
     - Calibrate with the divider at 8, which doubles the counts, set the pump code from K·N over the count difference, sweep band position and counter phase in the model, and budget the retry.
     - Logic bench case ``band_boundary_sweep`` (bands 4% apart, the wanted frequency stepped across a boundary at several counter phases, each must lock within 15 µs) and model row ``cold_lock``: built.
   * - L3
     - No budget line covers bias current noise. One mirror device at 50 µA gives 5.7 ps rms through the loop, three of them about 10 ps, so the total reaches 12 ps while the budget prints 4.6 ps.
     - high
     - Add the ``.noise`` of ``iref`` through ``bias_cgm`` and the VCO mirrors to ``jitter_ps`` through the simulated frequency sensitivity to current, with its own budget line.
     - ``model`` bench prints ``jitter_bias_ps`` (the noise of ``bias_cgm`` through the oscillator's bias lines) as its own line of ``jitter_ps``: built. The line read 10 ps at tt with the first oscillator, whose starving masters ran at 1/8 of the ring current; they now run at unit ratio behind a filtered floor current, and the line reads 0.21 ps.
   * - L4
     - With correction disabled the plan left vcp and vcn floating. A leftover 50 mV moves the duty by 50%, and 1 nA of unequal leakage stops the clock in about 250 µs while ``locked`` stays high.
     - high
     - ``dcc_pump`` with ``en`` low connects vcp and vcn together at their normal common-mode voltage.
     - ``dcc`` bench prints ``off_duty_pct`` from vcp and vcn started 100 mV apart with correction off, held between 25 and 75% by the project's rows ``dcc_disabled_clock_low`` and ``_high``, on the extracted core: built.
   * - L5
     - The duty rows could pass on schematics with no DRC, LVS or extraction of the drawn integrator pair and pump, and the planted layout fault would have no run to catch it.
     - medium
     - A configuration of kind analog for the integrator pair and pump, whose extracted netlist the ``dcc``, ``dcc_adjust`` and ``loop`` decks use, failing when it is missing.
     - ``signoff/dcc_core.toml`` (kind analog) with DRC, LVS, extraction and the core's duty row at three corners with five samples, and the planted fault ``dcc_layout_gate_contact``, caught by LVS: built. The models configuration simulates both cells extracted through their ``layout`` keys in the ``dcc``, ``dcc_adjust``, ``model`` and ``loop`` benches: built.

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - V1
     - A lock window sampled only after ref reads an early or fast divider as locked. With fb 5 ns early, or the oscillator 2% fast at N = 24, up and dn both clear within 300 ps, so a sample 1 ns after ref reads low every cycle.
     - high
     - ``pfd`` samples 1 ns after ref and 1 ns after fb and reports ``inwin`` only when both read low (the L1 fix). The logic declares lock only after 32 cycles of ``inwin`` and one exact count.
     - ``pfd`` rows ``lock_window_*``: built. Logic bench cases ``false_lock`` (fb 5 ns early and late, oscillator 2% fast and slow), none of which may assert lock: built. Phase error at the lock flag printed by the ``model`` bench beside ``cold_lock``: built.
   * - V2
     - A ten-cycle transistor run started with a start error measures that error as the reference spur. 200 ps at 29.9 µA gives about −40 dBc in the first cycle, and 1 ns gives −34 dBc.
     - medium
     - The ten-cycle run starts from the settled state of the settling run (vctrl, C1 and the reference phase). Spur and power come from it, and its start error is printed beside them.
     - ``loop`` bench, ten-cycle run: ``spur_dbc`` with ``transistor_start_error_ps`` beside it: built.
   * - V3
     - A settling run that keeps the splitter, DCC and buffer switching at 1.2 GHz is still about 98,000 time points, so the fallback took as long as the run it replaces.
     - medium
     - The settling run uses a phase-domain oscillator and divider that emit fb only and leaves out the splitter, DCC and buffer, so the time step follows the PFD and pump edges.
     - ``loop`` bench prints the time points of each run: built.
   * - V4
     - In lock fb and ref rise within picoseconds. A count window launched on the rising edge of ref changes on an fb sampling edge, so the count reads 31, 32 or 33 and ``lock_lost`` rises in lock.
     - medium
     - The window enable is launched on the falling edge of the reference, half a period from every fb edge in lock, and passes two fb flip-flops. The crossing gets a max-delay constraint in the flow.
     - Logic bench case ``fb_edges_near_window_ends`` (fb within ±0.5 ns of ref at both window ends must count 32): built. The max-delay constraints of the window enable, the done toggle and the count: built in the flow's constraints, timed after routing by the ``flow`` bench (``logic_setup_slack``).

Fourth round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - W1
     - The Q path's interpolator delay has no match on ``out``. With a linear ramp the interpolator crosses at its inputs' midpoint plus half the ramp, so an interpolator sized for 600 MHz puts its equal split at 120° or more at 1200 MHz, and its 60° to 120° range never reaches 90°.
     - high
     - An identical ``quad_interp`` on ``out`` with both inputs on the 0° edge, drive copied from the ring's starving bias, a/b mismatch held to 5°.
     - Superseded by W6: one interpolator on the Q path only, mixing ``out`` and ``tap2``, with the loop closed on the pins so that its insertion is corrected. The ring core's equal tap buffers on n1 and n2: built.
   * - W2
     - The disabled Q path draws 0.49 to 1.2 mW against 0.1 mW, because ``out_buffer`` has no enable and the pump's divider draws 22.5 µA whatever ``en`` is.
     - high
     - ``out_buffer`` gains an enable in both instances, the Q integrators' outputs are parked, and the pump's divider is counted within the 0.1 mW.
     - ``out_buffer`` with its enable: built (0.011 µA with ``en`` low at tt, run QP's dev decks). Row ``quadrature_off_power``: pending (``quadrature_output``). The pump's power-down is W7.
   * - W3
     - At ss, 1.71 V and −40 °C the schematic ring reached 1179.6 MHz with about 5 fF of estimated wiring a node. A first drawn layout of that stage carried about 149 fF a node (72 to 76 fF of it wiring) and ran at 374 MHz there, because the PMOS stack of starving source and switch shares 1.71 V with a threshold of up to 0.93 V.
     - high
     - The stages are starved on the NMOS side only, with unstarved 24 µm PMOS switches and 3:1 sinks, and the slices are drawn with each bit's switch and keeper under its own column. The node capacitance by part is kept in the design failure notes.
     - Row ``core_band_high_edge`` of ``signoff/vco_core.toml`` at −40 and 125 °C at every corner, on the extracted core, with each node's extracted capacitance printed by the ``ring`` bench: built (run C3, 1283.2 MHz at worst, at ss_hot_low and −40 °C).
   * - W4
     - ``quad_ready`` rose only once after ``quad_en`` rose while locked, so after an N change it never returned, an enable before lock timed out, and a DUTY write moved ``out`` by up to 36° while ready stayed high.
     - medium
     - Count 125 cycles while both ``locked`` and ``quad_enable`` are high, restart on either rising and on every DIVIDE, DUTY or dcc_enable write, and hold ``quad_sense`` at its midpoint while ``locked`` is low.
     - Logic bench cases for the quadrature mode (an N change with the mode on, an enable before lock, DUTY writes, a dcc_enable toggle, a failed calibration, a restart during the count, on the port and through the bring-up code): built, row ``logic_bench`` (55 cases). ``quad_sense_en`` follows ``locked``: built.
   * - W5
     - The quadrature rows as first written cost about 6.7 CPU hours of CI.
     - medium
     - Nominal cases at every corner, mismatch at tt with two cases, every case but the settle cases preset at its settled point, about 10 CPU minutes a run.
     - Superseded by W12. The quadrature benches are built (``benches/quad.py``, run outside CI by ``make quad``), and their CI time is pending (``quadrature_output``).
   * - W6
     - No ring edge sits at 60°. With only the fall starved, n1 falls 76 to 99° after ``out`` rises on the extracted core, so a mix of tap1's fall and tap2's rise spans only 10 to 22° either side of its midpoint.
     - high
     - One ``quad_interp`` on the Q path mixes the two rising edges ``out`` (0°) and ``tap2`` (120°), which the ring keeps a third of a period apart. No interpolator is placed on ``out``, and the loop senses the pins.
     - Rows ``quad_interp_low_end``, ``quad_interp_high_end`` and ``quad_interp_monotonic`` of the ``quad_interp`` bench at 600 and 1200 MHz at every corner: built (run QI, 64.7° at worst against 65° and 132.4° against 115°).
   * - W7
     - The Q pump could not be switched off through ``en``: its switched 2.5 kΩ divider draws 0.34 mA, 0.61 mW against the 0.1 mW off budget.
     - high
     - ``dcc_pump`` gains ``pd``, which opens the switched divider and cuts the bias, in both instances. The pump is redrawn.
     - ``signoff/dcc_core.toml`` on the changed pump: built (SIGNOFF PASS on commit a03de9c). With ``pd`` high and ``en`` low the pump draws 20.7 µA at tt (run QP's dev decks). Row ``quadrature_off_power``: pending.
   * - W8
     - With the mode off, the Q path's loads would still toggle on the running ring, 33 to 70 fF, 0.13 to 0.3 mW.
     - high
     - Identical transmission gates held by ``quad_en`` at ``out`` and ``tap2``, with no dummy load.
     - Row ``quad_off_toggling`` (at most 12 fF) of the ``quad_interp`` bench: built (run QI, 11.1 fF at worst). Row ``quadrature_off_power``: pending.
   * - W9
     - A 20 ns drift window cannot show that the slow quadrature loop has settled.
     - high
     - Each quad case runs until three phase windows 0.1 µs apart agree within 0.05°, bounded by a count of cycles, mismatch samples start from the nominal preset, and each case prints its distance from its preset.
     - ``benches/quad.py``: built, with the preset table ``benches/quad_presets.toml`` (run QP2) and the preset nodes held for the first 40 ns. In run QQ every case at tt and ff_cold_high started within 2.3° of its preset, closed after 0.35 to 0.77 µs, and drifted by at most 0.013° over its last 20 ns. Rows ``quadrature_phase``, ``quadrature_phase_mismatch`` and ``quadrature_drift``: pending in CI (``quadrature_output``).
   * - W10
     - The 2 µs settle row leaves no time for the Q path's own start.
     - medium
     - ``pd`` opens only the switched divider, so the 80 kΩ divider holds vcp and vcn at vcm through the off state, and the loop settles from a rail within 0.6 to 1.2 µs.
     - The held vcm: built. The loop's settling: the sensor's degenerated pair, faster sums and control clamp (design failure notes) replaced the sensor that oscillated in run QA; outside CI (run QQ) it settles within 1° from a rail in 0.85 µs at tt and 0.54 µs at ff_cold_high, five to ten times the Q duty loop's 50 to 120 ns, and from the midpoint in 0.37 and 0.17 µs; at ss_hot_low, where the interpolator's gain near 90° is lowest (110°/V, run QI), it settles from the midpoint in 0.63 µs but from a rail only after about 2.16 µs, over the row's 2 µs. Row ``quadrature_settle``: pending, because the quadrature rows are not in CI (W12).
   * - W11
     - With the mode on, the IP would exceed the specification's 20 mW.
     - medium
     - The output buffer gives up power in both paths (the main output path from 6.71 to 5.50 mW at tt, run QP), and the loop bench prints the IP's power by block.
     - Power by block in the loop bench: built. Row ``quadrature_ip_power``: pending.
   * - W12
     - The settle cases alone would overrun the quadrature benches' CI budget.
     - medium
     - Settle cases with a stop rule and a count bound just past 2 µs, 150 CPU minutes for the quadrature benches in all, their rows first in the run order.
     - The stop rule and bounds in ``benches/quad.py``: built, run outside CI by ``make quad``. The deck needs steps of at most 8.3 ps for a clean phase (run QT) and carries only the divider's first cell (run QK); a simulated µs at 1200 MHz costs about 16 CPU minutes with four runs side by side, and the quadrature benches with the fifth fault would need two to four times their 150 CPU minutes (run QQ, README's CI time). The CI budget is pending (``quadrature_output``).
   * - W13
     - The ring's 3 mW budget left only 0.2 mW above the charging power of its drawn nodes, and the pump's trim picks codes 2 to 3 against a ring gain of 409 to 504 MHz/V.
     - medium
     - The ring's budget is 4 mW. The pump's unit current and trim are to be set for codes of 5 or more.
     - The ring at 3.46 mW at 1201 MHz at tt (run R): met, and printed by block in the loop bench. The finer trim: pending (``phase_path_drawn``).
   * - W14
     - At ff, 1.89 V, 125 °C a short PMOS copy doubled the ring's floor, so band 0 read 642 MHz and N = 12, 13 failed calibration.
     - high
     - 0.5 µm mirrors, larger floor.
     - ``core_band_low_edge``: built; ``calibration_crossings`` in ``make crossings``.
   * - W15
     - A band chosen at ss, 1.71 V and 125 °C loses lock at −40 °C for 11 of the 13 ratios (run X1), and ``esy_relock`` with the same N starts no calibration.
     - medium
     - Datasheet and README say how to recalibrate.
     - Documents only.
   * - W16
     - At ss, 1.71 V, −40 °C the ``dcc_adjust`` deck's 16.7 ps step rings numerically, misordering its readings.
     - low
     - 5 ps, each code held until settled.
     - ``duty_adjust_crossing`` in ``make crossings``: met (run A3).

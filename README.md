# ermdutysynth

ermdutysynth is a clock synthesizer IP for the clock-distribution die of a serial link chip, in SKY130 at 1.8 V ±5% from −40 to 125 °C. It multiplies a 50 MHz reference by an integer N from 12 to 24 (600 to 1200 MHz in 50 MHz steps) with a loop bandwidth of 1 to 3 MHz, and a cascaded-integrator duty-cycle corrector (DCC) holds the output at 50% or sets it anywhere from 42 to 58%, because both clock edges are used downstream.

The loop is an integer-N charge-pump PLL. A three-stage current-starved ring oscillator with sixteen MIM bands runs at the output frequency, and a cross-coupled splitter gives complementary edges to a four-cell TSPC 2/3 divider and to the DCC. The DCC is a pair of matched differential integrators whose edge rates are shifted by a differential DC current, with a charge-pump integrator that senses the output pin's own duty against vdd/2 and feeds it back. Two 4-bit DACs offset that charge pump to set the duty from a signed code. Every analog block is a hand-written transistor subcircuit on the kit's nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1.

```
 ref ─► refbuf ─► pfd ─► cp (4-bit Icp) ─► loop_filter ─vctrl─► vco_ring (4-bit bands) ─► splitter ─ckp/ckn─► dcc_integrator ─► dcc_integrator ─► out_buffer ─► out
                   ▲                         ▲ preset (vlo/vmid/vhi)                          │                                  ▲ vcp/vcn                 │
                   └───── fb ◄── divider (4 × div_cell, 8..31) ◄──────────────────────────────┘                                  └── dcc_pump ◄ dcc_dac ×2 ◄┘
 bias_cgm (constant-gm and V/R references, start-up, ladder followers) ─► every block
```

## Blocks

Every leaf block is one file in `spice/`, a hand-written subcircuit whose devices carry their junction areas and the reason for each size. The blocks that are not drawn also carry estimated wire loads. Digital controls are static CMOS levels. Every bias input is a current sourced by `bias_cgm` into a diode-connected NMOS in the receiving block.

| Block | Ports | Function |
|---|---|---|
| `bias_cgm` | pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn vlo vmid vhi | constant-gm core on res_high_po with a start-up that acts after every release of `pd`, two V/R currents (vdd/2 across res_high_po) for the oscillator and the pump, and the preset ladder at 0.25, 0.5 and 0.75 of vdd, each tap through its own follower |
| `refbuf` | in out | two inverters that square the reference |
| `pfd` | ref fb rst up upb dn dnb inwin | two static resettable flip-flops with an AOI reset (150 to 300 ps), make-before-break pump drives whose dummy switch stays on until its pump switch is on, and `inwin` from two samples taken 1.2 ns after ref and after fb |
| `cp` | up upb dn dnb en icp3..0 iref out | current-steering pump built from repeated 10 µA unit devices, dummy node held within 1 mV of the output by a rail-to-rail unity-gain amplifier with wide-swing cascode mirrors |
| `loop_filter` | vctrl preset_en preset_sel1..0 vlo vmid vhi | R = 20 kΩ, C1 = 22 pF, C2 = 0.8 pF, and transmission gates that preset vctrl and C1 from one ladder tap |
| `vco_ring` | vctrl band3..0 en iref out | three current-starved inverters, a floor current from `iref` through a 12 kHz low-pass plus a degenerated V-to-I from vctrl, starving masters at the ring devices' own size, and a 4-bit binary MIM bank on each ring node (band 1111 is the fastest) |
| `splitter` | in ckp ckn | complementary edges within 6.3 ps |
| `div_cell` | cin modin p cout modout | TSPC 2/3 cell with keepers for slow clocks |
| `div_ext` | modin ext modout | OR of cell 4's mode output and `ext` onto cell 3's mode input, which sets the ratios 8 to 15 |
| `dcc_integrator` | inp inn outp outn vcp vcn ibias | clocked differential pair into PMOS loads about 20% stronger than the tail, clamps, and a degenerated offset pair driven by vcp − vcn (vcp above vcn raises the duty) |
| `dcc_pump` | out dacp dacn en ibias vcp vcn | senses the output pin's average (40 kΩ and 0.1 pF) against vdd/2 from a res_high_po divider and integrates the difference on two 5 pF MIM capacitors with common-mode feedback; `en` low ties vcp and vcn together at vdd/2 |
| `dcc_dac` | code3..0 ibias iout | 4-bit PMOS current DAC, 1.4 µA a code step |
| `out_buffer` | inp inn out | differential-to-CMOS stage and four inverters tapered by 3 into the 0.5 pF spine |

The hierarchy files `divider.sp` (ratio N = 16 + P with `ext` low, N = 8 + P[2:0] with `ext` high), `dcc.sp` and the whole IP `ermdutysynth.sp` instantiate these leaves only.

### Where the design departs from the plan

- The oscillator gain is about 440 MHz/V at 1200 MHz at tt, twice the planned 240 MHz/V. The binary band bank's top step and the corner spread of the small MIM units need the wider fine range to keep the overlap at ss_hot_low. The pump code therefore sits near 3 instead of 5 for a 1.7 MHz bandwidth.
- The DCC pump averages the output pin with an RC before its sense pair, instead of switching the pair with the pin. It still senses the pin alone against vdd/2. A directly switched pair was estimated (not simulated) to feed through 1 to 2 fC an edge against 8 fC of pump charge.
- The divider's range extension needs an OR gate that no planned leaf holds, so `div_ext` was added as a thirteenth leaf.
- The oscillator's starving masters run at the ring devices' own size (1:1), not 1:8, and its floor current passes a 12 kHz low-pass that a timer bypasses for 2 µs after enable. At 1:8 the masters' thermal noise reached the ring amplified eight times, and the jitter estimate read 19 ps at tt against the 12 ps limit. The oscillator now draws about 2.6 mW more than planned, and the whole IP about 11.6 mW at tt.

## Drawn cells

The two cells that set the duty, `dcc_integrator` and `dcc_pump`, are drawn. Each has one short Magic script in `layout/` that places the kit's own device generators and draws its wiring, and `make layout` writes their GDS to `build/gds/` (the GDS is not committed). The configuration `signoff/dcc_core.toml` (kind analog) checks them: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match by Magic and Netgen, and a capacitance-only extraction, whose netlist the `core` bench simulates at the three corners with five mismatch samples. The models configuration takes the same extracted netlists through the cells' `layout` keys, so the `dcc`, `dcc_adjust`, `model` and `loop` benches simulate the drawn cells. Their schematics carry no wire-load estimates.

| Cell | Size | Matching | Extracted wiring |
|---|---|---|---|
| `dcc_integrator` | 28.4 × 40.0 µm (1136 µm²) | clocked pair, offset pair with its split tails, and PMOS loads each in ABBA order with dummies at both ends; clamps mirrored about the centre line; outp and outn on tracks of equal span in every row | 143.8 fF in all; outp 32.34 fF, outn 32.18 fF |
| `dcc_pump` | 114.9 × 127.3 µm (14,629 µm²) | sense pair, loads with their diode, and common-mode pairs in common-centroid rows with dummies; each 5 pF capacitor four 25 µm MIM units, the two side by side as mirror images with equal routing to vcp and vcn; divider and common-mode resistors as matched bar pairs | 832 fF in all; vcp 272.8 fF, vcn 272.0 fF (mostly the MIM top plates' own wiring) |

The MIM generator stops at 30 µm a side, so each 5 pF capacitor is four units in the schematic too. The pictures `doc/plots/layout_dcc_integrator.png` and `doc/plots/layout_dcc_pump.png` come from `layout/plot.py` (run with the klayout module's Python after `make layout`). The two integrators of the cascade are two instances of one cell, and no layout above the cells is drawn, so the wiring between them, to the buffer and to the pump is not extracted.

## Logic and registers

The logic (`rtl/`, SystemVerilog for sky130_fd_sc_hd) runs from the buffered reference. It releases the bias, searches the band, trims the pump current, declares lock and holds the registers. The frequency counter is clocked by the divider output and counts over a window of 32 reference cycles. The window enable is launched on the falling edge of the reference and passes two divider-clocked flip-flops, so that in lock, where the divider and reference edges coincide, the window never changes near a counted edge. `inwin` from the PFD passes two reference-clocked flip-flops.

You reach the logic through an 8-bit register port (`sel`, `write`, `addr[3:0]`, `wdata[7:0]`, `rdata[7:0]`), sampled on the rising reference edge.

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | bit 0 enable, bit 1 calibrate (a 1 starts a calibration and reads 1 while it runs), bit 2 dcc_enable, bit 3 manual (band and pump code from BAND and PUMP) |
| 1 | DIVIDE | N from 12 to 24, reset value 24; any other value is refused and sets STATUS.bad_write |
| 2 | DUTY | signed duty code from −15 to +15 in two's complement; 0 is 50%, each step about 0.5% (see the results); other values are refused |
| 3 | STATUS | bit 0 locked, bit 1 lock_lost (sticky), bit 2 cal_done, bit 3 cal_error, bit 4 busy, bit 5 bad_write (sticky); write 1 to clear a sticky bit |
| 4 | BAND | band chosen by calibration, or written in manual mode |
| 5 | PUMP | pump code chosen by calibration, or written in manual mode |
| 6, 7 | KVCO | count difference between vhi and vlo, low and high byte |

Writes in the first two reference cycles after `rst_n` rises are lost, because reset is released synchronously.

## Start-up and calibration

Write N to DIVIDE, then set enable and calibrate in CTRL. The logic then runs this sequence on its own:

1. It releases `pd`, enables the oscillator and waits 1 µs for the bias.
2. It holds the PFD in reset, turns the pump off, presets vctrl and C1 to vmid and sets the divider to 8. A count over 32 reference cycles is then the oscillator frequency over 8 times 0.64 µs, and the target is 4N.
3. A binary search over the four band bits keeps a bit when the count is at most 4N, each trial after 0.2 µs of settling. One more count on the neighbouring band keeps whichever band counts nearest 4N.
4. It counts with vctrl at vlo and at vhi. The band holds N when count(vlo) ≤ 4N − 1 and count(vhi) ≥ 4N + 1. If it does not, the other candidate of step 3 is checked once. If neither holds N, STATUS.cal_error is set and the loop stays open.
5. The count difference measures the oscillator gain itself, because the divider is at 8. The pump code is round(K·N/Δcount), clamped to 1 to 15, with K = 62/16, so the bandwidth Icp·R·Kvco/(2πN) stays near 1.7 MHz at every N.
6. It presets vmid, sets the divider to N, releases the preset and enables the PFD and the pump, and sets STATUS.cal_done.
7. It declares lock after 32 consecutive reference cycles with `inwin` high and one 32-cycle count of exactly 32. Four cycles without `inwin`, or a count other than 32, clear `locked` and set `lock_lost`.

A new N written while enabled reruns the calibration. With CTRL.manual set, the band and pump code come from BAND and PUMP, and the search and trim are skipped. The cold start takes about 10 µs (the `model` bench prints the worst over N = 12 to 24 at each corner).

## Bring-up code

The C++ bring-up code in `bringup/` drives the register port through three callbacks that you provide (read, write, and wait a number of reference cycles). The register map is in `bringup/ermdutysynth_regs.h`. `make bringup` builds it as a shared library with g++.

| Function | What it does |
|---|---|
| `esy_start(bus, n, max_polls)` | writes N, sets enable and calibrate, waits for cal_done, then for lock |
| `esy_wait_lock(bus, max_polls)` | polls STATUS.locked every 32 reference cycles, at most max_polls times |
| `esy_enable_correction(bus)` | sets CTRL.dcc_enable |
| `esy_set_duty(bus, code)` | writes a duty code from −15 to +15 |
| `esy_relock(bus, n, max_polls)` | writes a new N, waits for the calibration and lock, then clears lock_lost |
| `esy_select_n(bus, n)` | writes DIVIDE alone |
| `esy_error_text(code)` | the message of a return code |

Every function returns 0 or a negative error code: bad N (−1), bad duty code (−2), calibration error (−3), calibration time-out (−4), lock time-out (−5) or a bad argument (−6). A bad N or duty code is refused before anything is written. `bringup/bringup.py` loads the library through ctypes, which is how the logic bench runs it against the model.

## Getting started

You need the machine's tools (ngspice, Icarus Verilog, Yosys, g++, the SKY130 PDK under `$PDK_ROOT`) and the sign-off command `signoff`, which this project needs and does not contain. With `make` installed (`.ci/run` installs it), two commands set up and test a fresh checkout:

```
make setup
make test
```

`make test` runs the Python tests, prints the open items in `signoff/pending`, and runs `signoff run` whole on each configuration in `signoff/`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list. While designing, run one bench at one corner, for example `signoff sim signoff/ermdutysynth.toml vco --corner tt`.

Other targets: `make bringup` builds the bring-up library, `make lint` checks the logic with Yosys's SystemVerilog reader and a sky130_fd_sc_hd mapping, `make loop-full` runs the whole transistor loop from preset to settled at the three corners (about 45 CPU minutes a corner, outside CI), and `make crossings` runs each block's short bench at the crossings of the corners.

## Results

Every figure below is a schematic figure or a model figure fitted to schematic block runs: no block is drawn yet. Each names the run that made it. Runs D to H and X were made on the blocks and benches of this commit. Run L was made on these blocks before the loop scripts aligned the reference to the first divider edge after 10 ns.

| Run | What was run |
|---|---|
| A | `bash .ci/run` on a clean clone of commit 2461ebd. The DCC, preset and divider circuits have not changed since, and their decks changed only in the include of the bias consumer diodes |
| D | `signoff sim signoff/ermdutysynth.toml model --corner X` at each of the three corners |
| E | `signoff sim signoff/ermdutysynth.toml loop --corner X` at each of the three corners |
| F | `signoff sim signoff/ermdutysynth.toml vco --corner X` at each of the three corners |
| G | `signoff sim` of the `offset`, `cp` and `pfd` benches at each of the three corners |
| H | `signoff sim signoff/ermdutysynth.toml logic reset` |
| L | `make loop-full`: the whole transistor loop from preset through a phase step, at the three corners |
| X | `make crossings`: each block's short bench at ss and −40 °C with high R and C, and at ff and 125 °C, 1.71 V with low R and C |

### Oscillator

| Row | Figure | Limit | tt | ss_hot_low | ff_cold_high | Run |
|---|---|---|---|---|---|---|
| band_low_edge | `vco.f_low_mhz` | ≤ 600 MHz | 330.7 | 245.2 | 510.0 | F |
| band_high_edge | `vco.f_high_mhz` | ≥ 1200 MHz | 1853.7 | 1442.2 | 2491.8 | F |
| band_overlap | `vco.overlap_pct` | ≥ 10% | 45.9 | 41.2 | 44.2 | F |

### Fitted model

The `model` bench measures the blocks at the corner (ladder taps, the band map at vlo, vmid and vhi in one transient, pump current per code, the filter from an AC fit, static offset, reset pulse, lock window, divider and reference buffer delays, preset time constant), fits the edge-by-edge model, applies the logic's band search and trim rule, and runs the SystemVerilog logic in Icarus around the fitted model for every N from 12 to 24. Each bandwidth and phase margin is printed for the pump codes that the trim picks with the count difference 2 counts low and 2 counts high, and the row holds the worse. The jitter is an estimate from the impulse sensitivity function of the ring and `.noise` of each source, integrated from 10 kHz to 25 MHz through the fitted loop, never the jitter of a noiseless run.

| Row | Figure | Limit | tt | ss_hot_low | ff_cold_high | Run |
|---|---|---|---|---|---|---|
| bandwidth_n12 | `model.bw_n12_mhz`, both count extremes | 1 to 3 MHz | 1.72, 1.72 | 1.52, 1.99 | 1.60, 2.08 | D |
| bandwidth_n24 | `model.bw_n24_mhz`, both count extremes | 1 to 3 MHz | 1.57, 1.57 | 1.22, 1.59 | 1.48, 1.92 | D |
| phase_margin_n12 | `model.pm_n12_deg` | ≥ 50° | 62.2 | 60.2 | 60.6 | D |
| phase_margin_n24 | `model.pm_n24_deg` | ≥ 50° | 62.5 | 62.6 | 60.3 | D |
| cold_lock | `model.cold_lock_us`, worst of N = 12 to 24 | ≤ 15 µs | 10.58 | 10.80 | 10.42 | D |
| jitter | `model.jitter_ps`, estimate | ≤ 12 ps | 7.69 | 8.93 | 6.96 | D |
| jitter_stretch (stretch) | `model.jitter_ps`, estimate | ≤ 9 ps | 7.69 | 8.93 | 6.96 | D |

The trim picks band 13 and code 3 at N = 24 at tt (406 MHz/V at the lock voltage), band 14 and code 4 at ss_hot_low (324 MHz/V), and band 10 and code 3 at ff_cold_high (359 MHz/V). The jitter estimate by source, in ps at tt, ss_hot_low and ff_cold_high: ring devices 6.11, 7.61 and 5.01; control path 4.39, 4.20 and 4.68; bias references 0.21, 0.15 and 0.22; pump 1.12, 1.75 and 0.82; filter resistor 1.03, 1.01 and 0.77; reference buffer and divider 0.08, 0.11 and 0.07; DCC and output buffer 0.28, 0.29 and 0.34. `doc/plots/phase_noise_tt.png` shows the phase noise by source at tt, made by `doc/plots/phase_noise.py` from the CSV that run D wrote at tt.

### Transistor loop

The loop bench uses the specification's two-run fallback, because one whole transistor run from preset through a phase step took 35 minutes a corner in run L (23 to 27 CPU minutes for its loop deck alone, the rest in its block runs). The settling run has a phase-domain oscillator and divider fitted at the corner (the band map, refined by two transistor runs of the oscillator as loaded in the product) with the transistor bias, reference buffer, PFD, pump and filter. It starts from the preset band, pump code and control voltage with a reference error of about 300 ps, settles, takes a 200 ps reference step and settles again, and its step response is compared with the edge model. The ten-cycle run is the whole transistor IP, started from the settled state of the first (vctrl, C1, the reference phase, and the DCC's own state from the tuning run), and gives the count, the correction sign, the lock figures, power and the spur.

| Row | Figure | Limit | tt | ss_hot_low | ff_cold_high | Run |
|---|---|---|---|---|---|---|
| lock_start | `loop.start_error_ps`, settling run | ≥ 100 ps | 325.2 | 349.4 | 302.2 | E |
| lock_typical | `loop.phase_error_ps`, ten-cycle run | ≤ 50 ps | 11.8 | | | E |
| lock_typical_frequency | `loop.freq_error_ppm`, ten-cycle run | ≤ 200 ppm | 77.9 | | | E |
| lock | `loop.phase_error_ps`, ten-cycle run | ≤ 50 ps | 11.8 | 31.4 | 12.3 | E |
| lock_frequency | `loop.freq_error_ppm`, ten-cycle run | ≤ 200 ppm | 77.9 | 9.6 | 38.2 | E |
| reference_spur | `loop.spur_dbc`, ten-cycle run | ≤ −35 dBc | −52.1 | −52.6 | −51.6 | E |
| power | `loop.power_mw`, ten-cycle run | ≤ 20 mW | 11.61 | (10.39) | (14.17) | E |
| model_agreement | `loop.model_error_pct`, settling run against the edge model | ≤ 20% | 10.2 | 8.1 | 6.8 | E |
| loop_count | `loop.count_error`, ten-cycle run | 0 | 0 | 0 | 0 | E |
| loop_correction_sign | `loop.correction_sign`, ten-cycle run | 1 | 1 | 1 | 1 | E |

| Run E figure | tt | ss_hot_low | ff_cold_high |
|---|---|---|---|
| band, pump code, refined lock voltage | 13, 3, 0.906 V | 14, 4, 1.060 V | 10, 3, 0.912 V |
| oscillator gain at lock (transistor tuning runs) | 440 MHz/V | 332 MHz/V | 375 MHz/V |
| band-map lock voltage against the transistor oscillator | −0.33% | −0.85% | −0.01% |
| settled error of the settling run, its drift over the last ten cycles | −3.84 ps, 0.003 ps a cycle | −12.94 ps, 0.007 ps a cycle | −2.87 ps, 0.002 ps a cycle |
| start error of the ten-cycle run, its drift | −6.0 ps, −1.31 ps a cycle | −12.9 ps, −3.63 ps a cycle | 2.6 ps, −0.71 ps a cycle |
| net pump charge against the residual error (ten cycles) | 1.54 fC, 5.2 ps | 3.66 fC, 13.2 ps | 2.62 fC, 10.0 ps |
| settling run: time points, CPU seconds | 93,482, 351 | 117,140, 436 | 68,240, 275 |
| ten-cycle run: time points, CPU seconds | 14,682, 232 | 14,597, 253 | 15,191, 267 |
| whole bench, CPU seconds (measurements included) | 1038 | 1129 | 1029 |

The ten-cycle run still drifts by up to 3.6 ps a cycle, because the transistor oscillator creeps during the window (see Open problems); its error stays inside the lock limit over the ten cycles. The pump's net charge has the sign that corrects the residual error at every corner. Power is specified at tt only; the other two corners are shown in parentheses.

### Duty-cycle corrector

| Row | Figure | Limit | tt | ss_hot_low | ff_cold_high | Run |
|---|---|---|---|---|---|---|
| duty_correction | `dcc.duty_error_pct`, worst of 5 samples | ≤ 1.5% | 0.708 | 0.627 | 0.665 | A |
| duty_correction_wide (stretch) | `dcc.duty_error_wide_pct`, nominal | ≤ 1.5% | 0.447 | 0.352 | 0.494 | A |
| duty_adjust_low | `dcc_adjust.duty_low_pct` | ≤ 42% | 39.02 | 37.03 | 40.58 | A |
| duty_adjust_high | `dcc_adjust.duty_high_pct` | ≥ 58% | 61.54 | 64.09 | 59.82 | A |
| duty_adjust_monotonic | `dcc_adjust.step_min_pct` | ≥ 0% | 0.677 | 0.721 | 0.540 | A |

### Project rows

| Row | Figure | Limit | tt | ss_hot_low | ff_cold_high | Run |
|---|---|---|---|---|---|---|
| static_offset_trim | `offset.trim_offset_ps`, codes 2 to 5 | ≤ 20 ps | 4.10 | 2.15 | 3.77 | G |
| static_offset_code1 | `offset.code1_offset_ps` | ≤ 50 ps | 5.78 | 3.21 | 5.60 | G |
| pump_match | `cp.mismatch_pct` | ≤ 5% | 0.46 | 0.49 | 0.44 | G |
| pfd_reset | `pfd.reset_pulse_ps` | 150 to 300 ps | 211.3 | 271.0 | 168.7 | G |
| lock_window | `pfd.inwin` at ±0.5 ns and ±5 ns | in, in, out, out | 1, 1, 0, 0 | 1, 1, 0, 0 | 1, 1, 0, 0 | G |
| lock_flag_error | `model.lock_flag_error_ps` | ≤ 1000 ps | 101.7 | 240.9 | 113.9 | D |
| band_order | `model.band_order_errors` | 0 | 0 | 0 | 0 | D |
| preset_error | `preset.preset_error_mv` | ≤ 10 mV | 3.27 | 1.92 | 2.02 | A |
| preset_settle | `preset.preset_settle_us` | ≤ 0.3 µs | 0.158 | 0.222 | 0.114 | A |
| dcc_disabled_clock | `dcc.off_duty_pct`, nominal | 25 to 75% | 49.4 | 50.8 | 46.8 | A |
| divider_ratios | `divider.ratio_errors`, N = 8 to 31 | 0 | 0 | 0 | 0 | A |

The static offset of codes 1 to 5 is −5.8, −4.1, −2.2, −0.7 and +0.6 ps at tt (positive means fb lags). The logic rows do not depend on a corner (run H): `logic.failures` is 0 of `logic.cases` 20 (limit at least 8), and `reset.unknown_outputs` is 0. A trial synthesis of the logic for sky130_fd_sc_hd (`make lint`) maps it to 1271 cells (11,177 µm²) with no latch.

### Whole transistor loop (make loop-full)

Run L runs the whole transistor IP from the preset state with a 150 ps start error for 45 reference cycles, then a 200 ps reference step and 35 cycles more. It is recorded here and is not part of CI. Its figures are taken over the last ten cycles, which end 35 cycles after the step.

| Figure | tt | ss_hot_low | ff_cold_high |
|---|---|---|---|
| start error (ps) | 146.5 | 150.0 | 143.7 |
| phase error, last ten cycles (ps) | 40.2 | **72.4 (misses 50)** | 32.8 |
| drift over the last ten cycles (ps a cycle) | 1.43 | 1.63 | 2.29 |
| frequency error (ppm) | 67.5 | 81.5 | 135.2 |
| reference spur (dBc) | −56.1 | −55.6 | −55.3 |
| power (mW) | 11.61 | 10.38 | 14.17 |
| model error (%) | 11.3 | **21.9 (misses 20)** | 7.6 |
| time points, CPU seconds | 105,050, 1462 | 104,110, 1387 | 109,240, 1645 |

The whole run has not settled when its window closes: the error still drifts by 1.4 to 2.3 ps a cycle, mostly from the oscillator's start (its switched-out band capacitors float and recover over hundreds of nanoseconds, and the floor filter settles). Its ss_hot_low figures are therefore those of a loop still moving. The CI figures of the loop rows come from run E.

### Crossings (make crossings)

| Row | Limit | ss, −40 °C, high R and C | ff, 125 °C, 1.71 V, low R and C |
|---|---|---|---|
| band_low_edge | ≤ 600 MHz | 178.1 | 507.4 |
| band_high_edge | ≥ 1200 MHz | 1266.6 | 1992.9 |
| band_overlap | ≥ 10% | 40.7 | 24.9 |
| duty_adjust_low | ≤ 42% | **52.96 (missed)** | 33.82 |
| duty_adjust_high | ≥ 58% | 58.26 | 67.15 |
| duty_adjust_monotonic | ≥ 0% | **−23.3 (missed)** | 0.74 |
| preset_error | ≤ 10 mV | 3.07 | 2.56 |
| preset_settle | ≤ 0.3 µs | 0.213 | 0.138 |
| divider_ratios | 0 | 0 | 0 |
| pfd_reset | 150 to 300 ps | 259.2 | 213.1 |
| lock_window | in, in, out, out | 1, 1, 0, 0 | 1, 1, 0, 0 |
| static_offset_trim | ≤ 20 ps | 16.2 | 2.37 |
| static_offset_code1 | ≤ 50 ps | 32.4 | 0.99 |
| pump_match | ≤ 5% | 0.57 | 0.88 |

Every block works at both crossings except the DCC's adjust range at ss and −40 °C: its duty at codes −15 to −11 reads 53.0, 29.7, 39.1, 46.3 and 46.9%, so the stepped run is neither monotonic nor reaching 42%. That case stays open in `signoff/pending` (`crossing_dcc_adjust`) for the DCC's layout step, which redesigns and extracts the duty loop.

## Open problems

- The bottom plate of a switched-out band capacitor floats. After a start or a band change the oscillator creeps by 200 to 610 ppm over about 250 ns while those plates recover. The calibration windows and the loop absorb it, and the loop bench measures the oscillator over the ten-cycle run's own window to allow for it, but the plates should be held.
- The oscillator's gain at 1200 MHz is 12% lower at ss_hot_low than before its bias path was rebuilt, because the series switch in the nb branch drops 72 mV there. The bandwidth rows still hold (1.22 MHz worst).
- The whole transistor run (`make loop-full`, run L) has not settled within its 80 cycles, and misses the lock and model agreement limits at ss_hot_low there.
- The DCC's adjust range fails at ss and −40 °C (run X).
- Two planted faults are wired and caught in a clean-clone run (the pump unit current halved, caught by `bandwidth_n24`, and the band search compare inverted, caught by the logic bench). The band bank bit order fault is not wired: on its patched copy the model bench stops in the band-map settling check before it reports the band order.
- The integrator pair and the DCC pump are not drawn yet, so the duty rows are schematic figures, and the logic has not been through the OpenROAD flow.

Everything that is not met or not built is listed in `signoff/pending`, which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, and the hierarchy files `divider.sp`, `dcc.sp` and `ermdutysynth.sp` |
| `rtl/` | the calibration and lock logic in SystemVerilog, and its lint script |
| `bringup/` | the C++ bring-up code, its register header and its ctypes binding |
| `benches/` | ngspice decks and the command benches that `signoff` runs (`model.py` for the model and loop benches, `logic.py`, `reset.py`), `loop_full.py` with its own configuration for `make loop-full`; `benches/dev/` holds development decks that no row reads |
| `model/` | waveform, duty-cycle and spur measurement, the fitted parameters, the calibration rule, the linear loop model and the edge-by-edge model |
| `tests/` | pytest cases of the measurement, model and bring-up code, the cocotb logic bench (`tests/logic/`), the reset testbench, planted faults (`tests/faults/`); inputs in `tests/cases/` |
| `doc/` | design review table, design failure notes, and plots with their generators |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |

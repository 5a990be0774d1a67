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
| `dcc_dac` | code3..0 ibias iout | 4-bit PMOS current DAC whose unit is a seventh of a V/R reference current (half vdd across six copies of the pump's XRD), 1.2 µA at tt |
| `out_buffer` | inp inn out | differential-to-CMOS stage and four inverters tapered by 3 into the 0.5 pF spine |

The hierarchy files `divider.sp` (ratio N = 16 + P with `ext` low, N = 8 + P[2:0] with `ext` high), `dcc.sp`, `dcc_core.sp` (the DCC without its DACs, for the drawn core's bench) and the whole IP `ermdutysynth.sp` instantiate these leaves only.

### Where the design departs from the plan

- The oscillator gain is about 440 MHz/V at 1200 MHz at tt, twice the planned 240 MHz/V. The binary band bank's top step and the corner spread of the small MIM units need the wider fine range to keep the overlap at ss_hot_low. The pump code therefore sits near 3 instead of 5 for a 1.7 MHz bandwidth.
- The DCC pump averages the output pin with an RC before its sense pair, instead of switching the pair with the pin. It still senses the pin alone against vdd/2. A directly switched pair was estimated (not simulated) to feed through 1 to 2 fC an edge against 8 fC of pump charge.
- The DCC pump's sense filter is 40 kΩ with 0.1 pF, half the resistance first designed. On the drawn core the integrators' output wiring raised the duty loop's gain, and with the longer filter the loop overshot by 5% of duty from start-up and rang for over 100 ns.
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

The logic (`rtl/`, SystemVerilog for sky130_fd_sc_hd) runs from the 50 MHz reference. It releases the bias, searches the band, trims the pump current, declares lock and holds the registers. The frequency counter is clocked by the divider output and counts over a window of 32 reference cycles. The window enable is launched on the falling edge of the reference and passes two divider-clocked flip-flops, so that in lock, where the divider and reference edges coincide, the window never changes near a counted edge. `inwin` from the PFD passes two reference-clocked flip-flops.

You reach the logic through an 8-bit register port (`sel`, `write`, `addr[3:0]`, `wdata[7:0]`, `rdata[7:0]`), sampled on the rising reference edge.

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | bit 0 enable, bit 1 calibrate (a 1 starts a calibration and reads 1 while it runs), bit 2 dcc_enable, bit 3 manual (band and pump code from BAND and PUMP) |
| 1 | DIVIDE | N from 12 to 24, reset value 24; any other value is refused and sets STATUS.bad_write |
| 2 | DUTY | signed duty code from −15 to +15 in two's complement; 0 is 50%, each step about 0.67% (see the results); other values are refused |
| 3 | STATUS | bit 0 locked, bit 1 lock_lost (sticky), bit 2 cal_done, bit 3 cal_error, bit 4 busy, bit 5 bad_write (sticky); write 1 to clear a sticky bit |
| 4 | BAND | band chosen by calibration, or written in manual mode |
| 5 | PUMP | pump code chosen by calibration, or written in manual mode |
| 6, 7 | KVCO | count difference between vhi and vlo, low and high byte |

Writes in the first two reference cycles after `rst_n` rises are lost, because reset is released synchronously.

## Start-up and calibration

Write N to DIVIDE, then set enable and calibrate in CTRL. The logic then runs this sequence on its own:

1. It releases `pd`, enables the oscillator and waits 75 reference cycles (1.5 µs) for the bias.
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

You need the machine's tools (ngspice, Icarus Verilog, Yosys, Magic, KLayout, g++, OpenROAD with its flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`) and the sign-off command `signoff`, which this project needs and does not contain. With `make` installed (`.ci/run` installs it), two commands set up and test a fresh checkout:

```
make setup
make test
```

`make test` runs the Python tests, prints the open items in `signoff/pending`, draws the two DCC cells, and runs `signoff run` whole on each configuration in `signoff/` (`dcc_core.toml`, then `ermdutysynth.toml`). Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list. While designing, run one bench at one corner, for example `signoff sim signoff/ermdutysynth.toml vco --corner tt`.

Other targets: `make layout` draws the two DCC cells into `build/gds/` (`make test` does it first), `make buffer-skew` runs the `dcc` bench at ss_hot_low and ff_cold_high on a copy whose last buffer PMOS is weakened (outside CI), `make bringup` builds the bring-up library, `make lint` checks the logic with Yosys's SystemVerilog reader and a sky130_fd_sc_hd mapping, `make loop-full` runs the whole transistor loop from preset to settled at the three corners (about 45 CPU minutes a corner, outside CI), `make crossings` runs each block's short bench at the crossings of the corners, and `make flow` runs the logic through the stock OpenROAD flow into `build/flow`. `make datasheet RUN=name COMMIT=hash` writes `doc/datasheet.rst` from the tables that the last `signoff run signoff/ermdutysynth.toml` left in `build/signoff/ermdutysynth/spec/`, and `make plots` redraws `doc/plots/tuning.png`, `lock.png` and `phase_noise.png` from the same run's bench folders.

## Results

Each figure names the run that made it. The two drawn DCC cells are simulated from their extracted layout in runs C, D2, E2, F2, M, S and X2, and every other block is a schematic in every run, so the DCC rows are figures of the extracted core with a schematic buffer, DACs and bias, and the other rows are schematic figures or model figures fitted to them. Runs C, F2 and M were made on commit 72ecff9, whose blocks and benches this commit keeps. Runs D2 and E2 were made on the same blocks and benches in all that they simulate (E2 on 536e2c7, D2 at tt on a7ff02d and at the other corners on 5d05236), and runs G, H and X before the DCC was drawn. Of run X only the dcc_adjust figures are replaced, by X2. Its vco figures were made with the integrator's schematic as the splitter's load, which F2 shows to make no difference at the three corners. Run L was made on the schematic DCC, before the loop scripts aligned the reference to the first divider edge after 10 ns.

| Run | What was run |
|---|---|
| A | `bash .ci/run` on a clean clone of commit 2461ebd. The preset and divider circuits have not changed since, and their decks changed only in the include of the bias consumer diodes |
| C | `signoff run signoff/dcc_core.toml`, whole: DRC, LVS, extraction, the `core` bench at three corners with five mismatch samples, and the planted layout fault |
| D, D2 | `signoff sim signoff/ermdutysynth.toml model --corner X` at each of the three corners, before (D) and after (D2) the DCC was drawn |
| E, E2 | `signoff sim signoff/ermdutysynth.toml loop --corner X` at each of the three corners, before (E) and after (E2) the DCC was drawn |
| F, F2 | `signoff sim signoff/ermdutysynth.toml vco --corner X` at each of the three corners, before (F) and after (F2) the DCC was drawn; F2 gave the same figures to the printed digits |
| G | `signoff sim` of the `offset`, `cp` and `pfd` benches at each of the three corners |
| H | `signoff sim signoff/ermdutysynth.toml logic reset` |
| L | `make loop-full`: the whole transistor loop from preset through a phase step, at the three corners |
| M | `signoff sim signoff/ermdutysynth.toml dcc dcc_adjust` at the three corners, the `dcc` bench with five mismatch samples and nominal |
| S | `make buffer-skew` on commit a7ff02d: the `dcc` bench at ss_hot_low and ff_cold_high, nominal and five samples, on a copy whose last buffer PMOS is cut from 110 to 64 µm. The 1200 MHz cases ran 110 ns there, against 150 ns since |
| X | `make crossings`: each block's short bench at ss and −40 °C with high R and C, and at ff and 125 °C, 1.71 V with low R and C |
| X2 | `signoff sim` of the `dcc_adjust` and `dcc` benches (nominal) at the same two crossings, on the drawn DCC of commit a7ff02d with the 1200 MHz dcc cases at 110 ns |

### Oscillator

| Row | Figure | Limit | tt | ss_hot_low | ff_cold_high | Run |
|---|---|---|---|---|---|---|
| band_low_edge | `vco.f_low_mhz` | ≤ 600 MHz | 330.7 | 245.2 | 510.0 | F2 |
| band_high_edge | `vco.f_high_mhz` | ≥ 1200 MHz | 1853.7 | 1442.2 | 2491.8 | F2 |
| band_overlap | `vco.overlap_pct` | ≥ 10% | 45.9 | 41.2 | 44.2 | F2 |

### Fitted model

The `model` bench measures the blocks at the corner (ladder taps, the band map at vlo, vmid and vhi in one transient, pump current per code, the filter from an AC fit, static offset, reset pulse, lock window, divider and reference buffer delays, preset time constant), fits the edge-by-edge model, applies the logic's band search and trim rule, and runs the SystemVerilog logic in Icarus around the fitted model for every N from 12 to 24. Each bandwidth and phase margin is printed for the pump codes that the trim picks with the count difference 2 counts low and 2 counts high, and the row holds the worse. The jitter is an estimate from the impulse sensitivity function of the ring and `.noise` of each source, integrated from 10 kHz to 25 MHz through the fitted loop, never the jitter of a noiseless run.

| Row | Figure | Limit | tt | ss_hot_low | ff_cold_high | Run |
|---|---|---|---|---|---|---|
| bandwidth_n12 | `model.bw_n12_mhz`, both count extremes | 1 to 3 MHz | 1.72, 1.72 | 1.52, 1.99 | 1.60, 2.08 | D2 |
| bandwidth_n24 | `model.bw_n24_mhz`, both count extremes | 1 to 3 MHz | 1.57, 1.57 | 1.22, 1.59 | 1.48, 1.92 | D2 |
| phase_margin_n12 | `model.pm_n12_deg` | ≥ 50° | 62.2 | 60.2 | 60.6 | D2 |
| phase_margin_n24 | `model.pm_n24_deg` | ≥ 50° | 62.5 | 62.6 | 60.3 | D2 |
| cold_lock | `model.cold_lock_us`, worst of N = 12 to 24 | ≤ 15 µs | 10.58 | 10.80 | 10.42 | D2 |
| jitter | `model.jitter_ps`, estimate | ≤ 12 ps | 7.69 | 8.93 | 6.68 | D2 |
| jitter_stretch (stretch) | `model.jitter_ps`, estimate | ≤ 9 ps | 7.69 | 8.93 | 6.68 | D2 |

In run D the trim picks band 13 and code 3 at N = 24 at tt (406 MHz/V at the lock voltage), band 14 and code 4 at ss_hot_low (324 MHz/V), and band 10 and code 3 at ff_cold_high (359 MHz/V). The jitter estimate by source in run D2, in ps at tt, ss_hot_low and ff_cold_high: ring devices 6.12, 7.61 and 5.03; control path 4.39, 4.20 and 4.21; bias references 0.21, 0.15 and 0.20; pump 1.12, 1.75 and 0.82; filter resistor 1.03, 1.01 and 0.77; reference buffer and divider 0.08, 0.11 and 0.07; DCC and output buffer 0.34, 0.35 and 0.47, the DCC's devices now found by their nets in the extracted integrator. `doc/plots/phase_noise.png` shows the phase noise by source at the three corners, made by `doc/plots/phase_noise.py` from the model bench's CSVs of a whole run.

### Transistor loop

The loop bench uses the specification's two-run fallback, because one whole transistor run from preset through a phase step took 35 minutes a corner in run L (23 to 27 CPU minutes for its loop deck alone, the rest in its block runs). The settling run has a phase-domain oscillator and divider fitted at the corner (the band map, refined by two transistor runs of the oscillator as loaded in the product) with the transistor bias, reference buffer, PFD, pump and filter. It starts from the preset band, pump code and control voltage with a reference error of about 300 ps, settles, takes a 200 ps reference step and settles again, and its step response is compared with the edge model. The ten-cycle run is the whole transistor IP, started from the settled state of the first (vctrl, C1, the reference phase, and the DCC's own state from the tuning run), and gives the count, the correction sign, the lock figures, power and the spur.

| Row | Figure | Limit | tt | ss_hot_low | ff_cold_high | Run |
|---|---|---|---|---|---|---|
| lock_start | `loop.start_error_ps`, settling run | ≥ 100 ps | 325.2 | 349.4 | 302.2 | E2 |
| lock_typical | `loop.phase_error_ps`, ten-cycle run | ≤ 50 ps | 12.3 | | | E2 |
| lock_typical_frequency | `loop.freq_error_ppm`, ten-cycle run | ≤ 200 ppm | 90.5 | | | E2 |
| lock | `loop.phase_error_ps`, ten-cycle run | ≤ 50 ps | 12.3 | 31.2 | 10.8 | E2 |
| lock_frequency | `loop.freq_error_ppm`, ten-cycle run | ≤ 200 ppm | 90.5 | 49.8 | 73.6 | E2 |
| reference_spur | `loop.spur_dbc`, ten-cycle run | ≤ −35 dBc | −50.0 | −48.3 | −55.8 | E2 |
| power | `loop.power_mw`, ten-cycle run | ≤ 20 mW | 11.77 | (10.50) | (14.38) | E2 |
| model_agreement | `loop.model_error_pct`, settling run against the edge model | ≤ 20% | 9.5 | 8.2 | 6.9 | E2 |
| loop_count | `loop.count_error`, ten-cycle run | 0 | 0 | 0 | 0 | E2 |
| loop_correction_sign | `loop.correction_sign`, ten-cycle run | 1 | 1 | 1 | 1 | E2 |

| Run E2 figure | tt | ss_hot_low | ff_cold_high |
|---|---|---|---|
| refined lock voltage | 0.906 V | 1.060 V | 0.912 V |
| oscillator gain at lock (transistor tuning runs) | 442 MHz/V | 334 MHz/V | 374 MHz/V |
| band-map lock voltage against the transistor oscillator | −0.32% | −0.85% | −0.01% |
| settled error of the settling run, its drift over the last ten cycles | −3.83 ps, 0.003 ps a cycle | −12.94 ps, 0.007 ps a cycle | −2.88 ps, 0.003 ps a cycle |
| start error of the ten-cycle run, its drift | −5.4 ps, −1.42 ps a cycle | −13.1 ps, −3.51 ps a cycle | 2.2 ps, −0.59 ps a cycle |
| net pump charge against the residual error (ten cycles) | 1.65 fC, 6.0 ps | 3.51 fC, 13.0 ps | 2.05 fC, 8.9 ps |
| settling run: time points, CPU seconds | 93,422, 324 | 117,139, 402 | 68,241, 280 |
| ten-cycle run: time points, CPU seconds | 14,671, 302 | 14,596, 256 | 15,085, 318 |
| whole bench, CPU seconds (measurements included) | 1082 | 1103 | 1109 |

The ten-cycle run still drifts by up to 3.5 ps a cycle, because the transistor oscillator creeps during the window (see Open problems); its error stays inside the lock limit over the ten cycles. The pump's net charge has the sign that corrects the residual error at every corner. Power is specified at tt only; the other two corners are shown in parentheses.

### Duty-cycle corrector

These are figures of the extracted integrator pair and pump. In the `dcc` and `dcc_adjust` benches the output buffer, the two DACs and the bias are schematics. In the `core` bench of `signoff/dcc_core.toml` the buffer is a schematic load, the three bias currents come from bench current sources and the DACs are left out, which is the core that the adjust code 0 leaves. Signoff notes the buffer's 19 schematic devices in that deck.

| Row | Figure | Limit | tt | ss_hot_low | ff_cold_high | Run |
|---|---|---|---|---|---|---|
| core_duty_correction (dcc_core) | `core.duty_error_pct`, worst of 5 samples | ≤ 1.5% | 0.500 | 0.470 | 0.462 | C |
| duty_correction | `dcc.duty_error_pct`, worst of 5 samples | ≤ 1.5% | 0.539 | 0.568 | 0.495 | M |
| duty_correction_wide (stretch) | `dcc.duty_error_wide_pct`, nominal | ≤ 1.5% | 0.452 | 0.436 | 0.399 | M |
| duty_adjust_low | `dcc_adjust.duty_low_pct` | ≤ 42% | 38.75 | 36.87 | 40.32 | M |
| duty_adjust_high | `dcc_adjust.duty_high_pct` | ≥ 58% | 61.86 | 64.62 | 60.12 | M |
| duty_adjust_monotonic | `dcc_adjust.step_min_pct` | ≥ 0% | 0.673 | 0.779 | 0.603 | M |
| dcc_drift (project row) | `dcc.drift_pct`, worst case of 5 samples | ≤ 0.1% | 0.096 | 0.091 | 0.074 | M |

The `dcc` bench presets vcp and vcn at the values that the extracted core settles to at tt, and runs each 1200 MHz case for 150 ns and each 600 MHz case for 200 ns before it measures. Every case must then move by at most 0.1% over its last 20 ns (`dcc_drift`), so a loop that settles slowly from a preset that suits another corner or sample cannot pass. The largest drift is that of the case with correction off, whose vcp and vcn are still being pulled together at vdd/2. The duty loop's own cases move by at most 0.046%. The start-up case starts from vcp = vcn = vdd/2, as after enable, with 40% input at 600 MHz, and its output comes within 0.5% of its final duty after `dcc.settle_ns` = 70.7, 105.9 and 48.9 ns at tt, ss_hot_low and ff_cold_high (nominal), and at most 80.7, 117.5 and 57.2 ns over the five samples (run M).

With the last buffer PMOS cut from 110 to 64 µm, which shortens the output's high time by about 21 ps at tt with correction off (design review case R5), the duty error stays within 1.117% at ss_hot_low and 0.875% at ff_cold_high over the nominal run and five samples (run S, limit 1.5%).

### Project rows

| Row | Figure | Limit | tt | ss_hot_low | ff_cold_high | Run |
|---|---|---|---|---|---|---|
| static_offset_trim | `offset.trim_offset_ps`, codes 2 to 5 | ≤ 20 ps | 4.10 | 2.15 | 3.77 | G |
| static_offset_code1 | `offset.code1_offset_ps` | ≤ 50 ps | 5.78 | 3.21 | 5.60 | G |
| pump_match | `cp.mismatch_pct` | ≤ 5% | 0.46 | 0.49 | 0.44 | G |
| pfd_reset | `pfd.reset_pulse_ps` | 150 to 300 ps | 211.3 | 271.0 | 168.7 | G |
| lock_window | `pfd.inwin` at ±0.5 ns and ±5 ns | in, in, out, out | 1, 1, 0, 0 | 1, 1, 0, 0 | 1, 1, 0, 0 | G |
| lock_flag_error | `model.lock_flag_error_ps` | ≤ 1000 ps | 101.9 | 243.2 | 113.4 | D2 |
| band_order | `model.band_order_errors` | 0 | 0 | 0 | 0 | D2 |
| preset_error | `preset.preset_error_mv` | ≤ 10 mV | 3.27 | 1.92 | 2.02 | A |
| preset_settle | `preset.preset_settle_us` | ≤ 0.3 µs | 0.158 | 0.222 | 0.114 | A |
| dcc_disabled_clock | `dcc.off_duty_pct`, nominal | 25 to 75% | 47.96 | 49.29 | 45.07 | M |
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

The whole run has not settled when its window closes: the error still drifts by 1.4 to 2.3 ps a cycle, mostly from the oscillator's start (its switched-out band capacitors float and recover over hundreds of nanoseconds, and the floor filter settles). Its ss_hot_low figures are therefore those of a loop still moving. The figures of the loop rows above come from run E2.

### Crossings (make crossings, runs X and X2)

| Row | Limit | ss, −40 °C, high R and C | ff, 125 °C, 1.71 V, low R and C |
|---|---|---|---|
| band_low_edge | ≤ 600 MHz | 178.1 | 507.4 |
| band_high_edge | ≥ 1200 MHz | 1266.6 | 1992.9 |
| band_overlap | ≥ 10% | 40.7 | 24.9 |
| duty_adjust_low (X2) | ≤ 42% | **42.63 (missed)** | 33.98 |
| duty_adjust_high (X2) | ≥ 58% | 58.41 | 67.99 |
| duty_adjust_monotonic (X2) | ≥ 0% | 0.26 | 0.83 |
| duty_correction (X2, nominal) | ≤ 1.5% | 0.53 | 0.31 |
| duty_correction_wide (X2, nominal) | ≤ 1.5% | 0.63 | 0.45 |
| dcc_drift (X2, nominal) | ≤ 0.1% | 0.085 | 0.056 |
| dcc_disabled_clock (X2) | 25 to 75% | 50.8 | 45.1 |
| preset_error | ≤ 10 mV | 3.07 | 2.56 |
| preset_settle | ≤ 0.3 µs | 0.213 | 0.138 |
| divider_ratios | 0 | 0 | 0 |
| pfd_reset | 150 to 300 ps | 259.2 | 213.1 |
| lock_window | in, in, out, out | 1, 1, 0, 0 | 1, 1, 0, 0 |
| static_offset_trim | ≤ 20 ps | 16.2 | 2.37 |
| static_offset_code1 | ≤ 50 ps | 32.4 | 0.99 |
| pump_match | ≤ 5% | 0.57 | 0.88 |

Every block works at both crossings except the DCC's adjust range at ss and −40 °C. Before the duty loop was damped, its codes −15 to −11 read 53.0, 29.7, 39.1, 46.3 and 46.9% there (run X). On the drawn and damped core they read 42.6, 43.4, 43.7, 44.2 and 44.8%, monotonic but 0.6% short of 42% at code −15 (run X2), so the case stays open in `signoff/pending` (`crossing_dcc_adjust`).

## Open problems

- The oscillator still drifts by about 70 to 110 ppm over its first 300 ns after a start, with or without switched-out band capacitors, most likely while the floor-current filter recovers from the enable step. The loop bench measures the oscillator over the ten-cycle run's own window to allow for it.
- The band plate keepers cost about 7% of the top band (1719.8 MHz at tt, 1332.6 MHz at ss_hot_low, against at least 1200 MHz).
- The whole transistor run (`make loop-full`, run L) was made before the plates were held and had not settled within its 80 cycles, missing the lock and model agreement limits at ss_hot_low there. It has not been rerun.
- Four planted faults are wired: the pump unit current halved (caught by `bandwidth_n24`), the band bank bit order swapped (caught by `band_order`), the band search compare inverted (caught by the logic bench), and a missing gate via in the drawn integrator (caught by LVS in `signoff/dcc_core.toml`).
- Only the DCC's integrator and pump are drawn. The buffer, the DACs and every block of the PLL are schematics with estimated wire loads. The logic is placed and routed by the stock OpenROAD flow, and its layout is judged by the flow's own routing and antenna checks; the flow's `make lvs` fails as installed and is not run.

Everything that is not met or not built is listed in `signoff/pending`, which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, and the hierarchy files `divider.sp`, `dcc.sp`, `dcc_core.sp` and `ermdutysynth.sp` |
| `layout/` | the Magic scripts of the two drawn DCC cells, and the generator of their pictures |
| `rtl/` | the calibration and lock logic in SystemVerilog, and its lint script |
| `flow/` | the OpenROAD flow configuration of the logic, its constraints and its timing script, run by `benches/flow.py` |
| `bringup/` | the C++ bring-up code, its register header and its ctypes binding |
| `benches/` | ngspice decks and the command benches that `signoff` runs (`model.py` for the model and loop benches, `logic.py`, `reset.py`), `loop_full.py` with its own configuration for `make loop-full`; `benches/dev/` holds development decks that no row reads |
| `model/` | waveform, duty-cycle and spur measurement, the fitted parameters, the calibration rule, the linear loop model and the edge-by-edge model |
| `tests/` | pytest cases of the measurement, model and bring-up code, the cocotb logic bench (`tests/logic/`), the reset testbench, planted faults (`tests/faults/`); inputs in `tests/cases/`, among them the skewed-buffer patch of `make buffer-skew`, and the datasheet generator's and flow bench's tests |
| `doc/` | the datasheet `datasheet.rst`, generated by `datasheet.py` from its template `datasheet.in.rst` and a whole run's tables, the design review table, design failure notes, and plots with their generators (`plots/tuning.py`, `plots/lock.py`, `plots/phase_noise.py`, and `layout/plot.py` for the cells) |
| `signoff/` | the sign-off configurations of the IP (`ermdutysynth.toml`) and of the drawn DCC core (`dcc_core.toml`), the locked limits and the pending list |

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
| `vco_ring` | vctrl band3..0 en iref out | three current-starved inverters, a floor current from `iref` through a 12 kHz low-pass plus a degenerated V-to-I from vctrl, starving masters at the ring devices' own size, and a 4-bit binary MIM bank on each ring node (band 1111 is the fastest) whose switched-out bottom plates are held at their ring node by minimum PMOS keepers |
| `splitter` | in ckp ckn | complementary edges within 6.3 ps |
| `div_cell` | cin modin p cout modout | TSPC 2/3 cell with keepers for slow clocks |
| `div_ext` | modin ext modout | OR of cell 4's mode output and `ext` onto cell 3's mode input, which sets the ratios 8 to 15 |
| `dcc_integrator` | inp inn outp outn vcp vcn ibias | clocked differential pair into PMOS loads about 20% stronger than the tail, clamps, and a degenerated offset pair driven by vcp − vcn (vcp above vcn raises the duty) |
| `dcc_pump` | out dacp dacn en ibias vcp vcn | senses the output pin's average (40 kΩ and 0.1 pF) against vdd/2 from a res_high_po divider and integrates the difference on two 5 pF MIM capacitors with common-mode feedback; `en` low ties vcp and vcn together at vdd/2 and switches a 2.5 kΩ divider onto that reference, so that they settle within the correction-off case |
| `dcc_dac` | code3..0 ibias iout | 4-bit PMOS current DAC whose unit is a seventh of a V/R reference current (half vdd across six copies of the pump's XRD), 1.2 µA at tt |
| `out_buffer` | inp inn out | differential-to-CMOS stage and four inverters tapered by 3 into the 0.5 pF spine |

The hierarchy files `divider.sp` (ratio N = 16 + P with `ext` low, N = 8 + P[2:0] with `ext` high), `dcc.sp`, `dcc_core.sp` (the DCC without its DACs, for the drawn core's bench) and the whole IP `ermdutysynth.sp` instantiate these leaves only.

### Where the design departs from the plan

- The oscillator gain is about 380 to 440 MHz/V at 1200 MHz at tt, well above the planned 240 MHz/V. The binary band bank's top step and the corner spread of the small MIM units need the wider fine range to keep the overlap at ss_hot_low. The pump code therefore sits near 3 instead of 5 for a 1.7 MHz bandwidth.
- The DCC pump averages the output pin with an RC before its sense pair, instead of switching the pair with the pin. It still senses the pin alone against vdd/2. A directly switched pair was estimated (not simulated) to feed through 1 to 2 fC an edge against 8 fC of pump charge.
- The DCC pump's sense filter is 40 kΩ with 0.1 pF, half the resistance first designed. On the drawn core the integrators' output wiring raised the duty loop's gain, and with the longer filter the loop overshot by 5% of duty from start-up and rang for over 100 ns.
- The divider's range extension needs an OR gate that no planned leaf holds, so `div_ext` was added as a thirteenth leaf.
- The oscillator's starving masters run at the ring devices' own size (1:1), not 1:8, and its floor current passes a 12 kHz low-pass that a timer bypasses for 2 µs after enable. At 1:8 the masters' thermal noise reached the ring amplified eight times, and the jitter estimate read 19 ps at tt against the 12 ps limit. The oscillator now draws about 2.6 mW more than planned, and the whole IP about 12.2 mW at tt.

## Drawn cells

The two cells that set the duty, `dcc_integrator` and `dcc_pump`, are drawn. Each has one short Magic script in `layout/` that places the kit's own device generators and draws its wiring, and `make layout` writes their GDS to `build/gds/` (the GDS is not committed). The configuration `signoff/dcc_core.toml` (kind analog) checks them: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match by Magic and Netgen, and a capacitance-only extraction, whose netlist the `core` bench simulates at the three corners with five mismatch samples. The models configuration takes the same extracted netlists through the cells' `layout` keys, so the `dcc`, `dcc_adjust`, `model` and `loop` benches simulate the drawn cells. Their schematics carry no wire-load estimates.

| Cell | Size | Matching | Extracted wiring |
|---|---|---|---|
| `dcc_integrator` | 28.4 × 40.0 µm (1136 µm²) | clocked pair, offset pair with its split tails, and PMOS loads each in ABBA order with dummies at both ends; clamps mirrored about the centre line; outp and outn on tracks of equal span in every row | 143.8 fF in all; outp 32.34 fF, outn 32.18 fF |
| `dcc_pump` | 122.6 × 133.1 µm (16,318 µm²) | sense pair, loads with their diode, and common-mode pairs in common-centroid rows with dummies; each 5 pF capacitor four 25 µm MIM units, the two side by side as mirror images with equal routing to vcp and vcn; divider and common-mode resistors as matched bar pairs, the switched divider right of the sense-filter capacitor | 880 fF in all; vcp 274.2 fF, vcn 273.9 fF (mostly the MIM top plates' own wiring) |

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

Every row of the specification at the three corners, with its limit, margin and view, is in the datasheet `doc/datasheet.rst`, which `doc/datasheet.py` generated from run Z. In every run the two drawn DCC cells are simulated from their extracted layout and every other analog block is a schematic, so the DCC rows are figures of the extracted core with a schematic buffer, DACs and bias, and the other rows are schematic figures or model figures fitted to them at the same corner. The flow rows are figures of the routed logic.

| Run | What was run |
|---|---|
| Z | `bash .ci/run` on a clean clone of commit 198addc with an empty HOME: the Python tests, `make layout`, and `signoff run` whole on `signoff/dcc_core.toml` and `signoff/ermdutysynth.toml`. The datasheet and the plots `tuning.png`, `lock.png` and `phase_noise.png` are made from its bench folders |
| R | `signoff run --release signoff/ermdutysynth.toml` on a clean clone of commit c29f663, before the flow, the plate keepers and the V/R DAC, at low priority beside four other runs |
| P | `signoff sim signoff/ermdutysynth.toml flow`, three times on the flow configuration of commit 17cc0e0, with identical figures |
| V | `signoff sim signoff/ermdutysynth.toml vco` at the three corners once the plates were held, and a development deck that starts the ring at bands 0, 8 and 15 and measures its drift over 300 ns |
| Q | `signoff sim` of the `dcc_adjust` bench at the three corners and both crossings, and of the `dcc` bench (five samples at tt and ss_hot_low, nominal at ff_cold_high), with the V/R DAC |
| K | `signoff sim signoff/ermdutysynth.toml model loop` at the three corners with the plates held, before and after the correction sign was taken from its own run |
| L | `make loop-full` on the schematic DCC with floating plates: the whole transistor loop from preset through a phase step, at the three corners |
| M | `signoff sim signoff/ermdutysynth.toml dcc dcc_adjust` at the three corners on commit 72ecff9, with the earlier DAC mirrored from the constant-gm current |
| S | `make buffer-skew` on commit a7ff02d: the `dcc` bench at ss_hot_low and ff_cold_high, nominal and five samples, on a copy whose last buffer PMOS is cut from 110 to 64 µm. The DACs are at code 0 there, where every unit is steered to vss, so the V/R DAC leaves these cases as they were |
| D | `signoff sim signoff/ermdutysynth.toml dcc --samples 5` and `dcc_adjust` at tt on commit d60ebe8 (the switched divider of the disabled pump, before the enable inverter's PMOS was moved to the end of its row for nwell spacing), beside samples 1 and 2 of the same `dcc` run on the commit before it, and `signoff run signoff/dcc_core.toml` |
| X, X2, X3 | short benches at the two crossings of the corners: X (`make crossings`, every block's short bench) before the DCC was drawn and the plates held, X2 the `dcc_adjust` and `dcc` benches on the drawn core, X3 the `vco` bench with the plates held (on the blocks of commit 391466c) |

### Sign-off

Both configurations ended `SIGNOFF PASS` in run Z, which took 83 minutes against CI's aim of 30. `signoff/dcc_core.toml` passed DRC, LVS, extraction, its `core` bench and its layout fault, and `signoff/ermdutysynth.toml` met all 46 rows at every corner they name (spec 46 of 46) and caught its three planted faults. The slimmest margins in run Z are `dcc_drift` (0.0955% against 0.1% at tt sample 2, the correction-off case), `lock_frequency` at tt (165.2 against 200 ppm) and the flow's hold slack (0.051 ns). The stretch rows are printed and gate nothing: `jitter_stretch` reads 7.28, 8.33 and 5.76 ps at tt, ss_hot_low and ff_cold_high against 9 ps, and `duty_correction_wide` (input duty of 35 to 65%) reads 0.452, 0.436 and 0.399% against 1.5%.

Run R, the one release run (`--release`, where nothing may be open), ended `SIGNOFF FAIL`: lock PASS, faults PASS 2 of 2, spec 39 of 46. Three of the seven were the flow rows, which had no bench yet, and four were `dcc` bench rows whose runs did not finish within the bench's 15 minutes on the loaded machine. The `dcc` benches now have 30 minutes. The release run was not repeated on the present design.

### Logic flow (run P, and run Z)

The `flow` bench runs the logic through the stock OpenROAD flow on sky130_fd_sc_hd with the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty as its two corners, then times the routed block in one OpenSTA session per corner with its own extraction, maximum RC with the slow cells and minimum RC with the fast, with a 5% derate. The reference clock is 20 ns and the divider clock 3.21 ns. The window enable and the done toggle are held to 1.6 ns and the count to 10 ns, each as a max delay without clock latency. The flow's `make lvs` fails as installed and is not run.

| Figure | Value |
|---|---|
| worst setup slack, slow corner (`flow.setup_slack_ns`) | 0.502 ns, on the fb counter's increment |
| worst hold slack, fast corner (`flow.hold_slack_ns`) | 0.051 ns, a removal check from the fb reset synchroniser |
| routing and antenna violations after detailed routing (`flow.violations`) | 0 |
| standard cells | 2005 with 402 taps (204 flip-flops), 14,688 µm² on a 183 × 183 µm die |
| bench time | about 6.5 minutes on two cores |

### Whole transistor loop (make loop-full)

Run L runs the whole transistor IP from the preset state with a 150 ps start error for 45 reference cycles, then a 200 ps reference step and 35 cycles more. It was made before the band plates were held and has not been rerun. Its figures are taken over the last ten cycles, which end 35 cycles after the step.

| Figure | tt | ss_hot_low | ff_cold_high |
|---|---|---|---|
| start error (ps) | 146.5 | 150.0 | 143.7 |
| phase error, last ten cycles (ps) | 40.2 | **72.4 (misses 50)** | 32.8 |
| drift over the last ten cycles (ps a cycle) | 1.43 | 1.63 | 2.29 |
| frequency error (ppm) | 67.5 | 81.5 | 135.2 |
| model error (%) | 11.3 | **21.9 (misses 20)** | 7.6 |

That run had not settled when its window closed: the error still drifted by 1.4 to 2.3 ps a cycle, mostly from the floating plates' recovery after the oscillator's start. The loop rows of the datasheet come from the loop bench of run Z.

### Duty-cycle corrector

With the V/R DAC the adjust range is 40.20 to 60.40% at tt, 40.52 to 60.34% at ss_hot_low and 39.98 to 60.43% at ff_cold_high (run Z), and 40.47 to 60.57% at ss and −40 °C and 40.55 to 60.04% at ff, 125 °C and 1.71 V (run Q), with a smallest step of 0.47% or more. With the last buffer PMOS cut to 64 µm (design review case R5, about 21 ps of high-time loss at tt with correction off), the duty error stays within 1.117% at ss_hot_low and 0.875% at ff_cold_high over the nominal run and five samples (run S, limit 1.5%).

With correction off, the pump ties vcp and vcn to vcm and switches a 2.5 kΩ divider onto it, so the case settles well inside its 100 ns. In run D the correction-off case moves by at most 0.0029% over its last 20 ns at tt over five samples (0.0955% at sample 2 in run Z), and `dcc_drift`, now set by the 600 MHz case at 65% input (a wide case), reads 0.0094% at sample 3. The output duty with correction off spans 40.9 to 52.4% over the samples. The worst `duty_correction` at tt is 0.897% at sample 3 (0.539% in run Z). Without mismatch, an enabled case (1200 MHz, 40% input, a development deck on the extracted cells) moves by only 0.0015% at tt and 0.019% at ss_hot_low between the two layouts, so the sample figures are taken to differ because the added devices change the extracted pump's mismatch draws. The adjust range at tt is unchanged at 40.20 to 60.40%, with a smallest step of 0.570%. `signoff run signoff/dcc_core.toml` on commit 6498728 ended `SIGNOFF PASS` (DRC, LVS, extraction, the `core` bench and its layout fault), with a worst `core_duty_correction` of 0.859% at tt sample 2 over the three corners and five samples each.

### Crossings

| Row | Limit | ss, −40 °C, high R and C | ff, 125 °C, 1.71 V, low R and C |
|---|---|---|---|
| band_low_edge (X3) | ≤ 600 MHz | 176.4 | 501.4 |
| band_high_edge (X3) | ≥ 1200 MHz | **1179.6 (missed)** | 1843.4 |
| band_overlap (X3) | ≥ 10% | 46.0 | 34.4 |
| duty_adjust_low (Q) | ≤ 42% | 40.47 | 40.55 |
| duty_adjust_high (Q) | ≥ 58% | 60.57 | 60.04 |
| duty_adjust_monotonic (Q) | ≥ 0% | 0.47 | 0.51 |
| duty_correction (X2, nominal) | ≤ 1.5% | 0.53 | 0.31 |
| dcc_drift (X2, nominal) | ≤ 0.1% | 0.085 | 0.056 |
| preset_error (X) | ≤ 10 mV | 3.07 | 2.56 |
| preset_settle (X) | ≤ 0.3 µs | 0.213 | 0.138 |
| divider_ratios (X) | 0 | 0 | 0 |
| pfd_reset (X) | 150 to 300 ps | 259.2 | 213.1 |
| lock_window (X) | in, in, out, out | 1, 1, 0, 0 | 1, 1, 0, 0 |
| static_offset_trim (X) | ≤ 20 ps | 16.2 | 2.37 |
| static_offset_code1 (X) | ≤ 50 ps | 32.4 | 0.99 |
| pump_match (X) | ≤ 5% | 0.57 | 0.88 |

The plate keepers cost about 7% of the top band at every corner, and at ss and −40 °C the top band now falls 1.7% short of 1200 MHz (run X3), so the case is open in `signoff/pending` (`crossing_band_high_edge`). A 6% smaller V-to-I degeneration raised it only to 1192.4 MHz. The X2 duty figures were made with the earlier DAC, whose code 0 steers every unit to vss as the V/R DAC does.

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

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

Every leaf block is one file in `spice/`, a hand-written subcircuit whose devices carry their junction areas, estimated wire loads and the reason for each size. Digital controls are static CMOS levels. Every bias input is a current sourced by `bias_cgm` into a diode-connected NMOS in the receiving block.

| Block | Ports | Function |
|---|---|---|
| `bias_cgm` | pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn vlo vmid vhi | constant-gm core on res_high_po with a start-up that acts after every release of `pd`, two V/R currents (vdd/2 across res_high_po) for the oscillator and the pump, and the preset ladder at 0.25, 0.5 and 0.75 of vdd, each tap through its own follower |
| `refbuf` | in out | two inverters that square the reference |
| `pfd` | ref fb rst up upb dn dnb inwin | two static resettable flip-flops with an AOI reset (150 to 300 ps), make-before-break pump drives, and `inwin` from two samples taken 1.2 ns after ref and after fb |
| `cp` | up upb dn dnb en icp3..0 iref out | current-steering pump, 10 µA unit cells, dummy node held at the output by a rail-to-rail unity-gain amplifier |
| `loop_filter` | vctrl preset_en preset_sel1..0 vlo vmid vhi | R = 20 kΩ, C1 = 22 pF, C2 = 0.8 pF, and transmission gates that preset vctrl and C1 from one ladder tap |
| `vco_ring` | vctrl band3..0 en iref out | three current-starved inverters, a floor current from `iref` plus a degenerated V-to-I from vctrl, and a 4-bit binary MIM bank on each ring node (band 1111 is the fastest) |
| `splitter` | in ckp ckn | complementary edges within 6.3 ps |
| `div_cell` | cin modin p cout modout | TSPC 2/3 cell with keepers for slow clocks |
| `div_ext` | modin ext modout | OR of cell 4's mode output and `ext` onto cell 3's mode input, which sets the ratios 8 to 15 |
| `dcc_integrator` | inp inn outp outn vcp vcn ibias | clocked differential pair into PMOS loads about 20% stronger than the tail, clamps, and a degenerated offset pair driven by vcp − vcn (vcp above vcn raises the duty) |
| `dcc_pump` | out dacp dacn en ibias vcp vcn | senses the output pin's average (80 kΩ and 0.1 pF) against vdd/2 from a res_high_po divider and integrates the difference on two 5 pF MIM capacitors with common-mode feedback; `en` low ties vcp and vcn together at vdd/2 |
| `dcc_dac` | code3..0 ibias iout | 4-bit PMOS current DAC, 1.4 µA a code step |
| `out_buffer` | inp inn out | differential-to-CMOS stage and four inverters tapered by 3 into the 0.5 pF spine |

The hierarchy files `divider.sp` (ratio N = 16 + P with `ext` low, N = 8 + P[2:0] with `ext` high), `dcc.sp` and the whole IP `ermdutysynth.sp` instantiate these leaves only.

### Where the design departs from the plan

- The oscillator gain is about 440 MHz/V at 1200 MHz at tt, twice the planned 240 MHz/V. The binary band bank's top step and the corner spread of the small MIM units need the wider fine range to keep the overlap at ss_hot_low. The pump code therefore sits near 3 instead of 5 for a 1.7 MHz bandwidth.
- The DCC pump averages the output pin with an RC before its sense pair, instead of switching the pair with the pin. It still senses the pin alone against vdd/2. A directly switched pair was estimated (not simulated) to feed through 1 to 2 fC an edge against 8 fC of pump charge.
- The divider's range extension needs an OR gate that no planned leaf holds, so `div_ext` was added as a thirteenth leaf.

## Getting started

You need the machine's tools (ngspice, the SKY130 PDK under `$PDK_ROOT`) and the sign-off command `signoff`, which this project needs and does not contain. With `make` installed (`.ci/run` installs it), two commands set up and test a fresh checkout:

```
make setup
make test
```

`make test` runs the Python tests, prints the open items in `signoff/pending`, and runs `signoff run signoff/ermdutysynth.toml` whole. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list. While designing, run one bench at one corner, for example `signoff sim signoff/ermdutysynth.toml vco --corner tt`.

## Results

Every figure below is a schematic figure: no block is drawn yet. Each names the run that made it.

| Run | What was run |
|---|---|
| A | `bash .ci/run` on a clean clone of commit 2461ebd: every bench at tt, ss_hot_low and ff_cold_high, five mismatch samples for `duty_correction` |
| B | `signoff sim signoff/ermdutysynth.toml loop --corner tt,ss_hot_low,ff_cold_high` on commit fe64f19, which starts the loop at its measured static offset; the ff_cold_high run was ended before its time-out, its oscillator operating point not converged after 70 minutes |
| C | `signoff sim signoff/ermdutysynth.toml vco` at each of the three corners, with the ring held stopped through each operating point (commit of this landing) |

Run A's `vco` deck kept the ring running through each operating point, which did not converge at ff_cold_high, so the band rows come from run C; run A's tt and ss figures were within 0.6% of run C's. Run A's loop bench used a reference aligned to the first divider edge and gave the same lock figures at tt within 1.2 ps (phase error 17.8 ps, 3.3 ppm, 9.03 mW).

The loop bench measures, at each corner, the band that the start-up search would pick, the oscillator gain at the lock voltage, the pump current at the chosen code, R, C1 and C2 from an AC fit of the filter, and the static phase offset of the PFD and pump. At tt it picks band 13, locks at 0.897 V with 434 MHz/V, and uses code 3 (29.9 µA) for a 1.67 MHz model bandwidth with 62.3° of phase margin. At ss_hot_low it picks band 14 (1.009 V, 385 MHz/V). The run at tt took 97,948 time points and 2,532 CPU seconds (run B); run A's took 2,676 s.

| Row | Figure | Limit | tt | ss_hot_low | ff_cold_high | Run |
|---|---|---|---|---|---|---|
| band_low_edge | `vco.f_low_mhz` | ≤ 600 MHz | 325.0 | 241.7 | 503.9 | C |
| band_high_edge | `vco.f_high_mhz` | ≥ 1200 MHz | 1863.7 | 1469.2 | 2489.2 | C |
| band_overlap | `vco.overlap_pct` | ≥ 10% | 44.6 | 46.4 | 40.2 | C |
| lock_start | `loop.start_error_ps` | ≥ 100 ps | 335 | 698 | not run | B |
| lock_typical | `loop.phase_error_ps` | ≤ 50 ps | 16.7 | | | B |
| lock_typical_frequency | `loop.freq_error_ppm` | ≤ 200 ppm | 1.93 | | | B |
| lock | `loop.phase_error_ps` | ≤ 50 ps | 16.7 | **129.9 (missed)** | not run | B |
| lock_frequency | `loop.freq_error_ppm` | ≤ 200 ppm | 1.93 | 17.0 | not run | B |
| reference_spur | `loop.spur_dbc` | ≤ −35 dBc | −65.1 | −68.0 | not run | B |
| power | `loop.power_mw` | ≤ 20 mW | 9.03 | | | B |
| model_agreement | `loop.model_error_pct` | ≤ 20% | **57.2 (missed)** | **164 (missed)** | not run | B |
| duty_correction | `dcc.duty_error_pct`, worst of 5 samples | ≤ 1.5% | 0.708 | 0.627 | 0.665 | A |
| duty_correction_wide (stretch) | `dcc.duty_error_wide_pct`, nominal | ≤ 1.5% | 0.447 | 0.352 | 0.494 | A |
| duty_adjust_low | `dcc_adjust.duty_low_pct` | ≤ 42% | 39.02 | 37.03 | 40.58 | A |
| duty_adjust_high | `dcc_adjust.duty_high_pct` | ≥ 58% | 61.54 | 64.09 | 59.82 | A |
| duty_adjust_monotonic | `dcc_adjust.step_min_pct` | ≥ 0% | 0.677 | 0.721 | 0.540 | A |

The project's own rows hold cases found in the plan and in the blocks:

| Row | Figure | Limit | tt | ss_hot_low | ff_cold_high | Run |
|---|---|---|---|---|---|---|
| preset_error | `preset.preset_error_mv` | ≤ 10 mV | 3.27 | 1.92 | 2.02 | A |
| preset_settle | `preset.preset_settle_us` | ≤ 0.3 µs | 0.158 | 0.222 | 0.114 | A |
| dcc_disabled_clock | `dcc.off_duty_pct`, nominal | 25 to 75% | 49.4 | 50.8 | 46.8 | A |
| divider_ratios | `divider.ratio_errors`, N = 8 to 31 | 0 | 0 | 0 | 0 | A |
| pfd_reset | `pfd.reset_pulse_ps` | 150 to 300 ps | 205.7 | 264.5 | 163.2 | A |
| lock_window | `pfd.inwin` at ±0.5 ns and ±5 ns | in, in, out, out | 1, 1, 0, 0 | 1, 1, 0, 0 | 1, 1, 0, 0 | A |
| pump_match | `cp.mismatch_pct` | ≤ 5% | 0.46 | 0.97 | 0.71 | A |

Other figures of run A: pump net charge at zero phase error with the real PFD (`cp.qnet_fc`) −0.53, −2.46 and −0.36 fC at code 5; divider power at 1200 MHz 0.29 mW at tt.

Development runs at the crossings of the corners (not CI, development decks of each block with the bias stand-ins noted in the failure notes): the oscillator covers 188 to 1384 MHz with 37.2% overlap at ss and −40 °C with high R and C, and 470 to 1990 MHz with 40.7% at ff and 125 °C, 1.71 V; the duty error is 0.58% and 0.27%, the adjust range 40.2 to 61.7% and 37.5 to 62.6%; the divider counts every ratio at 1.7 and 2.3 GHz; the preset error is 3.05 and 2.54 mV. `make crossings` repeats these on the final netlists and has not been run yet.

## Open problems

- The PFD and pump deliver a net charge at zero phase error, so the loop settles with the divider lagging: about 17 ps at tt, but 130 ps at ss_hot_low, which misses the `lock` row there. The charge balance of the pump switches and the PFD drive edges must be trimmed.
- The loop has not settled from its start when the phase step comes at 0.1 µs (130 ps of error at tt), so the comparison with the linear model reads 57%.
- The whole-loop deck's operating point does not converge at ff_cold_high, so the loop bench stops there. The `vco` bench was moved to a stopped-ring operating point, and the loop bench must follow.
- One loop run takes 41 to 45 CPU minutes, over the 30 minutes that allow a single run. The two-run fallback is not built.

Everything that is not met or not built is listed in `signoff/pending`, which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, and the hierarchy files `divider.sp`, `dcc.sp` and `ermdutysynth.sp` |
| `benches/` | ngspice decks and the loop bench script that `signoff` runs; `benches/dev/` holds development decks that no row reads |
| `model/` | waveform, duty-cycle and spur measurement, and the linear loop model |
| `tests/` | pytest cases of the measurement code; inputs in `tests/cases/` |
| `doc/` | design review table and design failure notes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |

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

You need the machine's tools (ngspice, the SKY130 PDK under `$PDK_ROOT`) and the sign-off command `signoff`, which this project needs and does not contain. Two commands set up and test a fresh checkout:

```
make setup
make test
```

`make test` runs the Python tests, prints the open items in `signoff/pending`, and runs `signoff run signoff/ermdutysynth.toml` whole. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list. While designing, run one bench at one corner, for example `signoff sim signoff/ermdutysynth.toml vco --corner tt`.

## Results

RESULTS_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, and the hierarchy files `divider.sp`, `dcc.sp` and `ermdutysynth.sp` |
| `benches/` | ngspice decks and the loop bench script that `signoff` runs; `benches/dev/` holds development decks that no row reads |
| `model/` | waveform, duty-cycle and spur measurement, and the linear loop model |
| `tests/` | pytest cases of the measurement code; inputs in `tests/cases/` |
| `doc/` | design review table and design failure notes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |

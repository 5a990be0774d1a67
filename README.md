# ermdutysynth

ermdutysynth is a clock synthesizer IP for the clock-distribution die of a serial link chip, in SKY130 at 1.8 V ±5% from −40 to 125 °C. It multiplies a 50 MHz reference by an integer N from 12 to 24 (600 to 1200 MHz in 50 MHz steps) with a loop bandwidth of 1 to 3 MHz, and a cascaded-integrator duty-cycle corrector (DCC) holds the output at 50% or sets it anywhere from 42 to 58%, because both clock edges are used downstream.

The loop is an integer-N charge-pump PLL. A three-stage current-starved ring oscillator with sixteen MIM bands runs at the output frequency, and a cross-coupled splitter gives complementary edges to a four-cell TSPC 2/3 divider and to the DCC. The DCC is a pair of matched differential integrators whose edge rates are shifted by a differential DC current, with a charge-pump integrator that senses the output pin's own duty against vdd/2 and feeds it back. Two 4-bit DACs offset that charge pump to set the duty from a signed code. Every analog block is a hand-written transistor subcircuit on the kit's nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1.

```
 ref ─► refbuf ─► pfd ─► cp (4-bit Icp) ─► loop_filter ─vctrl─► vco_ring (4-bit bands) ─► splitter ─ckp/ckn─► dcc_integrator ─► dcc_integrator ─► out_buffer ─► out
                   ▲                         ▲ preset (vlo/vmid/vhi)                          │                                  ▲ vcp/vcn                 │
                   └───── fb ◄── divider (4 × div_cell, 8..31) ◄──────────────────────────────┘                                  └── dcc_pump ◄ dcc_dac ×2 ◄┘
 bias_cgm (constant-gm and V/R references, start-up, ladder followers) ─► every block
```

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

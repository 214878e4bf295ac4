# adamant-tick

adamant-tick is an integer-N hybrid PLL for a SKY130 system on chip. It makes the chip's
0.8 to 1.2 GHz clock from a 50 MHz reference with N = 4P + S from 16 to 24. The proportional
path is analog: a tri-state PFD drives a charge pump into a res_high_po resistor, and the
voltage on the ring's control node moves the ring current at once. The integral path is
digital: a symmetric sense flop reads which edge came first, and logic clocked by the
reference integrates that sign into an 8-bit current DAC. Band, range, DAC code and divider
ratio are digital state, which is what will make relock after a reference dropout fast.

```
 ref_clk ──┬──────────────────────────────► logic (REF domain) ──► range, band, code, park, fb_rst, N
           │                                     ▲ early (captured on REF fall)      │
           └─► PFD ─┬─► sense flop ──────────────┘                                   │
               ▲    └─► CP ─► Rp ║ Cr ─► vctrl ─┐                                    ▼
               │                                ├─► ring ◄── DAC ◄── code
               │            bias ─► RC ─► iring ┘   │ ▲ band, range
               │                                    ├──────► outbuf ──► clk_out
               └─ retime(ring) ◄ retime(pre) ◄ counters ◄ 4/5 prescaler ◄┤
                                                                └─► div32 ──► monitor
```

## 1. Results

RESULTS_TABLE

## 2. Running it

Two commands set up a fresh machine and run the main job, the transistor loop at the
typical corner with N = 20, which prints its figures:

    make setup loop

The tests that CI runs (pytest, then the whole sign-off, then the open items) are run by

    make check

and `.ci/run` installs what it needs and then runs `make check`.

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It runs every bench of `signoff/pll.toml` at the typical, slow and fast
corners and holds each figure to the specification's limits in `signoff/pll.limits.toml`.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, the list of rows not met and parts
not built yet, which CI prints.

Other targets: `make ring` (tuning curves at tt), `make tables` (gm/ID and inverter delay
tables for sizing, written to `build/tables`), `make plots` (tuning curves and lock
transient under `doc/`), `make sweep-detector` (the sense flop's resolution over a REF to FB
offset of +-10 ps).

## 3. Simulation time

TIMING_TEXT

## 4. Layout of the repository

| Folder       | Contents                                                                 |
|--------------|--------------------------------------------------------------------------|
| `spice/`     | one hand-written subcircuit a block, and `pll_top.spice` above them      |
| `rtl/`       | synthesisable SystemVerilog of the logic                                 |
| `benches/`   | ngspice decks and command benches that signoff runs                      |
| `pll/`       | measurement code (edges, edge error, frequency, spur) and the raw reader |
| `tools/`     | gm/ID and delay sweep, plots                                             |
| `tests/`     | pytest tests, logic testbenches under `tests/rtl/`                       |
| `signoff/`   | sign-off configuration, the locked limits and the open items             |
| `doc/`       | datasheet, design review, design faults and plots                        |

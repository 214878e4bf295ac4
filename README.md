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

From the whole sign-off run `signoff run signoff/pll.toml` (signoff 1.6c) of 2026-12-20,
schematic netlists:

| Row              | Limit        | Figure (worst)  | Run: bench, condition of the worst value, netlist    |
|------------------|--------------|-----------------|------------------------------------------------------|
| lock_typical     | <= 100 ps    | 24.5 ps         | loop, tt, schematic                                  |
| lock_corners     | <= 100 ps    | 24.5 ps         | loop, tt (ss 22.9, ff 12.4), schematic               |
| ref_spur         | <= -30 dBc   | -57.3 dBc       | loop, ff (tt -71.9, ss -63.5), schematic             |
| range_low        | <= 0.8 GHz   | 0.749 GHz       | ring, tt 1.71 V 125 C, schematic                     |
| range_high       | >= 1.2 GHz   | 1.379 GHz       | ring, ff 1.71 V 125 C, schematic                     |
| band_overlap     | >= 25 %      | 106 %           | ring, ss 1.71 V 125 C, schematic                     |
| band_ceiling     | <= 2.4 GHz   | 1.755 GHz       | ring, ss 1.89 V -40 C, schematic                     |
| dac_monotonic    | >= -0.9 LSB  | -0.44 LSB       | dac, tt, 10 mismatch samples, fixed seeds, schematic |
| static_phase     | <= 50 ps     | 28.0 ps         | detector, tt, 20 mismatch samples, fixed seeds, schematic |
| static_phase_corners | <= 50 ps | 0.1 ps         | detector, tt, ss, ff (within the search's 0.2 ps step), schematic |
| feedback_count   | 0 periods    | 0               | dividers, tt, ss, ff at 2.2 GHz, schematic           |
| monitor_divider  | 32           | 32              | dividers, tt, ss, ff, schematic                      |
| bias_start       | <= 2 us      | 1.31 us         | bias, ss (ff 1.10, tt 1.20), schematic               |
| model_agreement  | <= 20 %      | not measured    | open: the loop model is not built yet                |
| power, cold_lock, relock, jitter | | not measured | open: no bench yet (see `signoff/pending`)        |
| monitor_error, logic_* |         | not measured    | open: the logic bench and the flow are not built yet |

All figures come from that one run, on the circuits and benches of this commit; no layout is
drawn yet. Each row names its bench and the condition of its worst value. Corners: tt 1.80 V
27 C; ss 1.71 V 125 C with high resistors and capacitors; ff 1.89 V -40 C with low ones. The
ring rows run at ss, tt and ff, each at 1.71 and 1.89 V and at -40 and 125 C (12
conditions).

The loop bench starts from preset codes found by its own tuning runs at that corner, with
the reference 1 ns late on the first edge after realignment, and runs 0.8 us. The first
FB - REF edge errors of that run were -0.83 ns (tt), -1.30 ns (ss) and -0.98 ns (ff), FB
early as the late reference makes it; the largest error over the last 16 reference cycles
is the figure above. The dividers bench also prints
`late_step_miscounts`, the same N steps taken in the half-cycle where the prescaler takes
the swallow count: 1 at ss, listed in `signoff/pending`.

## 2. Running it

Two commands set up a fresh machine and run the main job, the transistor loop at the
typical corner with N = 20, which prints its figures:

    make setup loop

It takes about half an hour on one core (tuning, a parked run and 0.8 us of closed loop).
`signoff sim` itself ends with status 1 while a row of the bench has no value
(model_agreement waits for the loop model), so `make loop` takes its status from the
lock_typical row: 0 when it is met, non-zero on a miss, a crash or a missing line.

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

The closed loop on transistors is the longest run. It holds about 600 MOSFETs (with the
kit cells that meet the logic) and the dividers' fast edges, at a fixed 20 ps maximum step.
A 110 ns run of the whole loop (from the operating point to two reference periods after
realignment, the bench's parked run) took 2.4 CPU minutes at tt and 3.5 at ff (hand runs of
`benches/loop.py --parked` on 2026-12-20, on the ring before its starving devices were cut);
these timings set the loop bench's form. In the whole sign-off run of
2026-12-20, with every bench sharing the eight cores, a loop corner took:

| Corner | Tuning | Parked run | 0.8 us closed loop | Whole corner |
|--------|--------|------------|--------------------|--------------|
| tt     | 0.5    | 3.2        | 24.7               | 28.5 minutes |
| ss     | 0.5    | 2.7        | 20.9               | 24.1 minutes |
| ff     | 0.7    | 4.3        | 30.5               | 35.5 minutes |

ff is over the 30-minute bound, where the specification asks for its two-run form. That
form needs the fitted loop model, which is not built yet, so ff still runs whole on
transistors; this stands in `signoff/pending` (loop_two_run_form). The whole sign-off took
43 minutes of wall time for its specification rows, above the 30-minute aim of CI.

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

# adamant-tick

adamant-tick is an integer-N hybrid PLL for a SKY130 system on chip. It makes the chip's
0.8 to 1.2 GHz clock from a 50 MHz reference with N = 4P + S from 16 to 24. The proportional
path is analog: a tri-state PFD drives a charge pump into a res_high_po resistor, and the
voltage on the ring's control node moves the ring current at once. The integral path is
digital: a symmetric sense flop reads which edge came first, and logic clocked by the
reference integrates that sign into an 8-bit current DAC. Band, range, DAC code and divider
ratio are digital state, which is what makes relock after a reference dropout fast: the loop
holds them through the dropout and only has to settle its phase when the reference returns.

```
 ref_clk ──┬─────────────────────────────────────► logic (REF domain) ──► range, band, code, park, fb_rst, N, ref_en
           │                                        ▲ ref_gated   ▲ early (captured on REF fall)   │
           │      ┌──────────┐ ─────────────────────┘             │                                │
           └────► │ ref gate │  ref_pfd ┌─────┐                   │                                │
       ref_en ──► │ and twin │ ───────► │ PFD │ ─┬─► sense flop ──┘                                │
          fb ───► │          │ ───────► │     │  └─► CP ─► Rp ║ Cr ─► vctrl ─┐                      ▼
          ▲       └──────────┘  fb_pfd  └─────┘                             ├─► ring ◄── DAC ◄── code
          │                                   bias ─► RC ─► iring ──────────┘   │ ▲ band, range
          │                                                                     ├──────► outbuf ──► clk_out
          └─ retime(ring) ◄ retime(pre) ◄ counters ◄ 4/5 prescaler ◄────────────┤
             fb also feeds the search counter and loss detector (FB domain)     └─► div32 ──► monitor (MON domain)
```

## 1. Results

Every figure is from the clean-clone `.ci/run` of commit e2550ac on 2026-12-24 (section 6); those of df49e20 and 35809f8, whose circuits are the same (the later commits change comments of the PFD's netlist and the cycles bench), gave the same figures.

| Row                   | Limit        | Figure (worst)   | Bench and condition of the worst value (others)           | Source     |
|-----------------------|--------------|------------------|-----------------------------------------------------------|------------|
| range_low             | <= 0.8 GHz   | 0.585 GHz        | ring, ff 1.89 V 125 C, range that N = 16 gets (12 conditions) | extracted ring, schematic bias and DAC |
| range_high            | >= 1.2 GHz   | 1.323 GHz        | ring, ss 1.71 V -40 C, range that N = 24 gets             | as above   |
| band_overlap          | >= 25 %      | 102 %            | ring, ss 1.71 V 125 C                                     | as above   |
| band_ceiling          | <= 2.4 GHz   | 1.867 GHz        | ring, ff 1.89 V 125 C, fastest range that any N gets      | as above   |
| dac_monotonic         | >= -0.9 LSB  | -0.63 LSB        | dac into the parked ring, every range, tt, 10 mismatch samples | schematic DAC, extracted ring |
| static_phase          | <= 50 ps     | 25.6 ps          | detector with the reference gate block and the top's loads, tt, 20 mismatch samples | schematic; the gate's kit cells from their plain netlists (see detector_cycles_balance) |
| static_phase_corners  | <= 50 ps     | 0.77 ps          | detector, ss (tt 0.06, ff 0.13)                           | schematic  |
| feedback_count        | 0 periods    | 0                | dividers at 2.2 GHz, tt, ss, ff                           | schematic  |
| monitor_divider       | 32           | 32               | dividers, tt, ss, ff                                      | schematic  |
| bias_start            | <= 2 us      | 1.57 us          | bias, ss 1.71 V -40 C (tt 1.39, ff 1.27), 5 points a corner | schematic |
| lock_typical          | <= 100 ps    | 7.7 ps           | loop, tt: settling run                                    | model with transistor gate, PFD, pump and bias; ring fitted to the extracted ring |
| lock_corners          | <= 100 ps    | 21.6 ps          | loop, ff (tt 7.7, ss 8.0): settling run                   | as above   |
| model_agreement       | <= 20 %      | 5.3 %            | loop, ff (tt 5.1, ss 3.0): lock run against the model     | extracted ring, schematic others, and model |
| ref_spur              | <= -30 dBc   | -41.1 dBc        | loop, ss (tt -43.4, ff -42.5): lock run's last 4 cycles   | extracted ring, schematic others |
| power                 | <= 14 mW     | 6.61 mW          | power, tt, 1.2 GHz in lock, analog blocks                 | extracted ring, schematic others |
| cold_lock             | <= 20 us     | 12.67 us         | model, ss, worst of N = 16 to 24 (tt 11.97, ff 12.33)     | model fitted to the extracted ring |
| relock                | <= 2 us      | 0.64 us          | model, ss, worst of N = 16 to 24 (tt 0.62, ff 0.62); stretch 1 us met | as above |
| jitter                | <= 12 ps     | 9.62 ps          | model, ff (tt 8.43, ss 6.41); stretch 10 ps met           | model estimate, as above |
| bandwidth             | 1.75 to 3.25 MHz | 2.04 to 2.69 MHz | model, N = 20: ss 2.04, tt 2.55, ff 2.69                  | model fitted to the extracted ring |
| supply_step           | <= 100 ps    | **1062 ps, not met** | supply, ss (tt 532, ff 610): model through a 20 mV pulse in TRACK (`signoff/pending`) | model fitted on transistors, extracted ring |
| supply_lock           | 0 drops      | **1 at ss, not met** | supply, ss (tt 0, ff 0) (`signoff/pending`)           | as above   |
| supply_pushing, stretch | <= 0.05 %/% | 1.26 %/%, not met | supply, ss (tt 0.81, ff 0.74): static points of ring, bias and DAC | extracted ring, schematic bias and DAC |
| monitor_error         | <= 0.25 %    | 0.071 %          | logic, 0.8 to 1.2 GHz, 4 phases                           | logic bench |
| logic_bench           | 0 checks     | 0                | logic, 131 cases and 9 of the self-test, three listed misses | logic bench |
| logic_reset           | 0 outputs    | 0                | logic, Icarus, 30 reset lengths and phases, every address | logic bench |
| logic_routed          | 0            | 0                | flow, routing and antenna violations                      | stock OpenROAD flow |
| logic_setup           | >= 0 ns      | +0.302 ns        | flow, worst of the slow and fast corners, 5% derate       | as above   |
| logic_hold            | >= 0 ns      | +0.141 ns        | flow, as above                                            | as above   |
| logic_power           | <= 2 mW      | 1.53 mW          | flow, tt, in lock, early toggling every other cycle, the four clock gates closed | as above |
| stray_recovery        | <= 1 period  | 1                | dividers, ff (tt 0, ss 0), counter started in each unused state at N = 16, 20, 24 | schematic |
| stray_miscounts       | 0 periods    | 0                | dividers, tt, ss, ff                                      | schematic  |
| realign_count         | 0 releases   | 0                | dividers, tt, ss, ff, N changed only under reset          | schematic  |
| output_no_runt        | >= 333 ps    | 400 ps           | outbuf, ff (tt 403, ss 410), out_en across a high phase at 1.2 GHz | schematic |
| output_no_runt_fastest | >= 90 %     | 99.0 %           | outbuf_fast, ss (tt 99.7, ff 99.8), out_en within 10 as of the sampling point at 1.81 GHz | schematic |
| dac_monotonic_corners | >= -0.9 LSB  | -0.18 LSB        | dac, ss (tt -0.12, ff -0.10), every range, 5 points a corner | schematic DAC, extracted ring |
| range_low_drift       | <= 0.8 GHz   | 0.696 GHz        | ring, ff 1.71 V 125 C, range that N = 16 gets at -40 C     | extracted ring, schematic bias and DAC |
| range_high_drift      | >= 1.2 GHz   | 1.323 GHz        | ring, ss 1.71 V -40 C, range that N = 24 gets at 125 C     | as above   |
| range_cover_margin    | >= 0 %       | 10.2 %           | ring, ss 1.71 V -40 C, N = 24 on range 3 (tt 14.2, ff 12.2), every N and both temperature ends | as above |
| detector_reset_clears | 0 cycles     | 0                | detector_cycles, tt, 20 mismatch samples, UP or DN high at mid-cycle in 48 swept cycles | schematic, kit cells extracted from their layouts |
| detector_reset_clears_corners | 0 cycles | 0            | detector_cycles, tt, ss, ff                               | as above   |
| detector_cycles_balance | <= 50 ps   | 34 ps            | detector_cycles, tt sample 11, 20 mismatch samples, midpoint of the sign's up and down thresholds | as above |
| detector_cycles_spread | -50 to 50 ps | -42 to 39 ps    | detector_cycles, tt, mean plus and minus 3 sigma (so sigma 13.4 ps) | as above |
| detector_cycles_balance_corners | <= 50 ps | 0 ps       | detector_cycles, tt, ss, ff (4 ps steps)                  | as above   |
| detector_hysteresis   | <= 12 ps     | 4 ps             | detector_cycles, tt, 20 mismatch samples (one step)       | as above   |

The commit after e2550ac changes only documents (README, `doc/electrical.rst` from that run,
`doc/failures.rst`) and the text of `signoff/pending`. The plots in `doc/` are from the run of dcc3eff, whose
analog blocks are those of e2550ac but for the pump's own range inputs at the top and the PFD,
which then had the kit's flops.

The Source column says which figures come from the extracted ring. The datasheet
(`doc/datasheet.rst`) gives every row per corner with its source, the loop's bandwidth and
phase margin, power by block, jitter by source, the register map and the area.

The goal total_power_mw (analog and logic power, at most 14 mW) is 8.14 mW. The drawn ring's
own configuration, `signoff/ring.toml`, gave SIGNOFF PASS in the same run: zero DRC errors
(the kit's KLayout deck and Magic's full rules), an LVS match, the layout fault caught by LVS,
drawn_range_high (at least 1.2 GHz) on the extracted netlist at tt, ss and ff, and an area of
30 982 um2 (213.4 x 145.2 um). Its 12 runs of the ring bench in `signoff/pll.toml` give the
first four rows above and the three rows of the range at the other temperature end.

The verdict for `signoff/pll.toml` was SIGNOFF OPEN and `.ci/run` exited 0: spec 41 of 43
(supply_step and supply_lock stand in `signoff/pending` with their attempts and best figures),
three faults caught, and the supply fault listed in `signoff/pending` because supply_lock
misses at ss without it. Only SIGNOFF PASS is signed off. The ring follows its supply by 0.7
to 1.3 %/%, because its starving PMOS works as a resistor, so a 20 mV step leaves 0.5 to 1.1 ns
of error until the integral path has walked it out; three attempts at supply rejection failed
on this ring's headroom (`doc/failures.rst`, section 10). A regulated ring rail is planned in
the design review's section 7, whose review gave eight findings that would each fail a row;
the first schematic runs of a rail block are in `doc/failures.rst`, section 11, and the rail
stands in `signoff/pending` (regulated_rail) as not built. The drawn detector and prescaler stand in `signoff/pending` as not
built. A release run was not made on this commit; the last one (clean clone of 9612003,
2026-12-22) gave SIGNOFF FAIL with the then unbuilt supply rows.

The last fifteen rows are the project's own, and supply_pushing is a stretch row that gates
nothing. Corners: tt 1.80 V 27 C; ss 1.71 V 125 C with high
resistors and capacitors; ff 1.89 V -40 C with low ones. The ring, bias and dac rows also run
at 1.71 and 1.89 V and at -40 and 125 C at each corner.

The loop bench uses the specification's two-run form at every corner, because the whole
transistor loop took 24 to 36 minutes a corner on an idle machine and up to twice that on a
shared one. Its settling run has the Verilog-A ring and the XSPICE dividers fitted at the
corner, with the transistor bias, reference gate, PFD, sense flop and pump, and starts from the preset codes
with the reference 1 ns late, and runs for 1.6 us; settled error is the largest REF to FB
edge error of its last 16 cycles. Its lock run is ten reference cycles on transistors alone,
started in lock, with the reference stepped 1 ns late at the third: every feedback period
held exactly N ring cycles and every correction had the right sign at every corner.
model_agreement is the largest difference between the lock run's edge errors after that step
and the model's, as a share of the step. The spur is read over the lock run's last 4 cycles,
which still hold the step's tail, so it errs high; the whole transistor runs below gave -51
to -67 dBc.

## 2. Ring layout

The ring and its band bank are the one drawn block. `layout/ring.py` draws them with gdstk
into `build/gds/ring.gds` (`make layout`, which also extracts and folds the netlist below);
the GDS is built, never committed. The drawing, pictured in `doc/ring_layout.png`, has three
parts:

- the core at the left: the range decode, the 1 um by 1 um mirror fingers of the input diode
  and the range legs (diode rows interleaved with the leg rows), the range switches, the
  transconductor and the sum node, a PMOS region over an NMOS region;
- the three stages side by side, each a PMOS row (starving device, inverter, output buffer)
  over an NMOS row, drawn alike, each with its bank of 15 MIM units below it;
- met4 lines: the supplies and the bias nets over the stages, and the three ring nodes
  between the stages and the banks, each between vss shields.

Every transistor is a row of fingers. Sources and drains rise on met1 straps to met2 buses
below the row, gates reach met2 buses above it, and the buses run out to a channel of met3
tracks, one a net. Each region lies in a contacted guard ring with a tap strip between every
two rows. A bank unit is a 2.2 um MIM with its own 1 um switch below it. In each 3 x 5 array
the units of every weight are placed about the array's centre (the 1 in the middle, the 2, 4
and 8 in point-symmetric pairs), so the binary steps stay binary under a gradient. The ring
nodes carry 73 fF of wiring each, equal within 1.5%, on met4 lines 97 um long, the
length that the return from the third stage to the first needs. The supplies are 1.5 um met4
lines and 1.2 um met3 tracks.

`signoff/ring.toml` (kind analog) checks the drawing: zero DRC errors in the kit's KLayout
deck and in Magic's full rules, an LVS match by netgen, and the row drawn_range_high on the
C-only extraction at tt, ss and ff. It also plants the layout fault (the via2 under every
bank plate left out), which LVS catches. Magic writes each finger as its own instance, some
885 in all, and the ring bench on that netlist had not finished its tt run after 12 minutes,
where the schematic's took 1.
`tools/parallel.py` folds identical parallel fingers into one instance with m (100
instances), which gave the same frequencies within 0.1%. Both configurations simulate the
folded netlist through the cell's `extracted` key, which signoff checks against the schematic
and against Magic's capacitance. In `signoff/pll.toml` the ring has its layout, so every bench
that holds the ring (ring, dac, loop, model, power) simulates the extracted ring; the other
blocks are schematics with estimated wire loads.

The first drawing ran band 8 at range 0, mid code, at 0.48 GHz at tt, with 100 fF of wiring
on each node where 20 fF had
been estimated. With the node lines moved and shielded, the starving mirrors (now
40 and 31 fingers), the inverters (40 and 14 um) and the bank unit (2.2 um) were re-sized on
the extracted ring (`doc/failures.rst`, section 7). Each range step moves the drawn ring's
frequency by 1.17 to 1.25 (the geometric mean over three steps) for 1.35 in current, and one
range covers 2.0 to 2.4 : 1 from band 15 at code 0 to band 0 at code 255. A range's coverage
is centred about 4% above its band 8 at mid code, and at a fixed setting the ring runs up to
24% faster at 125 C than at -40 C (9 to 24% at band 15, code 0). The range step therefore aims band 8 at 0.97 of N x 50 MHz,
in half steps of 1.22 on the count at range 1, so that the target sits near the middle of the
range that N gets and stays inside it while the die moves across the temperature range
(`doc/failures.rst`, section 12). The pump's own range share keeps the earlier fixed centre
of 0.96 GHz, so the loop bandwidth does not move with N. The ring bench takes the range step
as the logic makes it (`pll/range_plan.py`) and also reads band 8 at range 1 at the other
temperature end: the rows range_low_drift, range_high_drift and range_cover_margin judge the
ranges chosen there.

## 3. Logic

The logic top is `pll_logic` (`rtl/pll_logic.sv`). It runs on the reference, except four
counters that no REF-clocked logic can make: the band search's FB-edge counter and the
loss-of-reference detector in the FB domain, the monitor's counter in the domain of the
divide-by-32, and the count of reference edges that passed the reference gate, which the
loss detector samples. Each count crosses to REF as a Gray code through two flops, and each
flag through a two-flop synchroniser. The datasheet (`doc/datasheet.rst`) gives its ports
(section 2.2), the sequencer's states and sequences (section 3) and the register map
(section 5).

The self-test, started from lock by bit 3 of the control register, sweeps every band at the
selected range with the DAC at 0 and at 255 through the monitor's 2048-cycle window, keeps the
counts as a band table, flags any gap between adjacent bands, and then times a relock: a kit
clock gate ahead of the PFD (in `spice/pll_top.spice`, driven by ref_en) holds the reference
back for 500 cycles while the logic keeps its own clock. The loss detector watches the gated
reference, so it parks the pump, and the accumulator stays frozen with the acknowledgement and
REALIGN withheld until the gate opens; the cycles from the first passed edge to lock are the
result. After a self-test the rail rule's band step takes its size from the table.

The self-test, the band search, the count window and the register block's write flops each
run behind a clock gate, the kit's `sky130_fd_sc_hd__dlclkp` behind `rtl/clock_gate.sv`, which
opens only while its block works and in reset. Icarus and Verilator simulate it as the cell's
latch and AND, and both give the gated flops each edge together with the ungated ones. The
flow's power report (`flow/lock_activity.tcl`) takes the four gates as closed in lock and stops
if the design holds another gate or lacks one of them.

The `logic` bench (`benches/logic.py`) closes the loop around a behavioural ring, pulse-swallow
dividers and monitor in Icarus: 131 cases of start-up, search, acquisition, rail steps,
dropouts, ring steps in lock, temperature and registers, and 9 of the self-test and registers
(a planted gap in the model's band table, the timed relock against the model, a self-test while
the reference is lost, a restart behind the closed gate, writes to read-only addresses, refused
values of N). Cold lock runs at every N from 16 to 24 with the ring at five scales, and
dropouts run at N = 21 and 23, where the swallow count restarts at REALIGN. For each corner's
process at both supplies, N = 16 and N = 24 lock at one temperature end and the ring's law then
moves to the other end over 1 ms, with no lock fall and no FAIL allowed; the laws are fitted to
the ring bench at both ends (`benches/logic_ring_laws.svh`, written by `make ring-laws`). Ring
steps of +0.15%, -0.15% and 1.5% in lock, a stuck sign and a 25% jump check TRACK's run-length
gear, and cold lock and the ring steps watch 10 us of steady lock for it. Steps of 3, 5 and 9
LSB at the slow corner's LSB and bandwidth, each landing at three phases of the lock detector's
window, check the gear's take-back of three steps on the reversing sign; without it two of the
nine dropped lock or missed their checks. N writes, restarts and dropouts are each swept over
the 72 phases of a count window in RANGE and in SEARCH, and a restart, an N write and an enable
low at each cycle after a dropout's return. Every case ends by checking that out_en is high
only in TRACK, FREEZE and REALIGN and rises only with lock, that the ring's band, code and
range move on leaving those three states only after an edge with out_en low, that lock is high
only in TRACK, and that every exit from ACQUIRE comes on the edge after the fourth fine
reversal with the rounded mean of their codes. Three cases stay in as listed misses
(`signoff/pending`): a ring at half speed is out of reach of the drawn ring's range step
(range_step_ring50), a ring step of 1.5% in lock, about 20 LSB, ends its run of alike signs
after 73 cycles, so lock drops once (supply_step_up_1p5pct), and at a lock code within about
0.015 of a whole code the noise shaper's runs engage TRACK's gear in steady lock
(cold_lock_n22_ringp5). The reset test runs the whole top through 30 reset lengths and phases
and fails on any unknown output or register read.

## 4. Loop model

The loop model (`model/`) runs in ngspice. Its ring is a Verilog-A phase integrator compiled
with OpenVAF, whose frequency follows the ring law fitted at the corner,

    f = f0 * r^(range - 1) * (1 + d * (1 + s * band) * code / 255) / (1 + c * band) * (1 + kv * (vctrl - vref))

with a fixed delay added to every period. The divider, PFD and sense flop are XSPICE gates with
every delay set, the pump is a behavioural current into Rp and Cr, and `pll_logic` runs
through d_cosim and Verilator. `pll/fit.py` measures the blocks at the corner with short
transistor runs (ring law, pump currents, Rp, Cr, detector offset, reset pulse, divider
latency, realignment error, bias start-up) and the model takes every parameter from it; the
`model` and `loop` benches each fit again, since benches share no results.

The ring's output is the prescaler's: its phase advances at a quarter of the ring frequency,
or a fifth while the divider's mod is high. The divider is a pulse-swallow divider like the
transistor one: a one-hot program count of P prescaler cycles, with mod high for the first S
of them, both restarted by fb_rst, so every N from 16 to 24 runs (N = 4P + S). The swallow
switch is timed so that each feedback period holds N ring periods to within 0.02 ps
(`tests/test_model.py`). Where realignment holds the program count inside the swallow cycles,
the first feedback edge after the release lands about 1 ps late, which is left as it is. The divide-by-32 runs on the ring itself, free of the divider. The
model bench runs cold lock and relock at all nine N and the rows take the worst, and prints
the proportional path's crossing at N = 20 with its phase margin as bandwidth_mhz. The
transconductor's saturation and the bias filters are not modelled.

The ring and the pump also take a supply input. The `supply` bench (`benches/supply.py`)
fits the loop at N = 20, then steps the supply of ring, bias, DAC and idle pump by 20 mV on
transistors with the codes held at the lock point: two static points (the bias's gate filter
bypassed, which at DC passes it whole) give the pushing, and a transient through a 10 ns edge,
read cycle by cycle against an unstepped run, gives the shift's waveform over 400 ns. The
model's ring follows that waveform in 5 ns bins and then joins the static value; the pump's
current follows its own static points. The model then locks from reset, takes the 20 mV pulse
in TRACK and the second edge 50 us later, and in a run of its own a 10 mV sine at the loop
bandwidth. The bench fails if the error has not settled into +-100 ps for 16 cycles before
the next edge.

## 5. Running it

Two commands set up a fresh machine and run the main job, the loop bench at the typical
corner with N = 20, which prints its figures:

    make setup loop

It takes about a quarter of an hour on one core: the fit, two short parked runs, ten reference
cycles on transistors and the settling run. `signoff sim` ends with status 1 when any row of
the bench has no value, so `make loop` takes its status from the lock_typical row: 0 when it
is met, non-zero on a miss, a crash or a missing line.

The tests that CI runs (pytest, the layout and its folded extraction, Magic's extraction of
the kit cells that the detector_cycles bench simulates (`make kit-cells`, from
`signoff/kit_cells.toml`), the whole sign-off of both configurations, then the open items)
are run by

    make check

and `.ci/run` installs what it needs and then runs `make check`.

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). `signoff/ring.toml` checks the drawn ring (DRC, LVS, extraction and its
row), and `signoff/pll.toml` runs every bench at the typical, slow and fast corners and holds
each figure to the specification's limits in `signoff/pll.limits.toml`.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, the list of rows not met and parts
not built yet, which CI prints.

Other targets, none of them run in CI:

| Target                | What it runs                                                                 |
|-----------------------|------------------------------------------------------------------------------|
| `make loop-n16`       | the whole transistor loop at N = 16 at ff, where 0.8 GHz is hardest (about 40 minutes) |
| `make loop-n24`       | the whole transistor loop at N = 24 at ss, where 1.2 GHz is hardest (about 30 minutes) |
| `make crossings`      | every block's shortest bench at the corner crossings, into `build/crossings/results.md` |
| `make ring`           | tuning curves at tt                                                          |
| `make ring-laws`      | every range's ends at both temperature ends of each corner's process and supply, and the logic bench's ring laws from them (about 15 CPU minutes) |
| `make layout-png`     | `doc/ring_layout.png` from the drawn ring                                    |
| `make tables`         | gm/ID and inverter delay tables for sizing, in `build/tables`                |
| `make plots`          | tuning curves and lock transient under `doc/`                                |
| `make sweep-detector` | the sense flop's resolution over a REF to FB offset of +-10 ps               |
| `make flow`           | `pll_logic` through the stock OpenROAD flow, into `build/flow`               |
| `make datasheet`      | `doc/electrical.rst` from the whole sign-off run in `build/signoff`          |

The whole transistor loop ran at each end of N, outside CI, where that end is hardest: N = 16
at ff (the fastest ring, for 0.8 GHz) and N = 24 at ss (the slowest, for 1.2 GHz). The first
pair ran `benches/loop.py --whole` on 2026-12-20 through scratch configurations, on the
circuits before the noise redesign of the bias, ring and DAC; the second pair ran `make
loop-n24` and `make loop-n16` on 2026-12-21 on the schematic circuits of commit 07c3f76; the
third pair ran the same targets on 2026-12-21 on the drawn ring of commit f4d9cc9, extracted,
and the fourth pair on 2026-12-21 on commit 97857f8, where the reference gate gives the PFD's
two inputs equal cells, loads and wires. All locked, so nothing needed mending.

| Circuits      | Corner | N  | Loop code, band, range     | First FB - REF | Settled error | Spur      | Wall minutes |
|---------------|--------|----|----------------------------|----------------|---------------|-----------|--------------|
| before        | ss     | 24 | 128, 4, 3                  | -934 ps        | 60.5 ps       | -51.2 dBc | 21.8         |
| before        | ff     | 16 | 83, 15, 1                  | -878 ps        | 19.7 ps       | -59.8 dBc | 36.4         |
| 07c3f76       | ss     | 24 | 135, 4, 3                  | -1159 ps       | 29.3 ps       | -55.9 dBc | 31.7         |
| 07c3f76       | ff     | 16 | 91, 15, 1                  | -501 ps        | 16.8 ps       | -61.3 dBc | 38.0         |
| f4d9cc9, drawn ring | ss | 24 | 141, 2, 3                | -1423 ps       | 12.6 ps       | -66.5 dBc | 32.7         |
| f4d9cc9, drawn ring | ff | 16 | 121, 11, 1               | -1478 ps       | 15.2 ps       | -59.5 dBc | 41.8         |
| 97857f8, equal gate loads | ss | 24 | 141, 2, 3          | -830 ps        | 18.9 ps       | -67.9 dBc | 43.4         |
| 97857f8, equal gate loads | ff | 16 | 121, 11, 1         | -1532 ps       | 17.6 ps       | -58.1 dBc | 59.1         |

In the run of 07c3f76 at ss, N = 24, the error fell from -1159 ps to -42 ps within 16 cycles
and the integral path then walked the rest out to within +-12 ps by the 35th cycle. At ff,
N = 16, the whole form's placement left only -501 ps of first error; the loop overshot to
+77 ps at the 7th cycle and stayed within +-17 ps from the 14th. On the drawn ring the ss
run fell from -1423 ps to -20 ps within 15 cycles and stayed within +-13 ps; the ff run
overshot to +119 ps at the 6th cycle and stayed within +-15 ps from the 21st. With the gate's
loads equal, the ss run fell to -8 ps within 16 cycles and its last 16 cycles ran from -1 to
+19 ps, a slow wander of the integral path, where a run of the same kind with the unequal gate
had settled with FB 70 to 83 ps late; the ff run overshot to +112 ps at the 6th cycle and
stayed within +-18 ps from the 16th. Those two ran on a shared machine, so their wall minutes
are long.

The lock run also ran once, outside CI, with a supply step in place of its phase step
(`benches/loop.py --supply-step` at ss, 1.71 V, 125 C, on 2026-12-22, commit 6650e5e, which
has the range-scaled PTAT pump). The reference was left unstepped, and the IP's supply, the
top and the logic's cells, stepped up 20 mV in 10 ns at 70 ns through the supply bench's
0.5 ohm, for 33 reference cycles from code 169, band 6, range 3, with the integral path at
1/8 LSB a cycle as in the lock run. The ring sped up, so FB came early: 248 ps at the first
edge after the step, 1068 ps at the ninth and tenth, and still 969 ps at the 31st, with no
overshoot and every feedback period 20 ring cycles. vctrl fell 47 mV by the 11th cycle and
held 43 mV, and the code walked from 169 to 165 and 166. The loop model from the same preset,
with the supply bench's fitted response (fast and slow parts), gave 198, 979 and 888 ps at
the same edges and a vctrl 42 mV low. The transistor loop's error exceeded the model's by 43
to 94 ps, about 9%, while the phase step at the same corner agreed within 1.5%, so the
transistor loop is pushed about 9% harder than the supply bench's fit says; the cause (the
dividers and output buffer on the stepped rail, or the lock point's code) is not traced. The
transistor run took 16.3 CPU minutes.

Every block's shortest bench ran once, outside CI, at four crossings of the specification's
ranges (`make crossings`, 2026-12-21, on the circuits of commit b397a84): ss at 1.71 V and
-40 C with high passives (ss_cold), ff at 1.71 V and 125 C with low passives (ff_hot_low),
and passives against transistors: ss devices with low passives at 1.71 V and 125 C
(ss_res_low), ff devices with high passives at 1.89 V and -40 C (ff_res_high). The ring's
rows run at both supply and temperature ends there too. Once the ring was drawn, its bench ran
again at the four crossings, and with the range step made for N once more (`tools/crossings.py
ring`, 2026-12-23, on the circuits of commit 8a32aac); the ring row below is from that run,
whose least cover margin is given for each crossing.

| Bench    | ss_cold                      | ff_hot_low          | ss_res_low          | ff_res_high         |
|----------|------------------------------|---------------------|---------------------|---------------------|
| bias     | 1.56 us                      | 1.26 us             | 1.53 us             | 1.42 us             |
| detector | 0.06 ps                      | 0.12 ps             | 0.12 ps             | 0.12 ps             |
| dac      | -0.18 LSB                    | -0.10 LSB           | -0.65 LSB           | -0.07 LSB           |
| ring     | all seven rows met, 10.2%    | all met, 12.2%      | all met, 11.4%, ceiling 1.87 GHz | all met, 17.9% |
| dividers | **no feedback edge at 2.2 GHz** | all rows met     | all rows met        | all rows met        |
| outbuf   | 439 ps                       | 426 ps              | 447 ps              | 415 ps              |

At ss_cold the dividers bench's prescaler gave no feedback edge at its 2.2 GHz. The ring's
fastest band reaches 1.52 GHz there, and a copy of the bench with its timing stretched for
1.6 GHz, run at ss, 1.71 V, -40 C on 2026-12-21, counted every N from 16 to 24 right (0
miscounts, divide-by-32 exact). Its count run still counted right at 1.8 GHz and stopped at
1.9 GHz, where the bench's own clock driver (the kit's inv_2) leaves the prescaler input a
1.34 V triangle; with the ring's output buffer as the driver it counted right up to 2.2 GHz.
The outbuf figures in the table above are of the earlier output gate; the present one is
judged at the fastest band by the row output_no_runt_fastest.

## 6. Simulation time

The whole of `.ci/run` on a clean clone of commit e2550ac (2026-12-24, with an empty HOME,
nothing else on the machine) took 272.0 core-minutes by `/usr/bin/time` (16 109 s of user and
209 s of system time) and 46 minutes of wall time on 8 cores, over CI's 200 core-minutes; those
of 35809f8 and df49e20, the same circuits, took 295.1 and 277.8 (49 and 47 minutes). On 2
cores that is about 136 to 148 minutes, past CI's 120. In the run of df49e20 the new
detector_cycles bench took 31 minutes by the times of its 23 run folders (about 55 s a run
on an idle machine), and the loop bench's tt run 8.5 minutes of lock run against 5.1 in a run
of the same circuits alone on the machine, so the run's other benches were slower too. That of
f41379f took 167.2 core-minutes (9 789 s of user and 240 s of system time) and 32 minutes, and
that of 8a32aac 184.1. The same sign-off on earlier code took 200.5 core-minutes (878b06a, another supply bench on the
machine) and 266.9 (d90e636, the code of 878b06a, nothing else on the machine), so the budget is not
yet met with a margin that holds from run to run; it stands in `signoff/pending`
(ci_core_minutes). The quiet bias (design review, K6) made the dac bench's corner runs take
more than 15 CPU minutes each in the clean-clone run of 77d8036 against 5 to 10, so it stays
on its branch until that is cut. Earlier, that of commit 9612003 (2026-12-21) took 148
core-minutes (8 666 s of user and 204 s of system time) and 28 minutes of wall time; on 2 cores that
is about 74 minutes. The clean-clone run of 8c0025d, whose code differs only in the reasons of
`signoff/pending`, took 135 core-minutes and 25 minutes, and that of e5b0783, whose logic benches
share one check, 162 core-minutes (9 508 s user, 214 s system) and 31 minutes, each with every
figure the same. The table below gives each bench's runs in the sign-off of 9612003, by the times of their run folders
(wall minutes; each run is one ngspice process on one core, so these are close to its CPU
minutes; the flow routes on two threads and took 17 CPU minutes). The three planted faults
rerun their rows at every corner, and the model's fault reruns the whole model bench.

| Bench       | Runs | Wall minutes, all runs | Longest run  | Time-out |
|-------------|------|------------------------|--------------|----------|
| loop        | 3    | 39.5                   | 15.2 (ff)    | 60       |
| dac         | 13   | 27.9                   | 6.4 (tt)     | 40       |
| model       | 3    | 12.8                   | 4.6 (ff)     | 40       |
| model fault | 3    | 12.9                   | 4.5 (ff)     | 40       |
| dividers    | 3    | 11.0                   | 4.1 (ff)     | 30       |
| flow        | 1    | 10.2 (1034 s of CPU on two threads) | 10.2 | 90    |
| ring        | 12   | 7.3                    | 0.7          | 15       |
| outbuf_fast | 3    | 6.7                    | 2.3 (tt)     | 30       |
| detector    | 23   | 5.0                    | 0.4          | 30       |
| outbuf      | 3    | 3.3                    | 1.1 (ff)     | 30       |
| logic, bias and their faults | 8 | 2.2          | 0.9          | 10, 30   |

The sign-off stage took 18 minutes and the faults 9; the tests, the layout and the ring's own
sign-off the rest. The loop bench is the largest: at each corner it fits the blocks (1.2 to
1.4 minutes), runs two parked runs (1.7 to 2.6), ten reference cycles on transistors (3.7 to
6.6) and the settling run (4.3 to 4.4).

The CI run of 6b211c8 took 262 core-minutes and 66 minutes. These cut it, each with figures
unchanged by its own before-and-after runs (`doc/failures.rst`, section 9): the jitter
estimate's snapshot decks hold the edge path's devices alone (from 54 to 396 s a corner to
about 2 s); the flow runs pin access once and derates met1 and met2 for global route alone
(1259 to 981 s of CPU on one thread) and routes on two threads; the dac bench skips the plain
Newton pass where most codes fail it; the fit's detector sweeps +-32 ps first; and the dac
bench's corner row, whose runs signoff started last, leads the project rows. By those runs the
cuts are worth about 17 core-minutes at this machine's speed. The rest of the drop is the
machine's: the loop bench's lock run at tt, the same 23 634 time points, took 473 s of CPU in
the run of 6b211c8, 227 s in that of 8c0025d, 319 s in that of 9612003 and 329 s in that of
e5b0783. On a machine as
slow as the one that ran 6b211c8, this CI would be near or above the budget.

## 7. Layout of the repository

| Folder       | Contents                                                                 |
|--------------|--------------------------------------------------------------------------|
| `spice/`     | one hand-written subcircuit a block, and `pll_top.spice` above them      |
| `layout/`    | the gdstk script that draws the ring and its bank                        |
| `rtl/`       | synthesisable SystemVerilog of the logic, under `pll_logic`              |
| `flow/`      | the logic's OpenROAD flow settings and constraints on sky130hd           |
| `model/`     | the loop model: Verilog-A ring, logic drivers for d_cosim, model decks   |
| `benches/`   | ngspice decks and command benches that signoff runs                      |
| `pll/`       | measurement code, the block fit and the jitter estimate                  |
| `tools/`     | gm/ID and delay sweep, plots, layout picture, finger folding, crossings, datasheet tables |
| `tests/`     | pytest tests, logic testbenches under `tests/rtl/`, fault patches under `tests/faults/` |
| `signoff/`   | sign-off configuration, the locked limits and the open items             |
| `doc/`       | datasheet, design review, design faults and plots                        |

The plots are `doc/phase_noise.png` (phase noise by source at tt, an estimate, written by the
`model` bench through `pll/jitter.py` in the CI run named in section 1), `doc/lock_transient.png`
(the loop bench's lock run at tt in that run), `doc/tuning_curves.png` (`make ring` at tt on
2026-12-21, on the extracted ring of commit f4d9cc9) and `doc/ring_layout.png` (`make
layout-png`). All four show the drawn ring.

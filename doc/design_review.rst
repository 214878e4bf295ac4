=============================
adamant-tick design review
=============================

1. Review of the plan
=====================

The plan was reviewed before any circuit was designed, by reviewers who were given only the
requirements and the plan. Each finding below was worked as a concrete failing case. The table
gives the case, its severity, the fix taken into the plan, and the test or run that covers it.
A run named as *later* does not exist yet and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - REF-clocked logic counting FB edges sees only the beat, so fast and slow read alike
     - blocking
     - Gray-coded FB-edge counter in the FB domain, sampled by REF at the window ends
     - ``logic`` bench: cold lock at N = 16, 20 and 24 with the ring at -10, -5, 0, +5 and +10% of
       its table (15 cases) and the range step with the ring at 0.5 to 2.0 times; ``model`` bench
       cold lock at N = 16, 20 and 24 at every corner
   * - R2
     - a beta multiplier makes the ring 0.6 to 1.9 times its typical speed over the crossings
     - blocking
     - CTAT share in the bias, 2-bit range trim of ring and DAC currents, range step before the search
     - ``ring`` bench at every corner, 1.71 and 1.89 V, -40 and 125 C (in CI)
   * - R3
     - temperature drift after lock rails the DAC and a band step jumps the clock
     - major
     - drift budget, rail-directed hitless band step with the accumulator moved by the measured
       step, and a range step made for N, so that N x 50 MHz stays inside the chosen range at
       both temperature ends (the ring moves by up to 24% between them); the pump keeps a range
       share of its own on the fixed centre, so the bandwidth does not follow N
     - ``ring`` bench rows range_low_drift, range_high_drift and range_cover_margin at every
       corner, both supplies and both temperature ends; ``logic`` bench: rail cases at bands 0,
       7 and 15 on both rails, ramps of -40 to 125 C and back at 0.05%/C, and N = 16 and 24
       moved from each temperature end to the other over 1 ms on the ring bench's laws of each
       corner's process and supply (no lock fall, no FAIL). The model run with a frequency ramp
       is not built
   * - R4
     - a calibration that cannot succeed never fails; the shaper wraps from 255 to 0
     - major
     - FAIL on a reversal or second step without lock; accumulator saturates before the shaper
     - ``tests/rtl/tb_integral_path.sv`` (saturation at both rails with a fraction, no wrap);
       ``logic`` bench: gap_at_target_fails, target_above_band0_fails, target_below_band15_fails
   * - R5
     - a reference dropout during calibration corrupts the count; the loss flag can be missed
     - major
     - dropout in BIAS, RANGE or SEARCH restarts RANGE; flag held until acknowledged; 8 FB edges
     - ``logic`` bench: 10 us dropouts in BIAS, RANGE, each of the five search trials, ACQUIRE,
       TRACK, REALIGN and FAIL (same band, lock again); ``model`` bench relock at every corner
   * - R6
     - the sense flop's decision changes at the capture edge and a metastable sign reaches the adder
     - major
     - the arbiter holds its decision; the logic captures it on the falling REF edge, 10 ns later
     - ``spice/sense.spice`` (hold latch), ``rtl/sign_capture.sv``, ``tests/rtl/tb_loop_core.sv``
       (early changing at the capture edge moves the code by one step), ``make sweep-detector``
       (REF to FB offset over +-10 ps in 0.5 ps steps at tt, run of 2026-12-20 on the
       schematic: early settles 437 to 663 ps after the
       later of UP and DN, against 10 ns to the capture edge; at the balance point it holds its
       last decision; the captured bit equals early at all 41 offsets); ``logic`` bench
       early_at_capture_edge (exactly one step a cycle)
   * - R7
     - the ring-retimed counter path equals the ring period at ss for N = 21 and 22
     - major
     - retime first by the prescaler output, then by the ring
     - ``spice/retime.spice``; ``dividers`` bench prints the retime margin
   * - R8
     - a 12% DAC span gives 20% band overlap; a one-sided search leaves the target out of reach
     - major
     - DAC span 14%, never below 12%; neighbour trial after the search
     - ``ring`` bench overlap row at every condition; ``logic`` bench
       neighbour_trial_target_9pct_below (which misses with the neighbour trial removed)
   * - R9
     - bias-chain current noise reaches the ring as frequency noise, 7 to 16 ps
     - major
     - 200 kHz low-pass on the ring and DAC mirror gates, bypassed during start-up
     - ``spice/bias.spice`` (filter and bypass, degenerated sinks); the ``model`` bench's jitter
       estimate gives the bias chain its own line at every corner (2.5 to 3.1 ps after the
       noise redesign, 23 to 24 ps before it)
   * - R10
     - cold lock needs 19 to 33 us with a one-sided search and a 1-LSB acquisition step
     - major
     - realignment on entry to ACQUIRE, neighbour trial, 1 then 1/8 LSB steps, exit on reversals
     - ``model`` bench cold lock at N = 16, 20 and 24 at every corner; ``logic`` bench cold lock
       cases
   * - R11
     - the transistor loop takes 12 to 40 minutes a corner
     - major
     - timed 100 ns runs first, preset codes, two-run form where a corner exceeds 30 minutes
     - the ``loop`` bench's two-run form at every corner (the fitted settling run and ten
       reference cycles on transistors from lock), and the README's timing table from the whole
       sign-off run of CI
   * - R12
     - P and S registers allow ratios outside 16 to 24
     - minor
     - one N register decoded as P = N div 4 and S = N mod 4, other values refused and flagged
     - ``tests/rtl/tb_divider_ratio.sv``; ``logic`` bench n_refused_and_every_n and
       n_write_in_track

2. Second review
================

A second reading of the plan found the cases below. The State column names the logic case or
run that shows each rule, from the ``logic`` bench (58 cases) of 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Rule for the part
     - State
   * - 1
     - a temperature swing after a band step reaches the other rail, and the reversal goes to FAIL
     - the rail rule's direction and step count are cleared whenever lock is regained; FAIL only
       on a reversal or second step without lock in between
     - fixed: ``logic`` bench rail cases (a second rail after lock regained goes on, no FAIL)
       and gap_at_target_fails (FAIL 5.4 us after the first band step)
   * - 2
     - the lock output stays high for the whole reference outage
     - the lock port is forced low from the FB-domain loss flag; REALIGN clears the lock window
     - fixed: ``logic`` bench dropout_track (lock low as the loss flag rises on the 8th FB edge,
       pump parked) and the relock of the ``model`` bench
   * - 3
     - a band chosen from a count disturbed by missing REF cycles saturates the DAC in ACQUIRE,
       which then never ends
     - ACQUIRE has a timeout; a saturated accumulator there re-runs RANGE and SEARCH, then FAIL
       after a fixed number of attempts
     - fixed: ``logic`` bench missing_ref_cycles_in_search (one re-run, right band),
       acquire_timeout_reruns_search, target_above_band0_fails (FAIL after three attempts)
   * - 4
     - the range count starts before the bias has started
     - BIAS lasts 128 reference cycles by default (2.56 us, above the 2 us start-up row); the
       model's cold lock includes the measured start-up. The bias bench measured 1.10 (ff), 1.20
       (tt) and 1.31 us (ss) in the sign-off run of 2026-12-20, so 64 cycles (1.28 us) would
       indeed be too short at ss.
     - fixed: ``logic`` bench bias_128_cycles; the ``model`` bench's BIAS ends at 2.59 us, after
       the measured start-up
   * - 5
     - a band change in TRACK taken from a 64-cycle count leaves a 1.6% error that TRACK's step
       takes 36 us to remove
     - the band step comes from 2048-cycle band-table counts where they exist; otherwise the
       ACQUIRE steps run after a band change until the sign reverses
     - fixed: after a self-test the step takes its size from the band table's 2048-cycle
       counts at that range (``logic`` bench selftest_table_rail_step: 60 codes, 0.05%
       frequency error across the step, where the search counts gave 40 codes and 1.6%);
       without a table it comes from the search counts or the band plan, and the ACQUIRE gears
       run after it (rail cases, worst edge error 0.93 ns with the lock flag kept)
   * - 6
     - the self-test's gated reference neither freezes the codes nor times a relock from them
     - the loss detector watches the gated reference; while the gate is closed the accumulator
       is frozen and the acknowledgement and REALIGN are withheld; timing starts when it opens
     - fixed: ``logic`` bench selftest_relock_timed (500 reference pulses held back by the
       gate, ref_lost and a parked pump while it is closed, codes frozen, no acknowledgement
       or REALIGN until it opens, relock timed from the first gated edge: 40 cycles); with the
       loss detector clocked by the ungated reference the case misses

3. Review of the first loop
===========================

The netlists and benches of the first closed loop were read again after it landed, and the
runs outside CI of that time were repeated where a case needed one. The table below gives
each finding with its fix and the case or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - at P = 6 the program counter is a plain 3-bit twisted ring; the unused states 010 and
       101 lead to each other and give a feedback edge every 8 ring cycles until the next reset
     - major
     - a branch b and not a on the first flop's input sends 010 to 001; every unused state
       joins the count within two prescaler cycles at every P
     - ``dividers`` bench stray runs, the counter started in each unused state at N = 16, 20
       and 24 (rows stray_recovery and stray_miscounts); with the old counter the two runs at
       N = 24 gave 3 wrong periods of 3
   * - F2
     - start_us was the time to 95% of the bench's own final current, so a core that never
       started passed on the supply ramp's displacement current
     - major
     - start-up judged against an operating point of the same bias at the same point; a run
       ending below 90% of it prints no start_us
     - ``bias`` bench at the corner and at 1.71 and 1.89 V and -40 and 125 C; the fault
       bias_no_startup (start-up injector removed) fails bias_start at tt, ss and ff
   * - F3
     - the DAC's monotonicity was judged on a regular NMOS diode standing in for the ring's
       sum node, at range 0 and tt only
     - major
     - the ``dac`` bench loads the DAC with the parked ring at every range; the loaded bench
       found the fault (DNL -11 LSB at range 3, 1.71 V, -40 C), mended by PMOS output and
       dump switches
     - ``dac`` bench at every range, at each corner and its supply and temperature ends (row
       dac_monotonic_corners), and with 10 mismatch samples at tt (dac_monotonic)
   * - F4
     - out_en gated phase0 through a plain NAND, so an enable edge inside a high phase sent a
       runt pulse into the clock tree
     - major
     - the enable is taken by a flop on the falling edge of phase0, whose slave latch is
       transparent while phase0 is low, ahead of the NAND
     - ``outbuf`` bench: out_en moved across one high time in ten steps, narrowest output
       pulse (row output_no_runt)
   * - F5
     - CI was green only on an idle machine: 268 core-minutes, about 134 minutes on 2 cores
     - major
     - the loop bench's two-run form at every corner, a quarter of the detector bench's
       search, half the ring bench's launches, a budget of 200 core-minutes
     - the README's timing table, from the whole sign-off run of CI

4. Review of the logic, the drawn ring and the self-test
========================================================

The landed RTL, netlists, benches and datasheet were read again after the self-test, the
reference gate and the drawn ring, with short runs of kit cells and a clean-clone CI run. The
table below gives each finding with its fix and the case or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - ref_gated carried 10 fF and the logic's clock pin, fb_pfd 5 fF, so REF reached the PFD
       46 to 55 ps after FB; no bench held the gate with the top's loads
     - major
     - the gate is its own block with the logic's tap behind a buffer, an identical dummy and a
       dummy reset latch on fb, and equal wires; every detector deck takes it
     - ``detector`` bench (rows static_phase and static_phase_corners; the old gate reads 61 to
       88 ps there), the fit's detector deck, the settling run, ``tests/test_ref_gate.py``, and
       the whole transistor loops of README section 5
   * - G2
     - out_en stayed high while the loop searched again, so band 0 or a parked ring at code
       255 reached clk_out
     - major
     - out_en falls on entering BIAS, RANGE, SEARCH, ACQUIRE, FAIL or SELFTEST and rises with
       lock in TRACK; on leaving for RANGE or BIAS the band, code and range hold one REF cycle
       after it falls, and the lock flag falls on the edge that leaves TRACK
     - ``logic`` bench: every case ends with a check of out_en in every state and checks that
       the ring's settings move on leaving TRACK, FREEZE and REALIGN only after an edge with
       out_en low and that lock is high only in TRACK;
       n_write_in_track, restart_in_track, gap_at_target_fails and n_write_in_fail check it on
       the way, and a restart, an N write and an enable low land at each cycle after a
       dropout's return
   * - G3
     - RANGE could leave on a count window that an N write, restart or dropout had abandoned
     - major
     - RANGE ignores a window done that arrives beside its own start
     - ``logic`` bench: window_phase cases of N writes, restarts and dropouts at every one of 72
       phases in RANGE and in SEARCH (the old RTL missed at phases 58, 64 and 65)
   * - G4
     - the worst-N rows and the logic bench ran N = 16, 20 and 24 only, never an odd S
     - major
     - the model's divider and the logic bench's take P and S as the transistor counters do
     - ``model`` bench cold_lock and relock at every N from 16 to 24 at every corner;
       ``logic`` bench cold lock at every N and ring scale and dropouts at N = 21 and 23;
       ``tests/test_model.py`` (N ring periods a feedback period at odd S)
   * - G5
     - the datasheet's per-corner tables came from the sign-off of an earlier commit
     - major
     - the tables are written again from the sign-off of the commit that lands, and the
       generator refuses a run whose recorded sources differ from the checkout's
     - ``tests/test_datasheet.py`` (runs of other and of fewer sources, a missing or garbled
       record); ``doc/electrical.rst`` from the CI run named in README section 1
   * - G6
     - a restart in the self-test's FREEZE was dropped; an N written in FAIL was not acted on;
       the logic power held early quiet; the block diagrams left out the reference gate
     - minor
     - restart kept through FREEZE; a write of N in FAIL re-runs RANGE; early toggles every
       other cycle in the power figure; the gate, its twin and ref_gated in the diagrams
     - ``logic`` bench selftest_restart_in_freeze and n_write_in_fail; the flow bench's
       logic_power figure (still not met, ``signoff/pending``)
   * - F5, again
     - CI took 367 core-minutes on b8ac697 (92 minutes of wall time, with two other loops on the
       machine) and 262 on 6b211c8 (66 minutes), against 200 and 45
     - major
     - the jitter estimate's snapshot decks hold the edge path's devices alone; the flow runs pin
       access once, derates met1 and met2 for global route alone and routes on two threads;
       the dac bench skips the plain Newton pass where most codes fail it; the fit's detector
       sweeps +-32 ps first; the dac bench's corner row leads the project rows, since signoff
       starts runs in row order
     - README section 6's timing table from the clean-clone CI run named there;
       ``tests/test_jitter.py`` (a path-only deck against the whole deck on an RC net),
       ``tests/test_fit.py`` and ``tests/test_loop_bench.py``
   * - fresh clone
     - in a fresh clone with an empty HOME, ``make setup loop`` stopped at once: the folded ring
       extraction did not exist
     - major
     - the folded extraction is a file target, and loop, loop-n16, loop-n24, ring, crossings and
       signoff take it as a prerequisite
     - ``tests/test_makefile.py``: ``make -n`` of each target in a tree with no build folder runs
       the drawing, extraction and folding before the target's first simulation, and a Makefile
       without the prerequisite fails it
   * - PFD
     - with kit cells as drawn, the kit flops spread the balance to 60 ps; a reported sample set
       itself again after reset
     - major
     - own latches, W 2 set stacks; the clear cuts both arms first
     - ``detector_cycles`` rows

5. Review of the rows added beyond the specification
====================================================

The locked limits gained the rows bandwidth, supply_step, supply_lock and supply_pushing and
the drawn detector's and prescaler's limits. A reading of those rows before they were locked
changed their definitions, and no limit moved. The table below keeps each finding and its state
here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Row
     - Failing case
     - Rule for the part
     - State
   * - H1
     - the lock holds the new rows before the work that builds them
     - copy the lock first and list the unbuilt rows
     - done: ``signoff/pending`` lists bandwidth, supply_step, supply_lock, supply_pushing and
       the drawn detector and prescaler as not built
   * - H2
     - every model row comes from the one model bench, so a fault on it reruns that bench
     - the supply rows' fault sits on the short supply bench
     - not built yet
   * - H3
     - gains fitted from static points credit a regulator or filter with rejection it has only
       at low frequency
     - the model's supply response is fitted from a transistor transient for its fast part and
       from static points for its slow part
     - not built yet
   * - H4
     - 100 ps of error through a supply step can still drop lock
     - a row supply_lock, no fall of the lock flag
     - not built yet
   * - H5
     - supply conditions outside 1.71 to 1.89 V
     - the pulse stays inside the range; pushing over the same 20 mV at the lock point
     - not built yet

6. Bandwidth and supply change
==============================

6.1 The change
--------------

The loop's bandwidth spreads 2.4 to 1 over the corners, and the ring follows its supply. This
section is the plan for both, written before the design and read by a reviewer who had no part
in it. Its findings are in section 6.2.

Bandwidth. The proportional crossing is fc = Icp Rp kv fref / 2 pi. The fitted model of the
clean-clone CI run of commit 9612003 gives the figures below at N = 20.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range chosen
     - Icp, uA
     - Rp, kohm
     - kv, 1/V
     - fc, MHz
   * - tt, 1.80 V, 27 C
     - 2
     - 97
     - 5.99
     - 0.61
     - 2.71
   * - ss, 1.71 V, 125 C
     - 3
     - 86
     - 7.09
     - 0.31
     - 1.49
   * - ff, 1.89 V, -40 C
     - 1
     - 112
     - 5.06
     - 0.83
     - 3.59

The pump's range share is chosen from band 8's count at mid code against a fixed centre, so
it does not depend on N, and it is highest where the ring is slow, while the ring's own range
is chosen for N (R3 in section 1). The pump's reference diode gets range
legs, each with a series switch as the ring's legs have, so that the pump current is 1.33, 1,
0.73 and 0.53 times its range 2 value at ranges 3 to 0 (a diode of 6, 8, 11 and 15 units of
1.625 um, its copies in the same unit). UP and DN follow the same diode. The cp gains the two
range inputs. After the review (J1) the pump's reference is also taken from the beta
multiplier alone, whose current rises with temperature and falls with the resistor corner, as
kv falls with temperature and Rp rises with the resistor corner. From the bias's currents and
Rp at the fifteen conditions (DC runs) and the ring bench's kv at the selected range, fc
spans 2.0 to 3.1 MHz, and 2.5, 2.0 and 2.2 MHz at tt, ss and ff, where the sum of the PTAT and
CTAT shares with range legs gives 1.8 to 4.1 MHz. The model bench prints the crossing at
N = 20 as bandwidth_mhz with its phase margin. The first clean-clone CI run of this design gave
2.2 MHz at ff and a jitter estimate of 10.3 ps there, so range 1, which only the fast
conditions take, now has 0.89 of range 2's current (9 units): 2.7 MHz and 9.6 ps at ff, and by
the same estimate 2.6 to 2.9 MHz at the ff crossings that take range 1.

Supply, as measured. With ring, bias and DAC on one supply and codes held at the N = 20 lock
point, a 20 mV step moves the ring by +0.91 %/% at tt, +1.29 at ss and +0.78 at ff (static,
extracted ring). The ring alone gives 0.80, 1.19 and 0.63, the bias 0.18, 0.09 and 0.20 through
its filtered mirrors, and the DAC under 0.05. Inside the ring, the stages (starving PMOS, the
inverters and the pbias diode) carry nearly all of it, and the mirror legs and transconductor
0.06 at most. The stage current rises 1.9% for a 1.1% supply step at tt while pbias follows the
supply within 0.5 mV, so the starving devices at 0.3 um are poor current sources, and the ring's
frequency, near I / (C V), rises with the supply. With fc = 2.5 MHz a step leaves a time error
near (df/f) / (2 pi fc), so 100 ps needs a fast pushing under about 0.14 %/%, and the integral
path must walk the frequency out within 64 cycles to keep lock.

Supply, the design. Three parts:

- The stages' supply rejection is raised until the fast pushing of ring, bias and DAC is under
  0.1 %/% at tt, ss and ff. Candidates, to be chosen by measurement: (a) starving devices that
  are better current sources (longer, or cascoded where 1.71 V at ss leaves headroom); (b) the
  stages on a local low-dropout rail from vdd, with its own reference, start-up and decoupling,
  the mirrors left on vdd; (c) a current-fed stage top. Whatever changes in the ring is redrawn,
  extracted again, and every ring row is met on the extracted ring.
- The integral path gets a gear in TRACK: after 16 alike signs in a row the step becomes eight
  times the TRACK step, after 32 alike thirty-two times, at most 1 LSB, back to the TRACK step on
  the first reversed sign. With the reset step of 1/64 LSB that walks out 18 LSB within the 64
  cycles after which the lock detector drops lock, so a supply step of a few LSB keeps lock while
  a lost lock, whose signs stay alike, still drops it.
- A supply bench: on transistors, the ring's frequency at the lock point over the 20 mV, static
  and through the step's transient (codes held, vctrl on Rp and Cr); then the fitted model with a
  fast and a slow supply term in its ring law and in its pump gain, in TRACK at N = 20 through
  the pulse, giving the step error and the lock flag's falls.

6.2 Findings
------------

The reviewer worked the cases below through section 6.1 with hand calculations, a Python model
of the TRACK gear against the lock detector's windows, and about 40 short ngspice runs (bias
and pump at the twelve crossings, the ring with its stages on a separate rail). The plan above
already holds the fixes taken.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - J1
     - kv follows temperature more than the range chosen (range 3: 0.61 per volt at ss, -40 C,
       against 0.35 at ss, 125 C), so a range-scaled pump alone gives 1.6 MHz at ff, 125 C,
       1.71 V and 3.8 MHz at ss, -40 C, 1.89 V
     - high
     - the pump's reference is the beta multiplier's PTAT current alone, with the range legs:
       2.0 to 3.1 MHz at the fifteen conditions by the same estimate
     - model bench bandwidth at tt, ss and ff in CI; the crossings by estimate only
   * - J2
     - diode legs of 1.625 um against copies of 3.25 um fall in another width bin: 1.09
       instead of 1.31 at ss, 125 C
     - medium
     - every device of the mirror is a 1.625 um unit; 1.31 to 1.32 at tt, ss and ff
     - DC run of the pump at every range (section 10 of the failures record)
   * - J3
     - at ss, -40 C, 1.71 V the starving PMOS is a resistor (Vsd 45 mV on average, vdsat
       0.26 V); a cascode, a low-dropout rail or a current-fed top costs 150 mV or more, and
       150 mV less for the stages takes f_high from 1.32 to 1.12 GHz against 1.2
     - high
     - no candidate fits the present ring; three attempts (failures record, section 10) left
       the pushing at 0.6 to 1.6 %/%; supply rejection needs the bias's mirrors cascoded and a
       ring re-sized for a rail's headroom, run again at all twelve conditions
     - supply_step and supply_lock stay open in ``signoff/pending``
   * - J4
     - at ss a 20 mV step is 1.17% of the supply, so 0.1 %/% gives 93 ps at 2.0 MHz and 106 ps
       at 1.75 MHz
     - medium
     - the fast pushing target is 0.07 %/% at every corner
     - supply_step
   * - J5
     - with the gear, a 5 LSB step at ss ends 1.7 LSB past its code, and the walk back takes 32
       opposite signs that fill the next window: lock falls; 25 of 72 step sizes from 1 to 19
       LSB fail for some window alignment
     - high
     - on the first reversal after a geared run the last three geared steps are taken back
     - logic bench: frequency steps in TRACK at several window offsets, lock kept
   * - J6
     - in a noiseless loop the gear limit-cycles after a 1 to 2 LSB step (runs of 20 alike
       signs every 40 cycles); with 1 ps rms of noise it dies out
     - low
     - the take-back of J5; the supply bench fails if the error does not settle
     - supply bench
   * - J7
     - at ss, -40 C, 1.71 V the pump's UP and DN differ by 3.96% at range 3 against 1.62% at
       range 2, about 7 ps more offset (static_phase near 33 of 50 ps by estimate)
     - low
     - none yet; the detector bench runs at range 2
     - the detector's crossing run outside CI
   * - J8
     - a supply bench at the three corners alone misses ss, -40 C, 1.71 V, where a regulator
       would have the least headroom; and a fast part read at one time with a slow part from
       static points misses an error that peaks between 30 ns and 1 us
     - medium
     - the model is driven by the transistor transient's own frequency waveform in 5 ns bins
       over its 400 ns, then joins the static value; the supply bench runs at the three corners
       alone, so the crossings' rejection is not checked
     - supply bench

7. Regulated ring rail
======================

7.1 The change
--------------

The ring follows its supply by 0.74 to 1.26 %/% (supply bench of the clean-clone CI run of
commit dcc3eff), and the supply rows need 0.07 %/% for ring, bias and DAC together (J4). The
stages' starving PMOS is in triode at ss, -40 C, 1.71 V (J3), and three attempts on the present
ring failed for want of headroom (failures record, section 10). This section is the plan for a
ring on a regulated rail, written before the design and read by a reviewer who had no part in
it. Its findings are in section 7.2.

Ring speed against its rail. tools/ring_headroom.py runs the extracted ring of commit e3c95c5
at ss, -40 C with bias and DAC on 1.71 V and only the ring's supply pin moved, at range 3, band
0 and code 255 (f_high) and band 15, code 0 (f_low). Variants are edits of the extracted netlist
(``RING_VARIANT=A`` or ``B``, added after the review, makes them and reproduces the table): A takes the three starving PMOS out and ties the inverters' sources to the rail, B is A with lvt
NMOS inverters at 0.18 um.

.. list-table::
   :header-rows: 1

   * - Ring
     - Rail, V
     - f_high, GHz
     - f_low, GHz
     - Rail current at f_high, mA
   * - drawn, as today
     - 1.71
     - 1.329
     - 0.561
     - 2.15
   * - drawn, as today
     - 1.60
     - 1.186
     - 0.519
     - 1.88
   * - A
     - 1.71
     - 1.443
     - 0.608
     - 2.20
   * - A
     - 1.50
     - 1.126
     - 0.489
     - 1.57
   * - B
     - 1.55
     - 1.352
     - 0.579
     - 1.90
   * - B
     - 1.50
     - 1.276
     - 0.525
     - 1.76
   * - B
     - 1.45
     - 1.180
     - 0.491
     - 1.59

So B needs about 1.47 V at ss, -40 C for 1.2 GHz, and its frequency moves by 2.0 %/% of its
rail there. With 0.07 %/% for the whole and 0.03 left for bias and DAC, the rail must move by
at most 2% of a supply change (-34 dB) from DC to beyond 50 MHz.

Rail. The stages' starving PMOS become the feed of one shunt-regulated rail, vring:

- Feed. The three starving PMOS, still biased from pbias (a copy of the sum node current, its
  diode on vdd), drive one rail node that the three inverters share. Their current is about 1.3
  times what the ring draws (the ring's rail current follows its NMOS starving current, since f
  is near I / (C V) and the draw near 3 C V f, so one ratio holds at every band and code). They
  are widened to gm/ID 16 at 0.3 um, so that they stay in saturation with 0.16 V across them at
  ss, -40 C, 1.71 V, and pbias has its Cgs to vdd, so their current holds through a supply edge.
- Shunt. An NMOS from vring to vss carries the feed's excess, its gate driven by a low-gain fast
  amplifier (a resistively loaded NMOS pair, gain near 8) that compares half of vring, from a
  res_high_po divider with a feed-forward capacitor, with half the reference. The rail's
  decoupling is the dominant pole. Estimate at ss: feed output conductance 0.7 mS, load 4.5 mS
  (the ring's draw against its rail), shunt gm 10 mS, loop gain 18 dB at DC, crossing near 30 MHz;
  the rail then moves by -35 dB of a supply step at DC and -38 dB at 50 MHz, where the feed's
  3 pF of drain capacitance divides against the decoupling.
- Decoupling. 200 pF of NMOS gate capacitance (about 24,000 um2 at 8.4 fF/um2) on vring, placed
  beside the ring, which also holds the rail through the stages' edges: 150 fC an edge moves
  it by 0.75 mV.
- Reference. A mix of the bias's PTAT and CTAT currents, one part PTAT to 1.5 parts CTAT, into a
  res_high_po resistor: DC runs of the present bias give 0.301 V at tt, 27 C and 0.289 to 0.313 V
  over the corners and temperatures (ss highest, ff lowest), so the rail is 1.55 V at ss, 1.50 V
  at tt and 1.44 to 1.45 V at ff. The mix's PMOS copies are cascoded, and the reference is
  filtered to 20 kHz, below the loop bandwidth, so its noise is suppressed by the loop.
- Start-up. An always-on 100 uA copy from the bias charges the 200 pF to the point where the
  ring's mirrors conduct (about 0.8 V) within 2 us; from there the feed grows with the sum node.
  With pd_n low the feed and the copy are off and vring is pulled to vss.
- Power. The shunt carries about 30% of the ring's draw and the start-up copy 0.1 mA, about
  1.2 mW more at tt against 8 mW left under the power row.

Ring. Everything in the ring cell except the feed and the pbias diode moves to vring: the mirror
legs, the transconductor and the sum node, so that the stage current's own supply dependence
goes with it. The inverters' NMOS become lvt at 0.18 um (B), which the rail allows because the
operating point that made them unstable at 1.89 V and 125 C came from the starving PMOS's
degeneration, now gone, and the rail no longer reaches 1.89 V. The band bank's wiring, 73 fF on
each ring node in the extraction, is drawn lighter where the drawing allows. The ring is redrawn
and extracted, and every range row is run at the twelve conditions and the four crossings.

Bias and DAC. The bias's output mirrors are cascoded (each output current at most 0.01 %/%),
the ring's sink now sits on vring, and the DAC's unit sources (8 um long) stay on vdd, where
the sink that feeds their diode is cascoded.

Regulator block. spice/rail.spice holds the shunt, its amplifier, divider, reference and
start-up; the decoupling and the feed are drawn with the ring. Its bench gives line and load
regulation, start-up at every corner, the rail's rejection from 100 kHz to 100 MHz by .ac and its
output noise by .noise, with the ring as its load. The jitter estimate takes the rail's noise,
times the ring's sensitivity to its rail, as a source of its own.

7.2 Findings
------------

The reviewer worked the cases below through section 7.1 with hand calculations and about 80
short ngspice runs, nearly all of ``tools/rail_study.py``. It edits the extracted ring into
variant B with the three starving PMOS as one feed on a source of its own, so that the feed's
current and the ring's draw are read apart at a held rail. Its ``ring`` mode ran ranges 0 to 3
(band 0 code 255, band 15 code 0, band 8 code 128) at the twelve conditions and at ss_res_low,
ff_res_high and ff_hot_low (ss_cold is ss, 1.71 V, -40 C) with the rail at the mix's value
below, at 1.44 V at four conditions and at 1.55 V at ss, -40 C. With ``FEED_V=0.9`` it read the
feed's saturated current at six conditions. The ``feed`` mode swept a feed sized to gm/ID 18
(``DIODE_UNITS=21``, 798 units of 5/0.3 um), stepped the supply by 20 mV at a held rail and
printed the bias's operating point; ``span`` ran band 8's DAC span at four conditions;
``reference`` ran the bias with a PTAT and CTAT mix (2 copies as xp3, 11 as xpe, into 33 um of
res_high_po_0p35, 0.304 V at tt) at two supplies. The regulator itself (amplifier, shunt,
divider, start-up) is not drawn, so its loop, start-up and noise figures below are estimates
by hand, and no .ac, .noise, start-up transient, supply bench or model run was made. This
variant B runs 4 to 7% faster than the table of section 7.1 at the same rail (1.440 against
1.352 GHz at 1.55 V). The edit behind that table is not in its commit, so the difference was
not traced, and every figure below is from this variant.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K1
     - range_high at ss, -40 C, 1.71 V is 1.195 GHz with the rail at 1.44 V, 1.324 at 1.492 and
       1.440 at 1.55 (range 3, band 0, code 255): the ring moves 3.1 %/% of its rail between
       1.44 and 1.49 V and 2.2 %/% above, not 2.0. The mix puts the rail at 1.47 (ff_res_high)
       to 1.61 V (ss_res_low), with 1.49 V at ss, -40 C, not the plan's 1.44 to 1.55 V with ss
       highest. At 1.71 V the feed then has 0.10 V at ss_res_low, where it gives 76% of its
       saturated current (4.18 against 5.50 mA)
     - high
     - the rail must stay within about 1.46 to 1.55 V at all sixteen conditions (1.26 GHz at ss,
       -40 C for 5% margin before the redraw, 0.16 V for the feed at 1.71 V), a third less
       spread than either mix gives; choose the mix and resistor against both ends and rerun
       range_high at ss, -40 C on the redrawn ring
     - ring bench range_high at the twelve conditions in CI, the crossings by
       ``tools/crossings.py``
   * - K2
     - the feed is no current source at 0.16 V: sized to gm/ID 18 at ss, -40 C (3990 um,
       105 um diode), its conductance is 2.0 mS there, 4.2 mS at tt, 125 C and 5.4 mS at ff,
       125 C (gm/ID 11 hot, same device), not 0.7 mS. A 20 mV supply step at a held rail moves
       its current by 49 uA at ss, -40 C and 1.49 V (the pbias copy's drain adds 1.0 mS), 78 uA
       at tt, 125 C, 116 uA at ff, 125 C and 369 uA at ss_res_low. Against the plan's 45 mS the
       rail moves -25 dB of the step at ss, -40 C (1.1 mV, ring 0.14 %/% fast) and -18 dB at ff,
       125 C
     - high
     - the rail's DC rejection needs 57 times the feed's effective conductance in total: about
       140 mS at ss, -40 C and 330 mS at ff, 125 C (26 to 32 dB of loop gain), or a feed with
       less conductance at 0.16 V (longer, with its diode copied at the same drain voltage)
     - rail block bench (line regulation at every corner), supply bench's fast part at tt, ss
       and ff
   * - K3
     - one ratio does not hold: the draw is 8.3 to 14.4 times the sum current (draw over a
       saturated 30-times feed: 0.276 at range 3, band 0, code 255 to 0.480 at range 0, band
       15, code 0, at six conditions), at ss, -40 C about 6 to 7.6 times the sum plus 0.36 to
       0.58 mA that does not scale (iring diode, transconductor, buffers). Sized to 1.3 times the
       draw at the middle ratio, the shunt's current is zero at range 0, band 15 and the rail
       droops; with the present 600 um feed at the mix's rail, ss_res_low gives only 1.08 times
       the draw there
     - high
     - switch the feed's ratio with the range, as the mirror legs are: about 18.7 times the sum
       at range 0 and 13.8 at range 3 (1.3 times the largest draw in each range), so that the
       shunt carries 0.3 to 0.7 of the draw; then size for the feed's current at 0.10 V (K1)
     - rail block bench with the ring as load at band 0 and 15, codes 0 and 255, ranges 0 and
       3, shunt current printed and a floor on it
   * - K4
     - the loop is set at one point: the ring's conductance against its rail is 1.6 mS (range 0,
       band 15) to 3.9 mS (range 3, band 0) at ss, -40 C (draw at 1.44 and 1.55 V), not 4.5,
       and even with K3's range legs the shunt's current spans 0.25 to 2.0 mA. A shunt of 10 mS
       at 1 mA then gives 5 to 14 mS in strong inversion (crossing 16 to 45 MHz with the
       divider at one half, gain 8 and 200 pF) and 2.5 to 20 mS in weak inversion (8 to 64
       MHz); at the low end the loop gain is 14 dB and the DC rejection about -20 dB
     - high
     - set the amplifier's gain for the loop gain of K2 at the smallest shunt current, and its
       second pole (amplifier load with the shunt's gate) for 60 degrees at the largest;
       stability by .ac at both ends of the shunt current at every corner
     - rail block bench (.ac loop gain and phase, none yet)
   * - K5
     - the ratios disagree: a rail of 1.50 V from a 0.301 V reference is a divider of one
       fifth, not one half, which takes 8 dB from the loop gain of 18 dB, and an NMOS pair
       cannot take a 0.30 V input (its VGS alone is 0.5 to 0.7 V)
     - medium
     - scale the reference to 0.75 V (2.5 times the resistor, the copies' drains at 0.96 V
       below a 1.71 V supply) and keep the divider at one half, or use a PMOS pair
     - rail block bench (line regulation, loop gain)
   * - K6
     - the reference and the bias follow the supply at DC by more than the budget: the beta
       multiplier's PTAT core moves 0.14 to 0.23 %/% and the CTAT core 0.02 to 0.03 (the core
       devices, not the copies), so a mix of cascoded copies moves 0.07 to 0.10 %/%, the rail
       with it and the ring 0.15 to 0.22 %/%; the iring sink moves 0.24 to 0.32 %/% today and
       about 0.1 through cascoded outputs, 0.05 to 0.07 %/% of the ring. Static pushing near
       0.2 to 0.3 %/% against the stretch 0.05 and the 0.07 of J4; through the 20 kHz filter
       the ring drifts at up to 0.04 %/us, near the integral path's 0.034 %/us at its reset step
       (1/64 LSB a cycle, 1 LSB near 0.044%), so supply_step by this estimate leans on the gear
     - high
     - cascode the beta multiplier and CTAT cores (or run them from the rail once started) so
       that the core moves under 0.02 %/%; measure before the rail is drawn
     - supply bench (static points with the filter bypassed, supply_pushing at tt, ss, ff)
   * - K7
     - start-up: the bias starts in up to 1.58 us (bias bench, ss, -40 C) and the copy's 100 uA
       takes the 200 pF to 0.8 V in another 1.6 us, 3.2 us against the sequencer's BIAS wait of
       128 cycles (2.56 us), after which the range search counts the ring. The rail's set point
       is the reference behind its 20 kHz filter (8 us), so the shunt holds the rail to that
       filter's rise: within 1 LSB of the ring after about 67 us, against cold_lock's 20 us.
       Without the copy a low rail is stable at DAC code 0 (legs on the rail, every DAC cell in
       the dump); with it, the copy must exceed the divider's current and any shunt current
       while the reference is low
     - high
     - bypass the reference's filter with ``fast`` during BIAS, hold the shunt off until the
       rail passes a threshold, and lengthen BIAS or add a rail-good flag; pull-down on pd_n
       low as planned
     - rail block bench start-up at every corner and crossing, with the sequencer's codes
       (none yet); cold_lock in the model only once the rail's start is in the model
   * - K8
     - the bias's iring sink has no headroom on the rail at ss, -40 C: the iring diode (PMOS,
       L 1) needs 1.19 V, so the iring node sits at 0.25, 0.29 and 0.35 V at rails of 1.44,
       1.49 and 1.55 V while the sink's degeneration takes 0.20 to 0.23 V; the sink has 0.05 to
       0.12 V, is in triode and gives 12% less at 1.44 than at 1.55 V (part of K1's 3.1 %/%),
       and a cascode there, as planned, cannot fit. Hot it has 0.33 to 0.36 V
     - high
     - a ring input that needs less of the rail: the iring diode at gm/ID 16 (wider), or an NMOS
       input diode in the ring fed from a PMOS source in the bias, its PMOS copy on the rail;
       recheck DAC headroom (sum node 0.79 to 0.80 V at ss, -40 C, unchanged)
     - bias bench (none at a rail yet); ring bench at ss, -40 C
   * - K9
     - vref follows vdd/2 through the divider's 128 ns (2 x 128 kohm, 2 pF) while vctrl lags it
       through Rp and Cr by 15 ns: a 20 mV step leaves kv x 10 mV x 15 ns of time error before
       the loop acts, 47 ps at ss, 92 at tt and 125 at ff (kv 0.31, 0.61 and 0.83 per volt),
       hidden today under 530 to 1054 ps
     - medium
     - take vref from the rail (its half, filtered) or filter the divider to several
       microseconds, so that the loop follows it
     - supply bench transient (vref_step_mv is printed)
   * - K10
     - rail noise budget: with 2.2 %/% at 1.5 V (1.47 GHz/V) and the loop at 2.7 MHz at ff,
       white noise on the rail from the bandwidth to 25 MHz may be 20 nV/rtHz for the stretch
       (2.7 ps beside 9.62 under 10) and 53 nV/rtHz for the row (7.2 ps under 12). A pair at
       100 uA a side and gm/ID 15 gives 5 nV/rtHz at its input, 10 on the rail at one half and
       25 at one fifth (K5), before flicker; a divider of 2 x 100 kohm gives 58 nV/rtHz on the
       rail below its feed-forward zero; the 20 kHz reference is negligible
     - medium
     - feed-forward zero well below the loop bandwidth (5 pF across 100 kohm, 320 kHz), the
       pair long enough for its flicker corner to sit below 1 MHz, and the rail's .noise in the
       jitter estimate as planned
     - model jitter and jitter_stretch, once the rail's noise is a source
   * - K11
     - range rows at the mix's rail, variant B: range_high 1.324 GHz at worst (ss, -40 C,
       1.71 V), then 1.337 (ff, 1.71 V, -40 C, range 1) and 1.341 (ss_res_low, range 0);
       range_low 0.746 at worst (tt, 1.71 V, -40 C, range 3) and 0.742 (ff, 1.89 V, 125 C,
       range 0, band 8 at mid code 1.014 GHz); the range step is 1.141 to 1.226, below the
       1.15 to 1.27 over which the logic's range prediction was checked; DAC span 16.4 to
       19.2% against band steps of 3.3 to 4.2% near band 8. band_overlap, band_ceiling and kv
       were not run
     - low
     - rerun the logic's range prediction at a step of 1.14; every range row on the redrawn
       ring
     - ring bench at the twelve conditions, ``tools/crossings.py``; logic bench for the range
       prediction
   * - K12
     - the ring's outputs swing to the rail and load stages on the supply: a next-stage
       inverter (4 and 2 um by 0.15, a DC run with its input at the rail) draws 13 uA static
       at ff, 1.89 V, 125 C (rail 1.58 V) and 3 uA at tt, 1.89 V, 125 C, and the prescaler,
       which already gives no feedback edge at 2.2 GHz at ss_cold, sees a high level 0.1 to
       0.4 V below its supply
     - low
     - keep the buffers on the supply behind a level shift, or run the dividers bench with a
       rail-level input
     - dividers bench (not yet with a rail-level input)
   * - K13
     - power: with K3's feed the shunt carries 0.6 to 1.3 mA at tt, plus the copy's 0.1 mA and
       the amplifier and divider, about 1.6 to 2.9 mW at 1.8 V against the plan's 1.2 mW
     - low
     - none needed: within the 8 mW left under the power row
     - power bench at tt

7.3 The plan after the review
-----------------------------

Eight of the findings fail a row as the plan stands, so the rail is not built yet. The first
schematic runs of a rail block (failures record, section 11; circuits and decks on the branch
ring-rail-wip, benches/wip, not landed) agree with K2 and K4: the rail moved by 0.7 to 1.0 mV for a 20 mV step with ideal currents, and a
resistive-load .ac of the same block gave -30 dB at 100 kHz and -13 dB at 10 MHz. With the tail
current taken from an ideal source the rejection was -37 and -28 dB, and with the feed at 2 um
-42 dB at 100 kHz, -38 dB at 1 MHz and -28 dB at 10 MHz. The next attempt takes the changes below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Finding
     - Change to the plan
   * - K1, K5
     - A reference with a third of the mix's spread, chosen against both ends of the window
       (a PTAT and CTAT mix trimmed against ss_res_low and ff_res_high, or a bandgap from the
       kit's PNP), scaled so that the divider is two thirds and the pair's inputs sit near
       1.0 V
   * - K2, K4
     - The feed at 2 um with its diode copied at the same drain voltage, the amplifier's tail
       from a cascoded copy (its supply dependence moved the shunt's gate), gain set for 26 dB
       of loop gain at the smallest shunt current and the second pole for 60 degrees at the
       largest, checked by .ac at both ends at every corner
   * - K3
     - The feed's ratio switched with the range, as the mirror legs are, so that the shunt
       carries 0.3 to 0.7 of the draw, with a floor on the shunt current in the rail's bench
   * - K6
     - The bias's cores and copies cascoded and measured before the rail is drawn
   * - K7
     - The start-up source switched off by a copy of the feed once the feed runs (no supply
       dependent current in lock), the reference's filter bypassed by ``fast``, and a rail-good
       flag or a longer BIAS wait in the sequencer
   * - K8
     - The ring's current input as an NMOS diode fed from a cascoded PMOS source in the bias,
       its PMOS copies on the rail, so that the sink no longer needs headroom under the rail
   * - K9
     - vref as half of the rail, filtered, once the rail stands; until then the divider's
       filter lengthened to a few microseconds
   * - K10
     - The divider's feed-forward zero near 300 kHz, the pair long enough for a flicker corner
       under 1 MHz, and the rail's output noise a source of its own in the jitter estimate
   * - K11, K12
     - The logic's range prediction checked at a step of 1.14, and the ring's buffers on the
       supply behind a level shift, the dividers bench run with the ring's own outputs
   * - K13
     - None: within the power row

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
     - later: logic bench cases at N = 16, 20, 24 with the ring at +-5% and +-10%; model cold lock
   * - R2
     - a beta multiplier makes the ring 0.6 to 1.9 times its typical speed over the crossings
     - blocking
     - CTAT share in the bias, 2-bit range trim of ring and DAC currents, range step before the search
     - ``ring`` bench at every corner, 1.71 and 1.89 V, -40 and 125 C (in CI)
   * - R3
     - temperature drift after lock rails the DAC and a band step jumps the clock
     - major
     - drift budget, rail-directed hitless band step with the accumulator moved by the measured step
     - later: model run with a frequency ramp; logic rail cases
   * - R4
     - a calibration that cannot succeed never fails; the shaper wraps from 255 to 0
     - major
     - FAIL on a reversal or second step without lock; accumulator saturates before the shaper
     - ``tests/rtl/tb_integral_path.sv`` (saturation at both rails with a fraction, no wrap);
       FAIL case later
   * - R5
     - a reference dropout during calibration corrupts the count; the loss flag can be missed
     - major
     - dropout in BIAS, RANGE or SEARCH restarts RANGE; flag held until acknowledged; 8 FB edges
     - later: logic dropout cases
   * - R6
     - the sense flop's decision changes at the capture edge and a metastable sign reaches the adder
     - major
     - the arbiter holds its decision; the logic captures it on the falling REF edge, 10 ns later
     - ``spice/sense.spice`` (hold latch), ``rtl/sign_capture.sv``, ``tests/rtl/tb_loop_core.sv``
       (early changing at the capture edge moves the code by one step), ``make sweep-detector``
       (REF to FB offset over +-10 ps in 0.5 ps steps at tt, run of 2026-12-20 on the
       schematic: early settles 437 to 663 ps after the
       later of UP and DN, against 10 ns to the capture edge; at the balance point it holds its
       last decision; the captured bit equals early at all 41 offsets)
   * - R7
     - the ring-retimed counter path equals the ring period at ss for N = 21 and 22
     - major
     - retime first by the prescaler output, then by the ring
     - ``spice/retime.spice``; ``dividers`` bench prints the retime margin
   * - R8
     - a 12% DAC span gives 20% band overlap; a one-sided search leaves the target out of reach
     - major
     - DAC span 14%, never below 12%; neighbour trial after the search
     - ``ring`` bench overlap row at every condition; search case later
   * - R9
     - bias-chain current noise reaches the ring as frequency noise, 7 to 16 ps
     - major
     - 200 kHz low-pass on the ring and DAC mirror gates, bypassed during start-up
     - ``spice/bias.spice`` (filter and bypass); noise estimate later
   * - R10
     - cold lock needs 19 to 33 us with a one-sided search and a 1-LSB acquisition step
     - major
     - realignment on entry to ACQUIRE, neighbour trial, 1 then 1/8 LSB steps, exit on reversals
     - later: model cold lock at every corner and N
   * - R11
     - the transistor loop takes 12 to 40 minutes a corner
     - major
     - timed 100 ns runs first, preset codes, two-run form where a corner exceeds 30 minutes
     - timed runs in section 3 of the README; the ``loop`` bench runs every corner whole (ff
       took 35.5 minutes in the sign-off run of 2026-12-20, over 30; the two-run form waits
       for the loop model and is listed in ``signoff/pending``)
   * - R12
     - P and S registers allow ratios outside 16 to 24
     - minor
     - one N register decoded as P = N div 4 and S = N mod 4, other values refused and flagged
     - ``tests/rtl/tb_divider_ratio.sv``

2. Second review
================

A second reading of the plan found the cases below. None of the parts they concern is built
yet, so each rule is carried in the part's entry in ``signoff/pending`` and will be covered by a
row or a logic case when the part lands.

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
     - not built yet (sequencer)
   * - 2
     - the lock output stays high for the whole reference outage
     - the lock port is forced low from the FB-domain loss flag; REALIGN clears the lock window
     - not built yet (lock detector, freeze)
   * - 3
     - a band chosen from a count disturbed by missing REF cycles saturates the DAC in ACQUIRE,
       which then never ends
     - ACQUIRE has a timeout; a saturated accumulator there re-runs RANGE and SEARCH, then FAIL
       after a fixed number of attempts
     - not built yet (sequencer)
   * - 4
     - the range count starts before the bias has started
     - BIAS lasts 128 reference cycles by default (2.56 us, above the 2 us start-up row); the
       model's cold lock includes the measured start-up. The bias bench measured 1.10 (ff), 1.20
       (tt) and 1.31 us (ss) in the sign-off run of 2026-12-20, so 64 cycles (1.28 us) would
       indeed be too short at ss.
     - not built yet (sequencer); start-up measured by the ``bias`` bench
   * - 5
     - a band change in TRACK taken from a 64-cycle count leaves a 1.6% error that TRACK's step
       takes 36 us to remove
     - the band step comes from 2048-cycle band-table counts where they exist; otherwise the
       ACQUIRE steps run after a band change until the sign reverses
     - not built yet (sequencer, self-test)
   * - 6
     - the self-test's gated reference neither freezes the codes nor times a relock from them
     - the loss detector watches the gated reference; while the gate is closed the accumulator
       is frozen and the acknowledgement and REALIGN are withheld; timing starts when it opens
     - not built yet (self-test, freeze)

==========================
adamant-tick design faults
==========================

Each fault met while building the design is kept here with its cause and its fix.

1. Bias and DAC
===============

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - start-up injector stayed on after start
     - the 4 uA bleed exceeded the 1.7 uA sense copy, so the kick node stayed low
     - sense copies of 4 to 7 uA, bleed of series long NMOS
   * - CTAT resistor across the beta multiplier's diode made the slope worse and lost the
       operating point when cold
     - the resistor loaded the multiplier's own loop
     - a separate VGS/R loop summed at the output master
   * - VGS/R loop current 8% low at 1.71 V, -40 C
     - regular NMOS and PMOS diodes near 1 V left the loop in triode
     - lvt device; PMOS at L 0.5 and twice as wide
   * - BSIM fatal error (negative Pclm) at ss
     - an nfet of L = 20 um lies outside the model's range
     - four L = 8 devices in series
   * - VGS/R loop oscillated after start-up
     - relaxation through the start-up kick
     - 1 pF MIM on the kick node
   * - start-up of 3.4 us at ff, -40 C
     - the VGS/R loop's main device had too much gate capacitance and rang
     - that device cut from 8 x 10/4 to 4 x 10/2
   * - vref output impedance peaked at 590 ohm near 18 MHz, 613 ohm at ss
     - the input pair's gate capacitance dragged the divider node
     - 2 pF on the divider node, tail raised to 300 uA, wider input pair
   * - DAC least DNL of -2.2 LSB
     - ``m=N`` on an instance does not set the model's ``mult``, so a group of units shares
       one mismatch draw
     - each cell is one instance with ``m=N mult=N``; the reference legs too
   * - DAC cell currents several LSB off when a cell was drawn as one wide device
     - ngspice picks the model bin by total width, so wide cells fall in other bins
     - every cell keeps the 0.42/8 unit with ``m=N mult=N``
   * - mirror filter corner at 139 kHz
     - the mirror gate capacitance had not been counted
     - resistor cut to 334 kohm
   * - bias_start passed a core that never started
     - the target was 95% of the bench's own final current, which the supply ramp's
       displacement current crosses early when the core hangs
     - the target is the operating-point current of the same bias at each point, and a run
       ending below 90% of it prints no figure; the fault bias_no_startup checks it
   * - DAC DNL of -11 LSB at range 3, 1.71 V, -40 C (tt mismatch sample), once the DAC was
       loaded by the ring
     - NMOS lvt output switches take their overdrive from vdd less the sum node, and the top
       segments lost their sources once the sum node passed 0.71 V
     - PMOS output and dump switches, whose overdrive comes from the cell node
   * - the DAC had been judged on a regular NMOS diode standing in for the ring's sum node, at
       range 0 and tt only
     - a stand-in near 0.6 V where the ring's lvt sum node sits near 0.75 to 0.83 V
     - the ``dac`` bench loads the parked ring and covers every range and the supply and
       temperature ends of each corner
   * - jitter estimate of 26 to 28 ps at 1.0 GHz against the 12 ps row, 23 to 24 ps of it from
       the bias chain and 12 ps from the ring's mirrors
     - the ring and DAC sinks ran at gm/ID 13 behind their 334 kohm gate filter, so the
       filter's kT/C and the sinks' own noise reached the 20 uA ring current undivided, and the
       ring's 20 uA input diode and the mirrors into its sum node added their own; the loop
       removes such noise only as f/fc below its crossover
     - sinks on a diode of their own with 0.24 V of res_high_po degeneration behind 1 Mohm
       (gain 3.2 /V), iring 160 uA, every current into the sum node and the DAC doubled at
       unchanged densities: 9.2 to 9.5 ps
   * - iring at a quarter of its design value after the degeneration was added
     - the kit's res_high_po ignores m and mult
     - each resistor unit is its own instance
   * - no start-up at ss, 1.71 V, -40 C and 2.3 us at ff, 1.71 V, -40 C after the degeneration
     - the bypass NMOS's source rose to the degenerated gate near 1.0 V, where its body effect
       kept it off
     - lvt 10/0.15 bypass, 49 kohm at ss, 1.71 V, -40 C
   * - DAC DNL of -3.6 LSB at range 3, ss, 1.71 V, -40 C with idac at 40 uA
     - twice the current in the same cells left the cells and switches no headroom
     - twice the units and twice the switch widths

2. Dividers
===========

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - retimed feedback a ring cycle late at ss
     - data reached the ring flop 0.71 ns after p0, just after p1's rising edge at 2T/3
     - the ring flop samples on the falling edge of p1, T/6 after p0
   * - p0 to prescaler output of 395 ps at tt and 521 ps at ss
     - two inverters after the toggle flop
     - one inverter from the flop, swallow phase taken from the flop, larger toggle flop
   * - first feedback edge after realignment moved by up to 4 ring cycles
     - the prescaler had no reset and ran through the counters' reset
     - a prescaler reset sampled on the ring clock; the latency is now N + 0.3 ring cycles
   * - 212 devices in the counters made the loop run too slow
     - separate program and swallow counters of TSPC flops
     - one twisted-ring program counter whose states also decode the swallow count
   * - N = 19 counts 20 at 2.2 GHz at ss with high resistors and capacitors
     - the bench changed N 3.5 fast cycles before the feedback edge, which at ss is 11 to 42 ps
       after the prescaler's x rises in the state that takes S; the new mod reached the 2/3
       core late, its b pulse reached only 0.70 V and the core slipped one cycle. With N held at
       19 the divider counts 19 in every period (a scratch run at ss)
     - a second divider in the bench took every N step two fast cycles earlier, in the x = 0
       half of that state, and gave the row's figure. The logic changes N only while fb_rst is
       high, so the late steps were dropped from the bench; its realignment run changes N only
       while rst is high and prints ``reset_step_miscounts``
   * - the second divider in the dividers bench stopped the first one at ss
     - both dividers hung on one kit inverter per phase, whose edges at 2.2 GHz then came too
       slowly for the prescaler
     - each divider has its own phase drivers and output buffer, as in the top level
   * - the realignment latency differed by one ring cycle between the bench's four reset
       phases at ss and tt (``realign_spread`` 1.0; 0.0001 at ff)
     - the prescaler samples rst on the rising p0 edge and needs rst low about 125 ps before it
       at tt; the fourth release fell 120 ps before an edge and was taken one edge later. The
       bench counted the latency from the first p0 edge after rst, not from the edge that took it
     - the bench counts from the sampling edge: 0.313 ring cycles at every phase and N. From rst
       itself the first edge spans one ring period over the release phase, as any release of a
       free-running ring must; the bench prints that bound as ``realign_error_ns``
   * - at P = 6 the unused states 010 and 101 of the program counter led to each other, a
       feedback edge every 8 ring cycles until the next reset (second review, F1)
     - only tap c acts at P = 6, so the counter is a plain 3-bit twisted ring
     - a branch b and not a on the first flop's input sends 010 to 001; every unused state
       joins the count within two prescaler cycles at every P (stray runs of the ``dividers``
       bench; with the old counter the two runs at N = 24 gave 3 wrong periods of 3)
   * - the first feedback period after a release was one ring cycle short at odd S
       (N = 17, 19, 21, 23)
     - the extra cycle of the s0 swallow, decided in the feedback state 100, lands in the state
       after it, which falls in the next feedback period; a period that starts from reset has
       no 100 before it
     - s0 decoded in 110, whose extra cycle stays in its own period; the realignment latency is
       now the same at every N
   * - the detector bench took about 120 core-minutes of the sign-off for its 23 runs
     - 14 balance trials of 15.5 ns each and 110 ns pump runs in every mismatch sample
     - the bracket is centred on the PFD's own UP/DN skew and bisected to 0.25 ps in 8 to 10
       trials of 3.3 ns; pump runs of 30 ns plus the exponential tail, nominal runs only

3. Ring
=======

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - DAC span of 7 to 10% of f instead of 14%
     - the ring frequency rose only as the 0.55 to 0.7 power of its current
     - base current cut, larger inverters; later the base cut to 40 uA (see below)
   * - uneven binary band steps (8.1 to 8.4% at the carries)
     - every bottom plate had the same 1 fF wire load
     - plate wire load scales with the bit weight
   * - DAC full scale down to 66% at tt, 1.71 V, -40 C
     - the sum node at 0.92 V left the DAC's output switches no headroom
     - lvt sum diode and starving NMOS, sum node near 0.75 V
   * - the ring stayed still at range 0, tt and ff, 1.89 V, 125 C
     - with minimum-length lvt inverters both devices conduct over most of the swing, and the
       stage lost its gain at high frequency; a kick died away at 6% a nanosecond
     - regular-threshold inverters at L 0.18
   * - p0 swung only 0.03 to 1.36 V at ff band 0, and the frequency rose after a code step
     - a second, small-swing mode near 2.2 to 2.6 GHz limited by the available current
     - the same inverter change; the longer PMOS restores full swing
   * - band overlap 15 to 18% (and -2.5% at ss, 1.89 V, 125 C) at band 0 when hot or fast
     - too small a DAC share of the sum current; hot, f rose only as the 0.35 power of I at band 0
     - base current 40 uA and transconductor tail a quarter of it; overlap now 95% or more
   * - f_low of 0.802 GHz at tt, 1.71 V, -40 C
     - too narrow a tuning range for the fixed node load
     - bank unit from a 1.44 um to a 1.67 um MIM
   * - ring bench segments after a large code step had not settled (13% between windows)
     - the DAC steering nodes and the transconductor's fold mirror settle over several ns
     - one code change a segment, 12 settling cycles after it
   * - f_low of 0.875 GHz at ff, 1.89 V, 125 C (limit 0.8), and 0.818 GHz at 1.71 V
     - with starving devices at 16.5 and 12.5 times the sum current, band 8 at mid code ran at
       1.23 GHz even at range 0, the slowest; the range step cannot go below it
     - starving devices cut to 13 and 10 times the sum: band 8 at range 0 is 0.98 GHz there and
       f_low 0.687 GHz; at ss, 1.71 V, -40 C range 3 still gives f_high 1.40 GHz

4. Logic
========

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - Yosys reported 22 undriven nets after mapping
     - the kit cells were unknown black boxes
     - ``read_liberty -lib`` before mapping
   * - mapping picked lpflow isolation cells
     - abc and dfflibmap saw the whole library
     - ``-dont_use *lpflow*``
   * - Icarus refused constant selects in ``always_*`` blocks
     - a tool limitation
     - the saturating selects moved to continuous assigns
   * - d_cosim outputs never changed
     - without a ``timescale`` the Icarus interface takes a 1 s tick
     - ``timescale 1ps/1ps`` in the cosimulated top
   * - two direction checks in the loop_core bench were off by two LSB
     - a decision made after rising edge k is integrated at edge k+1
     - the bench's expectation moved one cycle
   * - the band one slower than the nearest in 10 of 15 cold locks of the logic bench
     - the band register copied the search result only in SEARCH's steady cycles, and the
       search's done moved the sequencer on in the same cycle
     - ACQUIRE's entry copies the result
   * - lock dropped 52 times on a frequency ramp of 0.03% a microsecond
     - keeping lock required 8 to 24 early signs in every 32
     - lock is kept while a window has a reversal and lost after two windows in a row without one
   * - the 1-LSB gear ended at once after a band step, and ACQUIRE shifted gear on its second
       sign
     - signs in flight and the realignment latency counted as reversals
     - reversals are ignored for 4 cycles after a realignment or a band step
   * - a gap at the target stepped back and forth without FAIL
     - the step history was cleared on a lock flag still held by the two-window rule
     - only a balanced window after the step clears it
   * - register writes right after reset were lost
     - the register flops were on the synchronised reset
     - the register block takes the raw reset
   * - ACQUIRE at 1/8 LSB a cycle walked the code 128 to 100 at tt, N = 20, in the model's cold
       lock (15.5 us), after shifting gear on the reversal that the realignment's own first
       error causes
     - the gear shifts on the first reversal whatever caused it
     - tried: a one-sided run of 16 signs in the fine gear returning to the 1-LSB step. It
       locked the logic bench's disturbed-search case two bands off at code 221 after 42 us,
       where the timeout's re-search had given the right band, so it was taken out; cold lock
       stays within its row (12.0 to 12.8 us in the model bench)
   * - lock dropped on a ring step of 0.15% in TRACK, as a 20 mV supply step gives: the sign
       stayed alike for 122 and 124 cycles
     - at the reset step of 1/64 LSB the integral path needs about 128 cycles for the 2 LSB,
       and the lock detector drops lock after two 32-cycle windows without a reversal
     - a run-length gear in TRACK: 16 alike signs raise the step 8 times and 32 alike 32
       times, up to 1 LSB; the run now ends after 35 cycles with lock held. The detector is
       left as it was
   * - a ring step of 1.5% in lock (about 20 LSB) still drops lock once
     - the gear walks 18 LSB in the first 64 cycles, and the run ended after 73
     - none: the case stays in the bench as a listed miss (``benches/logic.py``) and in
       ``signoff/pending``; TRACK takes lock again without a band step
   * - the first check that the gear stays off in steady lock missed in 7 of 45 cold locks
       (1 to 4 engagements)
     - its window began 16 cycles after the first lock flag, while the code still settled
       from ACQUIRE's mean preset: every engagement came within 1.5 us of the flag
     - the window is 10 us from 2 us after the flag; no engagement in any cold lock or before
       a ring step. The settling engagements are printed with each case
   * - the flow's setup slack fell from +0.254 to -1.60 ns with the gear, on the half-cycle
       path from the sense flop to the DAC code at the slow corner
     - the raised and lowered sums took their one-hot steps from two shifts, and Yosys's share
       pass merged the two into one shift whose amount the late sign chose, so the sign ran
       through the shift, the adder and the shaper
     - the steps are decoded by compares, which the pass does not share; the sign again only
       chooses between the two sums, and the flow gave +0.135 ns, on the register read port
   * - Icarus could not bind the gear counts in the bench's case_end
     - the counts were declared below the task that reads them
     - the gear's watch moved above the bookkeeping tasks
   * - the logic parser's test of a listed miss failed with a second listed miss
     - the test took range_step_ring50 as the only listed case, so the new one read as a
       listed case that passes
     - the test takes every listed case as missed

5. Model and benches
====================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - behavioural ring took 180 000 time points for 20 ns
     - a Verilog-A output voltage with a steep tanh of the phase made ngspice reject steps
     - the Verilog-A model only integrates the phase; a B-source shapes the output
   * - behavioural loop found no operating point
     - the phase node is a capacitor fed by a current, with no DC path
     - ``.ic v(phase)=0``
   * - transistor loop at 5.6 CPU minutes per 100 ns
     - 365 DAC devices, 212 counter devices and a tightened ``reltol``
     - DAC cells merged (86 devices), counters rewritten (75 devices), default tolerances
   * - the loop logic's outputs stayed unknown and the code at 0, so the first loop sat 3.4 ns off
     - Icarus starts every d_cosim input at 0, so rst_n never fell, and a fall at time 0 races
       the flops' sensitivity
     - the bench's logic driver pulses its own reset at 1 ps
   * - the loop bench's parked run read a feedback edge before realignment
     - a consequence of the fault above: the counters were never reset
     - none needed once the reset worked
   * - the loop at ss overshot to +443 ps and was still at 171 ps when its 16-cycle window began
     - the proportional gain is lower at ss (kv 0.33 to 0.36 per volt), so the loop settles more slowly
     - the run lengthened from 0.7 to 0.8 us; lock at ss and ff stays listed as open
   * - the loop at tt drifted 82 ps from its start and the ff parked run ran over 30 minutes
     - the bench took its start from the DC operating point with the logic's outputs at their
       reset levels, so the ring, DAC and counters began far from the preset state and ff
       spent its time on an operating point that would not converge
     - the logic driver's outputs are the XOR of the state with its start levels, and bits
       that start at 1 go through a kit inverter, so the operating point is the preset state
   * - the DAC code chosen by the tuning runs left the loop ring 0.45% (tt) to 2.8% (ff) off
     - partly the reset glitch of the logic below; the ring bench's segments also differ from the
       loop in the ring's load (the prescaler and output buffer)
     - the parked run measures the ring with every load and corrects the code before the loop runs
   * - the loop at tt held 310 ps and at ss 1 ns of phase error to the end, with one-sided signs
     - loop_core resets its code, band and range to 128, 8 and 1 and loads the presets on the
       first REF edge; those 10 ns at other codes and another range kicked the DAC reference
       node by 13 mV, which settled over about 300 ns and moved the ring by 0.7% during the run
     - the bench's logic driver holds the start levels until the first REF edge
   * - a second parked run at the corrected code, tried for a local DAC step, changed no code
     - with the reset glitch gone, the local step at the preset is within 3% of the band's mean
       step at tt, ss and ff (0.0798 against 0.0797% at tt, 0.0877 against 0.0891% at ff)
     - removed; it cost 3 to 5 minutes a corner, and with it the ff corner ran past the
       bench's 40-minute time-out, now 60 minutes

   * - the logic bench hung for 10 CPU minutes
     - the behavioural divider waited for delays under 0.5 ps, which round to zero
     - waits shorter than 0.6 ps are skipped
   * - the loop model's ring law missed the transistor ring by up to 0.63 band steps at ss
     - a fixed delay in each period (0.18 to 0.45 ns) compresses the fast bands and the range
       steps, and the DAC span changes over the bands
     - the law gains ring_delay_s and ring_dac_band_slope (worst 0.17 band steps)
   * - the ring bench read kv and the ceiling 0.3% low at ss
     - it read them 12 cycles after a vctrl step through the 6 kohm park resistor, which takes
       about 20 ns to settle
     - each vctrl offset runs from its own operating point
   * - the model's first FB - REF after a realignment came out -5 to -9 ns
     - the held phase of the Verilog-A ring sat exactly on an output edge, so extra edges were
       counted
     - the held phase is placed between edges; the divider test checks the first edge
   * - the model saw its own releasing REF edge in the PFD
     - 10 ps of logic output delay in the model
     - 300 ps, about the kit buffers' delay
   * - no relock in the model at ss, N = 24: the PFD never left reset after the realignment
     - the reset AND had a long rise and a short fall delay; a fall that came before the
       pending rise was overtaken by it, so the PFD's clear stayed high
     - equal delays both ways
   * - the lock run of the two-run form started 150 to 175 ps off lock
     - the first feedback edge was scaled from a parked run at another code, and the
       reference buffer adds 134 to 200 ps
     - a placement run at the loop's own code with the pump released and the reference held
       back; the buffer delay is measured there and subtracted
   * - the first feedback edge moved by 0.57 ns between two tops of the same netlist, and by one
       ring cycle between two solvers
     - the release lands close to a ring edge, so any numerical difference flips it
     - placement runs use the same top and solver as the run they prepare
   * - a bias filter engaged at the operating point drifted the ring by 0.05% in 100 ns
     - the filter charges from its bypassed value
     - the lock run keeps the bypass throughout; the filter is outside the loop's path
   * - ``benches/model.py`` shadowed the ``model`` package for every script in ``benches/``
     - Python puts the script's folder first on its path
     - the loop bench puts the repository root first and imports ``model.loop`` before it adds
       ``benches/``

6. Output buffer
================

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - runt pulses on clk_out (49 ps at ss) when out_en moves inside a high phase
     - a plain NAND of phase0 and out_en
     - a flop on the falling edge of phase0 ahead of the NAND, its slave the latch transparent
       while phase0 is low
   * - the dividers bench stopped counting S at ss, 2.2 GHz, once the enable flop was in
     - its clock inverter and the NAND put 3.8 to 4.5 um of gate on the ring phase, so the
       phase swung to 1.31 V of 1.71 and the prescaler missed its swallow
     - the flop's first clock inverter at 0.42/0.42 and the NAND's phase devices at 0.5 um,
       1.8 um on the phase against the plain NAND's 2 um
   * - at 2.2 GHz, ss, the enable flop let pulses of 108 and 165 ps through (a bench revision
       of the enable flop before the last)
     - the clock chain skews the flop by a large share of the 227 ps half period
     - open, listed in ``signoff/pending``; out_en moves only in lock, at 1.2 GHz at most

7. Ring layout
==============

The table below lists what the drawn ring showed on its extracted netlist (``layout/ring.py``,
Magic's C-only extraction) and how it was mended. The probes ran the ring bench's own
segments at all 12 conditions of the range rows on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - first drawing: 100 to 108 fF of wiring on each ring node against the 20 fF
       estimated, and 18 fF from n0 to the sum node iout; band 8 at range 0, mid code, ran at
       0.48 GHz at tt
     - the three node lines ran side by side on met4 across the whole block, next to the
       bias lines, and the node and input tracks of a stage were neighbours
     - node lines under the stages only, each between vss shields, the input track at the far
       side of each stage's channel: 61 fF a node, equal within 1.5% on the three
   * - on the second drawing (stage mirrors of 26 and 20), range_high 1.08 GHz at ss,
       1.71 V, -40 C and range_low 0.84 GHz at ff, 1.89 V, 125 C
     - band 8 at range 3 reached only 0.72 GHz at ss cold, and each range step is 1.2 in
       frequency on the drawn ring, not the 1.35 of its current, so four ranges span less than
       the 1.8 : 1 spread of the corners; one range covered 1.8 : 1 against the 2.3 : 1 that
       the range step needs
     - starving mirrors 1.5 times wider (40 and 31 fingers), bank unit from 1.67 to 2.2 um
       (6.6 to 9.7 fF): range_high 1.30 GHz, range_low 0.76 GHz at worst (ring bench)
   * - band_overlap 22% at ss, 1.71 V, 125 C with the wider mirrors (limit 25%)
     - the inverters (28 and 10 um) set the current there: the range step fell to 1.15 and
       the DAC span to 9% while the larger unit made the first band step 7%
     - inverters of 40 and 14 um: DAC span 12% and overlap above 100% there
   * - the ring bench's tt run on the extracted ring had not finished after 12 minutes (it
       was stopped there), against 1 minute on the schematic
     - Magic writes each finger as its own instance, some 800 BSIM instances against the
       schematic's 100
     - ``tools/parallel.py`` folds identical parallel fingers into one instance with m (same
       frequencies within 0.1%, five times faster); signoff simulates the folded netlist
       through the cell's ``extracted`` key and checks it against the schematic
   * - the jitter estimate refused the extracted ring: the listed stage devices carried only
       59% of a ring node's noise
     - netgen names only the bank plates that it can tell apart, so most extracted plates
       kept Magic's names and ``pll/jitter.py``, which found bank switches by the plate's
       name, left them out
     - bank switches are found through their MIM, whose first terminal is the ring node
       (jitter estimate 7.6 ps at tt)
   * - loop bandwidth 2.0 MHz at tt and 1.50 MHz at ss on the drawn ring (2.5 and 1.51 on
       the schematic), against the specification's 2.5 MHz
     - kv fell from 0.56 to 0.43 per volt at tt: the drawn ring's frequency rises more slowly
       with its current, and the transconductor's share of the current was unchanged
     - transconductor tail legs 1.3 times wider (26, 8, 13 and 16 fingers): kv 0.54 per
       volt and 2.44 MHz at tt
   * - range_low 0.808 GHz at the ss_res_low crossing (ss devices, low passives, 1.71 V,
       -40 C) with the re-sized ring, before the transconductor change
     - the range step centres band 8 at mid code on 1 GHz, but a range's coverage is centred
       5 to 7% above band 8, so range_low has the least margin at every condition
     - after the transconductor change that condition takes another range and gives
       0.792 GHz; centring band 8 at 0.95 GHz in the logic and the ring bench is open in
       ``signoff/pending`` (band_plan_centre)
   * - lock_corners 99.9 ps at ss (limit 100) after the transconductor change
     - the settling run ended at 0.8 us while the ss loop, at 1.5 MHz, still took its error
       down by only 12% a cycle; the figure was read before the loop had settled
     - a settling run of 1.6 us: the ss error reaches +-21 ps and stays there (19.7 ps)

8. Self-test, reference gate and band plan
==========================================

The table below lists what the self-test, the reference gate, the band plan's centring and the
fastest-band runs showed on 2026-12-21, and how each was mended. The logic runs are the
``logic`` bench in Icarus; the circuit runs are single benches at one corner (``signoff sim``).

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - with the reference gate ahead of the PFD, the loop bench's lock run at tt erred by
       -1.30 and -2.92 ns in its second and third cycles (the step comes at the third) and the
       spur read -32.0 dBc against -42.7
     - fb_rst is released just after the REF edge that restarts the dividers, by about 110 ps
       in the bench; the gate delays the PFD's reference by about 170 ps, so the PFD took that
       edge and pumped up for a whole period
     - the PFD's reset passes a kit latch (dlxtn) that opens only while ref is low, so the
       restarting edge is always ignored
   * - the gate and its always-open twin on fb (to keep the PFD inputs matched) raised the
       worst static phase error under mismatch from 28.0 to 32.2 ps (limit 50)
     - the two kit latches' random mismatch adds to the detector's
     - kept: a gate on the reference alone would move the detector's balance point by its
       whole delay (about 170 ps at tt)
   * - the self-test's band sweep put 0.4 to 2.2 GHz on clk_out while out_en was high
     - out_en was cleared only by reset
     - out_en falls as the sweep starts, one cycle before the forced codes reach the ring,
       and rises again in lock
   * - the behavioural model's PFD took the ungated reference, so the gate had no effect in
       the logic bench
     - the model's detector was wired to ref_clk
     - the model latches the enable while the reference is low and feeds only gated edges to
       its PFD and to the loss detector, as the kit cell does
   * - the band plan left range_low 1.57% inside its limit (0.788 GHz at tt, 1.71 V, 125 C),
       and the logic's thresholds chose a lower range than the ring bench at four of the 12
       conditions (the chip's range_high at ss, 1.71 V, 125 C was then about 1.207 GHz)
     - the range step aimed band 8 at mid code at 1 GHz with half steps of 1.35, but a range's
       coverage is centred 3 to 7% above band 8, and the drawn ring steps by 1.15 to 1.27, not
       1.35
     - band 8 aimed at 0.95 GHz in the ring bench and the logic's thresholds at half steps of
       1.25 about 0.96 GHz (1374, 1099, 879 counts x N): least margin 8.79% on the 12
       conditions and 6.94% with the crossings, bench, fit and logic choosing the same range
   * - range_step_ring50 (a ring at half speed) misses with the logic bench's ring at the drawn
       ring's range step of 1.22
     - two range steps span 1.49, so band 0 at range 3 reaches 0.98 GHz; the logic steps to
       range 3, does not lock, and was still searching when the case's 30 us ended
     - none: the case stays in the bench as a listed miss (``benches/logic.py``) and in
       ``signoff/pending``; the corners' own spread is covered by the range rows
   * - the jitter estimate's dividers term at first made an internal node of a series stack
       (0.45 fF) its largest edge-noise source
     - a node that drives no gate looked as if it carried the edge
     - only nodes that drive a gate, and the path's ends, are counted: 0.25 ps at tt
   * - at ss, 1.71 V, -40 C the dividers bench gave no feedback edge at 1.9 GHz and above
     - the bench's clock driver (the kit's inv_2, with a high-threshold pull-up, on the
       prescaler and output buffer load) left p0 a 1.34 V triangle
     - none needed: the dividers count right at 1.6 GHz there with the bench as it is (the
       ring reaches 1.52 GHz), and to 2.2 GHz with the ring's own buffer as the driver; the
       bench's weaker driver is kept as the harder case
   * - out_en falling at one phase of the ring, in a window of about 1.5 ps at 1.52 GHz (ss,
       1.71 V, -40 C) and 0.2 ps at 1.81 GHz (tt, 1.89 V, -40 C), let pulses of 0 to 325 ps
       through to clk_out; the bench row at 1.2 GHz, ten steps across a high phase, had not
       seen it. The new fastest-band bench on the old circuit gives 55% of a normal pulse at
       ss
     - one flop on the falling edge of phase0 took the asynchronous out_en, its clock chain was
       slow (a minimum-size first inverter), and a metastable master left held falling up to
       190 ps after the next rising edge, so the NAND cut a live high phase
     - a buffered clock that both flops and the NAND take, so held moves only while it is
       low, and a ring-clocked synchroniser flop ahead of the gate flop, with a whole period
       to resolve: 99.0 to 99.8% of a normal pulse at 1.81 GHz at tt, ss and ff, the search
       taken to within 10 as of the sampling point (row output_no_runt_fastest)
   * - the kit path moved into ``benches/kit.spice``: the cosim test failed on an unknown
       kit subcircuit
     - ngspice loads nothing, and reports nothing, for an unquoted ``.lib $PDK_ROOT/...``
       inside an included file
     - the path is quoted; every deck bench gave its old figures at tt
   * - the half-cycle path from the falling-edge sign flop to the DAC code missed setup by
       1.47 ns at the slow corner after routing (flow bench)
     - the kit's ripple adder map made the accumulator's carry chain too slow for 10 ns
     - adders kept as their own modules so that timing repair swaps in faster ones
       (SWAP_ARITH_OPERATORS, OPENROAD_HIERARCHICAL): +0.14 ns at the slow corner
   * - logic power 4.04 mW against the specification's 2 mW (flow bench, tt, 40% utilisation)
     - the self-test and its band table doubled the flops (476 to 947), and every flop and the
       clock tree switch at 50 MHz whether or not the flop can change
     - 30% utilisation gave 3.99 mW; latch clock gates on the self-test and its table made
       the Icarus and Verilator traces differ from cycle 141 (a ref_lost flag one cycle early
       in Verilator, which clocks flops on a derived clock after the REF domain's updates) and
       were taken out; mended by the kit's clock gates (second table below)
   * - the dac bench took about 23 CPU minutes, 13 of them at the two -40 C points
     - under ngbehavior=hsa every DC point is solved cold, and the bias's VGS/R core steps gmin
       there at every point; an earlier reading blamed Newton's continuation and tried itl2,
       which was slower
     - noopiter at 1.71 V, -40 C, and the corner's own sweep reused where a point repeats its
       supply and temperature: about 18 CPU minutes, every figure identical
   * - a whole sign-off of commit c83aef9 gave no cold_lock, relock or jitter figure: the
       model bench at ff had not finished after its 20 minutes
     - the dividers term of the jitter estimate added four ngspice runs a corner (ss took 10
       CPU minutes), and a second whole run shared the machine
     - the model bench's time-out raised to 40 minutes, so that a run stays within half of it

The table below lists the attempts at logic_power of 2026-12-22. Each figure is the flow
bench's at tt (``signoff sim``, two threads), named by its run folder and commit; run flow0 is
the design before them. The logic runs are the ``logic`` bench in Icarus, and the same benches
and the trace bench of ``tests/test_rtl.py`` built with Verilator.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - logic power 4.22 mW against 2 (run flow0, commit e3c95c5): 1.95 mW at the clock pins of
       965 flops and 2.17 mW in the clock network, 128 clkbuf_16 among it. The self-test's
       flops took 0.93 mW at their pins and the band search's 0.33
     - the self-test (461 flops with its band table) and the band search (161) are idle in
       lock but were clocked every REF cycle, and fed by their share of the clock tree
     - attempt 1, both take REF through the kit's integrated clock gate (dlclkp_1, in
       ``rtl/clock_gate.sv``), open only for a test, a search or the rail rule's division:
       1.695 mW, 1.00 mW of it in the clock network and 0.68 mW at the flops (run flow1,
       commit f653199). The power report closes the gates in lock
       (``flow/lock_activity.tcl``)
   * - with the gates, the read from addr to rdata missed setup at the slow corner by 0.12 ns
       (run flow1)
     - the read passes no flop and has 4 ns of the period, and the pin placer had put rdata
       pins on three edges, up to 476 um from addr (so already in run flow0, at +0.21 ns)
     - the register port's pins on the bottom edge (``flow/pins.tcl``): setup +0.336 ns, hold
       +0.091 ns, 1.681 mW (run flow2, commit 50bc051)
   * - with the gates, the trace bench in Verilator left the band search at band 0, code 0
       from reset, where Icarus had band 8
     - Verilator starts every variable at 0, so the reset synchroniser's output never falls
       and no flop sees a reset edge. The ungated flops take their reset on a clock edge with
       the reset low, but the closed gate gave the search's flops none
     - each gate is open while its reset is low. The model of the cell, a latch open while the
       clock is low and an AND, then gives identical Icarus and Verilator traces (4005 cycles
       of the trace bench, the self-test bench's whole output, and 6000 cycles of the loop
       model's driver through a plain Verilator build), and the logic bench in Verilator gives
       the same output as the ungated design. Verilator evaluates the latch and the AND with
       the clock logic, before any flop, so the gated and ungated flops take an edge together
   * - the band table (384 flops) was to give way to a running comparison that keeps only the
       last band's lower edge for the gap flags
     - the register map reads every band's lower and upper edge by index after a test, and the
       rail rule's step reads any pair of bands in TRACK
     - not done: the table is kept whole. Behind the self-test's gate its flops take no power
       in lock (0 of the 1.695 mW of run flow1)
   * - the flops still clocked in lock after attempt 1 took 0.68 mW at their pins: 94 in the
       sequencer, 83 in the monitor, 26 in the count window, 20 in the register block, 15 in
       the FB Gray counter
     - each Gray counter stored its count and the count's Gray code, 23 bits more than it
       needs; the count window runs only in RANGE and SEARCH, and the register block's write
       flops change only on a write
     - attempt 2, the Gray value alone is stored and the count decoded from it, and the count
       window and the write flops take gates of their own: 1.494 mW, 0.92 mW of it in the
       clock network and 0.56 mW at the flops, 667 of the 945 flops behind closed gates in
       lock, 6684 cells, setup +0.131 ns, hold +0.078 ns,
       gate enables at least +4.46 ns setup (slow) and +0.56 ns hold (fast) (run flow3,
       commit 9e5330d)

9. Review repairs: reference gate, output enable, count windows and every N
===========================================================================

The table below lists what the repairs after the review of the logic, the drawn ring and the
self-test showed on 2026-12-21, and how each was mended. The logic runs are the ``logic`` bench
in Icarus and the flow bench; the model runs are the ``model`` bench and ``tests/test_model.py``;
the circuit runs are single benches at one corner and the whole transistor loops of section 5
of the README.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - REF reached the PFD 51.5, 60.5 and 48.4 ps after FB from equal pins (tt, ss, ff), and a
       whole transistor loop at ss settled with FB 70 to 83 ps late; no row saw it
     - ref_gated also clocked the logic through a 10 fF route while the twin's fb_pfd carried
       5 fF; the detector bench put 3 fF on both, and neither the fit's detector deck nor the
       settling run held the gate
     - the gate is its own block (``spice/ref_gate.spice``): the logic's tap behind a clkbuf_2,
       an identical dummy on fb_pfd, a dummy of the reset latch on fb, equal wires; every
       detector deck takes it with the top's loads. The skew reads below 1 ps at every corner,
       and the detector bench with the old gate reads 70.1, 87.8 and 61.0 ps
   * - without the dummy reset latch on fb the REF pin still ran 2.3 to 3.0 ps late
     - the reset latch's clock pin loaded the reference side alone
     - a dlxtn_1 with its data tied low on fb
   * - the loop bench's lock run at tt counted 21 and 19 ring cycles in two periods though the
       divider never miscounted
     - with the new pin on fb the retimed FB edge came within 1.4 ps of a clk_out edge, so the
       count's sampling raced the ring
     - ring cycles are counted from half a ring cycle before each FB edge, midway between
       clk_out edges; a real miscount still reads N plus or minus 1
   * - out_en stayed high through RANGE, SEARCH, ACQUIRE, FAIL and BIAS after a first lock, so
       a new search or a ring parked at band 0, code 255 reached clk_out
     - out_en was cleared only by reset and the self-test's sweep
     - out_en falls on entering any state but TRACK, FREEZE and REALIGN, and rises again with
       lock in TRACK
   * - RANGE left 4 cycles after an N write, restart or dropout at one phase of the count window
       in 66, with a count that spanned the event (a retry of 10 to 17 us)
     - the old window closed on the edge where RANGE's settle started a new one, and RANGE left
       on window_done and counting
     - RANGE ignores a done that arrives beside its own window start
   * - a restart written in the self-test's FREEZE aborted the test but was dropped; an N
       written in FAIL was stored but not applied
     - FREEZE ignored restart while the self-test aborted on it, and FAIL was left out of the
       N-write re-run
     - a restart in FREEZE is held pending and FREEZE ends in RANGE; a write of N in FAIL re-runs
       RANGE and SEARCH
   * - after these changes the flow missed setup by 0.25 ns at the slow corner
     - the path ran from the accumulator through the rail zone, the search counts, the step
       times 20 and the moved code into the integral preset in one cycle
     - the band step is registered; the rail zone has held for 63 cycles when the step is
       taken, so the registered value is the present one
   * - the logic bench's dropout case at N = 21 and 23 read a 7th FB edge where there was none
     - it counted FB edges from the REF stop, not from the last REF edge, and at odd S the FB
       edge lags REF by 5 ps
     - the count starts at the last REF edge, as the datasheet defines it
   * - with the S bits exported, the model's logic driver gave wrong levels (code 192 where the
       logic held 128) and no N locked
     - the driver's output vector grew to 33 bits; through vlnggen and d_cosim a vector over
       32 bits came out wrong (seen, not traced in the shim)
     - out_en and mon_rst, which drive nothing in the model, left the vector: 31 bits, and the
       old N = 20 figures came back exactly
   * - each model feedback period was 0.04 ps long at odd S
     - the swallow compensation assumed the mod bridge acts at the middle of its ramp, but
       ngspice's first step after a breakpoint is backward Euler, so it acts at the event
     - the switch delays are counted from the event: -0.01 ps a period
   * - a 2 or 4 ns step limit, tried to pay for nine N, moved cold lock by up to 0.06 us
     - the lock time is read on edges that the coarser steps place late
     - lock runs stay at 0.5 ns, which 0.25 and 0.125 ns repeat
   * - the datasheet generator stopped on the clean-clone run of commit 6b211c8: the stretch row
       supply_pushing had no value and no reason, and the outbuf_fast bench had no known source
     - the report gives a stretch row with no bench a note, not an item, and outbuf_fast was
       added after the last run of the generator, so the tables had not been made since
     - a stretch row takes its reason from the report's note, a row whose bench does not exist
       yet reads as not built, and outbuf_fast is a schematic bench; the generator and its
       record of sources are left out of the comparison of sources, since no figure depends
       on them
   * - on leaving TRACK, FREEZE or REALIGN for RANGE or BIAS, out_en fell on the same reference
       edge that moved the band, code and range, so the output gate's synchroniser could pass a
       ring cycle or two of a moving ring; lock stayed high one cycle after TRACK was left; a
       restart or N write on the edge that left FREEZE was lost
     - the ring's settings and out_en changed on one edge; the lock detector cleared on the
       edge after its enable fell; a pending flag was set only on edges that kept the state
     - the ring's settings hold one REF cycle after out_en falls; lock falls on the edge that
       leaves TRACK; a restart or N on FREEZE's leaving edge re-runs RANGE; the state codes come
       from one package (``rtl/adamant_pkg.sv``)
   * - with the settings held, the flow missed setup at the slow corner by 0.59 ns after global
       route, on the half-cycle path from the falling-edge sign flop
     - the path ran from the sign through the fourth fine reversal's compare, ACQUIRE's exit,
       the load and preset mux and the noise shaper's adder into the integral code
     - attempt 1, a sum for each sign with the sign picking between them, missed by 1.16 ns:
       the sign still reached the load through ACQUIRE's exit; attempt 2, back to one sum, missed
       by 5 ps; attempt 3, kept: the fourth reversal is counted on its own edge and TRACK is
       entered on the next, preset to the rounded mean of the four codes (slow setup +0.198 ns,
       fast hold +0.094 ns, no violation, flow bench run on the repaired logic)
   * - the flow's route after the antenna repair failed (DRT-0218, guide not connected) once
       detailed routing reused global route's pin access
     - the diodes that the repair adds after detailed routing have no access points
     - ``flow/post_drt.tcl`` is the stock antenna loop with pin access kept for its reroute;
       the first detailed route keeps -no_pin_access (flow CPU 1259 to 1039 s, runs f_base and
       f_pa2 on commit 9605512's logic)
   * - a spread placement (PLACE_DENSITY 0.33), and met1 and met2 derated through the flow's
       FASTROUTE_TCL, raised the logic power from 4.06 to 4.23 mW
     - routability-driven placement spread the cells and the clock tree grew; the clock
       network is about half the logic's power
     - placement unchanged; the derating is applied in PRE_GLOBAL_ROUTE_TCL, after placement,
       for global route alone (981 s of CPU, 4.057 mW, run f_grtadj)
   * - a flow without OPENROAD_HIERARCHICAL and SWAP_ARITH_OPERATORS left -1.82 ns of setup
       slack at slow after global route's repair, and its first detailed route took 1225 s
     - the kit's ripple adders lie on the sense flop's half-cycle path
     - both settings kept; they cost about 10 s before routing
   * - an antenna repair with a margin after global route (20%, or diodes alone at 20% or 50%)
       still left 4 to 7 nets for the repair after detailed routing
     - global route's wire does not predict detailed routing's antenna ratios
     - open; the 20% repair stays in the timed configuration
   * - divider releases in the fit shortened from N + 6 to N + 3 ring cycles moved
       model_agreement at ff from 3.8 to 6.7%
     - the divider latency moved by 0.0008 ps, and the model's step response follows such a
       change chaotically: its first cycles moved 12 to 30 ps
     - not kept; the fit's detector runs its coarse sweep over +-32 ps first and over +-64 ps
       only where a flip falls outside (a third fewer steps, every downstream figure the same),
       and the loop bench's placement run ends 2.5 ns after a period from release
   * - a settling run paced at 20 ps near the edges and 100 ps between them moved settled_error
       at ff from 15.9 to 10.0 ps; a plain 18 ps step moved single cycles by up to 19 ps
     - the bang-bang limit cycle's phase moves with any change of time steps, so its occasional
       16 ps excursion leaves or enters the last 16 cycles
     - not kept: the settling run keeps the ring's 50 steps a cycle; a reading of
       settled_error that a limit cycle's phase cannot move would let the step change
   * - the lock run with xtrtol=7 moved its edge errors by 4 to 6 ps and the spur by 1.6 dB
     - ngspice holds trtol at 1 with XSPICE devices present, and lifting it loosens the
       truncation control
     - not kept
   * - the dac bench's codes, within a sweep, failed their warm start at every code once the
       sweep had needed gmin stepping, about 300 iterations a code against 25
     - at 1.71 V, -40 C the bias's VGS/R loop alone reproduces it; a .nodeset on the bias cured
       that point but made other sweeps worse and moved DNL by up to 7e-3 LSB
     - noopiter for whole mismatch samples and the -40 C corner, where most codes fail the
       plain Newton pass anyway: identical figures, ff 26% and a sample 15 to 20% faster
       (runs of commit adecea5 at tt and ff with two samples)
   * - the jitter estimate's dividers term took 54, 256 and 396 s (tt, ss, ff) in its snapshot
       decks, twice a CI run
     - each deck held the whole top, solved again at every event, though only the devices on
       the path's nodes can put current or noise into that node's force source
     - the decks hold the path's devices alone (56 and 90 of 1827), every terminal forced:
       identical capacitance and sigma on every event at tt and ff, about 2 s a corner
   * - the clean-clone CI run of commit 6b211c8 took 262 core-minutes against 200
     - the loop bench's settling run with the gate's kit cells, nine N in the model bench and
       its fault, and a longer flow added about 17 to a CI that was already near the budget
     - the cuts of the rows above, about 17 core-minutes at the speed of the next run by
       their own before-and-after runs; the clean-clone CI run of 8c0025d took 135
       core-minutes and 25 minutes of wall time. Most of the drop from 262 is the machine's:
       the loop bench's lock run at tt, the same 23 634 time points, took 473 s of CPU in the
       run of 6b211c8 and 227 s in that of 8c0025d (README section 6)

10. Bandwidth and supply
========================

The table below lists what the bandwidth and supply change of the design review's section 6
showed, from 2026-12-22 on. The pump runs are DC runs of bias and cp at each range; the
bandwidth figures are the model bench's at one corner.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - loop bandwidth 2.71, 1.49 and 3.59 MHz at tt, ss and ff (clean-clone CI run of commit
       9612003), against 1.75 to 3.25
     - kv falls from 0.83 per volt at ff, -40 C to 0.31 at ss, 125 C, the transconductor's gm
       per unit of ring current falling with temperature, while the pump current and Rp hold
     - pump current 1.33, 1, 0.73 and 0.53 times its range 2 value at ranges 3 to 0: 2.71,
       1.96 and 2.71 MHz (model bench at ss and ff), but by estimate 1.6 MHz at ff, 125 C,
       1.71 V and 3.8 MHz at ss, -40 C, 1.89 V (design review, J1)
   * - the same, at the crossings
     - the range chosen follows the ring's speed, and kv its temperature
     - the pump's reference from the beta multiplier alone as well: 2.04 MHz at ss (model
       bench), and 2.0 to 3.1 MHz at the fifteen conditions by estimate
   * - jitter estimate 10.32 ps at ff against the stretch 10 (clean-clone CI run of commit
       fb978f2; 8.93 before the bandwidth change)
     - the bandwidth at ff fell from 3.59 to 2.23 MHz, and the ring's mirrors, which dominate
       there, are suppressed less
     - range 1, taken only at ff, gets 0.89 of range 2's pump current instead of 0.73: 2.69 MHz
       and 9.62 ps at ff (model bench)
   * - the clean-clone CI run of commit fb978f2 took 208 core-minutes against 200
     - the supply bench and its fault add about 32 core-minutes, and that run's machine was
       slow: the loop bench's lock run at tt took 7.6 CPU minutes against 3.8 to 7.9 before
     - none yet; the run of dcc3eff took 246 (README, section 6), listed in ``signoff/pending``
   * - the reviewer's model of the TRACK gear dropped lock after a 5 LSB step at ss for some
       phases of the lock detector's window (design review, J5); without a take-back, the logic
       bench's slow-corner cases of 3 and 9 LSB at window cycle 12 missed (one lock drop)
     - the proportional path holds the phase a few cycles behind the frequency, so a geared run
       ends about three steps past the right code, and the walk back at the TRACK step can hold
       one sign for a whole window
     - the reversing sign takes back three of the run's steps: all nine slow-corner cases (3, 5
       and 9 LSB at window cycles 0, 12 and 24) hold lock
   * - the flow stopped in detailed routing: a net ending in VDD inside the accumulator's swapped
       Han-Carlson adder, typed as a signal, could not connect to its cells' VPWR
     - the take-back first came as an adder in front of the accumulator's adders, and timing
       repair swapped one of those for a hierarchical module whose power net kept that name
     - the take-back is set only where the geared step is above the plain one, so its three
       one-hot terms never share a bit and an OR adds them, with no adder in front
   * - supply pushing of ring, bias and DAC 0.95 %/% at tt and 1.30 at ss (static, extracted ring
       at the N = 20 lock point), against 0.1 for the supply step's error and 0.05 for the
       stretch row
     - the starving PMOS is a resistor, not a current source: pbias sits near 0.59 V while the
       ring runs, so the device has 1.2 V of drive and at most 0.28 V across it (about 170 ohm),
       and the ring runs as an inverter ring whose speed follows its supply; the starving PMOS
       and pbias diode give +0.85 (tt) and +1.41 %/% (ss), the bias's own short PMOS mirrors
       0.1 to 0.2 more
     - attempt 1, inside the ring (tt, static): starving PMOS and pbias diode at 0.6 um with
       twice the width 1.03 %/%; starving PMOS at half width 1.20; both starving devices at
       half width 0.59 but 0.57 GHz, out of range. Not kept
   * - the same
     - as above
     - attempt 2, a current-fed top, the three stages' tops tied on 2 pF: 0.82 %/% at tt, the
       shared top at 1.75 V, so the PMOS is only a switch. Not kept
   * - the same
     - as above
     - attempt 3, a low-dropout rail for ring and DAC (400 um pass device, 27 pF, a reference
       from a bias copy into 37 kohm): 1.14, 0.90 and 1.64 %/% at tt, ss and ff, worse, since
       the reference takes the bias's own supply dependence and a ring on a 1.5 V rail moves 2
       to 3 %/% of it; 15 dB of loop gain at ss with 0.18 V of dropout; the ring 17 to 25%
       slower at the held codes. The design review's J3 finds no headroom for any rail or
       cascode on the present ring (150 mV less for the stages takes f_high at ss, -40 C from
       1.32 to 1.12 GHz). Not kept. Left, in this order: the bias's mirrors cascoded or longer
       (a DC check at tt with four times longer mirrors halved the bias's part), then a stage
       rail with a reference not taken from a supply-referenced mirror, on a ring re-sized and
       redrawn for the rail's headroom
   * - the supply bench stopped at ff: its held run's shift moved from -0.51 to -0.36% between
       the halves of its 30 to 230 ns window
     - the bias's filtered sink gate, behind 1 Mohm, moved by up to 2 mV once the ring ran, in
       opposite directions from 1.87 and 1.89 V; the bias alone held it to 0.1 uV over 2 us
     - the static points run with the filter bypassed, which at DC passes the bias whole:
       -1.01% at ff with 0.04% between the halves; the step's runs keep the filter
   * - supply_lock: one fall of the lock flag at ss in the clean-clone CI run of commit 9b14f63
       (0 in that of fb978f2, whose pump had range 1 at 0.73)
     - at ss the step moves the ring by 1.32% within its edge, about 30 LSB, past the gear's 18
       LSB in 64 cycles; which side of the rule an edge lands on moves with the run's time steps
     - none: open in ``signoff/pending`` with supply_step, whose supply rejection it needs

11. Regulated ring rail
=======================

The table below lists what the first schematic runs of the regulated rail of the design
review's section 7.1 showed, from 2026-12-22 on. Each run is the ring with bias, DAC and the rail
block on one supply at ss, -40 C, 1.71 V, range 3, band 0, code 255, a 20 mV step with a 10 ns
edge at 200 ns, the ring's period over 100 cycles before and 100 to 200 ns after the step, less
the same run's drift without the step. These circuits are on the branch ring-rail-wip and have
not landed.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - the rail rose by 2.2 mV and the ring by 0.51% for the 20 mV step (0.44 %/%), with the
       feed at 0.3 um
     - the reference's PMOS copies are not cascoded, so the rail's target itself moved by about
       0.2%, and the bias's sinks follow the supply (the bias's part of section 7.1)
     - the bias's cascodes (section 7.1); the run below takes the reference and the ring's and
       DAC's currents from ideal sources to find the rest
   * - with the target and the ring's and DAC's currents from ideal sources, the rail still rose
       by 1.0 mV and the ring by 0.16% (0.14 %/%), with the feed at 1 um and 0.1 mS
     - the shunt loop's gain at DC is near 2.5, not the planned 8: the amplifier's pair sits
       unbalanced and the ring's load conductance is higher than estimated; and about 15 uA of
       supply-dependent current still reaches the rail, from the pbias diode's NMOS copy, whose
       drain follows the supply, and the start-up source, which sits at the edge of saturation
       with 0.27 V across it
     - open: a slow high-gain path beside the fast shunt loop, the pbias copy cascoded, and the
       start-up source switched off once the rail is up
   * - the shunt loop's gain is 15 to 27 dB at ss, -40 C and -2.5 to 15.5 dB at ff, 125 C, for
       loads of 1.6 and 3.9 mS drawing the feed's current over 1.3 at 1 and 3 mA (.ac with the
       loop broken at the shunt's gate, feed at 2 um, 200 pF; at ff, 125 C and 1 mA the loop
       has no gain at 3.9 mS), with a phase of -22 to -93 degrees at its crossing of 0.5 to
       27 MHz
     - the resistively loaded pair gives a gain of at most its gm/ID times its 0.7 V drop, 11
       cold and 8 hot, and the shunt's gm falls with its current where the draw nears the feed
     - open: the phase leaves room for four to ten times the gain (a wider shunt and current
       source loads on the pair), to be set by .ac at both ends of the shunt current at every
       corner (design review, K4)
   * - vref follows vdd/2 through 128 ns while vctrl trails it by 15 ns (design review, K9)
     - the buffer's input follows the divider directly
     - attempt: a 1 Mohm, 2 pF filter (2 us) before the buffer's input, bypassed while fast is
       high. Supply bench at tt and ss on the circuits of commit 7419d94 with and without it:
       step error 602 against 530 ps at tt and 978 against 1054 ps at ss (lock falls 0 against
       1), static shift 0.98 against 0.90% at tt and 1.37 against 1.47% at ss, although the
       static points run with the filter bypassed and the circuits agree at DC. The corners
       moved in opposite directions by about the bench's spread between runs, so the change was
       not kept; it is judged again once the ring is quiet


12. Range plan across temperature
=================================

The table below lists what the range plan showed once the ring bench judged the range chosen
at the other temperature end and the logic bench moved a locked loop from one end to the other.
The ring bench figures are from runs at each of the 12 conditions on 2026-12-23 on the circuits
of commit ded8791, and the logic bench's laws (``benches/logic_ring_laws.svh``) from the same
runs with every range's ends.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - at ff, 1.71 V a clock locked at N = 16 at -40 C was lost as the die warmed: range 2's
       slowest setting rose to 0.847 GHz at 125 C (range_low_drift, range_cover_margin -5.5%), and
       the logic bench's case walked to band 15, code 0, dropped lock and entered FAIL
     - the range step aimed band 8 at mid code at 0.96 GHz whatever N was (count x N against
       1374, 1099 and 879), so N = 16 sat 17% below band 8 of range 2, and range 2's slowest
       setting runs 15% faster at 125 C than at -40 C there (up to 24% at a fixed setting over
       the 12 conditions)
     - the range step judges the window's count alone, which is 64 at N x 50 MHz for every N,
       with band 8 aimed 3% below the target and thresholds at 69, 57 and 47 counts (half steps
       of 1.22): least cover margin 10.2% at the 12 conditions, bound by range 3's top at ss,
       1.71 V, -40 C, and every temperature case locked
   * - with the range chosen for N, the pump's current moved with N too: at ss, N = 16 takes range
       2 where N = 20 takes range 3, so the pump would carry 0.75 of its current and the
       bandwidth fall from 2.0 to about 1.5 MHz, and at ff N = 16 would take range 0 at 0.6 of
       range 1's current (estimate from the pump's range legs, found by reading the range plan
       against the pump, before any run)
     - the pump's range legs make up for kv's fall where the ring is slow and hot, and were
       sized on a range that followed process and temperature alone
     - the pump takes a range share of its own (``pump_range``) from the same count times N
       against the earlier fixed centre, so it is what it was at every corner and N, and the
       model's fixed pump current stays right at every N
   * - the rail cases at band 15 and the neighbour trial's case no longer locked where they
       check, at band 15 and at range 2
     - with the range chosen for N, band 8 of ranges 1 and 2 stays within 9% above and 11%
       below the target, so the ends of the band bank and a target 9% below band 8 are reached
       only at range 0 or 3
     - both cases run at range 0 with a ring too fast for range 1 (about 1.51 times the
       bench's table), at the same frequencies relative to the bands under test
   * - the supply bench stopped at tt (the static shift moved from 0.86 to 1.05% between the
       halves of its window) and gave 0 lock falls at ss against 1, once the pump's range inputs
       had ties of their own in its deck, an equal circuit
     - the static points depend on the deck's numerics (``signoff/pending``,
       supply_static_ties)
     - the deck shares one pair of ties where the two ranges agree, as at the three corners at
       N = 20; the cause is not traced
   * - cold_lock_n22_ringp5 engaged TRACK's gear 18 times in 10 us of steady lock
     - the case's lock point moved to range 2 with a code of 124.015, and a code within about
       0.015 of a whole one gives noise-shaper runs past the gear's 16 alike signs; the same
       cases at range 2 on the logic before this change engaged the gear 18 to 22 times
     - none yet: the case stays in the bench as a listed miss and in ``signoff/pending``

13. Phase detector under mismatch
=================================

The table below lists what the detector showed once its kit cells carried their junction
areas and wiring. The detector_cycles figures are from ``signoff sim`` runs of that bench at tt
over 20 mismatch samples on 2026-12-23; the skew figures from hand runs of the detector deck
with every kit cell swapped for Magic's extraction of the kit's layout, 20 samples at tt, the
REF edge 2.5 ns after the reset's end, the same day.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Cause
     - Fix
   * - the balance of the sign over successive cycles reached 60 ps in 20 samples (3 outside
       50), sigma 32 ps, where the detector deck on the kit's plain cell netlists gave 25.7 ps
     - the PFD's two kit flops (dfrtp_1) and their minimum drivers: the UP minus DN skew less
       the skew at the PFD's inputs had a sigma of 26 ps; the plain netlists carry no junction
       areas or wiring, which about halves the flops' delays and their spread
     - the PFD's own arm and edge latches: the clock sets the edge latch through a two-device
       stack of W 2 and reaches UP through a pass gate and one inverter, so the PFD's own skew
       has a sigma of 4.3 ps; the balance's worst is 34 ps and its sigma 13.4 ps
   * - a reported sample in which the reference flop set itself again after the reset, held
       UP high for the rest of every cycle and left a static phase error near -156 ps (not
       met in this bench: no stuck cycle in the 20 samples, nor with REF 50 ps early over
       seeds 1 to 388 of a seven-cycle run by hand)
     - the reset ended as soon as both flop outputs had fallen, which can come before the
       flop's internal state has cleared; with its clock still high it then set again
     - the new clear cuts both set paths first (it clears the arms, and an arm can be set again
       only while its clock is low) and holds itself until both arms and both latches read
       clear; the detector_reset_clears rows count UP or DN high at mid-cycle
   * - the first form of the new PFD missed the first REF edge after a reset, so the detector
       deck could not bracket the balance
     - its clear was released through six PMOS in series (0.6 ns), and the arm then stalled at
       0.38 V against its keeper, an NMOS of L 1 against two PMOS of W 0.42 in series
     - arm PMOS of W 1, the keeper's NMOS at L 2, and the release through a four-input NOR of
       the arms and latches (free) into a three-high clear gate
   * - the UP and DN pulse at zero offset grew to 520 ps, then 376 ps
     - the clear reached the latches through four stages, and qb took 200 ps to rise through a
       clear PMOS of W 1.5 against the set stack and 15 fF
     - clr straight from both qb through an and-stack of PMOS, clear PMOS of W 3: 227 ps, against
       344 ps for the kit flops with their parasitics and 248 ps on their plain netlists
   * - the cycles bench's first runs turned the sign 32 more times than a run with 20 ps steps,
       and the sweep took 12 minutes a sample
     - ngspice's step was bound by the print step (5 ps) throughout, and once freed, the
       default truncation tolerance let 50 ps steps cross the edges
     - a 1 ns step bound with trtol 1: the 20 ps run's thresholds at a fifth of its time
   * - the pump's net charge at zero offset, as a time at the pump's current, rose from 5.2 ps
       to 16.5 ps at tt (22.3 at ss, 13.5 at ff) in the detector deck (signoff sim runs of
       2026-12-23 on the old and the new PFD)
     - not traced; UP and DN take equal paths and the pulse is shorter than before, so neither
       a skew nor a longer overlap explains it, and the pump's switches may answer the new
       edges' shapes unequally
     - none needed for a row: the fit takes the offset into the loop model, and the loop rows
       hold (ref_spur -43.4 dBc at tt against -43.3, clean-clone CI run of df49e20)

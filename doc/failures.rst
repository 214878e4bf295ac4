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
     - not yet analysed; the swallow decode for S = 3 is late for the prescaler at that speed
     - open, listed in ``signoff/pending``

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

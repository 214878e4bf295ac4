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
     - see section 2 of the divider notes below

3. Logic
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

4. Model and benches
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
     - DAC cells merged (86 devices), counters rewritten, default tolerances

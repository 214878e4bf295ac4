==========================================
adamant-tick integer-N hybrid PLL, SKY130
==========================================

1. Design
=========

adamant-tick synthesises 0.8 to 1.2 GHz from a 50 MHz reference for a system-on-chip clock
tree. The divider ratio is N = 4P + S from 16 to 24. The loop has two paths. The proportional
path is analog: a tri-state PFD drives a 100 uA charge pump into a 6 kohm res_high_po resistor
Rp returned to vref, with a 2.5 pF ripple capacitor on the control node vctrl. A
transconductor in the ring turns vctrl - vref into a share of the ring current, so the phase
error moves the ring frequency within the same reference cycle. The integral path is digital:
a symmetric arbiter decides whether the REF or the FB edge came first, the logic captures that
sign on the falling REF edge and integrates it into an 18-bit accumulator (8 integer and 10
fraction bits), and a first-order noise shaper turns the accumulator into the 8-bit code of a
current DAC that feeds the ring. No large loop-filter capacitor is needed.

The ring is a three-stage current-starved ring. Its sum node adds a base current, the DAC
current and the transconductor current, and every stage mirrors that sum. A 4-bit bank of
cap_mim_m3_1 units on each of the three nodes selects one of 16 bands, and a 2-bit range
trim scales the base, DAC and transconductor currents together by about 1.35 a step. Because
the transconductor takes a fixed share of the ring's own current, the loop gain does not
depend on band, range or N.

The feedback divider is a pulse-swallow divider: a TSPC 4/5 prescaler on a divide-by-2/3
core, a program counter that also decodes the swallow count, and a retime that samples the
counter output first on the prescaler output and then on the ring. A TSPC divide-by-32 feeds
the frequency monitor, and a tapered buffer drives the clock tree.

2. Loop figures
===============

The loop is designed from the measured oscillator gain. The table below gives the values at
the typical corner and the run that measured each.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Source
   * - Pump current, UP and DN
     - 100 uA
     - design value, ``spice/cp.spice``
   * - Rp, Cr
     - 6 kohm, 2.5 pF
     - design values, ``spice/cp.spice``
   * - kv, fractional frequency per volt of vctrl - vref
     - 0.536 per volt (band 8, mid code, range 2)
     - ``ring`` bench, tt at 1.80 V and 27 C, schematic (``make ring``, 2026-12-20)
   * - Proportional gain Icp Rp kv per unit phase
     - 0.32, so fc = Icp Rp kv fref / 2 pi = 2.6 MHz
     - from the two rows above
   * - DAC step at the locked band
     - 0.080% of f a code (band 8, range 2)
     - ``loop`` bench tuning, tt, schematic, sign-off run of 2026-12-20

3. Ports
========

The analog core ``pll_top`` has the ports listed below. The logic drives every digital
input through kit standard cells.

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Port
     - Dir
     - Function
   * - vdd, vss
     - supply
     - 1.8 V +-5% core supply
   * - ref
     - in
     - reference clock after its input buffer
   * - fb_rst
     - in
     - holds the PFD, the prescaler and the counters in reset (realignment)
   * - park
     - in
     - turns the pump off and ties vctrl to vref
   * - pd_n, fast
     - in
     - bias power-down (low) and bypass of the bias mirror filters during start-up
   * - out_en, mon_rst
     - in
     - output enable, reset of the divide-by-32
   * - code7..0, band3..0, range1..0
     - in
     - DAC code, band and range
   * - pdiv2..0, sdiv2..0
     - in
     - P = N div 4 and S = N mod 4
   * - early
     - out
     - sense flop decision, 1 when the REF edge came first
   * - fb, clk_out, mon
     - out
     - feedback clock, output clock, divide-by-32 output
   * - vctrl
     - out
     - control node, for test

The logic of this release is ``loop_core``: the falling-edge capture of early, the integral
path with its programmable step (a power of two from 1/1024 to 4 LSB a reference cycle), the
decode of N into P and S with refusal of values outside 16 to 24, and the park and
realignment controls. The sequencer, band search, lock detection, freeze, monitor,
self-test and register block are not built yet (``signoff/pending``).

4. Results
==========

All figures are from the whole sign-off run of 2026-12-20 (``signoff run signoff/pll.toml``)
on the schematic netlists; no layout is drawn yet. The full table of rows, with the run of
each, is in the README.

Closed loop at N = 20, 1.0 GHz, from preset codes with the reference 1 ns late (``loop``
bench):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - Range, band, code
     - First FB - REF error
     - Settled error
     - Reference spur
     - Tuning DAC step
   * - tt
     - 2, 8, 104
     - -0.83 ns
     - 24.5 ps
     - -71.9 dBc
     - 0.080% a code
   * - ss
     - 3, 8, 124
     - -1.30 ns
     - 22.9 ps
     - -63.5 dBc
     - 0.055% a code
   * - ff
     - 1, 9, 124
     - -0.98 ns
     - 12.4 ps
     - -57.3 dBc
     - 0.089% a code

The settled error is the largest REF to FB edge error over the last 16 of about 36 reference
cycles after realignment; the error stays below 50 ps from the 5th (ff), 10th (tt) and 12th
(ss) cycle on.

Oscillator coverage at the range the range step selects (``ring`` bench, ss, tt and ff at 1.71
and 1.89 V and -40 and 125 C): the slowest band at DAC 0 reaches 0.617 to 0.749 GHz, the
fastest band at full DAC 1.379 to 1.676 GHz, adjacent bands overlap by at least 106% of the
band step, and the ceiling with vctrl at its upper limit is at most 1.755 GHz. The tuning
curves at tt are in ``tuning_curves.png`` and the lock transient at tt in
``lock_transient.png``.

Not yet measured: power, jitter, cold lock, relock and the monitor's error
(``signoff/pending``).

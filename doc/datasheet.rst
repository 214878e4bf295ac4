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
2.2 um cap_mim_m3_1 units, each with its own switch, on each of the three nodes selects one of
16 bands, and a 2-bit range trim scales the base, DAC and transconductor currents together by
about 1.35 a step, which moves the drawn ring's frequency by 1.17 to 1.25 a step. Because
the transconductor takes a fixed share of the ring's own current, the loop gain does not
depend on band, range or N. The ring and DAC currents come from sinks with 0.24 V of source
degeneration behind a 1 Mohm gate filter, so the bias chain's noise reaches the ring current
about four times smaller than from a plain mirror.

The feedback divider is a pulse-swallow divider: a TSPC 4/5 prescaler on a divide-by-2/3
core, a program counter that also decodes the swallow count, and a retime that samples the
counter output first on the prescaler output and then on the ring. A TSPC divide-by-32 feeds
the frequency monitor, and a tapered buffer drives the clock tree behind an enable gate that
changes state only while the ring phase is low, so it never cuts a pulse.

2. Loop figures
===============

The loop is designed from the measured oscillator gain. The table below gives the values that
``pll/fit.py`` measured at each corner, on the extracted ring and the other blocks'
schematics, in the ``model`` bench of the whole sign-off run of CI on a clean clone of
commit 504b6b9 (2026-12-21). The bandwidth and phase margin come from these values: the
first pair from the proportional path with its ripple pole and half a reference period of
delay, the second with the sense flop's integral path linearised at its rms error, as the
jitter estimate uses it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - tt
     - ss
     - ff
   * - Pump current, UP / DN
     - 96.4 / 98.1 uA
     - 85.4 / 86.3 uA
     - 110.6 / 113.2 uA
   * - Rp, res_high_po
     - 5.99 kohm
     - 7.09 kohm
     - 5.06 kohm
   * - Capacitance on vctrl (Cr with the ring's input and wiring)
     - 2.65 pF
     - 2.94 pF
     - 2.36 pF
   * - kv, fractional frequency per volt of vctrl - vref
     - 0.542 per volt
     - 0.314 per volt
     - 0.827 per volt
   * - Bandwidth, proportional path
     - 2.44 MHz
     - 1.49 MHz
     - 3.59 MHz
   * - Phase margin, proportional path
     - 68 degrees
     - 74 degrees
     - 62 degrees
   * - Bandwidth / phase margin with the integral path (TRACK step 1/64 LSB)
     - 2.47 MHz / 53 degrees
     - 1.61 MHz / 50 degrees
     - 3.54 MHz / 55 degrees

The specification asks for a bandwidth near 2.5 MHz. The ss corner is lower because its kv
is lower (0.31 per volt) and the bandwidth follows Icp Rp kv; it lies at the low end of the
plan's 1.5 to 4 MHz. On the drawn ring the transconductor's tail is 1.3 times the schematic's
first value, which brought kv at tt from 0.43 back to 0.54 per volt; at ss the fitted kv did
not rise with it (0.316 before, 0.314 after), which has not been traced yet.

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

The logic is ``pll_logic``, described with its ports, states and registers in the README: a
start-up sequencer, the band search on Gray-coded FB-edge counts, the integral accumulator
with its programmable step, lock and loss-of-lock detection, the loss-of-reference freeze, the
monitor counter, and the registers for N, the step, control, status, read-back and the
monitor count. The self-test and its reference gate are not built yet (``signoff/pending``).

4. Results
==========

The figures of the closed loop, the model and the blocks per corner are in the README's
results table, each with the run that made it. The sections below give what a user of the
clock needs beyond those rows.

5. Power
========

The table below gives each analog block's supply power in lock at 1.2 GHz (N = 24), tt, with
clk_out into a clkbuf_16 input and 50 fF, against the plan's budget. It comes from the
``power`` bench in the whole sign-off run of CI on a clean clone of commit 504b6b9, which
gives every block its own supply in a top made from ``spice/pll_top.spice`` at run time; the
ring is the extracted one.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block
     - Budget, mW
     - Measured, mW
   * - bias
     - 0.7
     - 0.672
   * - pfd
     - 0.2
     - 0.030
   * - sense
     - 0.1
     - 0.011
   * - cp
     - 0.4
     - 0.249
   * - dac
     - 0.3
     - 0.212
   * - ring
     - 2.0
     - 4.426
   * - prescaler
     - 1.0
     - 0.193
   * - counters
     - 0.5
     - 0.025
   * - retime
     - 0.2
     - 0.056
   * - div32
     - 0.4
     - 0.114
   * - outbuf
     - 2.0
     - 0.519
   * - analog total
     - 7.8
     - 6.508

The ring is over its budget. The noise redesign doubled every current into its sum node, and
the drawn ring's wiring (73 fF a node) took starving mirrors 1.5 times wider to keep its
range. The total stays far below the specification's 14 mW. The logic's power comes from the
OpenROAD flow, which is not run yet.

6. Jitter estimate
==================

The random jitter at 1.0 GHz is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so every figure below comes from small-signal noise and
simulated sensitivities. Each source is referred to the ring as a fractional frequency noise,
shaped by the loop's transfer function from the parameters fitted at its corner, and
integrated from 10 kHz to 25 MHz. The pump, the bias chain, the DAC and the ring's mirrors
come from .noise at the loop's operating point. The pump's noise counts while its switches
conduct, for the PFD reset pulse and half the detector offset in each cycle. The ring's stage
devices come from their noise currents at 24 bias points of the cycle, each through the
ring's impulse sensitivity function, which 24 kicks of 2 fC on one ring node gave against an
unkicked run. The sense flop is linearised at the rms detector error. The dividers, the
retiming and the reference's own noise are not included.

The table below gives each source in ps rms against the plan's budget, from the ``model``
bench run named in section 2, on the extracted ring. The phase noise by source at tt in
``phase_noise.png`` is from that bench's run at tt of 2026-12-21 on the same circuits.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Source
     - Budget
     - tt
     - ss
     - ff
   * - Ring current from the bias chain
     - 4
     - 2.29
     - 2.53
     - 2.28
   * - Ring mirrors (sum node, input diode, legs, transconductor)
     - 5 with the stages
     - 5.37
     - 5.71
     - 6.55
   * - Ring stages, through the impulse sensitivity
     - (above)
     - 1.53
     - 2.34
     - 1.70
   * - Noise-shaped DAC truncation
     - 4 with the sign loop
     - 3.55
     - 2.36
     - 4.88
   * - Sign loop (sense flop quantisation)
     - (above)
     - 1.13
     - 1.22
     - 1.16
   * - Pump, Rp and vref
     - 4
     - 1.43
     - 1.54
     - 1.49
   * - DAC current noise
     - 2.5
     - 0.75
     - 1.00
     - 1.10
   * - Total, root sum of squares
     - 9.0
     - 7.28
     - 7.42
     - 8.93

The ring's own mirrors now carry the largest share. The bias chain was the largest before the
noise redesign (23 to 24 ps), as ``failures.rst`` records.

7. Layout
=========

The ring and its band bank are the one drawn block. ``layout/ring.py`` draws them with gdstk,
and ``signoff/ring.toml`` signs them off as a block of kind analog. The other blocks are
schematics with estimated wire loads. The picture below comes from ``make layout-png``: the
core with the range decode, the current legs and the sum node at the left, the three stages
side by side at the right with their banks below them, and the met4 lines of the supplies,
the bias and the three ring nodes between them.

.. image:: ring_layout.png

The table below gives the drawn ring's figures from the sign-off of ``signoff/ring.toml`` in
the clean-clone CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Size
     - 213.4 x 145.2 um, 30 982 um2
   * - DRC
     - 0 errors, the kit's KLayout deck and Magic's full rules
   * - LVS
     - netgen match, 45 MIM units and every transistor
   * - Extracted wiring (C only)
     - 2559 fF in all, 73 fF on each ring node, equal within 1.5%
   * - Instances
     - 885 as Magic extracts them, 100 after folding parallel fingers
   * - drawn_range_high (band 0, code 255, vctrl parked)
     - 1.65 GHz at tt, 1.40 GHz at ss, 1.39 GHz at ff

The tuning curves in ``tuning_curves.png`` are the extracted ring's at tt, range 3, from
``make ring`` on 2026-12-21.


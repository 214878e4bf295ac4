==========================================
adamant-tick integer-N hybrid PLL, SKY130
==========================================

1. Design
=========

adamant-tick synthesises 0.8 to 1.2 GHz from a 50 MHz reference for a system-on-chip clock
tree. The divider ratio is N = 4P + S from 16 to 24. The loop has two paths. The proportional
path is analog: a tri-state PFD drives a charge pump of about 90 uA at range 2 into a 6 kohm
res_high_po resistor Rp returned to vref, with a 2.5 pF ripple capacitor on the control node
vctrl. A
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
depend on band or N. Its gain per volt still falls where the ring is slow and hot, so the
pump current follows both: its reference is the beta multiplier's current alone, which rises
with temperature and with a low resistor corner, and it scales with a range share of its own,
1.33, 1, 0.89 and 0.53 times at shares 3 to 0, which the logic sets from the ring's speed and
never from N. The bandwidth then stays within 2.0 to 2.7 MHz at the corners. Share 1 is
taken only at the fast corner, where the ring's own noise dominates the jitter, so it is above
a plain range step's 0.73. The ring and DAC currents come from sinks with 0.24 V of source
degeneration behind a 1 Mohm gate filter, so the bias chain's noise reaches the ring current
about four times smaller than from a plain mirror.

The feedback divider is a pulse-swallow divider: a TSPC 4/5 prescaler on a divide-by-2/3
core, a program counter that also decodes the swallow count, and a retime that samples the
counter output first on the prescaler output and then on the ring. A TSPC divide-by-32 feeds
the frequency monitor, and a tapered buffer drives the clock tree behind an enable gate that
changes state only while the ring phase is low, so it never cuts a pulse.

The block diagram below shows the signal path. The logic runs on the reference clock REF, and
the feedback clock FB and the monitor's divide-by-32 output each have a counter in their own
domain.

::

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

2. Pins
=======

2.1 Analog core
---------------

The analog core ``pll_top`` has the ports listed below. The logic drives every digital input
through kit standard cells.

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
   * - ref_en
     - in
     - reference gate enable, high to pass the reference to the PFD (a kit clock gate latched
       while ref is low)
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
     - DAC code, band, and the range of ring and DAC
   * - pump_range1..0
     - in
     - the pump's range share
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
   * - ref_gated
     - out
     - the PFD's reference after the gate, through a clkbuf_2 tap that an identical dummy on
       the FB side balances, to the logic's loss detector, so it lags the PFD's reference by
       that buffer's delay

2.2 Logic
---------

The logic ``pll_logic`` has the ports listed below. Every port is in the REF domain unless
noted.

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 64

   * - Port
     - Dir
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - reference and logic clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - early
     - in
     - 1
     - sense flop decision, 1 when REF came first, captured on the falling REF edge
   * - fb
     - in
     - 1
     - feedback divider output (FB domain), for the search counter and the loss detector
   * - mon
     - in
     - 1
     - divide-by-32 output (MON domain), for the monitor counter
   * - ref_gated
     - in
     - 1
     - the PFD's reference after the gate (its own domain), for the loss detector
   * - addr, wdata, we
     - in
     - 4, 16, 1
     - register port
   * - rdata
     - out
     - 16
     - register read data, combinational from addr
   * - code
     - out
     - 8
     - DAC code
   * - band
     - out
     - 4
     - band, 0 fastest, 15 slowest
   * - range
     - out
     - 2
     - range trim of ring and DAC, higher is faster
   * - pump_range
     - out
     - 2
     - the pump's range share, chosen for process and temperature alone
   * - park
     - out
     - 1
     - pump parked, also forced high by ref_lost
   * - fb_rst
     - out
     - 1
     - PFD and divider realignment, high while held
   * - p, s
     - out
     - 3, 3
     - N = 4P + S, changed only while fb_rst is high
   * - fast
     - out
     - 1
     - bias filter bypass, high in BIAS
   * - pd_n
     - out
     - 1
     - bias enable, low in reset and while the control register's enable is low
   * - out_en
     - out
     - 1
     - output enable, set at each lock in TRACK, kept through FREEZE and REALIGN, and cleared
       by reset and on entering BIAS, RANGE, SEARCH, ACQUIRE, FAIL or SELFTEST
   * - ref_en
     - out
     - 1
     - reference gate enable, low only while the self-test times a relock
   * - mon_rst
     - out
     - 1
     - divide-by-32 reset, high in BIAS
   * - lock
     - out
     - 1
     - lock flag, forced low at once by ref_lost
   * - ref_lost
     - out
     - 1
     - loss of reference (FB domain), set on the 8th FB edge after the last REF edge and held
       until the sequencer acknowledges it
   * - fail
     - out
     - 1
     - sequencer in FAIL

3. Operation
============

The logic runs on REF, except four counters that REF-clocked logic cannot make. These are the
band search's FB-edge counter and the loss-of-reference detector in the FB domain, the
monitor's counter in the domain of the divide-by-32, and the count of gated reference edges
that the loss detector samples. Each count crosses to REF as a Gray code
through two flops, and each flag through a two-flop synchroniser. The sequencer's states are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - State
     - Action
   * - BIAS
     - 128 reference cycles with the bias filters bypassed, the pump parked, the DAC at 128 and
       the dividers held
   * - RANGE
     - band 8 at code 128 counted for 64 cycles, the ring's range moved once by 0, -1, +1 or +2
       for N, and the pump's range share set for the ring's speed
   * - SEARCH
     - four binary trials and the neighbour trial, 66 cycles each, where the count nearest the
       target wins
   * - ACQUIRE
     - realignment, then 1 LSB a cycle to the first reversal and 1/8 LSB after it, ending on the
       4th fine reversal with the mean code of those four
   * - TRACK
     - the step of register 1 with the run-length gear, lock detection and the rail rule
       active
   * - FREEZE
     - pump parked, codes held, loss flag acknowledged
   * - REALIGN
     - 3 cycles, then back to ACQUIRE or TRACK with the lock window cleared
   * - FAIL
     - held until a restart, a write of N or reset, with the cause in the status register
   * - SELFTEST
     - the self-test's band sweep, with the pump parked, the accumulator held and the lock
       detector off; then ACQUIRE with the codes held before it

3.1 Start-up sequence
---------------------

After reset, the sequencer holds BIAS for 128 reference cycles. The bias starts with its
mirror filters bypassed (``fast`` high), the pump is parked with vctrl tied to vref, the DAC
sits at code 128 and the dividers and the divide-by-32 are held in reset. In RANGE the ring
runs at band 8 and code 128 at the default range 1, and its FB edges are counted over 64
reference cycles. That count is 64 where band 8 runs at N x 50 MHz, whatever N is, and it
moves the range once: 69 or more takes range 0, 57 to 68 keeps range 1, 47 to 56 takes range
2 and fewer take range 3. These thresholds lie at half steps of 1.22 about 62 counts, so band
8 of the chosen range runs within about 9% above and 11% below the target, outside ranges 0
and 3. A range's coverage is centred about 4% above its band 8, so the target sits near its
middle. The ring drifts by up to 24% between -40 and 125 C at a fixed setting, and the target
still stays at least 10% inside both ends of the range chosen at either temperature end, at
every corner and supply (rows range_low_drift, range_high_drift and range_cover_margin in
section 6).

The pump's range legs make up for the fall of the transconductor's gain where the ring is slow
and hot, so they must follow process and temperature and never N. The same count times N
therefore sets ``pump_range`` against a fixed centre: 1374 or more takes 0, 1099 to 1373
keeps 1, 879 to 1098 takes 2 and fewer take 3 (half steps of 1.25 about 0.96 GHz). The loop
bandwidth then does not depend on N, while the ring's range does.

3.2 Band search
---------------

SEARCH finds the band by four binary trials on 64-cycle counts of FB edges, 66 cycles each,
and then one trial of the neighbour toward the target. The band whose
count lies nearest N times 64 wins. A write of N re-runs RANGE and SEARCH, in FAIL too. A
count window that was open when an N write, a restart or a dropout started RANGE again is
discarded, so RANGE always counts a whole window of its own.

3.3 Lock
--------

ACQUIRE releases the PFD and the counters together on a REF edge, unparks the pump and
integrates the sense flop's sign at 1 LSB a cycle up to the first reversal, then at 1/8 LSB.
It counts the fourth fine reversal on its own edge, and on the next edge enters TRACK and
loads the accumulator with the rounded mean code of those four. A saturated accumulator or 512 cycles without an exit re-run RANGE, and the third
attempt goes to FAIL. TRACK integrates at the step of register 1 (1/64 LSB by default).

A step of the shared supply moves the ring within a few nanoseconds, and the proportional path
then holds the phase error at one sign until the integral path has walked the code out. TRACK
therefore counts the sense flop's alike signs in a row. After 16 the step is 8 times the TRACK
step, and after 32 it is 32 times, but never above 1 LSB unless the TRACK step is, and never
below it. A sign against a geared run takes the TRACK step and takes back three of the run's
steps, because the proportional path holds the phase a few cycles behind the frequency, so the
sign turns about three steps past the right code. The count then starts again. At the
default step the first 64 cycles of a run walk out 18 LSB, so a ring step of 0.15% (2 LSB) ends
its run in 35 cycles, inside the lock detector's two windows, where the TRACK step alone took
124 and 127. The count stops while the rail rule's own gears run after a band step and on
leaving TRACK, and register 1 reads the gear in use. In steady lock the gear stays at the TRACK
step.

Lock is taken on a 32-cycle window with 8 to 24 early signs and the DAC away from its rails,
and lost after two windows in a row with no reversal or with the DAC on a rail. The output
enable rises with each lock in TRACK and falls on entering any state but FREEZE and REALIGN,
so a new search, a parked ring or FAIL never reaches clk_out. On leaving TRACK for RANGE or
BIAS the band, code and range hold one REF cycle after it falls, so the output gate's
synchroniser has closed before the ring moves. The lock flag falls on the edge that leaves
TRACK. Where the accumulator stays within 8 LSB of a rail for 64
cycles in TRACK, the band steps toward that rail's side and the accumulator moves by that
band's step in the same cycle, so that the step is hitless. A reversal of that rule, or a
second step without lock in between, goes to FAIL.
The electrical table's cold lock (row cold_lock) is timed to the edge error staying within
+-100 ps for 16 cycles: the model bench takes the REF edge that ends the first 16 cycles whose
REF to FB edge error stays within +-100 ps to the end of its run. The lock flag follows after
the lock detector's window.

3.4 Loss of reference and relock
--------------------------------

A detector in the FB domain counts FB edges since the last REF edge that reached the PFD. On the eighth it parks
the pump and sets ref_lost, which also forces the lock flag low at once. The sequencer enters
FREEZE and holds the range, band and DAC code. When REF returns, REALIGN resets the PFD and the
counters to the first returning REF edge, unparks the pump and returns to ACQUIRE or TRACK, so
that relock is a phase settling rather than a frequency search. A dropout during BIAS, RANGE
or SEARCH restarts RANGE with the pump parked. A restart or a write of N during FREEZE is
kept and runs RANGE once FREEZE ends.

The electrical table's relock figures (rows relock and relock_stretch) are timed from the
reference's return to the edge error staying within +-100 ps for 16 cycles, as cold lock is;
the lock flag and register 7 follow after the lock detector's window.

3.5 Self-test sequence
----------------------

The self-test is started by bit 3 of the control register, and only from TRACK with lock. A
request in any other state, or while the ref_lost status is set or unacknowledged, is refused
and its cause is written to register 6. The test runs the steps below and returns to TRACK.

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Step
     - Length
     - Action
   * - 1
     - 1 cycle
     - out_en falls, so that the sweep never reaches the clock tree; the sequencer enters
       SELFTEST, parks the pump and holds the accumulator
   * - 2
     - 32 windows of 2065 cycles (1.32 ms)
     - bands 0 to 15 at the range the search chose, each at code 0 and then at code 255;
       each point waits 16 cycles for the ring, the divide-by-32 and the monitor's sampling
       flops to carry the new frequency, and is then counted over one 2048-cycle monitor
       window into the band table
   * - 3
     - about 2 us
     - the band and code held before the sweep are restored and the loop re-acquires from
       them in ACQUIRE until lock
   * - 4
     - 500 cycles (10 us)
     - ref_en falls and the kit clock gate ahead of the PFD holds the reference back. The loss
       detector, which watches the gated reference, sets ref_lost and parks the pump. The
       accumulator stays frozen, and the acknowledgement of ref_lost and REALIGN are withheld
       until the gate opens
   * - 5
     - until lock
     - the gate opens, REALIGN runs, and the cycles from the first gated edge to lock are
       counted into register 7; no lock within 4095 cycles aborts the test (cause 6)

A band's lower and upper edge are its counts at code 0 and code 255 (divide-by-32 edges in
2048 reference cycles, 1280 at 1.0 GHz). Band 0 is the fastest, so the pair of bands b and
b + 1 has a gap where the lower edge of band b lies above the upper edge of band b + 1. Each
pair's flag and a summary flag are in register 11. After a completed test the rail rule of
TRACK takes its band step from the table's counts at that range rather than from the 64-cycle
search counts. FAIL, a loss of the real reference, enable low, a restart or a write of N
abort the test and write their cause. A loss of the real reference during step 4 cannot be
told from the gate's own until the gate opens, because the logic's clock stops with it.

4. Programming
==============

The divider ratio is written as one register N from 16 to 24 and decoded as P = N div 4 and
S = N mod 4, so that S never exceeds P and no other ratio can be set. Values outside 16 to 24
are refused and flagged, and the last good ratio is kept. The table below gives each ratio
with its output frequency from a 50 MHz reference and the highest prescaler output in lock.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 15 15 20 20

   * - N
     - P
     - S
     - pdiv2..0
     - sdiv2..0
     - Output, GHz
     - Prescaler output at most, MHz
   * - 16
     - 4
     - 0
     - 100
     - 000
     - 0.80
     - 200
   * - 17
     - 4
     - 1
     - 100
     - 001
     - 0.85
     - 212
   * - 18
     - 4
     - 2
     - 100
     - 010
     - 0.90
     - 225
   * - 19
     - 4
     - 3
     - 100
     - 011
     - 0.95
     - 238
   * - 20
     - 5
     - 0
     - 101
     - 000
     - 1.00
     - 250
   * - 21
     - 5
     - 1
     - 101
     - 001
     - 1.05
     - 262
   * - 22
     - 5
     - 2
     - 101
     - 010
     - 1.10
     - 275
   * - 23
     - 5
     - 3
     - 101
     - 011
     - 1.15
     - 288
   * - 24
     - 6
     - 0
     - 110
     - 000
     - 1.20
     - 300

The logic sets the range, the band and the DAC code, and the table below gives what each
selects. The currents are those of the ring and DAC netlists, and the ratios are the ring
bench's over its 12 conditions in the whole sign-off of commit 46dbcf5 (clean working tree),
finished 2026-12-21, on the extracted ring.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Control
     - Values
     - Meaning
   * - range1..0
     - 0 to 3
     - Ring base current of 80, 108, 146 and 196 uA, with the transconductor tail and the DAC's
       full scale in proportion (DAC full scale 31.8, 42.9, 57.5 and 77.7 uA at tt). Each step
       moves the drawn ring's frequency by 1.17 to 1.25, and higher is faster.
   * - band3..0
     - 0 to 15
     - Binary 1, 2, 4 and 8 units of a 9.7 fF MIM switched onto each ring node. Band 0 is the
       fastest and band 15 the slowest, and the band step falls from 4.9 to 6.9% of the
       frequency at band 0 to 2.7 to 3.6% at band 15.
   * - code7..0
     - 0 to 255
     - DAC current into the ring's sum node, code / 255 of the range's full scale, with the top
       three bits thermometer coded. Full code spans 13 to 26% of the frequency at its band.

5. Register map
===============

The registers are on the REF-domain port (addr[3:0], wdata[15:0], we, rdata[15:0]). A write
takes effect at the next REF edge, and rdata follows addr combinationally. Writes to read-only
addresses change nothing. The table below gives every address, and addresses 12 to 15 read 0.

.. list-table::
   :header-rows: 1
   :widths: 6 12 8 8 66

   * - Addr
     - Name
     - Access
     - Reset
     - Fields
   * - 0
     - n
     - RW
     - 20
     - [4:0] N from 16 to 24. Any other value (or a bit set above bit 4) is refused, N is
       kept and status bit 10 is set; an accepted write clears that bit and re-runs RANGE and
       SEARCH
   * - 1
     - step
     - RW
     - 4
     - [3:0] TRACK step, 2^step / 1024 LSB a cycle; [5:4] run-length gear in use, read
       only (0 the TRACK step, 1 after 16 alike signs, 2 after 32)
   * - 2
     - control
     - RW
     - 0x0001
     - [0] enable, [1] restart, [2] acknowledge the ref_lost status, [3] self-test start;
       bits 1 to 3 clear themselves and read 0
   * - 3
     - status
     - RO
     - 0
     - [3:0] state (0 BIAS, 1 RANGE, 2 SEARCH, 3 ACQUIRE, 4 TRACK, 5 FREEZE, 6 REALIGN,
       7 FAIL, 8 SELFTEST), [4] lock, [5] ref_lost (sticky until acknowledged), [6] fail,
       [9:7] fail cause, [10] N refused, [11] self-test busy, [12] self-test done, [13]
       self-test refused, [14] band gap found, [15] self-test aborted
   * - 4
     - readback
     - RO
     - 0x5880
     - [7:0] code, [11:8] band, [13:12] range, as the ring receives them (the forced values
       during the sweep), [15:14] the pump's range share
   * - 5
     - monitor
     - RO
     - 0
     - [11:0] divide-by-32 edges in the last 2048-cycle window (1024 at 0.8 GHz, 1536 at
       1.2 GHz)
   * - 6
     - selftest
     - RO
     - 0
     - [2:0] self-test cause (1 refused, not locked; 2 refused, ref_lost set or
       unacknowledged; 3 aborted by FAIL; 4 aborted by a loss of the reference; 5 aborted by
       enable low, a restart or a write of N; 6 no relock within 4095 cycles), [5:4] range of
       the band table
   * - 7
     - relock
     - RO
     - 0
     - [11:0] reference cycles from the gate's first passed edge to lock
   * - 8
     - index
     - RW
     - 0
     - [3:0] band whose table entry registers 9 and 10 read
   * - 9
     - table lower
     - RO
     - 0
     - [11:0] monitor count of band[index] at code 0
   * - 10
     - table upper
     - RO
     - 0
     - [11:0] monitor count of band[index] at code 255
   * - 11
     - gaps
     - RO
     - 0
     - [14:0] bit b set when bands b and b + 1 do not overlap, [15] any gap

The fail causes of the sequencer are 1 for three ACQUIRE attempts spent, 2 for a reversal of
the rail rule without lock in between, 3 for a second rail step without lock, and 4 for the
end band on its rail without lock.

.. include:: electrical.rst

12. Logic area and power
========================

The logic ``pll_logic`` is placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd
(``flow/``), timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners
with a 5% derate. REF is a 50 MHz clock, and FB (bounded at 150 MHz), MON (75 MHz) and the
gated reference each form an asynchronous group of their own, whose crossings are Gray counts
or two-flop synchronisers. The sense flop's input is a half-cycle path to the falling REF
edge, with 7 ns of the 10 ns given to the sense flop. The self-test, the band search, the
count window and the register block's write flops take REF through the kit's integrated clock
gate (sky130_fd_sc_hd__dlclkp_1), which opens only while they work or are held in reset. The
register port's pins lie on one edge, because the read from addr to rdata passes no flop and
has 4 ns. The flow bench's figures are in the electrical characteristics (section 6) and in the
table below.

The table below gives the flow bench's figures from the clean-clone sign-off of commit 9612003.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Routing and antenna violations
     - 0
     - 0
   * - Worst setup slack, slow and fast corners, 5% derate
     - +0.254 ns
     - at least 0
   * - Worst hold slack, slow and fast corners, 5% derate
     - +0.097 ns
     - at least 0
   * - Power at the typical corner, in lock
     - 4.24 mW
     - at most 2
   * - Standard cells, taps and fillers left out
     - 6575 cells, 73 666 um2
     -
   * - Flow run time, two threads
     - 16 CPU minutes (981 s), 9 minutes of wall time
     -

Power is a vectorless estimate at the typical corner with REF, FB and the gated reference at
50 MHz, MON at 31.25 MHz and the sense flop's decision early toggling every other REF cycle, as
in lock, with the register port quiet. It is nearly all clock power (1.92 mW at the flops'
clock pins and 2.31 mW in the clock tree): about 950 flops switch their clock pins every REF
cycle, and the clock tree feeds them. That run predates the clock gates. With them, 667 of
945 flops are still in lock, and the flow bench's run on commit 9e5330d read 1.494 mW (0.92 mW
in the clock network, 0.56 mW at the flops' clock pins), within the specification's 2 mW; the
power report counts the four gates closed, as they are in lock (``doc/failures.rst``,
section 8).

13. Layout
==========

The ring and its band bank are the one drawn block. ``layout/ring.py`` draws them with gdstk,
and ``signoff/ring.toml`` signs them off as a block of kind analog. The other blocks are
schematics with estimated wire loads. The picture below comes from ``make layout-png``: the
core with the range decode, the current legs and the sum node at the left, the three stages
side by side at the right with their banks below them, and the met4 lines of the supplies,
the bias and the three ring nodes between them.

.. image:: ring_layout.png

The tuning curves in ``tuning_curves.png`` are the extracted ring's at tt, range 3, from
``make ring`` on 2026-12-21.

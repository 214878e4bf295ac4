* =============================================================================
* ref_gate.spice       reference gate, its twin on fb and the PFD reset latch
* =============================================================================
* The self-test stops the PFD's reference here, never the logic's clock. The
* clock gate's latch is transparent while ref is low, so ref_en can change at
* any time without cutting a reference pulse, and an always-open twin on fb
* matches its delay.
*
* The two PFD inputs must see the same cell, load and wire. The logic's
* ref_gated clock is therefore tapped behind its own buffer, and the fb side
* carries an identical dummy buffer with the same output wire, so the logic's
* route and clock pins load neither PFD input.
*
* fb_rst is released just after the REF edge that restarts the dividers, by
* less than the gate's delay, so the PFD would take that edge and pump up for
* a whole period. Its reset is therefore held by a latch that opens only
* while ref is low; a dummy of that latch on fb evens the two input pins.
.subckt ref_gate vdd vss ref ref_en fb fb_rst ref_pfd fb_pfd pfd_rst ref_gated

* -----------------------------------------------------------------------------
* Clock gate and its twin
* -----------------------------------------------------------------------------
xlatch   ref      ref_en vss vss vdd vdd ref_pfd    sky130_fd_sc_hd__dlclkp_1  $ smallest gate, 4 fF of load
xtwin    fb       vdd    vss vss vdd vdd fb_pfd     sky130_fd_sc_hd__dlclkp_1  $ same cell, always open

* -----------------------------------------------------------------------------
* Logic tap and its dummy
* -----------------------------------------------------------------------------
xtap     ref_pfd  vss vss vdd vdd ref_gated         sky130_fd_sc_hd__clkbuf_2  $ 2 stages, hides the logic's load
xdummy   fb_pfd   vss vss vdd vdd fb_dummy          sky130_fd_sc_hd__clkbuf_2  $ equal pin on fb_pfd

* -----------------------------------------------------------------------------
* PFD reset latch and its dummy
* -----------------------------------------------------------------------------
xrelease fb_rst   ref vss vss vdd vdd pfd_rst       sky130_fd_sc_hd__dlxtn_1   $ holds reset while ref is high
xrel_dum vss      fb  vss vss vdd vdd rel_dummy     sky130_fd_sc_hd__dlxtn_1   $ equal pin on fb

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* gate to PFD, equal routes
cw_ref_pfd   ref_pfd   vss 5f
cw_fb_pfd    fb_pfd    vss 5f
* dummy output, as the tap's route to the logic
cw_fb_dummy  fb_dummy  vss 10f
cw_rel_dummy rel_dummy vss 1f
.ends ref_gate

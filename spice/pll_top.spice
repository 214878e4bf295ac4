* =============================================================================
* pll_top.spice        analog core of the clock generator
* =============================================================================

.subckt pll_top vdd vss ref ref_en fb_rst park pd_n fast out_en mon_rst
+ code0 code1 code2 code3 code4 code5 code6 code7 band0 band1 band2 band3 range0 range1
+ pump_range0 pump_range1 pdiv0 pdiv1 pdiv2 sdiv0 sdiv1 sdiv2 early fb clk_out mon vctrl ref_gated

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
xbias  vdd vss pd_n fast vref icp iring idac                          bias

* -----------------------------------------------------------------------------
* Reference gate and proportional path
* -----------------------------------------------------------------------------
xgate  vdd vss ref ref_en fb fb_rst ref_pfd fb_pfd pfd_rst ref_gated ref_gate
xpfd   vdd vss ref_pfd fb_pfd pfd_rst up upb dn dnb                    pfd
xsense vdd vss up dn early                                             sense
xcp    vdd vss up upb dn dnb park pump_range0 pump_range1 icp vref vctrl cp

* -----------------------------------------------------------------------------
* Oscillator and integral DAC
* -----------------------------------------------------------------------------
xdac   vdd vss code0 code1 code2 code3 code4 code5 code6 code7 range0 range1 idac iout dac
xring  vdd vss vctrl vref iring iout band0 band1 band2 band3 range0 range1 phase0 phase1 phase2 ring

* -----------------------------------------------------------------------------
* Feedback divider, monitor divider and output
* -----------------------------------------------------------------------------
xpre   vdd vss phase0 fb_rst mod pre                                   prescaler
xcount vdd vss pre pdiv0 pdiv1 pdiv2 sdiv0 sdiv1 sdiv2 fb_rst mod fbraw counters
xtime  vdd vss pre phase1 fbraw fb                                     retime
xmon   vdd vss phase2 mon_rst mon                                      div32
xout   vdd vss phase0 out_en clk_out                                   outbuf

* -----------------------------------------------------------------------------
* Wire loads between blocks
* -----------------------------------------------------------------------------
* The bias currents and vctrl cross the macro, so they get the longest routes.
cw_vref   vref   vss 30f
cw_icp    icp    vss 20f
cw_iring  iring  vss 20f
cw_idac   idac   vss 20f
cw_vctrl  vctrl  vss 20f
cw_iout   iout   vss 15f
cw_gated  ref_gated vss 10f
cw_pfdrst pfd_rst vss 5f
cw_up     up     vss 8f
cw_upb    upb    vss 8f
cw_dn     dn     vss 8f
cw_dnb    dnb    vss 8f
cw_early  early  vss 10f
cw_phase0 phase0 vss 20f
cw_phase1 phase1 vss 15f
cw_phase2 phase2 vss 15f
cw_pre    pre    vss 10f
cw_mod    mod    vss 5f
cw_fbraw  fbraw  vss 5f
cw_fb     fb     vss 10f
cw_mon    mon    vss 10f
.ends pll_top

* ---------------------------------------------------------------------------
* pll_top.spice : INTACT analog top level, instances and wire loads
* ---------------------------------------------------------------------------

.subckt pll_top vdd vss clk_ref cmp_clk band0 band1 band2 band3 band4 mod0 mod1 mod2 mod3
+ en_bias en_vco en_cp en_div en_frac clk_out_p clk_out_n ref_div2 fb_div2 fb cmp_hi cmp_lo

* ---------------------------------------------------------------- bias and window
xbias      en_bias ivco icp vb vbl vdd vss                      bias
xcmp       vint cmp_clk cmp_hi cmp_lo en_bias vdd vss           window_cmp

* ---------------------------------------------------------------- oscillator
xcoil      p n vss                                              coil
xcore      p n vdd vss ivco en_vco                              vco_core
xbank      p n band0 band1 band2 band3 band4 vss                vco_bank
xvaractor  p n vctrl vb vbl vss                                 vco_varactor
xbuffer    p n ck_div clk_out_p clk_out_n en_vco vdd vss        vco_buffer

* ---------------------------------------------------------------- feedback divider
* presc45 runs from its own switched rail, so its latches draw no current in
* standby, when its clock is parked at a rail.
xdivsw     en_div q4 s0 vdd_presc vdd vss                       div_switch
xpresc     ck_div mc q4 s0 vdd_presc vss                        presc45
xswallow   q4 mod0 mod1 ring0 ring1 ring1b ring3 mc vdd vss     swallow
xpcount    q4 mod2 mod3 fb ring0 ring1 ring1b ring3 vdd vss     pcount

* ---------------------------------------------------------------- phase detector and filter
* The feedback passes through a second refbuf, so both PFD inputs see the
* same squarer and the lock detector the same divide-by-two.
xrefbuf    clk_ref ref ref_div2 en_div vdd vss                  refbuf
xfbbuf     fb fbk fb_div2 en_div vdd vss                        refbuf
xpfd       ref fbk up upb dn dnb en_cp vdd vss                  pfd
xpump      up upb dn dnb vctrl icp en_bias en_frac vdd vss      chargepump
xfilter    vctrl vint vss en_frac vdd                           loopfilter

* ---------------------------------------------------------------- wire estimates, 0.15 fF/um
cw_p       p         vss  9f       $ 60 um, tank to core, bank, varactor, buffer
cw_n       n         vss  9f       $ 60 um
cw_vctrl   vctrl     vss  22.5f    $ 150 um, pump and filter to varactor
cw_vint    vint      vss  15f      $ 100 um, filter to comparators
cw_vb      vb        vss  22.5f    $ 150 um
cw_vbl     vbl       vss  22.5f    $ 150 um, beside vb
cw_ivco    ivco      vss  22.5f    $ 150 um
cw_icp     icp       vss  30f      $ 200 um
cw_ckdiv   ck_div    vss  3f       $ 20 um, buffer abuts prescaler
cw_mc      mc        vss  3f       $ 20 um
cw_vddpr   vdd_presc vss  3f       $ 20 um, div_switch abuts presc45
cw_q4      q4        vss  4.5f     $ 30 um
cw_s0      s0        vss  3f       $ 20 um
cw_ring0   ring0     vss  4.5f     $ 30 um, pcount to swallow
cw_ring1   ring1     vss  4.5f     $ 30 um
cw_ring1b  ring1b    vss  4.5f     $ 30 um
cw_ring3   ring3     vss  4.5f     $ 30 um
cw_fb      fb        vss  7.5f     $ 50 um
cw_fbk     fbk       vss  3f       $ 20 um
cw_ref     ref       vss  3f       $ 20 um
cw_clkref  clk_ref   vss  15f      $ 100 um from the pad side
cw_up      up        vss  3f       $ 20 um
cw_upb     upb       vss  3f       $ 20 um
cw_dn      dn        vss  3f       $ 20 um
cw_dnb     dnb       vss  3f       $ 20 um
cw_cmpclk  cmp_clk   vss  15f      $ 100 um to the control logic
cw_cmphi   cmp_hi    vss  15f      $ 100 um
cw_cmplo   cmp_lo    vss  15f      $ 100 um
cw_refd2   ref_div2  vss  15f      $ 100 um
cw_fbd2    fb_div2   vss  15f      $ 100 um
cw_outp    clk_out_p vss  15f      $ 100 um to the link's clock pins
cw_outn    clk_out_n vss  15f      $ 100 um
cw_band0   band0     vss  15f      $ 100 um from the control logic
cw_band1   band1     vss  15f      $ 100 um
cw_band2   band2     vss  15f      $ 100 um
cw_band3   band3     vss  15f      $ 100 um
cw_band4   band4     vss  15f      $ 100 um
cw_mod0    mod0      vss  15f      $ 100 um
cw_mod1    mod1      vss  15f      $ 100 um
cw_mod2    mod2      vss  15f      $ 100 um
cw_mod3    mod3      vss  15f      $ 100 um
cw_enbias  en_bias   vss  15f      $ 100 um
cw_envco   en_vco    vss  15f      $ 100 um
cw_encp    en_cp     vss  15f      $ 100 um
cw_endiv   en_div    vss  15f      $ 100 um, to both refbuf gates and div_switch
cw_enfrac  en_frac   vss  15f      $ 100 um, to pump and filter

.ends pll_top

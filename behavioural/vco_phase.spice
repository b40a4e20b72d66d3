* ---------------------------------------------------------------------------
* vco_phase.spice : phase-accumulating oscillator for bring-up and settling
* ---------------------------------------------------------------------------
* The deck defines the model vco_tuning, a d_osc whose cntl_array and
* freq_array hold one band's tuning curve fitted to the osc bench at the
* corner. d_osc integrates that frequency into phase, so the edges carry the
* loop's phase exactly. Every delay is set here because XSPICE defaults to
* 1 ns. The settling run scales the table by 2/N and divides by two, which
* keeps every feedback edge in place without the 4 GHz edges.

.subckt vco_phase vctrl ck clk_p clk_n vdd vss
+ cvar=0.35p vhigh=1.8 tedge=20p

* varactor load on vctrl
cvar    vctrl vss {cvar}

* phase accumulator and output drivers
aosc    vctrl   dck             vco_tuning
ainv    dck     dckb            invert
aout    [dck dck dckb] [ck clk_p clk_n] drive

.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model drive  dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2}
+                        t_rise={tedge} t_fall={tedge})
.ends vco_phase

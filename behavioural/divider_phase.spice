* ---------------------------------------------------------------------------
* divider_phase.spice : edge-counting feedback divider, fixed delay
* ---------------------------------------------------------------------------
* fb rises tdiv after every ndiv-th rising edge of ck. Every delay is set
* here because XSPICE defaults to 1 ns.

.subckt divider_phase ck fb vdd vss
+ ndiv=32 tdiv=300p vhigh=1.8 tedge=40p

asense  [ck]    [dck]   sense
acount  dck     dfb     count
aout    [dfb]   [fb]    drive

.model sense  adc_bridge(in_low={0.45*vhigh} in_high={0.55*vhigh}
+                        rise_delay=1e-12 fall_delay=1e-12)
.model count  d_fdiv(div_factor={ndiv} high_cycles={floor(ndiv/2)} i_count=0
+                    rise_delay={tdiv} fall_delay={tdiv})
.model drive  dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2}
+                        t_rise={tedge} t_fall={tedge})
.ends divider_phase

* ---------------------------------------------------------------------------
* divider_phase.spice : phase-domain feedback divider, fixed delay
* ---------------------------------------------------------------------------
* fb rises when the oscillator phase, delayed by tdiv, passes a multiple of
* ndiv cycles. The delay is taken at the nominal frequency fnom.

.subckt divider_phase ph fb vdd vss
+ ndiv=32 tdiv=300p fnom=4e9 tedge=40p
.param lag={fnom*tdiv} gain={2.2*ndiv/(6.283185307*fnom*tedge)}

bfb     fb vss v = {0.5}*v(vdd)*(1 + tanh(sin(6.283185307*(v(ph) - {lag})/{ndiv})
+                   * {gain}))
.ends divider_phase

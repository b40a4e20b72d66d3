* ---------------------------------------------------------------------------
* vco_phase.spice : phase-domain oscillator for bring-up and settling runs
* ---------------------------------------------------------------------------
* The frequency follows five points of a band's tuning curve, fitted to the
* osc bench at the corner. The phase node ph counts oscillator cycles (1 V
* per cycle).

.subckt vco_phase vctrl ph ck clk_p clk_n vdd vss
+ v1=0.25 v2=0.65 v3=0.83 v4=1.01 v5=1.50
+ f1=3.90e9 f2=3.96e9 f3=4.00e9 f4=4.04e9 f5=4.10e9
+ cvar=0.35p tedge=20p

* varactor load on vctrl
cvar    vctrl vss {cvar}

* phase integrator, piecewise-linear tuning through five points
* The corners are rounded over 5 mV because a sharp hinge at the preset
* voltage stalls Newton.
.param s1={(f2-f1)/(v2-v1)} s2={(f3-f2)/(v3-v2)} s3={(f4-f3)/(v4-v3)} s4={(f5-f4)/(v5-v4)}
.param bend2={s2-s1} bend3={s3-s2} bend4={s4-s3}
.param gain={2.2/(6.283185307*f3*tedge)}
.param soft=5m
.func hinge(x) {soft*ln(1+exp(x/soft))}
bfreq   vss ph  i = {f1} + {s1}*(v(vctrl)-{v1}) + {bend2}*hinge(v(vctrl)-{v2})
+                 + {bend3}*hinge(v(vctrl)-{v3}) + {bend4}*hinge(v(vctrl)-{v4})
cph     ph  vss 1
rph     ph  vss 1e15

* squared outputs, edge time set by tedge
bck     ck    vss v = {0.5}*v(vdd)*(1 + tanh(sin(6.283185307*v(ph)) * {gain}))
bclkp   clk_p vss v = {0.5}*v(vdd)*(1 + tanh(sin(6.283185307*v(ph)) * {gain}))
bclkn   clk_n vss v = {0.5}*v(vdd)*(1 - tanh(sin(6.283185307*v(ph)) * {gain}))
.ends vco_phase

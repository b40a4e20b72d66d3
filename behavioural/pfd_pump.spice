* ---------------------------------------------------------------------------
* pfd_pump.spice : event-driven tristate PFD and ideal pump for bring-up
* ---------------------------------------------------------------------------
* Used only to close the first behavioural loop. Every digital delay is set
* explicitly because XSPICE defaults to 1 ns.

.subckt pfd_pump ref fb vctrl en vdd vss
+ icp=300u treset=300p

aref    [ref fb en]     [dref dfb den]  sense
ahigh   one             tiehigh
alow    zero            tielow
aup     one dref zero rst up   upb  flop
adn     one dfb  zero rst dn   dnb  flop
aand    [up dn]         rst             resetgate
aout    [up dn den]     [vup vdn ven]   drive
bpump   vss vctrl i = {icp}*v(ven)*(v(vup) - v(vdn))

.model sense      adc_bridge(in_low=0.85 in_high=0.95 rise_delay=10p fall_delay=10p)
.model tiehigh    d_pullup(load=1f)
.model tielow     d_pulldown(load=1f)
.model flop       d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0
+                       rise_delay=10p fall_delay=10p)
.model resetgate  d_and(rise_delay={treset} fall_delay=20p)
.model drive      dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.ends pfd_pump

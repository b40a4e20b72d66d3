* ---------------------------------------------------------------------------
* vco_varactor.spice : AC-coupled MOS varactor groups on vctrl
* ---------------------------------------------------------------------------

.subckt vco_varactor p n vctrl vb vbl vss

* ---------------------------------------------------------------- group bias
* Two groups a side, with gates biased about 0.4 V apart (vb and vbl from the
* bias block), stretch the C-V step over the window and 0.35 V beyond it.

* ---------------------------------------------------------------- coupling
xccph  p    gph         sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6       $ 2 pF, keeps 80 % of the tuning
xccpl  p    gpl         sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6
xccnh  n    gnh         sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6
xccnl  n    gnl         sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6

* ---------------------------------------------------------------- gate bias
* The gates settle with a time constant near 50 ns after a start or a band
* change, because the swing rectifies on the C-V curve.
xrph   gph  vb     vss  sky130_fd_pr__res_high_po   w=0.35 l=20   $ about 20 kohm, under 1 % of tank Q
xrnh   gnh  vb     vss  sky130_fd_pr__res_high_po   w=0.35 l=20
xrpl   gpl  vbl    vss  sky130_fd_pr__res_high_po   w=0.35 l=20
xrnl   gnl  vbl    vss  sky130_fd_pr__res_high_po   w=0.35 l=20

* ---------------------------------------------------------------- varactors
* The nwells sit on vctrl, so a rising vctrl lowers the capacitance and raises
* the frequency. Short 3 um fingers halve the series loss per farad of tuning
* against 5 x 0.5 um fingers.
xvph   gph  vctrl  vss  sky130_fd_pr__cap_var_lvt   w=3    l=0.25 m=43  $ about 200 MHz/V at 4 GHz with the 1.3 V swing
xvpl   gpl  vctrl  vss  sky130_fd_pr__cap_var_lvt   w=3    l=0.25 m=43
xvnh   gnh  vctrl  vss  sky130_fd_pr__cap_var_lvt   w=3    l=0.25 m=43
xvnl   gnl  vctrl  vss  sky130_fd_pr__cap_var_lvt   w=3    l=0.25 m=43

.ends vco_varactor

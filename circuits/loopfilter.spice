* ---------------------------------------------------------------------------
* loopfilter.spice : second-order passive loop filter
* ---------------------------------------------------------------------------

.subckt loopfilter vctrl vint vss

* ---------------------------------------------------------------- unit sizes
* R is two res_high_po segments of the kit's 1.41 um width, 5.15 kohm each
* plus the heads. C1 is nine MIM units and C2 one, near 2.1 fF/um^2 with
* the edge. The values follow the measured oscillator: the varactors put
* about 0.8 pF on vctrl, so C2 is mostly theirs, and Icp is 450 uA to keep
* the crossover at 4 MHz with C1/C2 near 24.
.param rseg  = 21.13   $ um, 5.15 kohm a segment, R = 10.3 kohm
.param c1side = 31.85  $ um, 2.144 pF a unit, C1 = 19.3 pF
.param c2side = 6.97   $ um, 0.10 pF, the varactors add about 0.8 pF

* ---------------------------------------------------------------- zero resistor
xr1   vctrl  rmid   vss  sky130_fd_pr__res_high_po  w=1.41  l={rseg}
xr2   rmid   vint   vss  sky130_fd_pr__res_high_po  w=1.41  l={rseg}

* ---------------------------------------------------------------- integrating capacitor
xc1a  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}
xc1b  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}
xc1c  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}
xc1d  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}
xc1e  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}
xc1f  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}
xc1g  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}
xc1h  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}
xc1i  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}

* ---------------------------------------------------------------- shunt capacitor
xc2   vctrl  vss    sky130_fd_pr__cap_mim_m3_1  w={c2side}  l={c2side}

.ends loopfilter

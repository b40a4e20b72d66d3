* ---------------------------------------------------------------------------
* loopfilter.spice : second-order passive loop filter
* ---------------------------------------------------------------------------

.subckt loopfilter vctrl vint vss

* ---------------------------------------------------------------- unit sizes
* R is two res_high_po segments of the kit's 1.41 um width, 6.7 kohm each
* with the heads. C1 is fourteen MIM units and C2 one, near 2.1 fF/um^2
* with the edge. The varactors put about 0.8 pF on vctrl, so C2 is mostly
* theirs. Kvco falls to about 60 MHz/V where drift takes vctrl near 0.38 V,
* so the zero sits at 0.40 MHz, under the lowest crossover (1.2 MHz), and R
* sets the crossover near 4 MHz at mid-window with Icp at 450 uA. A larger
* C1 adds margin but lengthens the loop's slow tail (R C1) and the search.
.param rseg  = 27.88   $ um, 6.7 kohm a segment, R = 13.4 kohm
.param c1side = 31.85  $ um, 2.144 pF a unit, C1 = 30.0 pF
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
xc1j  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}
xc1k  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}
xc1l  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}
xc1m  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}
xc1n  vint   vss    sky130_fd_pr__cap_mim_m3_1  w={c1side}  l={c1side}

* ---------------------------------------------------------------- shunt capacitor
xc2   vctrl  vss    sky130_fd_pr__cap_mim_m3_1  w={c2side}  l={c2side}

.ends loopfilter

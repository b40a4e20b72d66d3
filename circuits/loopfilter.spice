* ---------------------------------------------------------------------------
* loopfilter.spice : second-order passive loop filter
* ---------------------------------------------------------------------------

.subckt loopfilter vctrl vint vss

* ---------------------------------------------------------------- unit sizes
* The zero sits at 0.40 MHz, under the 1.2 MHz crossover that the loop reaches
* where drift takes vctrl near 0.38 V. A larger C1 adds margin but lengthens
* the slow settling tail (R C1) and the band search.
.param rseg   = 27.88  $ um, 6.7 kohm a segment, R = 13.4 kohm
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

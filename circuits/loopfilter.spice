* ---------------------------------------------------------------------------
* loopfilter.spice : second-order passive loop filter
* ---------------------------------------------------------------------------

.subckt loopfilter vctrl vint vss en_frac vdd

* ---------------------------------------------------------------- unit sizes
* The zero sits at 0.40 MHz, under the 1.2 MHz crossover that the loop reaches
* where drift takes vctrl near 0.38 V. A larger C1 adds margin but lengthens
* the slow settling tail (R C1) and the band search.
.param rseg   = 27.52  $ um, 6.6 kohm a segment, R = 13.4 kohm with the closed switch
.param c1side = 31.85  $ um, 2.144 pF a unit, C1 = 30.0 pF
.param c2side = 6.97   $ um, 0.10 pF, the varactors add about 0.8 pF
.param rfrac  = 125.2  $ um, 28.7 kohm, R times 3.16 in the fractional setting

* ---------------------------------------------------------------- zero resistor
xr1   vctrl  rmid   vss  sky130_fd_pr__res_high_po  w=1.41  l={rseg}
xr2   rmid   rfr    vss  sky130_fd_pr__res_high_po  w=1.41  l={rseg}

* ---------------------------------------------------------------- fractional segment
* The segment and its switch sit on the C1 side, so the switch's channel
* charge lands on 30 pF and reaches vctrl only through R. The switch is a
* transmission gate because vctrl spans 0.25 V to VDD - 0.30 V, where a
* single device would need a boosted gate.
xr3   rfr    vint   vss  sky130_fd_pr__res_high_po  w=1.41  l={rfrac}
xsn   rfr    enb     vint  vss  sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ lvt, as the gate is only VDD above the node; standard devices read 7.4 kohm at tt and -40 C
xsp   rfr    en_frac vint  vdd  sky130_fd_pr__pfet_01v8_lvt  w=20  l=0.35  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ l = 0.35, the lvt pfet's least; 775 ohm worst with the nfet, mid-window at ss and -40 C

* switch drive
xip   enb    en_frac vdd   vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58  $ static, drives 12 um of gate
xin   enb    en_frac vss   vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58   ps=1.58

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

* ---------------------------------------------------------------------------
* vco_core.spice : complementary cross-coupled pairs with mirrored tail
* ---------------------------------------------------------------------------

.subckt vco_core p n vdd vss ivco en

* ---------------------------------------------------------------- enable
xeninvn  enb   en    vss   vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15      ad=0.145 as=0.145 pd=1.58  ps=1.58
xeninvp  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- reference
xdiode   ivco  ivco  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=5   l=0.35 m=2  ad=1.45  as=1.45  pd=10.58 ps=10.58  $ lvt, 1.1 V headroom for the bias sink at 100 uA
xmirror  fold  ivco  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=5   l=0.35 m=2  ad=1.45  as=1.45  pd=10.58 ps=10.58  $ 1:1 copy
xswitch  fold  enb   gate  vdd  sky130_fd_pr__pfet_01v8      w=2   l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58   $ opens the copy while en is low
xndiode  gate  gate  vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=0.5       ad=1.16  as=1.16  pd=8.58  ps=8.58   $ l=0.5 to match the tail
xoff     gate  enb   vss   vss  sky130_fd_pr__nfet_01v8      w=1   l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- tail
* The tail sits near 0.2 V against the diode's 0.6 V, so 80 units give about
* 6 mA rather than 8 mA.
xtail    tail  gate  vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=0.5  m=80 ad=1.16  as=1.16  pd=8.58  ps=8.58
xcgate   gate  vss              sky130_fd_pr__cap_mim_m3_1   w=15  l=15  $ filters bias noise and the 2f ripple on the tail

* ---------------------------------------------------------------- cross-coupled pairs
* The tail is an nfet, so the pfet sources sit on vdd and standard-threshold
* devices at l=0.15 switch fully. Their small gate area keeps the tank's drift
* over temperature low.
xmn1     p     n     tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=5   l=0.15 m=16 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ 80 um a side, tail near 0.2 V at 6 mA
xmn2     n     p     tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=5   l=0.15 m=16 ad=1.45  as=1.45  pd=10.58 ps=10.58
xmp1     p     n     vdd   vdd  sky130_fd_pr__pfet_01v8      w=5   l=0.15 m=32 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ 160 um a side, common mode near 0.9 V
xmp2     n     p     vdd   vdd  sky130_fd_pr__pfet_01v8      w=5   l=0.15 m=32 ad=1.45  as=1.45  pd=10.58 ps=10.58

.ends vco_core

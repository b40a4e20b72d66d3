* ---------------------------------------------------------------------------
* vco_buffer.spice : self-biased tank buffers and clock drivers
* ---------------------------------------------------------------------------

.subckt vco_buffer p n ck_div clk_out_p clk_out_n en vdd vss

* ---------------------------------------------------------------- enable
xenn   enb        en   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15     ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static, drives two minimum gates
xenp   enb        en   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15     ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---------------------------------------------------------------- input coupling
xccp   p          ip             sky130_fd_pr__cap_mim_m3_1  w=7    l=7    $ 100 fF, passes 75 % of the swing into 30 fF
xccn   n          in             sky130_fd_pr__cap_mim_m3_1  w=7    l=7

* ---------------------------------------------------------------- self-biased input inverters
xi1pn  ap         ip   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15     ad=1.16 as=1.16 pd=8.58  ps=8.58
xi1pp  ap         ip   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 m=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xrfp   ip         fp   vss       sky130_fd_pr__res_high_po   w=0.35 l=9   $ with xrhp about 15 kohm, bias settles in 2 ns after a start
xi1nn  an         in   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15     ad=1.16 as=1.16 pd=8.58  ps=8.58
xi1np  an         in   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 m=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xrfn   in         fn   vss       sky130_fd_pr__res_high_po   w=0.35 l=9

* ---------------------------------------------------------------- parking
* With en low the feedback resistor is opened and each input is pulled to vdd,
* so every stage sits at a rail, clk_out_p/n and ck_div are low, and no inverter
* carries crowbar current. The switch sits inside the resistor, where the swing
* is filtered. At the inverter's output it rectified the rail-to-rail swing,
* and at 6 GHz moved the mean of ck_div by 0.35 V and the divider's fmax by 13 %.
xsfpn  fp         en   hp   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15     ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, carries no DC current
xsfpp  fp         enb  hp   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15     ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ passes the trip point at ss, -40 C
xrhp   hp         ap   vss       sky130_fd_pr__res_high_po   w=0.35 l=7   $ 9:7 split centres ck_div's mean at 6 GHz
xpkp   ip         en   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15     ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, under 1 fF on the 30 fF input
xsfnn  fn         en   hn   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsfnp  fn         enb  hn   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrhn   hn         an   vss       sky130_fd_pr__res_high_po   w=0.35 l=7
xpkn   in         en   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15     ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- second stage
* A fan-out of two per stage keeps the chain swinging rail to rail at ss, 125 C.
xi2pn  bp         ap   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 m=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xi2pp  bp         ap   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 m=4 ad=1.16 as=1.16 pd=8.58  ps=8.58
xi2nn  bn         an   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 m=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xi2np  bn         an   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 m=4 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---------------------------------------------------------------- output drivers
xopn   clk_out_p  bp   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 m=2 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 8 um, edges near 30 ps into 50 fF
xopp   clk_out_p  bp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 m=4 ad=1.16 as=1.16 pd=8.58  ps=8.58
xonn   clk_out_n  bn   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 m=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xonp   clk_out_n  bn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 m=4 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---------------------------------------------------------------- divider driver and dummy
* The n side drives a copy of the ck_div driver into a dummy load, so both tank
* sides carry the same chain and the same load.
xdpn   ck_div     bp   vss  vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15     ad=0.87 as=0.87 pd=6.58  ps=6.58   $ a third of the output driver for 18 fF
xdpp   ck_div     bp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15     ad=1.74 as=1.74 pd=12.58 ps=12.58
xdnn   dummy      bn   vss  vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15     ad=0.87 as=0.87 pd=6.58  ps=6.58
xdnp   dummy      bn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15     ad=1.74 as=1.74 pd=12.58 ps=12.58
xcdum  dummy      vss            sky130_fd_pr__cap_mim_m3_1  w=2.9  l=2.9  $ 18 fF, as the prescaler input and wire

.ends vco_buffer

* ---------------------------------------------------------------------------
* vco_buffer.spice : self-biased tank buffers and clock drivers
* ---------------------------------------------------------------------------
.subckt vco_buffer p n ck_div clk_out_p clk_out_n vdd vss

* Both tank sides carry the same chain and the same loads, so the tank stays balanced.
* The n side drives a dummy of the ck_div driver for that reason.

* input coupling
* 100 fF against about 30 fF of gate passes 75 % of the tank swing
xccp    p          ip  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn    n          in  sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* self-biased input inverters
* Feedback of about 15 kohm settles the trip-point bias in about 2 ns after a start.
xi1pn   ap         ip  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1pp   ap         ip  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrfp    ip         ap  vss  sky130_fd_pr__res_high_po w=0.35 l=16
xi1nn   an         in  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1np   an         in  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrfn    in         an  vss  sky130_fd_pr__res_high_po w=0.35 l=16

* second stage
* Fanout of two per stage, because the chain must still swing rail to rail at ss, 125 C.
xi2pn   bp         ap  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2pp   bp         ap  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2nn   bn         an  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2np   bn         an  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output drivers
* 8 um nfet gives edges near 30 ps into 50 fF
xopn    clk_out_p  bp  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xopp    clk_out_p  bp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xonn    clk_out_n  bn  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xonp    clk_out_n  bn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divider driver and its dummy
* 18 fF of prescaler and wire takes about a third of the output driver
xdpn    ck_div     bp  vss  vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdpp    ck_div     bp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdnn    dummy      bn  vss  vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdnp    dummy      bn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 18 fF dummy load, the size of the prescaler's input and wire
xcdum   dummy      vss sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9

.ends vco_buffer

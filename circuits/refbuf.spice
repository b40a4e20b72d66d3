* ---------------------------------------------------------------------------
* refbuf.spice : reference squarer, PFD driver and divide-by-two
* ---------------------------------------------------------------------------

.subckt refbuf in out ref_div2 en vdd vss

* ---------------------------------------------------------------- squarer
* 2:1 inverters switch near VDD/2 and load the 50 ohm source with about 5 fF.
* The first stage is a nand with en, so with en low s1 is held high, every later
* node sits at a rail and the divide-by-two keeps its state.
xs1p   s1        in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
xs1e   s1        en   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ holds s1 only, minimum for its load on s1
xs1n   s1        in   s1g  vss  sky130_fd_pr__nfet_01v8  w=1.7   l=0.15  ad=0.493   as=0.493   pd=3.98  ps=3.98  $ two in series, rising delay as the 1 um inverter's
xs1g   s1g       en   vss  vss  sky130_fd_pr__nfet_01v8  w=1.7   l=0.15  ad=0.493   as=0.493   pd=3.98  ps=3.98  $ static gate at the rail, next to vss
xs2p   s2        s1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
xs2n   s2        s1   vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* ---------------------------------------------------------------- PFD driver
* A fan-out of two gives edges of about 30 ps into the PFD input and 20 um
* of route.
xo1p   o1        s2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94
xo1n   o1        s2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xo2p   out       o1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3   ps=7.3
xo2n   out       o1   vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94

* ---------------------------------------------------------------- divider clocks
* Separate clock inverters keep the flop's load on s1 to one small gate.
xc1p   ckb       s1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xc1n   ckb       s1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
xc2p   ck        ckb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xc2n   ck        ckb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58

* ---------------------------------------------------------------- master latch, open while ck is low
* The latches are static so that they keep their state when the reference
* stops. Keepers are minimum width so that the forward inverters overwrite them.
xm1p1  m1a       sb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xm1p2  m         ck   m1a  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xm1n2  m         ckb  m1b  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
xm1n1  m1b       sb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
xm2p   mb        m    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xm2n   mb        m    vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
xm3p1  m3a       mb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xm3p2  m         ckb  m3a  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xm3n2  m         ck   m3b  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xm3n1  m3b       mb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ---------------------------------------------------------------- slave latch, open while ck is high
xl1p1  l1a       m    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xl1p2  s         ckb  l1a  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xl1n2  s         ck   l1b  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
xl1n1  l1b       m    vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
xl2p   sb        s    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xl2n   sb        s    vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
xl3p1  l3a       sb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xl3p2  s         ck   l3a  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xl3n2  s         ckb  l3b  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xl3n1  l3b       sb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ---------------------------------------------------------------- divided output
xq1p   ref_div2  s    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58  $ 100 um of route to the control logic
xq1n   ref_div2  s    vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

.ends refbuf

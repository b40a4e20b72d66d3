* ---------------------------------------------------------------------------
* pfd.spice : tristate phase-frequency detector with reset delay
* ---------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb en vdd vss

* ---------------------------------------------------------------- enable
xenp   enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xenn   enb  en   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58

* ---------------------------------------------------------------- reference flop
xrpa1  rx   rst  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   $ stacked, charges ra in a quarter period at ss
xrpa2  ra   ref  rx   vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
xrna   ra   rst  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ clears ra in about 30 ps
xrpb   rb   ra   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   $ resets rb, sets the pulse end
xrnb1  rb   ref  ry   vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   $ series pair, as fast as one 0.75 um
xrnb2  ry   ra   vss  vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
xrpq   rq   rb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94   $ 2:1 for equal edges
xrnq   rq   rb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* ---------------------------------------------------------------- feedback flop
* Sizes match the reference flop for equal delay.
xfpa1  fx   rst  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
xfpa2  fa   fb   fx   vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
xfna   fa   rst  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xfpb   fbn  fa   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
xfnb1  fbn  fb   fy   vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
xfnb2  fy   fa   vss  vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
xfpq   fq   fbn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xfnq   fq   fbn  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* ---------------------------------------------------------------- reset and delay
* The reset pulse holds both outputs high long enough for the pump switches
* to settle, which removes the dead zone. The weak 1/0.5 um inverters set most
* of the delay.
xnp1   rn   rq   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xnp2   rn   fq   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xnn1   rn   rq   rz   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xnn2   rz   fq   vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xd1p   d1   rn   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xd1n   d1   rn   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58

* The second stage is a NOR with enb, so a low en holds rst high and both
* flops in reset. The enb pfet sits at the supply end, where its node stays
* at vdd while enabled.
xd2e   d2e  enb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
xd2p   d2   d1   d2e  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ d1's load unchanged; ends rst 24 ps later
xd2n   d2   d1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.55  l=0.15  ad=0.1595  as=0.1595  pd=1.68   ps=1.68   $ 0.5 plus the enb nfet's drain, same pulse
xd2o   d2   enb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, only parks d2
xd3p   rst  d2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ four rst gates in both flops
xd3n   rst  d2   vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* ---------------------------------------------------------------- up outputs
* An always-on pass gate on the upb path matches the third inverter on up.
* The pump's pfet pair must make before it breaks, or its source node jumps
* in the gap and dumps its charge at the next switch. Falling edges are
* therefore strong and rising edges weak, which moves the crossing low.
xu1p   u1   rq   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  ad=0.725   as=0.725   pd=5.58   ps=5.58
xu1n   u1   rq   vss  vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xu2p   up   u1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3    ps=7.3    $ weak rise
xu2n   up   u1   vss  vss  sky130_fd_pr__nfet_01v8  w=4.48  l=0.15  ad=1.299   as=1.299   pd=9.54   ps=9.54   $ strong fall, about 30 ps into 30 fF
xv1p   v1   rb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  ad=0.725   as=0.725   pd=5.58   ps=5.58
xv1n   v1   rb   vss  vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xvtp   v1   vss  v2   vdd  sky130_fd_pr__pfet_01v8  w=6.6   l=0.15  ad=1.914   as=1.914   pd=13.78  ps=13.78
xvtn   v1   vdd  v2   vss  sky130_fd_pr__nfet_01v8  w=3.3   l=0.15  ad=0.957   as=0.957   pd=7.18   ps=7.18
xv2p   upb  v2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3    ps=7.3    $ weak rise
xv2n   upb  v2   vss  vss  sky130_fd_pr__nfet_01v8  w=4.48  l=0.15  ad=1.299   as=1.299   pd=9.54   ps=9.54   $ strong fall

* ---------------------------------------------------------------- down outputs
* The pump's nfet pairs need the crossing high, so rising edges are strong
* and falling edges weak.
xw1p   w1   fq   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  ad=0.725   as=0.725   pd=5.58   ps=5.58
xw1n   w1   fq   vss  vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xw2p   dn   w1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.48  l=0.15  ad=1.299   as=1.299   pd=9.54   ps=9.54   $ strong rise
xw2n   dn   w1   vss  vss  sky130_fd_pr__nfet_01v8  w=1.12  l=0.15  ad=0.3248  as=0.3248  pd=2.82   ps=2.82   $ weak fall
xx1p   x1   fbn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  ad=0.725   as=0.725   pd=5.58   ps=5.58
xx1n   x1   fbn  vss  vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xxtp   x1   vss  x2   vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
xxtn   x1   vdd  x2   vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
xx2p   dnb  x2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.48  l=0.15  ad=1.299   as=1.299   pd=9.54   ps=9.54   $ strong rise
xx2n   dnb  x2   vss  vss  sky130_fd_pr__nfet_01v8  w=1.12  l=0.15  ad=0.3248  as=0.3248  pd=2.82   ps=2.82   $ weak fall

.ends pfd

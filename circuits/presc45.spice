* ---------------------------------------------------------------------------
* presc45.spice : E-TSPC divide-by-4/5 core and first swallow bit
* ---------------------------------------------------------------------------

.subckt presc45 ck mc q4 s0 vdd vss

* ---------------------------------------------------------------- local clock
* A local inverter carries the core's 38 fF of clock gates, so the ck_div driver
* in vco_buffer sees about 15 fF. One inversion is used, not two, because ck is
* high for more than half the period and the slow pfet-driven blocks work while
* ckl is low.
xpk1   ckl   ck    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=6    ad=1.74   as=1.74   pd=12.58 ps=12.58 nf=1 $ 20 um of clock gates
xnk1   ckl   ck    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=3    ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1

* The core follows "A 1.6-GHz Dual Modulus Prescaler Using the Extended
* True-Single-Phase-Clock CMOS Circuit Technique (E-TSPC)", Sections II-B and
* II-D. Every core flip-flop takes the falling edge of ckl. Core widths are 1.5
* times the schematic-only sizing to carry the drawn cell's wiring.

* ---------------------------------------------------------------- flip-flop a, a' = not b
* n-latch
* The clocked nfet of each n-latch sits next to the output. Placed at vss, it
* lets the stack's inner nodes share charge with x in the hold phase, and the
* divider then slips at 3 GHz and below (ff, 125 C).
xpa1   xa    b     vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.5  ad=0.435  as=0.435  pd=3.58  ps=3.58  nf=1 $ light load, one pfet gate
xna2   xa    ckl   ta    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.5  ad=0.435  as=0.435  pd=3.58  ps=3.58  nf=1
xna1   ta    b     vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.5  ad=0.435  as=0.435  pd=3.58  ps=3.58  nf=1 $ two in series match the pfet
* NMOS-like p-dynamic
* Each n-data chain holds one latch, so it relies on the exception rule of the
* same paper (Section II-C). z must charge before any input of x falls, which
* takes one block delay against at least two.
xpa3   za    xa    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1 $ charges za well inside the hold race
xna3   za    ckl   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1
* NMOS-like p-latch
xpa4   a     ckl   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=3    ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1 $ four gates, rises in half a period at ss, -40 C
xna4   a     za    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=3    ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1 $ low level below 0.2 V against the pfet

* ---------------------------------------------------------------- flip-flop b, b' = nand(na, c)
* n-latch
xpb1   xb    na    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.5  ad=0.435  as=0.435  pd=3.58  ps=3.58  nf=1
xpb2   xb    c     vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.5  ad=0.435  as=0.435  pd=3.58  ps=3.58  nf=1
xnb3   xb    ckl   gb    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1 $ three in series, widened
xnb1   gb    na    tb    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1 $ three in series, widened
xnb2   tb    c     vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1 $ three in series, widened
* NMOS-like p-dynamic
xpb4   zb    xb    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1
xnb4   zb    ckl   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1
* NMOS-like p-latch
xpb5   b     ckl   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1 $ two gates
xnb5   b     zb    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=3    ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1

* ---------------------------------------------------------------- flip-flop c, c' = nand(a, mc)
* n-latch
xpc1   xc    a     vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.5  ad=0.435  as=0.435  pd=3.58  ps=3.58  nf=1
xpc2   xc    mc    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.5  ad=0.435  as=0.435  pd=3.58  ps=3.58  nf=1
xnc3   xc    ckl   gc    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1 $ three in series, widened
xnc1   gc    a     tc    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1 $ three in series, widened
xnc2   tc    mc    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1 $ three in series, widened
* NMOS-like p-dynamic
xpc4   zc    xc    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1
xnc4   zc    ckl   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1
* NMOS-like p-latch
xpc5   c     ckl   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2.25 ad=0.6525 as=0.6525 pd=5.08  ps=5.08  nf=1 $ two gates
xnc5   c     zc    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=3    ad=0.87   as=0.87   pd=6.58  ps=6.58  nf=1

* ---------------------------------------------------------------- q4 buffer, q4 = not a
* q4 is taken from na to keep the counters' clock load off node a.
xpi1   na    a     vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.5  ad=0.435  as=0.435  pd=3.58  ps=3.58  nf=1 $ nand b and the q4 buffer
xni1   na    a     vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  nf=1
xpi2   nq    na    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1 $ first of two, fan-out about 4
xni2   nq    na    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1
xpi3   q4    nq    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1 $ about 50 fF of counter clocks and wire
xni3   q4    nq    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1

* ---------------------------------------------------------------- first swallow bit, s0' = mc and not s0
* p-latch with the nand, state held on s0b
xps1   ps    mc    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
xps2   ps    s0b   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
xps3   xs    q4    ps    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
xns1   xs    mc    gs    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1 $ minimum, data at 1 GHz
xns2   gs    s0b   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1 $ minimum, data at 1 GHz
* n-dynamic
xps6   ys    q4    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
xns6   ys    xs    hs    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
xns7   hs    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
* n-latch
xps8   s0b   ys    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
xns8   s0b   ys    ks    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1 $ two in series, as wide as the pfet
xns9   ks    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1
xpo1   s0    s0b   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  nf=1 $ output to swallow
xno1   s0    s0b   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1

.ends presc45

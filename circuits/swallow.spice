* ---------------------------------------------------------------------------
* swallow.spice : swallow counter and modulus control, TSPC
* ---------------------------------------------------------------------------

.subckt swallow q4 s0 load nsel mc vdd vss

* ---------------------------------------------------------------- input inverters
xpi1   s0b   s0    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ local copy of not s0
xni1   s0b   s0    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpi2   s1    s1b   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ local copy of s1
xni2   s1    s1b   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------------- second swallow bit
* s1' = nsel and load or s1 and not s0
* p-latch with the and-or-invert, state held on s1b
xpt1   ut    nsel  vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ three pfets in series, doubled
xpt2   ut    load  vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ three pfets in series, doubled
xpt3   vt    s1    ut    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xpt4   vt    s0b   ut    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xpt5   xt    q4    vt    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xnt1   xt    nsel  gt    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, doubled
xnt2   gt    load  vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnt3   xt    s1    jt    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnt4   jt    s0b   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-dynamic
xpt6   yt    q4    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnt6   yt    xt    ht    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnt7   ht    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-latch
xpt8   s1b   yt    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnt8   s1b   yt    kt    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, as wide as the pfet
xnt9   kt    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* ---------------------------------------------------------------- modulus control
* mc' = s1 or nsel and load
* p-latch with the and-or-invert, state held on mcb
xpm1   um    s1    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ three pfets in series, doubled
xpm2   vm    nsel  um    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xpm3   vm    load  um    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xpm4   xm    q4    vm    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xnm1   xm    s1    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ single nfet
xnm2   xm    nsel  gm    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, doubled
xnm3   gm    load  vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-dynamic
xpm6   ym    q4    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnm6   ym    xm    hm    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnm7   hm    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-latch
xpm8   mcb   ym    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnm8   mcb   ym    km    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnm9   km    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpi3   mc    mcb   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ nand c in the core and 20 um of wire
xni3   mc    mcb   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

.ends swallow

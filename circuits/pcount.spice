* ---------------------------------------------------------------------------
* pcount.spice : TSPC program counter, reload and feedback clock
* ---------------------------------------------------------------------------

.subckt pcount q4 nsel fb load vdd vss

* ---------------------------------------------------------------- ring head
* y0' = not (y3b or y2 and (y1 or nsel))
* With q0 = y0, q1 = not y1, q2 = y2 and q3 = not y3 the ring is a four-bit
* Johnson counter that leaves its lock-up states. It has eight states while
* nsel is low and seven while nsel is high.
xph1   uh    y3b   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ four pfets in series at most, doubled
xph2   vh    y2    uh    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xph3   wh    y1    uh    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xph4   vh    nsel  wh    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xph5   xh    q4    vh    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xnh1   xh    y3b   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ single nfet
xnh2   xh    y2    gh    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, doubled
xnh3   gh    y1    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnh4   gh    nsel  vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-dynamic
xph6   yh    q4    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnh6   yh    xh    hh    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnh7   hh    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-latch
xph8   y0    yh    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnh8   y0    yh    kh    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, as wide as the pfet
xnh9   kh    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* ---------------------------------------------------------------- ring stage, y1' = not y0
xpa1   pa    y0    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpa2   xa    q4    pa    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xna1   xa    y0    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* n-dynamic
xpa6   ya    q4    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xna6   ya    xa    ha    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xna7   ha    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-latch
xpa8   y1    ya    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xna8   y1    ya    ka    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xna9   ka    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* ---------------------------------------------------------------- ring stage, y2' = not y1
xpb1   pb    y1    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpb2   xb    q4    pb    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnb1   xb    y1    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* n-dynamic
xpb6   yb    q4    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnb6   yb    xb    hb    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnb7   hb    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-latch
xpb8   y2    yb    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnb8   y2    yb    kb    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnb9   kb    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* ---------------------------------------------------------------- ring stage, y3' = not y2
xpc1   pc    y2    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpc2   xc    q4    pc    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnc1   xc    y2    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* n-dynamic
xpc6   yc    q4    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnc6   yc    xc    hc    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnc7   hc    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-latch
xpc8   y3    yc    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnc8   y3    yc    kc    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnc9   kc    q4    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* ---------------------------------------------------------------- decode and outputs
xpi1   y3b   y3    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ head input
xni1   y3b   y3    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* load = nor(y3, y2), high for one q4 cycle a frame
xpl1   ul    y3    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ two in series, doubled
xpl2   load  y2    ul    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ two gates in swallow and 30 um of wire
xnl1   load  y3    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xnl2   load  y2    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* fb rises with y1, one TSPC delay after q4. The inverter pair is sized as
* refbuf's PFD driver to match the reference path.
xpo1   fbn   y1    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ sized as the reference buffer's PFD driver
xno1   fbn   y1    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpo2   fb    fbn   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3  ps=7.3  nf=1 $ 10 fF and 50 um of wire
xno2   fb    fbn   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1

.ends pcount

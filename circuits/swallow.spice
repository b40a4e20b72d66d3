* ---------------------------------------------------------------------------
* swallow.spice : swallow count and modulus control, TSPC
* ---------------------------------------------------------------------------

.subckt swallow q4 mod0 mod1 ring0 ring1 ring1b ring3 mc vdd vss

* ---------------------------------------------------------------- modulus control
* mc' = mod1 and q1 and not q3 or mod0 and q0 and not q1
* mod0 sets mc for one q4 cycle and mod1 for the next two. The core divides
* by five in the q4 cycle after each, so S = 2 mod1 + mod0.
* The bits are read at the third q4 rising edge after the one that launches
* fb (mod0) and at the two after it (mod1), so they must settle before the
* third and hold past the fifth.
xpm1   um     mod0   vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ three pfets in series, doubled
xpm2   um     ring0  vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xpm3   um     ring1  vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xpm4   vm     mod1   um     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xpm5   vm     ring1b um     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xpm6   vm     ring3  um     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xpm7   xm     q4     vm     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xnm1   xm     ring1b tm     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  nf=1 $ three in series, tripled
xnm2   tm     ring3  gm     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  nf=1
xnm3   gm     mod1   vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  nf=1
xnm4   xm     ring0  sm     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  nf=1
xnm5   sm     ring1  fm     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  nf=1
xnm6   fm     mod0   vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  nf=1
* n-dynamic
xpm8   ym     q4     vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnm7   ym     xm     hm     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnm8   hm     q4     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-latch
xpm9   mcb    ym     vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnm9   mcb    ym     km     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, as wide as the pfet
xnm10  km     q4     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpi1   mc     mcb    vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ nand c in the core and 20 um of wire
xni1   mc     mcb    vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

.ends swallow

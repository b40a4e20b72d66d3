* ---------------------------------------------------------------------------
* pcount.spice : TSPC program counter, modulus decode and feedback clock
* ---------------------------------------------------------------------------

.subckt pcount q4 mod2 mod3 fb ring0 ring1 ring1b ring3 vdd vss

* ---------------------------------------------------------------- program decode
* p8 is high for P = 7 or 8 and p7 for P = 7 alone. The head reads p7 at the
* fourth q4 rising edge after the one that launches fb and both at the fifth.
xpd1   p8     mod3   vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, changes once a divider cycle
xnd1   p8     mod3   vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpd2   ud     mod3   vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpd3   p7     mod2   ud     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnd2   p7     mod3   vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xnd3   p7     mod2   vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------------- ring head
* q0' = not (q4 or q3 or p8 and q2 or p7 and q1)
* The ring is a five-bit Johnson counter, with qk = ringk for even k and
* qk = not ringk for odd k. The head stops the run of ones once it reaches
* q1 (P = 7), q2 (P = 8) or q3 (P = 9), so it has 7, 8 or 9 states.
xph1   uh     p7     vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2.1  ad=0.609  as=0.609  pd=4.78 ps=4.78 nf=1 $ five pfets in series at most, 2.5 times the inverter's
xph2   uh     ring1b vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2.1  ad=0.609  as=0.609  pd=4.78 ps=4.78 nf=1
xph3   vh     p8     uh     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2.1  ad=0.609  as=0.609  pd=4.78 ps=4.78 nf=1
xph4   vh     ring2  uh     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2.1  ad=0.609  as=0.609  pd=4.78 ps=4.78 nf=1
xph5   wh     ring3b vh     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2.1  ad=0.609  as=0.609  pd=4.78 ps=4.78 nf=1
xph6   zh     ring4  wh     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2.1  ad=0.609  as=0.609  pd=4.78 ps=4.78 nf=1
xph7   xh     q4     zh     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2.1  ad=0.609  as=0.609  pd=4.78 ps=4.78 nf=1
xnh1   xh     ring4  vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ single nfet
xnh2   xh     ring3b vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xnh3   xh     ring2  gh     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, doubled
xnh4   gh     p8     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnh5   xh     ring1b jh     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnh6   jh     p7     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-dynamic
xph8   yh     q4     vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnh7   yh     xh     hh     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnh8   hh     q4     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-latch
xph9   ring0  yh     vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnh9   ring0  yh     kh     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, as wide as the pfet
xnh10  kh     q4     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* ---------------------------------------------------------------- ring stage, ring1' = not ring0
xpa1   pa     ring0  vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpa2   xa     q4     pa     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xna1   xa     ring0  vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* n-dynamic
xpa6   ya     q4     vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xna6   ya     xa     ha     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xna7   ha     q4     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-latch
xpa8   ring1  ya     vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xna8   ring1  ya     ka     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xna9   ka     q4     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* ---------------------------------------------------------------- ring stage, ring2' = not ring1
xpb1   pb     ring1  vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpb2   xb     q4     pb     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnb1   xb     ring1  vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* n-dynamic
xpb6   yb     q4     vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnb6   yb     xb     hb     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnb7   hb     q4     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-latch
xpb8   ring2  yb     vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnb8   ring2  yb     kb     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnb9   kb     q4     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* ---------------------------------------------------------------- ring stage, ring3' = not ring2
xpc1   pc     ring2  vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpc2   xc     q4     pc     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnc1   xc     ring2  vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* n-dynamic
xpc6   yc     q4     vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnc6   yc     xc     hc     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnc7   hc     q4     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-latch
xpc8   ring3  yc     vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  nf=1 $ fb's buffer, swallow and 30 um of wire
xnc8   ring3  yc     kc     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  nf=1
xnc9   kc     q4     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  nf=1

* ---------------------------------------------------------------- ring stage, ring4' = not (ring3 or ring0)
* q4' = q3 and not q0 gives the same count as q4' = q3, and it breaks the
* three-state loop (00100) that the plain shift holds at P = 9.
xpe1   ue     ring0  vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ three pfets in series, doubled
xpe2   ve     ring3  ue     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xpe3   xe     q4     ve     vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xne1   xe     ring3  vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xne2   xe     ring0  vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* n-dynamic
xpe6   ye     q4     vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xne6   ye     xe     he     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xne7   he     q4     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* n-latch
xpe8   ring4  ye     vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xne8   ring4  ye     ke     vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xne9   ke     q4     vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* ---------------------------------------------------------------- decode and outputs
xpi1   ring1b ring1  vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ head, swallow and 30 um of wire
xni1   ring1b ring1  vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpi2   ring3b ring3  vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ head input
xni2   ring3b ring3  vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* fb rises as q3 falls, two q4 edges before q0 rises. The inverter pair is
* sized as refbuf's PFD driver to match the reference path.
xpo1   fbn    ring3  vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ sized as the reference buffer's PFD driver
xno1   fbn    ring3  vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpo2   fb     fbn    vdd    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3  ps=7.3  nf=1 $ 10 fF and 50 um of wire
xno2   fb     fbn    vss    vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1

.ends pcount

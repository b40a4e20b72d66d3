* ---------------------------------------------------------------------------
* window_cmp.spice : clocked window comparators on the filter node
* ---------------------------------------------------------------------------

.subckt window_cmp vint cmp_clk cmp_hi cmp_lo en vdd vss

* ---------------------------------------------------------------- clock gate
xcgp1  clkn    cmp_clk  vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58  $ nand of clock and enable
xcgp2  clkn    en       vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58
xcgn1  clkn    cmp_clk  cgmid  vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58
xcgn2  cgmid   en       vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58
xcbp   clk     clkn     vdd    vdd  sky130_fd_pr__pfet_01v8      w=3    l=0.15     ad=0.87  as=0.87  pd=6.58 ps=6.58  $ drives both tails and eight precharge gates
xcbn   clk     clkn     vss    vss  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15     ad=0.435 as=0.435 pd=3.58 ps=3.58
xenp   enb     en       vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58
xenn   enb     en       vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- threshold ladder
* 25 equal units (11 above VH, 5 between, 9 below VL) draw about 20 uA at 1.8 V.
xlsw   ltop    enb      vdd    vdd  sky130_fd_pr__pfet_01v8      w=4    l=0.15 m=4 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ cuts the ladder when off, about 210 ohm
xr01   ltop    l01      vss         sky130_fd_pr__res_high_po    w=1.41 l=13.63  $ short by the switch resistance
xr02   l01     l02      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr03   l02     l03      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr04   l03     l04      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr05   l04     l05      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr06   l05     l06      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr07   l06     l07      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr08   l07     l08      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr09   l08     l09      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr10   l09     l10      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr11   l10     vh       vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr12   vh      l12      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr13   l12     l13      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr14   l13     l14      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr15   l14     l15      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr16   l15     vl       vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr17   vl      l17      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr18   l17     l18      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr19   l18     l19      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr20   l19     l20      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr21   l20     l21      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr22   l21     l22      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr23   l22     l23      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr24   l23     l24      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
xr25   l24     vss      vss         sky130_fd_pr__res_high_po    w=1.41 l=14.55
* The tap capacitors absorb the comparators' kickback, which would otherwise
* move the 20 kohm taps by several mV at the decision.
xchv   vh      vss                  sky130_fd_pr__cap_mim_m3_1   w=30   l=30  $ 1.8 pF
xclv   vl      vss                  sky130_fd_pr__cap_mim_m3_1   w=30   l=30  $ 1.8 pF

* ---------------------------------------------------------------- high comparator
* StrongARM latch with vint on the positive input. The lvt input pair stays on
* at VL = 0.62 V with a 1.71 V supply, and w=2 l=0.5 with the small latch gives
* about 8 mV of offset (1 sigma) and under 11 fC of kickback a decision.
xhtl   htail   clk      vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58
xhip   hxp     vint     htail  vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5      ad=0.58  as=0.58  pd=4.58 ps=4.58
xhin   hxn     vh       htail  vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5      ad=0.58  as=0.58  pd=4.58 ps=4.58
xhnp   hon     hop      hxp    vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58
xhnn   hop     hon      hxn    vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58
xhpp   hon     hop      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58
xhpn   hop     hon      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58
xhr1   hon     clk      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xhr2   hop     clk      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xhr3   hxp     clk      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xhr4   hxn     clk      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch behind equal inverters, cleared while en is low
* The inverters give hon and hop the same load at every decision. Latch gates
* straight on them load them by state, which showed as 22 mV of hysteresis.
xhvs   hs      hon      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15     ad=0.24  as=0.24  pd=2.26 ps=2.26  $ set = not hon
xhws   hs      hon      vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15     ad=0.12  as=0.12  pd=1.42 ps=1.42
xhvr   hr      hop      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15     ad=0.24  as=0.24  pd=2.26 ps=2.26  $ reset = not hop
xhwr   hr      hop      vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15     ad=0.12  as=0.12  pd=1.42 ps=1.42
xhs1   hqa     hr       vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58  $ hq = nor(hr, hqb, enb)
xhs2   hqc     hqb      hqa    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58
xhs3   hq      enb      hqc    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58
xhs4   hq      hr       vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xhs5   hq      hqb      vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xhs6   hq      enb      vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xhs7   hqd     hs       vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58  $ hqb = nor(hs, hq)
xhs8   hqb     hq       hqd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58
xhs9   hqb     hs       vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xhsa   hqb     hq       vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xhop   cmp_hi  hqb      vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58
xhon   cmp_hi  hqb      vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58

* ---------------------------------------------------------------- low comparator
* Same cell with vint on the negative input, so cmp_lo is high below VL.
xltl   ltail   clk      vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58
xlip   lxp     vl       ltail  vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5      ad=0.58  as=0.58  pd=4.58 ps=4.58
xlin   lxn     vint     ltail  vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5      ad=0.58  as=0.58  pd=4.58 ps=4.58
xlnp   lon     lop      lxp    vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58
xlnn   lop     lon      lxn    vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58
xlpp   lon     lop      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58
xlpn   lop     lon      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58
xlr1   lon     clk      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xlr2   lop     clk      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xlr3   lxp     clk      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xlr4   lxn     clk      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch behind equal inverters, cleared while en is low
xlvs   ls      lon      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15     ad=0.24  as=0.24  pd=2.26 ps=2.26  $ set = not lon
xlws   ls      lon      vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15     ad=0.12  as=0.12  pd=1.42 ps=1.42
xlvr   lr      lop      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15     ad=0.24  as=0.24  pd=2.26 ps=2.26  $ reset = not lop
xlwr   lr      lop      vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15     ad=0.12  as=0.12  pd=1.42 ps=1.42
xls1   lqa     lr       vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58  $ lq = nor(lr, lqb, enb)
xls2   lqc     lqb      lqa    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58
xls3   lq      enb      lqc    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58
xls4   lq      lr       vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xls5   lq      lqb      vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xls6   lq      enb      vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xls7   lqd     ls       vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58  $ lqb = nor(ls, lq)
xls8   lqb     lq       lqd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58
xls9   lqb     ls       vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xlsa   lqb     lq       vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15     ad=0.145 as=0.145 pd=1.58 ps=1.58
xlop   cmp_lo  lqb      vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58
xlon   cmp_lo  lqb      vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15     ad=0.29  as=0.29  pd=2.58 ps=2.58

.ends window_cmp

* ---------------------------------------------------------------------------
* bias.spice : VDD/R reference, beta multiplier and varactor bias
* ---------------------------------------------------------------------------

.subckt bias en ivco icp vb vbl vdd vss

* ---------------------------------------------------------------- enable
xenp  enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
xenn  enb    en     vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15       ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---------------------------------------------------------------- beta multiplier
xbn1  nbeta  nbeta  vss    vss  sky130_fd_pr__nfet_01v8      w=4    l=4          ad=1.16  as=1.16  pd=8.58  ps=8.58  $ K = 1 side, Vov near 0.28 V
xbn2  pbeta  nbeta  nsrc   vss  sky130_fd_pr__nfet_01v8      w=4    l=4     m=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ K = 4 side
xbrs  nsrc   vss    vss         sky130_fd_pr__res_high_po    w=1.41 l=51.78                                        $ Rs near 12.2 kohm, 10 uA with K = 4
* Analog pfets are lvt because a long pfet_01v8 has |Vth| near 1 V in this PDK.
xbp1  nbeta  pbeta  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=4          ad=4.64  as=4.64  pd=32.58 ps=32.58
xbp2  pbeta  pbeta  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=4          ad=4.64  as=4.64  pd=32.58 ps=32.58

* start-up
* A copy of the K = 1 branch is compared with a fixed pull-up. With no current
* in the multiplier the pull-up wins, start rises and the injector opens. Once
* running, the copy can sink 12 to 38 uA against the pull-up's 1.5 to 3.9 uA,
* at least 3.2 times more, so start falls within 31 mV of vss and the injector
* stays off at every corner.
* During the kick start peaks up to 0.16 V above vdd for a few ns, as nbeta
* rises under the injector's gate.
xsup  start  enb    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=10         ad=0.12  as=0.12  pd=1.42  ps=1.42  $ fixed reference current
xsun  start  nbeta  vss    vss  sky130_fd_pr__nfet_01v8      w=4    l=4     m=2  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ twice the K = 1 branch
xsuo  start  enb    vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15       ad=0.145 as=0.145 pd=1.58  ps=1.58
xsui  pbeta  start  nbeta  vss  sky130_fd_pr__nfet_01v8      w=1    l=0.5        ad=0.29  as=0.29  pd=2.58  ps=2.58  $ injector, about 40 uA at the kick

* shutdown
xbsp  pbeta  en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
xbsn  nbeta  enb    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- VDD/R references
* An amplifier holds the lower end of each Rref at vdiv, so Iref = VDD/(3 Rref).
* A follower passes Iref straight into its sink diode without a pfet mirror.
xdvs  dtop   enb    vdd    vdd  sky130_fd_pr__pfet_01v8      w=8    l=0.15  m=2  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ about 200 ohm, trimmed out by Rref
xdv1  dtop   vdiv   vss         sky130_fd_pr__res_high_po    w=1.41 l=118.92                                       $ same type and width as the filter R
xdv2  vdiv   dmid   vss         sky130_fd_pr__res_high_po    w=1.41 l=118.92
xdv3  dmid   vss    vss         sky130_fd_pr__res_high_po    w=1.41 l=118.92

* pump reference
xrfp  vdd    rbcp   vss         sky130_fd_pr__res_high_po    w=1.41 l=171.38                                       $ 39.8 kohm, 15 uA at tt
xfcp  rbcp   gcp    ncp    vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=1          ad=2.32  as=2.32  pd=16.58 ps=16.58  $ low Vov for headroom
xtcp  tcp    nbeta  vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 10 uA tail
xicn  mcp    rbcp   tcp    vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=1          ad=2.32  as=2.32  pd=16.58 ps=16.58
xicq  gcp    vdiv   tcp    vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=1          ad=2.32  as=2.32  pd=16.58 ps=16.58
xilm  mcp    mcp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=1          ad=0.58  as=0.58  pd=4.58  ps=4.58
xilo  gcp    mcp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=1          ad=0.58  as=0.58  pd=4.58  ps=4.58
xccp  gcp    vss                sky130_fd_pr__cap_mim_m3_1   w=30   l=30                                           $ dominant pole, 1.8 pF
* Both load gates are pulled to vdd when off. vdiv and rbcp then sit at vdd,
* and the pair would otherwise pass load current into the pull-down.
xocp  gcp    enb    vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15       ad=0.145 as=0.145 pd=1.58  ps=1.58
xomp  mcp    en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15       ad=0.145 as=0.145 pd=1.58  ps=1.58

* oscillator reference
* The 1:8 input pair in weak inversion adds an offset of n Vt ln 8 (about 80 mV),
* which cancels most of the resistor's +0.05 %/C.
xrfv  vdd    rbvc   vss         sky130_fd_pr__res_high_po    w=1.41 l=149.38                                       $ 34.7 kohm, 20 uA at tt
xfvc  rbvc   gvc    nvc    vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=1          ad=2.9   as=2.9   pd=20.58 ps=20.58  $ low Vov for headroom
xtvc  tvc    nbeta  vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 10 uA tail
xivn  mvc    rbvc   tvc    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5   m=8  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ wide side, small gate area for the Rref pole
xivq  gvc    vdiv   tvc    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5        ad=1.16  as=1.16  pd=8.58  ps=8.58  $ narrow side
xivm  mvc    mvc    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=1          ad=0.58  as=0.58  pd=4.58  ps=4.58
xivo  gvc    mvc    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=1          ad=0.58  as=0.58  pd=4.58  ps=4.58
xcvc  gvc    vss                sky130_fd_pr__cap_mim_m3_1   w=30   l=30                                           $ dominant pole, 1.8 pF
xovc  gvc    enb    vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15       ad=0.145 as=0.145 pd=1.58  ps=1.58
xomv  mvc    en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15       ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---------------------------------------------------------------- output sinks
* Sink units keep Vdsat near 0.15 V for clients at 1.71 V.
xdcp  ncp    ncp    vss    vss  sky130_fd_pr__nfet_01v8      w=16   l=4          ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 15 uA, w=16 l=4 for 1 % copy error
xscp  ncp    enb    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
xicp  icp    ncp    vss    vss  sky130_fd_pr__nfet_01v8      w=16   l=4     m=3  ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 45 uA, copied ten times in the pump

* The oscillator unit stays at w=8 l=2, because ten larger gates on nvc cost
* 20 degrees of margin in the oscillator reference loop.
xdvc  nvc    nvc    vss    vss  sky130_fd_pr__nfet_01v8      w=8    l=2     m=2  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 20 uA
xsvc  nvc    enb    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
* The oscillator sink is cascoded because its port sits anywhere from 0.9 V
* to 1.35 V on the core's diode, and l=2 alone moved ivco by 2.5 %.
xvco  ncas   nvc    vss    vss  sky130_fd_pr__nfet_01v8      w=8.25 l=2     m=10 ad=2.39  as=2.39  pd=17.08 ps=17.08  $ 100 uA, 3 % wide for the lower Vds
xvcc  ivco   vcas   ncas   vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5   m=4  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ cascode, Vov near 0.1 V
* vcas is a starved nfet diode on the flat oscillator reference, so it tracks
* the cascode's Vgs over temperature.
xcbp  vcas   pvb    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 5 uA, a sixth of the vb branch
xcbn  vcas   vcas   vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=4          ad=0.29  as=0.29  pd=2.58  ps=2.58  $ vcas near 1 V, sink Vds near 0.4 V

* ---------------------------------------------------------------- varactor bias
* vb is a Vgs multiplier on a weak-inversion nfet, vb = Vgs (1 + Rtop/Rbot), and
* falls about 1.5 mV/C near 1.35 V. It is fed from the oscillator reference
* because the beta multiplier's rising current would halve that slope. vbl, the
* low varactor group's bias, is a second multiplier at 0.75 vb with the same
* nfet, current and divider load, so it falls 0.75 times as fast and its source
* impedance, near 3 kohm, settles the group's gates as fast as vb settles the
* high group's. A resistive tap of vb with that impedance drew 73 uA from vb and
* halved vb's slope, and one of 34 kohm left a 0.35 us tail after a start.
xvbs  pvb    nvc    vss    vss  sky130_fd_pr__nfet_01v8      w=8    l=2     m=3  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 30 uA
xvbd  pvb    pvb    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=1     m=3  ad=2.32  as=2.32  pd=16.58 ps=16.58
xvbo  pvb    en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
xvbp  vb     pvb    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=1     m=3  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 30 uA, wide for 0.25 V headroom
xvbn  vb     vbg    vss    vss  sky130_fd_pr__nfet_01v8      w=8    l=1     m=12 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ weak inversion at 19 uA
xvbt  vb     vbg    vss         sky130_fd_pr__res_high_po    w=0.35 l=69                                           $ Rtop, vb at 1.34 V
xvbb  vbg    vss    vss         sky130_fd_pr__res_high_po    w=0.35 l=50                                           $ Rbot; the divider's 11 uA load sets the slope
xlbp  vbl    pvb    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=1     m=3  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 30 uA, as xvbp
xlbn  vbl    vlg    vss    vss  sky130_fd_pr__nfet_01v8      w=8    l=1     m=12 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ as xvbn, same Vgs and slope
xlbt  vbl    vlg    vss         sky130_fd_pr__res_high_po    w=0.35 l=38                                           $ Rtop, vbl at 0.75 vb
xlbb  vlg    vss    vss         sky130_fd_pr__res_high_po    w=0.35 l=50                                           $ Rbot, 11 uA as in vb's divider

.ends bias

* ---------------------------------------------------------------------------
* chargepump.spice : current-steering charge pump with replica amplifier
* ---------------------------------------------------------------------------

.subckt chargepump up upb dn dnb vctrl iref en vdd vss

* ---------------------------------------------------------------- enable
xenp    enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xenn    enb    en     vss    vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58

* ---------------------------------------------------------------- bias from iref
* The diode units are 3 % narrower than the output units to offset the
* outputs' channel-length modulation, so Icp is ten times iref at mid-range.
xpdio   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8      w=4.85  l=1     ad=1.4065  as=1.4065  pd=10.28  ps=10.28  mult=8   m=8

* pg is cut from iref and tied to vdd when disabled, so every pfet source
* turns off even while the bias block still sinks its current.
xpgn    iref   en     pg     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xpgp    iref   enb    pg     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xpoff   pg     en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* amplifier tail reference
xpnb    nb     pg     vdd    vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=1.45    as=1.45    pd=10.58  ps=10.58  mult=4   m=4   $ half of iref
xnnb    nb     nb     vss    vss  sky130_fd_pr__nfet_01v8      w=2.5   l=0.5   ad=0.725   as=0.725   pd=5.58   ps=5.58   mult=2   m=2
xnboff  nb     enb    vss    vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
xngoff  ng     enb    vss    vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58

* ---------------------------------------------------------------- output sources and switches
* Each switch pair steers its current to output or to dum, which the dummy
* buffer holds at the output's voltage.
xpup    us     pg     vdd    vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=1.45    as=1.45    pd=10.58  ps=10.58  mult=80  m=80  $ ten times the diode, l=1 holds the ratio within 2 %
xsup    output upb    us     vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   mult=10  m=10
xsupd   dum    up     us     vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   mult=10  m=10
xsdn    output dn     ds     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=10  m=10
xsdnd   dum    dnb    ds     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=10  m=10
xndn    ds     ng     vss    vss  sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=40  m=40  $ saturated at vctrl = 0.25 V, gate set by the replica loop

* ---------------------------------------------------------------- channel charge
* Dummies shorted on output take back the channel charge that a switch releases
* as it turns off. The pfet charge grows with vctrl and the nfet charge falls,
* so three pfet units are balanced against one nfet unit.
xcup    output up     output vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   mult=3   m=3
xcdn    output dnb    output vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=1   m=1

* ---------------------------------------------------------------- output isolation
* The switches drive a node isolated from vctrl, because the tank's second
* harmonic on vctrl otherwise couples through us and ds into the static phase
* error. The RC cuts that ripple sevenfold at the switches.
xriso   output vctrl  vss         sky130_fd_pr__res_high_po    w=1.41  l=2.0   $ 500 ohm, larger lets a phase error's charge lift the node
xciso   output vss                sky130_fd_pr__cap_mim_m3_1   w=12.2  l=12.2  $ 0.3 pF

* ---------------------------------------------------------------- replica branch
* One fifth of each source with both switches held on, so every device runs at
* the output branch's current density and voltages.
xpupr   usr    pg     vdd    vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=1.45    as=1.45    pd=10.58  ps=10.58  mult=16  m=16  $ one fifth, UP/DN mismatch near 1 % (1 sigma)
xsupr   rep    vss    usr    vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   mult=2   m=2
xsdnr   rep    vdd    dsr    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=2   m=2
xndnr   dsr    ng     vss    vss  sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=8   m=8

* ---------------------------------------------------------------- matching amplifier, NMOS pair
* The amplifier drives ng until rep equals output, so the replica's DN current
* equals its UP current and the output branch follows. The NMOS pair covers
* the top of the vctrl range and the PMOS pair the bottom.
xmn1    a1     output tn     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2   $ weak inversion at 3.75 uA for headroom
xmn2    a2     rep    tn     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2
xmtn    tn     nb     vss    vss  sky130_fd_pr__nfet_01v8      w=2.5   l=0.5   ad=0.725   as=0.725   pd=5.58   ps=5.58
xpd1    a1     a1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58                 $ mirrors at l=1 keep the offset under 10 mV
xpm1    c1     a1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xnd1    c1     c1     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xnm1    ng     c1     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xpd2    a2     a2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xpm2    ng     a2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58

* ---------------------------------------------------------------- matching amplifier, PMOS pair
xmp1    b1     output tp     vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=2   m=2   $ weak inversion at 3.75 uA for headroom
xmp2    b2     rep    tp     vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=2   m=2
xmtp    tp     pg     vdd    vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=1.45    as=1.45    pd=10.58  ps=10.58  mult=2   m=2
xnd3    b1     b1     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xnm3    c3     b1     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xpd3    c3     c3     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xpm3    ng     c3     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xnd2    b2     b2     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xnm2    ng     b2     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58

* ---------------------------------------------------------------- matching loop compensation
* The replica's DN source is the loop's second stage, with rep as its output,
* so the loop is Miller compensated from rep to ng.
xcc     rep    cz                 sky130_fd_pr__cap_mim_m3_1   w=31.5  l=31.5  $ 2 pF
xrz     cz     ng     vss         sky130_fd_pr__res_high_po    w=1.41  l=21.6  $ about 5 kohm, no overshoot on a vctrl step

* ---------------------------------------------------------------- dummy buffer, NMOS pair
* The buffer is the matching amplifier with dum fed back, at four times its
* tail current, so it settles well inside the matching loop. With equal tails
* the two loops oscillated near 8 MHz at 125 C.
xbn1    e1     dum    te     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2
xbn2    e2     output te     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2
xbtn    te     nb     vss    vss  sky130_fd_pr__nfet_01v8      w=2.5   l=0.5   ad=0.725   as=0.725   pd=5.58   ps=5.58   mult=4   m=4   $ four times the matching tail
xbd1    e1     e1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xbm1    f1     e1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xbd4    f1     f1     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xbm4    dum    f1     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xbd2    e2     e2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xbm2    dum    e2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58

* ---------------------------------------------------------------- dummy buffer, PMOS pair
* Near 0.25 V only this half drives dum, so the UP and DN difference current
* over its gm sets the offset there. It runs at twice the NMOS half's current,
* with every device doubled to keep its headroom.
xbp1    g1     dum    tq     vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=4   m=4
xbp2    g2     output tq     vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=4   m=4
xbtp    tq     pg     vdd    vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=1.45    as=1.45    pd=10.58  ps=10.58  mult=16  m=16
xbd3    g1     g1     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2
xbm3    h3     g1     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2
xbd5    h3     h3     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58  mult=2   m=2
xbm5    dum    h3     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58  mult=2   m=2
xbd6    g2     g2     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2
xbm6    dum    g2     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2

* ---------------------------------------------------------------- dummy hold capacitor
xcd     dum    vss                sky130_fd_pr__cap_mim_m3_1   w=20    l=20    $ 0.8 pF, dum within 10 mV at 25 ps of UP and DN skew

.ends chargepump

* ---------------------------------------------------------------------------
* chargepump.spice : current-steering charge pump with replica amplifier
* ---------------------------------------------------------------------------

.subckt chargepump up upb dn dnb vctrl iref en vdd vss

* ---------------------------------------------------------------- enable
* Minimum inverter, the enable is static
xenp    enb    en     vdd  vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xenn    enb    en     vss  vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58

* ---------------------------------------------------------------- bias from iref
* Eight units of 4.85/1 form the diode. They are 3 % narrower than the
* output units, which offsets the outputs' channel-length modulation, so Icp
* is ten times iref at mid-range rather than 3 % under it.
xpdio   iref   iref   vdd  vdd  sky130_fd_pr__pfet_01v8      w=4.85  l=1     ad=1.4065  as=1.4065  pd=10.28  ps=10.28  mult=8   m=8

* The gate line is cut from iref and tied to vdd when disabled, so every PMOS
* source turns off while the bias block may still sink its current. Minimum
* switches suffice because the line carries no DC current.
xpgn    iref   en     pg   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xpgp    iref   enb    pg   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xpoff   pg     en     vdd  vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* NMOS reference for the amplifier tails, half of iref
xpnb    nb     pg     vdd  vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=1.45    as=1.45    pd=10.58  ps=10.58  mult=4   m=4
xnnb    nb     nb     vss  vss  sky130_fd_pr__nfet_01v8      w=2.5   l=0.5   ad=0.725   as=0.725   pd=5.58   ps=5.58   mult=2   m=2
xnboff  nb     enb    vss  vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
xngoff  ng     enb    vss  vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58

* ---------------------------------------------------------------- output sources and switches
* The UP source is 80 PMOS units of 5/1, ten times the diode. At l = 1 um
* the ratio moves by less than 2 % over corners. The DN source is 40 NMOS
* units of 8/1, which stay near saturation at vctrl = 0.25 V and need not
* match the diode, because the replica loop sets their gate. The PMOS switch
* drops about 85 mV at the first pump's 300 uA, and each pair steers the current to output or
* to dum, which the dummy buffer holds at output.
xpup    us     pg     vdd  vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=1.45    as=1.45    pd=10.58  ps=10.58  mult=80  m=80
xsup    output upb    us   vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   mult=10  m=10
xsupd   dum    up     us   vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   mult=10  m=10
xsdn    output dn     ds   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=10  m=10
xsdnd   dum    dnb    ds   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=10  m=10
xndn    ds     ng     vss  vss  sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=40  m=40

* ---------------------------------------------------------------- channel charge
* Half-size dummies on output take back the channel charge that a switch
* releases as it turns off. PMOS charge grows with vctrl and NMOS charge
* falls, so without them the static phase error fell from +2 ps at 0.25 V
* to -17 ps at VDD - 0.30 V at ss. Three PMOS units and one NMOS unit hold
* it within 7 ps at every corner.
xcup    output up     output vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   mult=3   m=3
xcdn    output dnb    output vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=1   m=1

* ---------------------------------------------------------------- output isolation
* The varactors put 0.15 V to 0.2 V peak to peak of the tank's second
* harmonic on vctrl. Switching the large us and ds nodes onto that ripple
* shared a charge that followed the oscillator's phase at the reference
* edge, and moved the static phase error by 14 ps over that phase. The
* switches drive a node 500 ohm and 0.3 pF from vctrl, which cuts the
* ripple there sevenfold and the phase dependence to under 1 ps. A larger
* resistor isolates more but lets a phase error's charge lift the node, and
* the sources near their limits lose current to it.
xriso   output vctrl  vss  sky130_fd_pr__res_high_po  w=1.41  l=2.0
xciso   output vss    sky130_fd_pr__cap_mim_m3_1  w=12.2  l=12.2

* ---------------------------------------------------------------- replica, one fifth, switches held on
* A fifth of each source and two switch units, so every device sees the same
* current density and voltages as in the output branch. At one fifth the
* random UP/DN mismatch is near 1 % (one sigma), set mostly by the replica.
xpupr   usr    pg     vdd  vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=1.45    as=1.45    pd=10.58  ps=10.58  mult=16  m=16
xsupr   rep    vss    usr  vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   mult=2   m=2
xsdnr   rep    vdd    dsr  vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=2   m=2
xndnr   dsr    ng     vss  vss  sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=8   m=8

* ---------------------------------------------------------------- matching amplifier, NMOS input pair
* The amplifier drives ng until rep equals output, which sets the replica's DN
* current equal to its UP current, and the output branch follows. vctrl spans
* 0.25 V to VDD - 0.30 V, so an NMOS pair covers the top and a PMOS pair the
* bottom, and their drain currents are summed into ng through mirrors. LVT
* pairs of 2 x 4/0.5 and 2 x 8/0.5 run in weak inversion at 3.75 uA a side for
* headroom. Mirrors are at l = 1 um to keep the offset under 10 mV.
xmn1    a1     output tn   vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2
xmn2    a2     rep    tn   vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2
xmtn    tn     nb     vss  vss  sky130_fd_pr__nfet_01v8      w=2.5   l=0.5   ad=0.725   as=0.725   pd=5.58   ps=5.58
xpd1    a1     a1     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xpm1    c1     a1     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xnd1    c1     c1     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xnm1    ng     c1     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xpd2    a2     a2     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xpm2    ng     a2     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58

* ---------------------------------------------------------------- matching amplifier, PMOS input pair
xmp1    b1     output tp   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=2   m=2
xmp2    b2     rep    tp   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=2   m=2
xmtp    tp     pg     vdd  vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=1.45    as=1.45    pd=10.58  ps=10.58  mult=2   m=2
xnd3    b1     b1     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xnm3    c3     b1     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xpd3    c3     c3     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xpm3    ng     c3     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xnd2    b2     b2     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xnm2    ng     b2     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58

* ---------------------------------------------------------------- matching loop compensation
* ng drives the replica's NMOS source as a second stage with rep as its
* output, so the loop is Miller compensated. 2 pF with about 5 kohm in series
* settles a vctrl step without overshoot at every corner.
xcc    rep   cz    sky130_fd_pr__cap_mim_m3_1  w=31.5  l=31.5
xrz    cz    ng    vss  sky130_fd_pr__res_high_po  w=1.41  l=21.6

* ---------------------------------------------------------------- dummy buffer, NMOS input pair
* Same transconductor as the matching amplifier with dum fed back, at four
* times its tail current. The buffer must settle well inside the matching
* loop, because ng moves the DN current that dum absorbs, and dum reaches
* output through the switches' charge sharing. With equal tails the two loops
* oscillated near 8 MHz at 125 C with the filter on vctrl.
xbn1    e1     dum    te   vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2
xbn2    e2     output te   vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2
xbtn    te     nb     vss  vss  sky130_fd_pr__nfet_01v8      w=2.5   l=0.5   ad=0.725   as=0.725   pd=5.58   ps=5.58   mult=4   m=4
xbd1    e1     e1     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xbm1    f1     e1     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xbd4    f1     f1     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xbm4    dum    f1     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
xbd2    e2     e2     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58
xbm2    dum    e2     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58

* ---------------------------------------------------------------- dummy buffer, PMOS input pair
* Between pulses dum carries the difference of the UP and DN currents, and
* near 0.25 V only this half drives it, so its offset there is that current
* over this half's gm. In a mismatch sample 2 % of difference left dum 23 mV
* off, and the switches' charge sharing moved the static phase error by
* 50 ps. This half therefore runs at twice the current of the NMOS half,
* with every device doubled to keep its headroom.
xbp1    g1     dum    tq   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=4   m=4
xbp2    g2     output tq   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5   ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=4   m=4
xbtp    tq     pg     vdd  vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=1.45    as=1.45    pd=10.58  ps=10.58  mult=16  m=16
xbd3    g1     g1     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58  mult=2   m=2
xbm3    h3     g1     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58  mult=2   m=2
xbd5    h3     h3     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58  mult=2   m=2
xbm5    dum    h3     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58  mult=2   m=2
xbd6    g2     g2     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58  mult=2   m=2
xbm6    dum    g2     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58  mult=2   m=2

* ---------------------------------------------------------------- dummy hold capacitor
* 0.8 pF keeps dum within 10 mV when UP and DN pulses differ by 25 ps
xcd    dum   vss   sky130_fd_pr__cap_mim_m3_1  w=20  l=20

.ends chargepump

* ---------------------------------------------------------------------------
* chargepump.spice : current-steering charge pump with replica amplifier
* ---------------------------------------------------------------------------

.subckt chargepump up upb dn dnb vctrl iref en en_frac vdd vss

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
* buffer holds at the output's voltage. The source and sink are drawn as
* finger pairs that share each drain, so us and ds carry half the drain area
* and perimeter of single fingers. Every millivolt between dum and output
* moves a charge of the source nodes' capacitance at each switching event.
xpup    us     pg     vdd    vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=0.725   as=1.45    pd=5.29   ps=10.58  mult=8   m=8   $ 1:1 with the diode, on in both settings; shared drains
xpupf   us     pgf    vdd    vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=0.725   as=1.45    pd=5.29   ps=10.58  mult=72  m=72  $ with xpup ten times the diode, l=1 holds the ratio within 2 %
xsup    output upb    us     vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   mult=10  m=10
xsupd   dum    up     us     vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   mult=10  m=10
xsdn    output dn     ds     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=10  m=10
xsdnd   dum    dnb    ds     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=10  m=10
xndn    ds     ng     vss    vss  sky130_fd_pr__nfet_01v8      w=8     l=1     ad=1.16    as=2.32    pd=8.29   ps=16.58  mult=4   m=4   $ on in both settings, gate set by the replica loop; shared drains
xndnf   ds     ngf    vss    vss  sky130_fd_pr__nfet_01v8      w=8     l=1     ad=1.16    as=2.32    pd=8.29   ps=16.58  mult=36  m=36  $ with xndn saturated at vctrl = 0.25 V

* ---------------------------------------------------------------- fractional setting
* The nine tenths of each source that the fractional setting drops take their
* gates from pg and ng through pass gates, and are parked at the rails while
* en_frac is high. The switches, dummies and the dummy buffer are shared by
* both settings. Pass gates that held nine tenths of the switches off with
* the units cut the fractional setting's error to under 6 ps at tt, but
* slowed the PFD's shaped edges and moved the integer setting's by -17 ps.
* pass gates and parking devices at logic size, as they carry no current once settled
xfenp   fenb   en_frac vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xfenn   fenb   en_frac vss   vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
xpgfn   pg     fenb   pgf    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xpgfp   pg     en_frac pgf   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xpgfo   pgf    fenb   vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xngfn   ng     fenb   ngf    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xngfp   ng     en_frac ngf   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xngfo   ngf    en_frac vss   vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58

* ---------------------------------------------------------------- channel charge
* Half-size dummies shorted on output take back the half of each switch's
* channel charge that goes to output as it turns off.
xcup    output up     output vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58   mult=5   m=5
xcdn    output dnb    output vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=5   m=5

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

* ---------------------------------------------------------------- dummy buffer, cascode bias
* Every mirror output of the first stage is cascoded. Unequal drain
* voltages across the l = 1 mirrors gave 6 mV to 11 mV of systematic offset.
* The lower diodes are l = 2, as are the mirrors whose drains they set.
xvcs    vcn    pg     vdd    vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=1.45    as=1.45    pd=10.58  ps=10.58
xvn1    vcn    vcn    vn     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58   $ two diodes, cascode sources near one Vgs
xvn2    vn     vn     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58                  $ Vgs of the l=2 nfet mirrors
xvps    vcp    nb     vss    vss  sky130_fd_pr__nfet_01v8      w=2.5   l=0.5   ad=0.725   as=0.725   pd=5.58   ps=5.58
xvp1    vp     vp     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=2     ad=1.74    as=1.74    pd=12.58  ps=12.58  mult=2   m=2   $ at the l=2 pfet mirrors' current density
xvp2    vcp    vcp    vp     vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=1     ad=1.74    as=1.74    pd=12.58  ps=12.58  mult=2   m=2

* ---------------------------------------------------------------- dummy buffer, first stage, NMOS pair
* The buffer must carry the UP and DN difference between pulses (1 % is
* 4.5 uA) with dum within a millivolt of output, so it has two stages. The
* first is a complementary pair summed on z. Its mirrors are l = 2, twice
* the gate area of l = 1 for 0.7 of the offset each adds at the input.
xbn1    e1     output te     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=4   m=4   $ 16 um2 a side for offset
xbn2    e2     dum    te     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=4   m=4
xbtn    te     nb     vss    vss  sky130_fd_pr__nfet_01v8      w=2.5   l=0.5   ad=0.725   as=0.725   pd=5.58   ps=5.58
xbd1    e1     e1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=2     ad=1.74    as=1.74    pd=12.58  ps=12.58                 $ l=2 for mirror offset
xbm1    k1     e1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=2     ad=1.74    as=1.74    pd=12.58  ps=12.58
xbk1    f1     vcp    k1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=0.5   ad=1.74    as=1.74    pd=12.58  ps=12.58
xbd4    f1     f1     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58                  $ l=2 for mirror offset
xbm4    kn     f1     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xbd2    e2     e2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=2     ad=1.74    as=1.74    pd=12.58  ps=12.58                 $ l=2 for mirror offset
xbm2    kp     e2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=2     ad=1.74    as=1.74    pd=12.58  ps=12.58

* ---------------------------------------------------------------- dummy buffer, first stage, PMOS pair
* Near 0.25 V only this half works, so it runs at twice the NMOS half's
* current with every device doubled.
xbp1    g1     output tq     vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=1     ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=4   m=4   $ 32 um2 a side for offset
xbp2    g2     dum    tq     vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=1     ad=2.32    as=2.32    pd=16.58  ps=16.58  mult=4   m=4
xbtp    tq     pg     vdd    vdd  sky130_fd_pr__pfet_01v8      w=5     l=1     ad=1.45    as=1.45    pd=10.58  ps=10.58  mult=4   m=4
xbd3    g1     g1     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2   $ l=2 for mirror offset
xbm3    k3     g1     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2
xbk3    h3     vcn    k3     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2
xbd5    h3     h3     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=2     ad=1.74    as=1.74    pd=12.58  ps=12.58  mult=2   m=2   $ l=2 for mirror offset
xbm5    kp     h3     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=2     ad=1.74    as=1.74    pd=12.58  ps=12.58  mult=2   m=2
xbd6    g2     g2     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2   $ l=2 for mirror offset
xbm6    kn     g2     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=2   m=2

* ---------------------------------------------------------------- dummy buffer, summing cascodes
xbkp    z      vcp    kp     vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=0.5   ad=1.74    as=1.74    pd=12.58  ps=12.58  mult=3   m=3
xbkn    z      vcn    kn     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58   mult=3   m=3

* ---------------------------------------------------------------- dummy buffer, output stage
* z is parked at vdd while disabled, so the output device stays off.
xbo     dum    z      vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.5   ad=1.45    as=1.45    pd=10.58  ps=10.58  mult=2   m=2   $ sets z inside both cascodes' range
xbs     dum    nb     vss    vss  sky130_fd_pr__nfet_01v8      w=2.5   l=0.5   ad=0.725   as=0.725   pd=5.58   ps=5.58   mult=8   m=8   $ 90 uA, four times the tail reference
xzoff   z      en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
xbcc    dum    bc                 sky130_fd_pr__cap_mim_m3_1   w=27.4  l=27.4  $ 1.5 pF Miller, near 50 MHz at mid-window
xbrz    bc     z      vss         sky130_fd_pr__res_high_po    w=1.41  l=8.5   $ 2 kohm, zero above the output pole

* ---------------------------------------------------------------- dummy hold capacitor
xcd     dum    vss                sky130_fd_pr__cap_mim_m3_1   w=20    l=20    $ 0.8 pF, dum within 10 mV at 25 ps of UP and DN skew

.ends chargepump

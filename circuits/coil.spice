* ---------------------------------------------------------------------------
* coil.spice : differential 1.0 nH tank coil, pi model
* ---------------------------------------------------------------------------
.subckt coil p n vss

* series branch
* 2.5 ohm in all sets Q = 10 at 4 GHz (wL = 25.1 ohm)
rp   p   a    1.25
lpn  a   b    1.0n
rn   b   n    1.25

* shunt branch
* oxide capacitance of the spiral, split between its ends
cp   p   vss  20f
cn   n   vss  20f

.ends coil

* ---------------------------------------------------------------------------
* coil.spice : differential 1.0 nH tank coil, pi model
* ---------------------------------------------------------------------------

.subckt coil p n vss

* ---------------------------------------------------------------- series branch
rp   p   a    1.25  $ 2.5 ohm in all, Q = 10 at 4 GHz
lpn  a   b    1.0n
rn   b   n    1.25

* ---------------------------------------------------------------- shunt branch
cp   p   vss  20f   $ spiral oxide, split between the ends
cn   n   vss  20f

.ends coil

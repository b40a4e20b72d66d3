* ---------------------------------------------------------------------------
* vco_bank.spice : 5-bit binary MIM bank with nfet switches
* ---------------------------------------------------------------------------

.subckt vco_bank p n band0 band1 band2 band3 band4 vss

* ---------------------------------------------------------------- fixed tank capacitance
* Sets the top band. It is split in two so that each plate sees both tank sides.
xfixp  p    n                sky130_fd_pr__cap_mim_m3_1  w=13.6 l=13.6
xfixn  n    p                sky130_fd_pr__cap_mim_m3_1  w=13.6 l=13.6

* ---------------------------------------------------------------- switched units
* Each unit is a 42 fF MIM a side and a 14 um differential switch (about 50 ohm,
* Q near 40). High resistors hold the switch nodes at vss, because the block has
* no supply for a pull-up.

* bit 0
xc0p   p    x0p              sky130_fd_pr__cap_mim_m3_1  w=4.4  l=4.4  m=1
xc0n   n    x0n              sky130_fd_pr__cap_mim_m3_1  w=4.4  l=4.4  m=1
xs0    x0p  band0  x0n  vss  sky130_fd_pr__nfet_01v8     w=3.5  l=0.15 m=4  ad=1.015 as=1.015 pd=7.58 ps=7.58
xr0p   x0p  vss    vss       sky130_fd_pr__res_high_po   w=0.35 l=20
xr0n   x0n  vss    vss       sky130_fd_pr__res_high_po   w=0.35 l=20

* bit 1
xc1p   p    x1p              sky130_fd_pr__cap_mim_m3_1  w=4.4  l=4.4  m=2
xc1n   n    x1n              sky130_fd_pr__cap_mim_m3_1  w=4.4  l=4.4  m=2
xs1    x1p  band1  x1n  vss  sky130_fd_pr__nfet_01v8     w=3.5  l=0.15 m=8  ad=1.015 as=1.015 pd=7.58 ps=7.58
xr1p   x1p  vss    vss       sky130_fd_pr__res_high_po   w=0.35 l=20
xr1n   x1n  vss    vss       sky130_fd_pr__res_high_po   w=0.35 l=20

* bit 2
xc2p   p    x2p              sky130_fd_pr__cap_mim_m3_1  w=4.4  l=4.4  m=4
xc2n   n    x2n              sky130_fd_pr__cap_mim_m3_1  w=4.4  l=4.4  m=4
xs2    x2p  band2  x2n  vss  sky130_fd_pr__nfet_01v8     w=3.5  l=0.15 m=16 ad=1.015 as=1.015 pd=7.58 ps=7.58
xr2p   x2p  vss    vss       sky130_fd_pr__res_high_po   w=0.35 l=20
xr2n   x2n  vss    vss       sky130_fd_pr__res_high_po   w=0.35 l=20

* bit 3
xc3p   p    x3p              sky130_fd_pr__cap_mim_m3_1  w=4.4  l=4.4  m=8
xc3n   n    x3n              sky130_fd_pr__cap_mim_m3_1  w=4.4  l=4.4  m=8
xs3    x3p  band3  x3n  vss  sky130_fd_pr__nfet_01v8     w=3.5  l=0.15 m=32 ad=1.015 as=1.015 pd=7.58 ps=7.58
xr3p   x3p  vss    vss       sky130_fd_pr__res_high_po   w=0.35 l=20
xr3n   x3n  vss    vss       sky130_fd_pr__res_high_po   w=0.35 l=20

* bit 4
xc4p   p    x4p              sky130_fd_pr__cap_mim_m3_1  w=4.4  l=4.4  m=16
xc4n   n    x4n              sky130_fd_pr__cap_mim_m3_1  w=4.4  l=4.4  m=16
xs4    x4p  band4  x4n  vss  sky130_fd_pr__nfet_01v8     w=3.5  l=0.15 m=64 ad=1.015 as=1.015 pd=7.58 ps=7.58
xr4p   x4p  vss    vss       sky130_fd_pr__res_high_po   w=0.35 l=20
xr4n   x4n  vss    vss       sky130_fd_pr__res_high_po   w=0.35 l=20

.ends vco_bank

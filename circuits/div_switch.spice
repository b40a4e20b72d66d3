* ---------------------------------------------------------------------------
* div_switch.spice : switched prescaler supply, decoupling and output clamps
* ---------------------------------------------------------------------------

.subckt div_switch en q4 s0 vsw vdd vss

* ---------------------------------------------------------------- enable
xenn   enb   en    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1 $ static, drives 180 um of header gate
xenp   enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2    ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1

* ---------------------------------------------------------------- header
* At 0.15 um the header's off current alone reaches 15 uA at ff, 125 C, so it is
* drawn at 0.18 um, which leaks 80 times less and costs 14 % of its drive.
xhdr   vsw   enb   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.18 w=5    ad=1.45   as=1.45   pd=10.58 ps=10.58 nf=1 m=36 $ 180 um, about 20 mV at the prescaler's mean current

* ---------------------------------------------------------------- decoupling
* The header passes the mean current, and the prescaler's clock-edge charge
* comes from these capacitors, so they are placed beside presc45's supply pins.
xdc1   vsw   vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each
xdc2   vsw   vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc3   vsw   vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc4   vsw   vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------- parking
* With en low the rail is discharged and q4 and s0 are held low, so no gate of
* swallow or pcount is left at the floating outputs of an unpowered presc45.
xdis   vsw   enb   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1 $ minimum, carries only the header's leakage
xclq   q4    enb   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1 $ minimum, under 1 fF on q4
xcls   s0    enb   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  nf=1

.ends div_switch

* ============================================================================
* rubias_startup.spice - start-up for the VTH0 reference
* ============================================================================
.subckt rubias_startup vdd vss pdb vref vbp

* ---------------------------------------------------------------- weak pull-up
* Five lvt diodes hold ns near vdd whenever the sense device is off, in DC
* as well as during the ramp. Settled, they leak below 50 nA at ff_2v0_70c.
xd1  nd1  nd1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longest lvt bin, least settled current
xd2  nd2  nd2  nd1  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ chain
xd3  nd3  nd3  nd2  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ chain
xd4  nd4  nd4  nd3  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ chain
xd5  ns   ns   nd4  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ chain

* ---------------------------------------------------------------- sense and kick
xsen ns   vref vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on well below the settled vref, overpowers the chain
xkik vbp  ns   nk   vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbp low while vref is low

* ---------------------------------------------------------------- power-down
* While en is low the kick's source is open and ns is held at vdd, so the
* chain carries nothing. The kick then fires as soon as en rises, even after
* a pulse too short for the chain to recharge ns.
xkon nk   pdb  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick's series switch, the kick's own size
xcs  ns   pdb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ presets ns, least width

.ends rubias_startup

* ============================================================================
* rubias_ota.spice - folded-cascode OTA, PMOS input pair, power-up reset
* ============================================================================
.subckt rubias_ota vdd vss inp inn out tail vbpc vbn vbnc

* ---------------------------------------------------------------- input pair
* The n-well sits on the tail node, never on vdd, so that the gate-to-well
* capacitance does not couple the supply into the summing node.
xm1  f1   inp  tail tail sky130_fd_pr__pfet_01v8_lvt w=134 l=3 ad=38.86 as=38.86 pd=268.6 ps=268.6 $ gm/ID 19, 400 um2 for flicker and offset
xm2  f2   inn  tail tail sky130_fd_pr__pfet_01v8_lvt w=134 l=3 ad=38.86 as=38.86 pd=268.6 ps=268.6 $ matches xm1

* ---------------------------------------------------------------- sinks
* Three long devices in series hold the sinks' gm near half the pair's,
* which keeps their flicker noise below the pair's.
xm3a f1   vbn  n3a  vss  sky130_fd_pr__nfet_01v8 w=16.7 l=20 nf=15 ad=2.583 as=2.583 pd=22.45 ps=22.45 $ 1.5 uA, gm/ID 9, 1000 um2 for flicker
xm3b n3a  vbn  n3b  vss  sky130_fd_pr__nfet_01v8 w=16.7 l=20 nf=15 ad=2.583 as=2.583 pd=22.45 ps=22.45 $ stack
xm3c n3b  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=16.7 l=20 nf=15 ad=2.583 as=2.583 pd=22.45 ps=22.45 $ stack
xm4a f2   vbn  n4a  vss  sky130_fd_pr__nfet_01v8 w=16.7 l=20 nf=15 ad=2.583 as=2.583 pd=22.45 ps=22.45 $ matches xm3a
xm4b n4a  vbn  n4b  vss  sky130_fd_pr__nfet_01v8 w=16.7 l=20 nf=15 ad=2.583 as=2.583 pd=22.45 ps=22.45 $ stack
xm4c n4b  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=16.7 l=20 nf=15 ad=2.583 as=2.583 pd=22.45 ps=22.45 $ stack

* ---------------------------------------------------------------- NMOS cascodes
xm5  mg   vbnc f1   vss  sky130_fd_pr__nfet_01v8 w=15 l=10 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ gm/ID 21, long for output resistance
xm6  out  vbnc f2   vss  sky130_fd_pr__nfet_01v8 w=15 l=10 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matches xm5

* ---------------------------------------------------------------- PMOS cascoded load
* Self-biased mirror: the load gates sit on the drain of the diode-side cascode.
xm9  mg   vbpc p1   vdd  sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ gm/ID 16
xm10 out  vbpc p2   vdd  sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ matches xm9
xm7  p1   mg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 9, 200 um2 for flicker
xm8  p2   mg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xm7

* ---------------------------------------------------------------- power-up reset
* The switch holds inn on out until the bias has settled, so the OTA charges
* Cin as a follower instead of through the pseudo-resistor. It sits in an
* isolated p-well tied to out, in a deep n-well on out, so its only junction
* from inn goes to out, the node that the pseudo-resistor already ties inn
* to. A junction or an off channel from inn to any other node would draw a
* DC current through the pseudo-resistor and show as output offset.
xrs   inn    rst    out    out    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, least charge on inn at release

* reset gate
* rst follows vdd through xcrs during the ramp and is pulled to vss once the
* timer passes the threshold of xoff. In DC the timer sits at vdd, so rst is
* held at vss by a conducting device and never left to leakage.
xcrs0 rst    vdd    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 2 x 1 pF, rst reaches about 99% of vdd
xcrs1 rst    vdd    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ second plate
xoff  rst    timer  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so that rst falls over tens of us (w=0.42 at l=20 gives NaN at ss)

* timer
xtm1  tm1    vbpc   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six in series scale I_P down to 10 to 16 nA
xtm2  tm2    vbpc   tm1    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xtm3  tm3    vbpc   tm2    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xtm4  tm4    vbpc   tm3    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xtm5  tm5    vbpc   tm4    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xtm6  timer  vbpc   tm5    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xct0  timer  vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 2 x 1 pF, fires 90 to 160 us after power-up, after inn has settled
xct1  timer  vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ second plate

* ---------------------------------------------------------------- wire loads
* Estimated routing capacitance of the undrawn OTA.
cw_f1  f1  vss 10f
cw_f2  f2  vss 10f
cw_mg  mg  vss 10f
cw_out out vss 20f

.ends rubias_ota

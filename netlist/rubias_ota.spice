* ============================================================================
* rubias_ota.spice - folded-cascode OTA with a PMOS input pair
* ============================================================================
.subckt rubias_ota vdd vss inp inn out tail vbpc vbn vbnc

* ---------------------------------------------------------------- input pair
* The n-well sits on the tail node, never on vdd, so that the gate-to-well
* capacitance does not couple the supply into the summing node.
xm1  f1   inp  tail tail sky130_fd_pr__pfet_01v8_lvt w=134 l=3 ad=38.86 as=38.86 pd=268.6 ps=268.6 $ gm/ID 19, 400 um2 for flicker and offset
xm2  f2   inn  tail tail sky130_fd_pr__pfet_01v8_lvt w=134 l=3 ad=38.86 as=38.86 pd=268.6 ps=268.6 $ matches xm1

* ---------------------------------------------------------------- sinks
* Two longest-bin devices in series reach gm/ID 13 at 1000 um2. Their VDSAT
* of about 0.15 V lets out fall to 0.35 V, while their flicker noise now
* exceeds the pair's.
xm3a f1   vbn  n3a  vss  sky130_fd_pr__nfet_01v8 w=25.05 l=20 nf=15 ad=3.874 as=3.874 pd=31.36 ps=31.36 $ 1.5 uA, gm/ID 13, 1000 um2 for flicker
xm3b n3a  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=25.05 l=20 nf=15 ad=3.874 as=3.874 pd=31.36 ps=31.36 $ stack
xm4a f2   vbn  n4a  vss  sky130_fd_pr__nfet_01v8 w=25.05 l=20 nf=15 ad=3.874 as=3.874 pd=31.36 ps=31.36 $ matches xm3a
xm4b n4a  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=25.05 l=20 nf=15 ad=3.874 as=3.874 pd=31.36 ps=31.36 $ stack

* ---------------------------------------------------------------- NMOS cascodes
xm5  mg   vbnc f1   vss  sky130_fd_pr__nfet_01v8 w=15 l=10 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ gm/ID 21, long for output resistance
xm6  out  vbnc f2   vss  sky130_fd_pr__nfet_01v8 w=15 l=10 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matches xm5

* ---------------------------------------------------------------- PMOS cascoded load
* Self-biased mirror: the load gates sit on the drain of the diode-side cascode.
xm9  mg   vbpc p1   vdd  sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ gm/ID 16
xm10 out  vbpc p2   vdd  sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ matches xm9
xm7  p1   mg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 9, 200 um2 for flicker
xm8  p2   mg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xm7

* ---------------------------------------------------------------- wire loads
* Estimated routing capacitance of the undrawn OTA.
cw_f1  f1  vss 10f
cw_f2  f2  vss 10f
cw_mg  mg  vss 10f
cw_out out vss 20f

.ends rubias_ota

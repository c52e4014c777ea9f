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

* ---------------------------------------------------------------- power-up reset
* The switch holds inn on out until the bias has settled, so the OTA charges
* Cin as a follower instead of through the pseudo-resistor. It sits in an
* isolated p-well tied to out, so its only junction from inn goes to out. A
* junction or an off channel from inn to any other node would draw a DC
* current through the pseudo-resistor and show as output offset. Both
* isolated p-wells of the reset (out and rd) share a deep n-well on out.
xrs   inn    rst    out    out    sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, 1/18 of the diode's W/L, so that the output swing adds little conduction

* tracking release
* Once the timer fires, rst discharges through the diode xdr into out, with a
* subthreshold current that falls as C*n*UT/t at every corner. The switch
* copies that current, so its time constant with Cf grows as 1.4 t. The
* electrode's 47 ms relaxation after Cin has charged then bleeds away instead
* of being frozen on Cf. The diode's p-well is its own source, so it matches
* the switch and is tied to vss with it once the late timer has fired.
xcrs0 rst    vdd    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 2 x 1 pF, rst reaches about 99% of vdd
xcrs1 rst    vdd    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ second plate
xen   rst    timer  rdd    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, enables the diode
xdr   rdd    rdd    rd     rd     sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tracking diode, W/L 0.84
xcon  rd     lateb  out    rd     sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, diode to out until the late timer fires
xtie  rd     done   vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, diode to vss after it

* hard off
* The late timer pulls rst to vss 0.1 to 0.2 s after power-up, when the
* switch is already above 5e11 Ohm. lateb lets the diode go from out before
* done ties it to vss. In DC the late node sits at vdd, so every reset node
* is held by a conducting device and none is left to leakage.
xoff  rst    done   vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xlp   lateb  late   vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little current while late rises slowly
xln   lateb  late   vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xlp
xdp   done   lateb  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xdn   done   lateb  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size

* timer
xtm1  tm1    vbpc   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six in series scale I_P down to 10 to 16 nA
xtm2  tm2    vbpc   tm1    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xtm3  tm3    vbpc   tm2    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xtm4  tm4    vbpc   tm3    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xtm5  tm5    vbpc   tm4    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xtm6  timer  vbpc   tm5    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xct0  timer  vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 2 x 1 pF, fires 90 to 160 us after power-up, after inn has settled
xct1  timer  vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ second plate

* late timer
* Two pfet_01v8_hvt on the load gate mg charge 1 pF with a few pA, since
* their threshold sits some 0.55 V above the load devices'. Every current
* source smaller than that would need a ratio of thousands.
xla1  la1    mg     vdd    vdd    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least W/L, about 4 pA at tt
xla2  late   mg     la1    vdd    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xcl   late   vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, done rises 0.1 to 0.2 s after power-up
xkp   late   lateb  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, snaps late to vdd and holds it there in DC

* ---------------------------------------------------------------- wire loads
* Estimated routing capacitance of the undrawn OTA.
cw_f1  f1  vss 10f
cw_f2  f2  vss 10f
cw_mg  mg  vss 10f
cw_out out vss 20f

.ends rubias_ota

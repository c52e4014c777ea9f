* ============================================================================
* rubias_restore.spice - power-up hold, fast restore and power-down hold
* ============================================================================
.subckt rubias_restore vdd vss en ref inn out vref vbpc vbn hold track run rstn clk over

* ---------------------------------------------------------------- en buffer
* en comes from the 1.8 V domain while vdd reaches 2.0 V, so it drives only
* this standard-threshold inverter.
xslp  sleep  en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, off with en at 1.8 V and vdd at 2.0 V
xsln  sleep  en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xawp  awake  sleep  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xawn  awake  sleep  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width

* ---------------------------------------------------------------- reference ready
* vref sits at 0 V until the reference is up and near 0.8 V after, so an
* NMOS on vref against a starved pull-up tells the two apart. The pull-up's
* gate is vref too, so it is fully on while the reference is down and
* nearly off once it is up.
xrd1  rdp1   vref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four longest bins in series keep the settled current to nanoamperes; 0.5 um wide: at the least width one mismatch sample at 0 C solved to NaN on every node
xrd2  rdp2   vref   rdp1   vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack
xrd3  rdp3   vref   rdp2   vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack
xrd4  notrdy vref   rdp3   vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack
xrdn  notrdy vref   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wins by orders of magnitude once vref passes 0.5 V
xryp  ready  notrdy vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xryn  ready  notrdy vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width

* rstn = en and ready
xr1p  rstnb  awake  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xr2p  rstnb  ready  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xr1n  rstnb  awake  rsm    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xr2n  rsm    ready  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xr3p  rstn   rstnb  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xr3n  rstn   rstnb  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width

* ---------------------------------------------------------------- sequencer inputs
* The sequencer's levels reach nothing but these inverters, whose pfet_01v8
* stays off with its gate at 1.8 V and vdd at 2.0 V.
xh1p  holdn  hold   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xh1n  holdn  hold   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xt1p  trackn track  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xt1n  trackn track  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xt2p  trackp trackn vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xt2n  trackp trackn vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xu1p  runn   run    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xu1n  runn   run    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xu2p  runp   runn   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xu2n  runp   runn   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width

* active = hold or track, idle = neither
xa1p  active holdn  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xa2p  active trackn vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xa1n  active holdn  am     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xa2n  am     trackn vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xi1p  idle   active vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xi1n  idle   active vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width

* ---------------------------------------------------------------- window and clock
* The window on out (rubias_window.spice) raises over beyond about
* ref +- 0.38 V and drops it within about ref +- 0.13 V; while the
* oscillator runs outside HOLD and TRACK, over is simply out beyond a
* release threshold. The oscillator (rubias_clock.spice) clocks the
* sequencer, about 2 ms a period, only while run is high. Both take their
* currents from the bias core and sleep with en.
xwin  vdd    vss    sleep  ref    out    vbpc   runp   idle   over   rubias_window
xclk  vdd    vss    sleep  runp   vref   vbpc   vbn    clk    rubias_clock

* ---------------------------------------------------------------- T-switch
* xs1 sits in an isolated p-well on mid, so its only junction from inn goes
* to mid. Idle, xs3 holds mid at ref and xs1 sees inn - ref alone. xs2 sits
* in the substrate on vss, which out never goes below, so a saturated output
* cannot forward-bias a well held at ref. xs2 is fully on through hold and
* track: mid then follows out, and the leakage of mid's junctions to the
* substrate (tens of femtoamperes at 70 C) is drawn from out, not from inn.
* xs1 alone sets the tracking conductance.
xs1   inn    g      mid    mid  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.25 of the tracking diode's W/L, least drain on inn
xs2   mid    active out    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, on through hold and track
xs3   mid    g3     ref    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, ties mid to ref while idle

* xs3 opens as soon as hold or track rises and closes only after g and
* active have fallen, so the three never conduct together.
xd1p  actb   active vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, delay
xd1n  actb   active vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, delay
xd2p  actd   actb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, delay
xd2n  actd   actb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, delay
xg3a  g3m    active vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xg3b  g3     actd   g3m    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xg3c  g3     active vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xg3d  g3     actd   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width

* ---------------------------------------------------------------- switch gate and tracking release
* Hold drives g to vdd. In track, g discharges through the diode xdr into
* out with a subthreshold current that falls as C*n*UT/t, and xs1 copies
* it, so the switch's time constant across Cf grows in proportion to the
* time since hold ended and the electrode's 47 ms relaxation bleeds away
* instead of being frozen on Cf. When track ends, g is pulled to vss. The
* diode sits in its own p-well on its source, as xs1 does, so that neither
* has body effect and the copy holds at every temperature.
xgup  g      holdn  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xcg   g      vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF sets the release's time scale
xen   g      trackp rdd    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, spreads the first fall of g over tens of microseconds
xdr   rdd    rdd    rd     rd   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tracking diode, xs1's width
xcon  rd     trackp out    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, diode to out during track
xtie  rd     trackn vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, diode to vss after it
xgdn  g      idle   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, hard off

* ---------------------------------------------------------------- wire loads
* Estimated routing capacitance of the undrawn restore.
cw_g    g    vss 5f
cw_mid  mid  vss 5f
cw_inn  inn  vss 2f

.ends rubias_restore

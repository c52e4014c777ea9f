* ============================================================================
* rubias_window.spice - output window on out with hysteresis
* ============================================================================
.subckt rubias_window vdd vss sleep ref out vbpc runp idle over

* Every threshold is a whole number of steps of VSG between a pfet_01v8 at
* unit density and one 12 (high side) or 14 (low side) times sparser, as
* many fingers of the unit at the same current. The standard-threshold PMOS
* is used because its step barely moves with process in the models, and
* with temperature it follows UT, as the swing's margins do. The out side
* sees only one follower of each type, and every offset is built on the
* ref side, which is static.

* ---------------------------------------------------------------- unit current
* The stack takes I_P/10 from vbpc, and the 20-finger diode divides it into
* units of about 1 nA on nbias. pbias copies one unit.
xr1   r1     vbpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten in series, I_P/10
xr2   r2     vbpc   r1    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xr3   r3     vbpc   r2    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xr4   r4     vbpc   r3    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xr5   r5     vbpc   r4    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xr6   r6     vbpc   r5    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xr7   r7     vbpc   r6    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xr8   r8     vbpc   r7    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xr9   r9     vbpc   r8    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xr10  nbias  vbpc   r9    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xnb   nbias  nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=40 l=20 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ twenty units
xpbs  pbias  nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink
xpb   pbias  pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source diode

* ---------------------------------------------------------------- high side
* NMOS followers in isolated p-wells tied to their sources (deep n-well on
* vdd), so that hout follows out with unit gain down to out = ref.
xhfo  vdd    out    hout  hout sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate on out, matched to xhfr
xhso  hout   nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink
xhfr  vdd    ref    href  href sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xhfo
xhsr  href   nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink

* Each step is a dense follower up and a sparse diode down, both at one
* unit: hg_k = href + k steps.
xh1a  hp1    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, follower
xh1b  hp1    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, diode
xh1f  vss    href   hp1   hp1  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense step device
xh1d  hg1    hg1    hp1   hp1  sky130_fd_pr__pfet_01v8 w=24 l=8 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ sparse, 12 units
xh1s  hg1    nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink

xh2a  hp2    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, follower
xh2b  hp2    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, diode
xh2f  vss    hg1    hp2   hp2  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense step device
xh2d  hg2    hg2    hp2   hp2  sky130_fd_pr__pfet_01v8 w=24 l=8 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ sparse, 12 units
xh2s  hg2    nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink

xh3a  hp3    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, follower
xh3b  hp3    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, diode
xh3f  vss    hg2    hp3   hp3  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense step device
xh3d  hg3    hg3    hp3   hp3  sky130_fd_pr__pfet_01v8 w=24 l=8 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ sparse, 12 units
xh3s  hg3    nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink

* ---------------------------------------------------------------- low side
* PMOS followers lift out and ref, and a dense diode brings each back down
* to about its own level, where the comparators work.
xlfo  vss    out    lout  lout sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small gate on out, matched to xlfr
xlao  lout   pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, follower
xlbo  lout   pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, diode
xldo  qout   qout   lout  lout sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense diode
xlso  qout   nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink

xlfr  vss    ref    lref  lref sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xlfo
xlar  lref   pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, follower
xlbr  lref   pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, diode
xldr  lq0    lq0    lref  lref sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense diode, matches xldo
xlsr  lq0    nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink

* Each step is a sparse follower up and a dense diode down, both at one
* unit: lq_k = lq0 - k steps.
xl1a  lb1    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, follower
xl1b  lb1    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, diode
xl1f  vss    lq0    lb1   lb1  sky130_fd_pr__pfet_01v8 w=28 l=8 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ sparse, 14 units
xl1d  lq1    lq1    lb1   lb1  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense step device
xl1s  lq1    nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink

xl2a  lb2    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, follower
xl2b  lb2    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, diode
xl2f  vss    lq1    lb2   lb2  sky130_fd_pr__pfet_01v8 w=28 l=8 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ sparse, 14 units
xl2d  lq2    lq2    lb2   lb2  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense step device
xl2s  lq2    nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink

xl3a  lb3    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, follower
xl3b  lb3    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, diode
xl3f  vss    lq2    lb3   lb3  sky130_fd_pr__pfet_01v8 w=28 l=8 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ sparse, 14 units
xl3d  lq3    lq3    lb3   lb3  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense step device
xl3s  lq3    nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink

* ---------------------------------------------------------------- comparators
* PMOS pairs with a unit tail and an NMOS mirror. The output c rises when
* the second input falls below the first. The gain stages of the two inner
* comparators share one unit load, so inside is high only while out is
* within both release thresholds. The outer pair does the same on
* outsiden, which falls when out is beyond either trip threshold.
xc1t  c1t    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail
xc1a  c1m    hout   c1t   c1t  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair, as the step devices
xc1b  c1     hg1    c1t   c1t  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair
xc1m  c1m    c1m    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xc1o  c1     c1m    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
xc1n  inside c1     vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain stage
xc1p  inside pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit load, shared with xc3n

xc2t  c2t    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail
xc2a  c2m    hout   c2t   c2t  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair, as the step devices
xc2b  c2     hg3    c2t   c2t  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair
xc2m  c2m    c2m    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xc2o  c2     c2m    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
xc2n  outsiden c2     vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain stage
xc2p  outsiden pbias vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit load, shared with xc4n

xc3t  c3t    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail
xc3a  c3m    lq1    c3t   c3t  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair, as the step devices
xc3b  c3     qout   c3t   c3t  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair
xc3m  c3m    c3m    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xc3o  c3     c3m    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
xc3n  inside c3     vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain stage

xc4t  c4t    pbias  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail
xc4a  c4m    lq3    c4t   c4t  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair, as the step devices
xc4b  c4     qout   c4t   c4t  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair
xc4m  c4m    c4m    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xc4o  c4     c4m    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
xc4n  outsiden c4     vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain stage

* ---------------------------------------------------------------- latch
* Two NOR gates of the comparators' kind, NMOS inputs against a load of
* ten units: outside (out beyond a trip threshold) sets q, and inside (out
* within both release thresholds) or sleep resets it. No node of the two
* gates floats in any state. Static CMOS gates were tried first: the floating nodes of their
* series stacks let ngspice land the latch in the wrong state within one
* long step, and a ratioed latch with a weak keeper sat on its balance
* point. With loads of one unit, q and qb were held by 1 nA alone, and
* the latch fell into its reset state within one step as out passed back
* through a trip threshold in QUALIFY (Rubias design failures, 1.28).
xon   outside outsiden vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xop   outside outsiden vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width

* q = nor(inside, sleep, qb)
xqp   q      pbias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten units, 10 nA holds q
xq1n  q      inside vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xq2n  q      sleep  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xq3n  q      qb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width

* qb = nor(outside, q)
xbp   qb     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten units, 10 nA holds qb
xb1n  qb     outside vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xb2n  qb     q      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width

* While the oscillator runs with the sequencer in neither HOLD nor TRACK
* (QUALIFY, or IDLE once over has risen), runp and idle hold qb low, so q
* is not(inside) alone: over stays high until out comes within a release
* threshold, as the latch would keep it, but there is no second state to
* fall into as out passes back through a trip threshold. With loads of ten
* units, the latch still fell into its reset state there within one step
* at ss_1v6_0c and ff_2v0_70c and 70 C (Rubias design failures, 1.28).
* In HOLD and TRACK, and in IDLE before over rises, the latch is as above;
* qk floats only while both nfets are off, where no gate reads it.
xkr1  qb     runp   qk     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, sinks microamps against the 10 nA load
xkr2  qk     idle   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, as xkr1

* q rises on ten units of current over microseconds, so two inverters square
* it for the sequencer's bridge.
xo1n  qn     q      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xo1p  qn     q      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xo2n  over   qn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xo2p  over   qn     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width

* ---------------------------------------------------------------- power-down clamps
* With the bias off, the comparator outputs are pulled low, so no gain
* stage conducts, and both flags are driven to their idle levels, so no
* gate input floats.
xs1n  sleepn sleep  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xs1p  sleepn sleep  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xk1   nbias  sleep  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, long against leakage
xk2   pbias  sleepn vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, long against leakage
xk3   c1     sleep  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, long against leakage
xk4   c2     sleep  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, long against leakage
xk5   c3     sleep  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, long against leakage
xk6   c4     sleep  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, long against leakage
xk7   inside sleep  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, long against leakage
xk8   outsiden sleepn vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, long against leakage
xk9   qb     sleepn vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, long against leakage

* ---------------------------------------------------------------- wire loads
* Estimated routing capacitance of the undrawn window.
cw_q     q      vss 5f
cw_qb    qb     vss 5f
cw_in    inside   vss 5f
cw_out   outsiden vss 5f

.ends rubias_window

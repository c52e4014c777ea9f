* ============================================================================
* rubias_restore.spice - power-up reset, fast restore and power-down hold
* ============================================================================
.subckt rubias_restore vdd vss en ref inn out vbpc

* ---------------------------------------------------------------- en buffer
* en comes from the 1.8 V domain and vdd reaches 2.0 V, so it drives only
* this inverter, whose pfet_01v8 stays off with its gate 0.2 V below vdd.
xslp  sleep  en     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xsln  sleep  en     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width

* ---------------------------------------------------------------- T-switch
* xs1 and xs2 sit in one isolated p-well on mid, inside a deep n-well on
* vdd, so no junction is tied to inn or out. Idle, xs3 holds mid at ref:
* xs1 then sees only inn - ref, and the junction current of xs2 goes to ref.
* Order: at the start of a hold xs3 opens before xs1 and xs2 close (g3
* falls with hold, g rises three inverters later); at the end xs1 and xs2
* open before xs3 closes (g falls with done, g3 rises after done_n falls).
xs1   inn    g      mid   mid  sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with xs2, 1/4.5 of the tracking diode's W/L and the least channel charge
xs2   mid    g      out   mid  sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xs1
xs3   mid    g3     ref   mid  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, ties mid to ref when idle

* ---------------------------------------------------------------- switch gate
* Hold drives g to vdd. Once hold ends, g discharges through the diode xdr
* into out with a subthreshold current that falls as C*n*UT/t, and the
* switch copies it, so its resistance across Cf grows with time and the
* electrode's 47 ms relaxation bleeds away instead of being frozen on Cf.
* done then pulls g to vss and lets the diode go from out. g's charge is
* dumped into out, so the enable device is long: at ff_2v0_70c a faster
* fall outran what the OTA can sink while the switches were still half on,
* and out ended 170 mV low.
xgup  g      holdg  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xcg0  g      vdd    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 2 x 1 pF sets the release's time scale
xcg1  g      vdd    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ second plate
xen   g      hold_n rdd   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, keeps the first fall of g below what the OTA can sink
xdr   rdd    rdd    rd    rd   sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tracking diode, W/L 0.21
xcon  rd     done_n out   rd   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, diode to out until done
xtie  rd     done   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, diode to vss after it
xgdn  g      done   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, hard off

* g3 = done and not hold
xn3pa n3m    hold   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xn3pb g3     done_n n3m   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xn3na g3     hold   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xn3nb g3     done_n vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size

* ---------------------------------------------------------------- hold timer
* Six long lvt devices on vbpc scale I_P to 10 to 16 nA into 2 pF, so hold
* ends about 0.1 ms after the last reset. sleep, or either side of the
* detector, holds the capacitor at vss, which restarts the whole sequence.
xtm1  tm1    vbpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six in series, 0.07 of I_P
xtm2  tm2    vbpc   tm1   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xtm3  tm3    vbpc   tm2   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xtm4  tm4    vbpc   tm3   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xtm5  tm5    vbpc   tm4   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xtm6  ht     vbpc   tm5   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xch0  ht     vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 2 x 1 pF
xch1  ht     vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ second plate
xhrs  ht     sleep  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, reset in power-down
xhrl  ht     low    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, reset while inn is below the window
xhrh  ht     high   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, reset while inn is above it

* The first inverter is long, because ht crosses its threshold slowly. xhk
* then snaps ht to vdd and holds it there in DC.
xh1p  hold   ht     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little current on the slow edge
xh1n  hold   ht     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xh1p
xhk   ht     hold   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than any reset device
xh2p  hold_n hold   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xh2n  hold_n hold   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xh3p  holdd  hold_n vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, delays g behind g3
xh3n  holdd  hold_n vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xh3p
xh4p  holdg  holdd  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, second delay stage
xh4n  holdg  holdd  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xh4p

* ---------------------------------------------------------------- done timer
* Four 10:1 mirrors take I_P down to tens of picoamperes into 1 pF, and
* hold resets it. The narrow units do not divide by ten in weak inversion,
* so done came 137 ms after power-up at tt, 14 ms at ff_2v0_70c and not
* within 0.4 s at ss_1v6_0c (schematic power-up deck). That spread is why
* the block is not yet instantiated in rubias.
xla1  la1    vbpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ five in series, 0.08 of I_P
xla2  la2    vbpc   la1   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xla3  la3    vbpc   la2   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xla4  la4    vbpc   la3   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xla5  ln1    vbpc   la4   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xln1d ln1    ln1    vss   vss  sky130_fd_pr__nfet_01v8 w=4.2 l=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ ten units wide
xln1o lp2    ln1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, 1/10
xlp2d lp2    lp2    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4.2 l=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ ten units wide
xlp2o ln3    lp2    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, 1/100
xln3d ln3    ln3    vss   vss  sky130_fd_pr__nfet_01v8 w=4.2 l=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ ten units wide
xln3o lp4    ln3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, 1/1000
xlp4d lp4    lp4    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4.2 l=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ ten units wide
xlp4o dt     lp4    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit five times longer into the capacitor
xcd   dt     vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xdrs  dt     hold   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, its off current stays far below the timer's

xd1p  done_n dt     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little current on the slow edge
xd1n  done_n dt     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xd1p
xdk   dt     done_n vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ snaps dt to vdd, weaker than xdrs
xd2p  done   done_n vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xd2n  done   done_n vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size

* ---------------------------------------------------------------- window detector
* inn stays within microvolts of ref while the loop is closed and leaves it
* by hundreds of millivolts only when the OTA saturates, so a window of
* n*UT*ln(10) on each side (80 mV by hand at 27 C, not yet simulated)
* tells overload from any signal.
* Each side is a pair of one unit against ten, whose offset sets the edge.
* The pairs' n-wells sit on their own tails, as the OTA's input pair does.
xwl1  wlt1   vbpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, about 28 nA
xwl2  wlt2   vbpc   wlt1  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xwl3  wlt    vbpc   wlt2  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xwla  wla    inn    wlt   wlt  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
xwlb  wlb    ref    wlt   wlt  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=10 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ ten units, wins unless inn is 80 mV below ref
xwlm  wla    wla    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror diode
xwlo  wlb    wla    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror output

xwh1  wht1   vbpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, about 28 nA
xwh2  wht2   vbpc   wht1  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xwh3  wht    vbpc   wht2  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xwha  wha    inn    wht   wht  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=10 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ ten units, wins unless inn is 80 mV above ref
xwhb  whb    ref    wht   wht  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
xwhm  whb    whb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror diode
xwho  wha    whb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror output

* second stages, each against a 28 nA source, so low and high swing rail
* to rail. sleep grounds every node that the off bias would leave floating.
xol1  ol1    vbpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, about 28 nA
xol2  ol2    vbpc   ol1   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xol3  low    vbpc   ol2   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xoln  low    wlb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xoh1  oh1    vbpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, about 28 nA
xoh2  oh2    vbpc   oh1   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xoh3  high   vbpc   oh2   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xohn  high   wha    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xsl1  low    sleep  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xsl2  high   sleep  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xsl3  wlb    sleep  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xsl4  wha    sleep  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size

* ---------------------------------------------------------------- wire loads
* Estimated routing capacitance of the undrawn restore.
cw_g    g    vss 5f
cw_mid  mid  vss 5f
cw_ht   ht   vss 5f
cw_dt   dt   vss 5f

.ends rubias_restore

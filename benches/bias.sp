Rubias bias core power-up into the channel
* ============================================================================
* bias.sp - bias core power-up, tail current and headroom
* ============================================================================

* ---------------------------------------------------------------- supply
vdd   vdd  0    pwl(0 0 10u {vdd})
vss   vss  0    0
vcore vdd  vddc 0

* ---------------------------------------------------------------- bias core
xbias vddc vss vref tailc vbpc vbn vbnc rubias_bias
vtail tailc tail 0

* ---------------------------------------------------------------- OTA and feedback network
xota  vdd vss ref x out tail vbpc vbn vbnc rubias_ota
xfb   vss in x out rubias_feedback
cload out vss 1p

* ---------------------------------------------------------------- reference input and electrode
vrefin refsrc 0   0.6
rref   refsrc ref 100k
vsig   sig    0   0
relec  sig    in  1meg noisy=0
celec  sig    in  47n

.control
save v(tail) i(vtail) i(vcore)
+ @m.xbias.xtail.xmt1.msky130_fd_pr__pfet_01v8_lvt[vds]  @m.xbias.xtail.xmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xbias.xtail.xmtc.msky130_fd_pr__pfet_01v8_lvt[vds]  @m.xbias.xtail.xmtc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xbias.xref.xmr1.msky130_fd_pr__nfet_01v8[vds]       @m.xbias.xref.xmr1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbias.xref.xm1.msky130_fd_pr__nfet_01v8[vds]        @m.xbias.xref.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbias.xref.xm2.msky130_fd_pr__nfet_01v8[vds]        @m.xbias.xref.xm2.msky130_fd_pr__nfet_01v8[vdsat]

* The large sink gates on vbn take a few hundred microseconds to charge, so
* the figures are taken over the last 100 us of 1 ms.
tran 1u 1m 0 2u

meas tran itail     avg i(vtail) from=0.9m to=1m
meas tran itail_mid avg i(vtail) from=0.4m to=0.5m
meas tran icore     avg i(vcore) from=0.9m to=1m
meas tran vtail     avg v(tail)  from=0.9m to=1m

* MR1 must stay in triode, so its margin is VDSAT - VDS.
let last = length(time) - 1
let head_tail = @m.xbias.xtail.xmt1.msky130_fd_pr__pfet_01v8_lvt[vds][last] - @m.xbias.xtail.xmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]
let head_casc = @m.xbias.xtail.xmtc.msky130_fd_pr__pfet_01v8_lvt[vds][last] - @m.xbias.xtail.xmtc.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]
let triode_mr1 = @m.xbias.xref.xmr1.msky130_fd_pr__nfet_01v8[vdsat][last] - @m.xbias.xref.xmr1.msky130_fd_pr__nfet_01v8[vds][last]
let head_m1   = @m.xbias.xref.xm1.msky130_fd_pr__nfet_01v8[vds][last] - @m.xbias.xref.xm1.msky130_fd_pr__nfet_01v8[vdsat][last]
let head_m2   = @m.xbias.xref.xm2.msky130_fd_pr__nfet_01v8[vds][last] - @m.xbias.xref.xm2.msky130_fd_pr__nfet_01v8[vdsat][last]

let itail_ua = itail * 1e6
let drift_pct = 100 * (itail - itail_mid) / itail
let icore_ua = icore * 1e6
echo "itail_ua = $&itail_ua"
echo "itail_drift_pct = $&drift_pct"
echo "icore_ua = $&icore_ua"
echo "vtail_v = $&vtail"
echo "headroom_tail_v = $&head_tail"
echo "headroom_tailcasc_v = $&head_casc"
echo "triode_margin_mr1_v = $&triode_mr1"
echo "headroom_m1_v = $&head_m1"
echo "headroom_m2_v = $&head_m2"
.endc

.end

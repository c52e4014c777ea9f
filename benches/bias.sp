Rubias bias core power-up into the channel
* ============================================================================
* bias.sp - bias core power-up and tail current
* ============================================================================
.include $ROOT/netlist/rubias_seq.spice

* ---------------------------------------------------------------- supply
vdd   vdd  0    pwl(0 0 10u {vdd})
vss   vss  0    0
vcore vdd  vddc 0

* ---------------------------------------------------------------- bias core
xbias vddc vss vddc vref tailc vbpc vbn vbnc rubias_bias
vtail tailc tail 0

* ---------------------------------------------------------------- OTA, feedback network and restore
xota  vdd vss ref x out tail vbpc vbn vbnc rubias_ota
xfb   vss in x out rubias_feedback
xrst  vdd vss vdd ref x out vref vbpc vbn hold track run rstn clk over rubias_restore
xseq  vdd vss rstn clk over hold track run rubias_seq
cload out vss 1p

* ---------------------------------------------------------------- reference input and electrode
vrefin refsrc 0   0.6
rref   refsrc ref 100k
vsig   sig    0   0
relec  sig    in  1meg noisy=0
celec  sig    in  47n

.control
save v(tail) v(vref) v(vbpc) v(vbn) v(vbnc) i(vtail) i(vcore)

* The large sink gates on vbn take a few hundred microseconds to charge, so
* the figures are taken over the last 100 us of 1 ms. Only the core's ports
* are probed, because the extracted core renumbers its devices.
tran 1u 1m 0 2u

meas tran itail     avg i(vtail) from=0.9m to=1m
meas tran itail_mid avg i(vtail) from=0.4m to=0.5m
meas tran icore     avg i(vcore) from=0.9m to=1m
meas tran vtail     avg v(tail)  from=0.9m to=1m
meas tran vref      avg v(vref)  from=0.9m to=1m
meas tran vbpc      avg v(vbpc)  from=0.9m to=1m
meas tran vbn       avg v(vbn)   from=0.9m to=1m
meas tran vbnc      avg v(vbnc)  from=0.9m to=1m

let itail_ua = itail * 1e6
let drift_pct = 100 * (itail - itail_mid) / itail
let icore_ua = icore * 1e6
echo "itail_ua = $&itail_ua"
echo "itail_drift_pct = $&drift_pct"
echo "icore_ua = $&icore_ua"
echo "vtail_v = $&vtail"
echo "vref_v = $&vref"
echo "vbpc_v = $&vbpc"
echo "vbn_v = $&vbn"
echo "vbnc_v = $&vbnc"
.endc

.end

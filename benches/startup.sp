Rubias reference start-up after a supply ramp
* ============================================================================
* startup.sp - reference settling after a 10 us supply ramp
* ============================================================================
.include $ROOT/netlist/rubias.spice

* ---------------------------------------------------------------- three channels
* xbiased and xdead sit on a steady supply and only solve the operating
* point, from the biased and from the zero-current state. xramp is powered
* by the ramp and gives the settling time.
vbiased vdd_b 0 {vdd}
vdead   vdd_d 0 {vdd}
vramp   vdd_r 0 pwl(0 0 10u {vdd})

xbiased vdd_b 0 in_b ref_b out_b rubias
xdead   vdd_d 0 in_d ref_d out_d rubias
xramp   vdd_r 0 in_r ref_r out_r rubias

.nodeset v(xbiased.xbias.vbp)={vdd-0.6} v(xbiased.vref)=0.82
.nodeset v(xdead.xbias.vbp)={vdd} v(xdead.vref)=0

* ---------------------------------------------------------------- reference inputs and electrodes
vrefin  refsrc 0 0.6
rref_b  refsrc ref_b 100k
rref_d  refsrc ref_d 100k
rref_r  refsrc ref_r 100k
vsig    sig    0 0
relec_b sig in_b 1meg noisy=0
celec_b sig in_b 47n
relec_d sig in_d 1meg noisy=0
celec_d sig in_d 47n
relec_r sig in_r 1meg noisy=0
celec_r sig in_r 47n

* ---------------------------------------------------------------- next-stage loads
cload_b out_b 0 1p
cload_d out_d 0 1p
cload_r out_r 0 1p

.control
save v(xbiased.vref) v(xdead.vref) v(xramp.vref)
+ @m.xbiased.xbias.xstart.xd1.msky130_fd_pr__pfet_01v8_lvt[id]

* ---------------------------------------------------------------- operating points
op
let vref_v = v(xbiased.vref)
let dead_vref_v = v(xdead.vref)
let dead_error_pct = 100 * abs(dead_vref_v - vref_v) / vref_v
let startup_na = abs(@m.xbiased.xbias.xstart.xd1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
echo "vref_v = $&vref_v"
echo "dead_vref_v = $&dead_vref_v"
echo "dead_error_pct = $&dead_error_pct"
echo "startup_na = $&startup_na"

* ---------------------------------------------------------------- ramp
tran 0.2u 400u
let run_us = 400
let band = 0.01 * op1.vref_v
let error = abs(v(xramp.vref) - op1.vref_v) - band
let last = length(time) - 1

* A reference that never enters the band, or leaves it again, prints the
* whole run length, so it fails the row.
if error[last] > 0
  let settle_us = run_us
else
  let settle_us = 0
  meas tran settle_s when error=0 cross=last
  let settle_us = settle_s * 1e6
end
echo "settle_us = $&settle_us"
.endc

.end

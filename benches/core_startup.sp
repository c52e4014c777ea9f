Rubias bias core start-up after a supply ramp
* ============================================================================
* core_startup.sp - bias core settling after a 10 us supply ramp
* ============================================================================

* ---------------------------------------------------------------- supplies
* xsteady only solves the operating point on a steady supply, which gives
* the biased vref. xramp is powered by the ramp and gives the settling time.
vsteady vdd_s 0 {vdd}
vramp   vdd_r 0 pwl(0 0 10u {vdd})

xsteady vdd_s 0 vref_s tail_s vbpc_s vbn_s vbnc_s rubias_bias
xramp   vdd_r 0 vref_r tail_r vbpc_r vbn_r vbnc_r rubias_bias

* ---------------------------------------------------------------- OTA loads
* Gate capacitance of the OTA's devices on each bias line, as Cox W L with
* Cox = 8.3 fF/um2. The tail current flows into a 0 V ammeter.
cvbn_s  vbn_s  0 16.6p
cvbnc_s vbnc_s 0 2.5p
cvbpc_s vbpc_s 0 1.8p
vtail_s tail_s 0 0

cvbn_r  vbn_r  0 16.6p
cvbnc_r vbnc_r 0 2.5p
cvbpc_r vbpc_r 0 1.8p
vtail_r tail_r 0 0

.control
save v(vref_s) v(vref_r) i(vtail_s)

* ---------------------------------------------------------------- operating point
op
let vref_v = v(vref_s)
let itail_ua = abs(i(vtail_s)) * 1e6
echo "vref_v = $&vref_v"
echo "itail_ua = $&itail_ua"

* ---------------------------------------------------------------- ramp
tran 0.2u 400u
let run_us = 400
let last = length(time) - 1
let final_v = v(vref_r)[last]
echo "final_v = $&final_v"

* The settled vref must be the biased one. A core that has not started sits
* near 0 V, where its own final value would give a short settling time.
let biased = abs(final_v - op1.vref_v) lt 0.01 * op1.vref_v and op1.vref_v gt 0.5
if biased
  let error = abs(v(vref_r) - final_v) - 0.01 * final_v
  meas tran settle_s when error=0 cross=last
  let settle_us = settle_s * 1e6
else
  let settle_us = run_us
end
echo "settle_us = $&settle_us"
.endc

.end

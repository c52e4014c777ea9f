Rubias bias core start-up after a supply ramp
* ============================================================================
* core_startup.sp - bias core settling after a 10 us supply ramp
* ============================================================================

* ---------------------------------------------------------------- supply and cores
* xcore is judged against its own operating point, which keeps its mismatch
* draw. The operating point takes the DC value of vramp and the transient
* starts from its ramp. xdead only solves the operating point from the
* zero-current state, which the start-up must leave in DC too.
vramp  vdd  0 dc {vdd} pwl(0 0 10u {vdd})
vdead  vdd_d 0 {vdd}
xcore  vdd   0 vdd   vref   tail   vbpc   vbn   vbnc   rubias_bias
xdead  vdd_d 0 vdd_d vref_d tail_d vbpc_d vbn_d vbnc_d rubias_bias

.nodeset v(xdead.vbp)={vdd} v(vref_d)=0

* ---------------------------------------------------------------- OTA loads
* Gate capacitance of the OTA's devices on each bias line, as Cox W L with
* Cox = 8.3 fF/um2. The tail feeds the OTA's input pair through a 0 V
* ammeter, with both gates at the 0.6 V reference, so the tail cascode sees
* its own operating voltage.
vcm    cm   0 0.6

cvbn   vbn  0 16.6p
cvbnc  vbnc 0 2.5p
cvbpc  vbpc 0 1.8p
vtail  tail pair 0
xpa    0 cm pair pair sky130_fd_pr__pfet_01v8_lvt w=134 l=3 ad=38.86 as=38.86 pd=268.6 ps=268.6
xpb    0 cm pair pair sky130_fd_pr__pfet_01v8_lvt w=134 l=3 ad=38.86 as=38.86 pd=268.6 ps=268.6

cvbn_d  vbn_d  0 16.6p
cvbnc_d vbnc_d 0 2.5p
cvbpc_d vbpc_d 0 1.8p
vtail_d tail_d pair_d 0
xpa_d   0 cm pair_d pair_d sky130_fd_pr__pfet_01v8_lvt w=134 l=3 ad=38.86 as=38.86 pd=268.6 ps=268.6
xpb_d   0 cm pair_d pair_d sky130_fd_pr__pfet_01v8_lvt w=134 l=3 ad=38.86 as=38.86 pd=268.6 ps=268.6

.control
save v(vref) v(vref_d) v(tail) i(vramp) i(vdead) i(vtail)

* ---------------------------------------------------------------- operating point
* A biased core draws microamperes and holds vref near VTH0. The
* zero-current state draws only leakage with vref near 0 V.
op
let vref_v = v(vref)
let supply_ua = -i(vramp) * 1e6
let itail_ua = abs(i(vtail)) * 1e6
let biased = (supply_ua gt 1.5) and (vref_v gt 0.5)
let dead_vref_v = v(vref_d)
let dead_supply_ua = -i(vdead) * 1e6
let dead_biased = (dead_supply_ua gt 1.5) and (dead_vref_v gt 0.5)
echo "vref_v = $&vref_v"
echo "supply_ua = $&supply_ua"
let vtail_v = v(tail)
echo "itail_ua = $&itail_ua"
echo "vtail_v = $&vtail_v"
echo "biased = $&biased"
echo "dead_vref_v = $&dead_vref_v"
echo "dead_supply_ua = $&dead_supply_ua"
echo "dead_biased = $&dead_biased"

* ---------------------------------------------------------------- ramp
tran 0.2u 400u
let run_us = 400
let band = 0.01 * op1.vref_v
let error = abs(v(vref) - op1.vref_v) - band
let last = length(time) - 1

* A reference that never enters the band, leaves it again, or whose own
* operating point is not the biased one prints the whole run length.
if (error[last] gt 0) or (op1.biased lt 1)
  let settle_us = run_us
else
  let settle_us = 0
  meas tran settle_s when error=0 cross=last
  let settle_us = settle_s * 1e6
end
echo "settle_us = $&settle_us"
.endc

.end

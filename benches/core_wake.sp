Rubias bias core power-down current and wake from en
* ============================================================================
* core_wake.sp - bias core power-down current and settling after en rises
* ============================================================================

* The power-down current is picoamperes at tt, while the default gmin would
* add a picoampere across every junction, so gmin is lowered here.
.options gmin=1e-18

* ---------------------------------------------------------------- supply, en and core
* en is 1.8 V logic at every supply. The operating point takes en high and
* gives the biased vref that both wakes are judged against. The transient
* holds en low from the ramp to 1 ms, then pulls it low for 10 us at 1.4 ms,
* when vref has settled again.
vramp  vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven    en  0 dc 1.8 pwl(0 0 1m 0 1.0001m 1.8 1.4m 1.8 1.4001m 0 1.41m 0 1.4101m 1.8)
xcore  vdd 0 en vref tail vbpc vbn vbnc rubias_bias

* ---------------------------------------------------------------- OTA loads
* As in core_startup.sp.
vcm    cm   0 0.6
cvbn   vbn  0 16.6p
cvbnc  vbnc 0 2.5p
cvbpc  vbpc 0 1.8p
vtail  tail pair 0
xpa    0 cm pair pair sky130_fd_pr__pfet_01v8_lvt w=134 l=3 ad=38.86 as=38.86 pd=268.6 ps=268.6
xpb    0 cm pair pair sky130_fd_pr__pfet_01v8_lvt w=134 l=3 ad=38.86 as=38.86 pd=268.6 ps=268.6

.control
save v(vref) i(vramp) i(vtail)

* ---------------------------------------------------------------- operating point
op
let vref_v = v(vref)
let supply_ua = -i(vramp) * 1e6
let itail_ua = abs(i(vtail)) * 1e6
let biased = (supply_ua gt 1.5) and (vref_v gt 0.5)
echo "vref_v = $&vref_v"
echo "supply_ua = $&supply_ua"
echo "itail_ua = $&itail_ua"
echo "biased = $&biased"

* ---------------------------------------------------------------- power-down and wakes
tran 0.1u 1.8m
let window_us = 400
let band = 0.01 * op1.vref_v
let error = abs(v(vref) - op1.vref_v) - band

meas tran shutdown avg i(vramp) from=0.8m to=1m
let shutdown_na = -shutdown * 1e9
echo "shutdown_na = $&shutdown_na"

* A wake whose vref is outside the band at the end of its window, or a core
* whose own operating point is not the biased one, prints the window length.
meas tran error_long find error at=1.399m
meas tran error_short find error at=1.799m
let settle_long_us = window_us
let settle_short_us = window_us
if (error_long lt 0) and (op1.biased gt 0)
  meas tran settle_long_s when error=0 cross=last from=1m to=1.4m
  let settle_long_us = (settle_long_s - 1m) * 1e6
end
if (error_short lt 0) and (op1.biased gt 0)
  meas tran settle_short_s when error=0 cross=last from=1.41m to=1.8m
  let settle_short_us = (settle_short_s - 1.41m) * 1e6
end
let settle_us = settle_long_us
if settle_short_us gt settle_long_us
  let settle_us = settle_short_us
end
echo "settle_long_us = $&settle_long_us"
echo "settle_short_us = $&settle_short_us"
echo "settle_us = $&settle_us"
.endc

.end

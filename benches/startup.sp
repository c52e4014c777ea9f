Rubias reference start-up after a supply ramp
* ============================================================================
* startup.sp - reference settling after a 10 us supply ramp
* ============================================================================
.include $ROOT/netlist/rubias.spice
.include $ROOT/netlist/rubias_seq.spice

* ---------------------------------------------------------------- supply and channel
* The channel is judged against its own operating point, which keeps its
* mismatch draw, so the figure holds under mismatch. The operating point
* takes the DC value of vramp and the transient starts from its ramp. The
* operating point from the zero-current state is solved on the core alone
* (core_startup.sp), because a second channel here leaves the slow corner's
* operating point without a solution at the channel's low gmin.
vramp   vdd_r 0 dc {vdd} pwl(0 0 10u {vdd})
xramp   vdd_r 0 vdd_r in_r ref_r out_r rubias

* ---------------------------------------------------------------- reference input, electrode and next stage
vrefin  refsrc 0 0.6
rref_r  refsrc ref_r 100k
vsig    sig    0 0
relec_r sig in_r 1meg noisy=0
celec_r sig in_r 47n
cload_r out_r 0 1p

.control
save v(xramp.vref) v(xramp.hold) v(xramp.track) i(vramp)

* ---------------------------------------------------------------- operating point
* A biased channel draws microamperes and holds vref near VTH0. The
* zero-current state draws only leakage with vref near 0 V. A sequencer
* left in hold or track there would not be the channel's resting state.
op
let vref_v = v(xramp.vref)
let supply_ua = -i(vramp) * 1e6
let hold_v = v(xramp.hold)
let track_v = v(xramp.track)
let biased = (supply_ua gt 1.5) and (vref_v gt 0.5) and (hold_v lt 0.9) and (track_v lt 0.9)
echo "vref_v = $&vref_v"
echo "hold_v = $&hold_v"
echo "track_v = $&track_v"
echo "supply_ua = $&supply_ua"
echo "biased = $&biased"

* ---------------------------------------------------------------- ramp
tran 0.2u 400u
let run_us = 400
let band = 0.01 * op1.vref_v
let error = abs(v(xramp.vref) - op1.vref_v) - band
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

Rubias channel output offset
* ============================================================================
* offset.sp - output DC offset from the 0.6 V reference
* ============================================================================
.include $ROOT/netlist/rubias.spice
.include $ROOT/netlist/rubias_seq.spice

* ---------------------------------------------------------------- supply and reference
vdd     vdd    0  {vdd}
vref    refsrc 0  0.6
rref    refsrc ref 100k

* ---------------------------------------------------------------- electrode
vsig    sig    0  0
relec   sig    in 1meg noisy=0
celec   sig    in 47n

* ---------------------------------------------------------------- channel and next stage
xdut    vdd 0 vdd in ref out rubias
cload   out    0  1p

.control
op
let supply_ua = -i(vdd) * 1e6
echo "supply_ua = $&supply_ua"

let hold_v = v(xdut.hold)
let track_v = v(xdut.track)
echo "hold_v = $&hold_v"
echo "track_v = $&track_v"
let over_v = v(xdut.over)
let rstn_v = v(xdut.rstn)
echo "over_v = $&over_v"
echo "rstn_v = $&rstn_v"
let xerr_mv = (v(xdut.x) - v(ref)) * 1000
echo "xerr_mv = $&xerr_mv"

* A dead bias draws almost nothing and still gives a clean response, and a
* sequencer left in hold or track shorts Cf, so either voids the run.
* The operating point is the first analog solution, with the logic at its
* initial IDLE (noopalter in the configuration): the window's over low and
* rstn high confirm that the logic would stay there, and x within 20 mV of
* ref confirms a closed loop.
let valid = (supply_ua gt 1.5) * (hold_v lt 0.9) * (track_v lt 0.9) * (over_v lt 0.9) * (rstn_v gt 0.9) * (abs(xerr_mv) lt 20)
if valid = 0
  echo "Error: supply current $&supply_ua uA, hold $&hold_v V, track $&track_v V, over $&over_v V, rstn $&rstn_v V, x - ref $&xerr_mv mV at the operating point"
else
  let vos_mv = (v(out) - 0.6) * 1000
  echo "vos_mv = $&vos_mv"
end
.endc

.end

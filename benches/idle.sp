Rubias channel left idle in a transient from its operating point
* ============================================================================
* idle.sp - no restore when a transient starts from the settled channel
* ============================================================================
.include $ROOT/netlist/rubias.spice
.include $ROOT/netlist/rubias_seq.spice

* ---------------------------------------------------------------- supply, enable and reference
* Everything is at its DC level from the start, as in a simulation of the
* channel inside a larger circuit that begins at the operating point.
vdd     vdd    0  {vdd}
ven     ensrc  0  {vdd}
ren     ensrc  en 1k
vref    refsrc 0  0.6
rref    refsrc ref 100k

* ---------------------------------------------------------------- electrode
vsig    sig    0  0
relec   sig    in 1meg noisy=0
celec   sig    in 47n

* ---------------------------------------------------------------- channel and next stage
xdut    vdd 0 en in ref out rubias
cload   out    0  1p

.control
save v(out) v(ref) v(xdut.x) v(xdut.hold) v(xdut.track) v(xdut.over) v(xdut.rstn) i(vdd)

* ---------------------------------------------------------------- transient
* 20 ms covers ten periods of the oscillator, which a restore would start.
tran 10u 20m 0 20u

* The first time point is the operating point, with the logic at its
* initial IDLE (noopalter in the configuration), checked as in the ac bench.
let op_supply_ua = -i(vdd)[0] * 1e6
let op_hold_v = v(xdut.hold)[0]
let op_track_v = v(xdut.track)[0]
let op_over_v = v(xdut.over)[0]
let op_rstn_v = v(xdut.rstn)[0]
let op_xerr_mv = (v(xdut.x)[0] - v(ref)[0]) * 1000
let settled = (op_supply_ua gt 1.5) * (op_hold_v lt 0.9) * (op_track_v lt 0.9)
let settled = settled * (op_over_v lt 0.9) * (op_rstn_v gt 0.9) * (abs(op_xerr_mv) lt 20)

* Restores are counted on the simulator's own time points, as in the
* overload bench, and so is the highest level that hold or track reaches.
let points = length(time)
let high = v(xdut.hold) gt 0.9
let rising = (high[1,points - 1] - high[0,points - 2]) gt 0.5
let restores = mean(rising) * (points - 1)
let hold_max_v = vecmax(v(xdut.hold))
let track_max_v = vecmax(v(xdut.track))
let out_move_mv = (vecmax(v(out)) - vecmin(v(out))) * 1000

* ---------------------------------------------------------------- figures
echo "op_supply_ua = $&op_supply_ua"
echo "op_xerr_mv = $&op_xerr_mv"
if settled = 0
  echo "Error: supply current $&op_supply_ua uA, hold $&op_hold_v V, track $&op_track_v V, over $&op_over_v V, rstn $&op_rstn_v V, x - ref $&op_xerr_mv mV at the operating point"
else
  echo "hold_max_v = $&hold_max_v"
  echo "track_max_v = $&track_max_v"
  echo "out_move_mv = $&out_move_mv"
  echo "restores = $&restores"
end
.endc

.end

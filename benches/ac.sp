Rubias channel gain and upper bandwidth
* ============================================================================
* ac.sp - channel gain at 100 Hz and upper -3 dB point
* ============================================================================
.include $ROOT/netlist/rubias.spice
.include $ROOT/netlist/rubias_seq.spice

* ---------------------------------------------------------------- supply and reference
vdd     vdd    0  {vdd}
vref    refsrc 0  0.6
rref    refsrc ref 100k

* ---------------------------------------------------------------- electrode
vsig    sig    0  dc 0 ac 1
relec   sig    in 1meg noisy=0
celec   sig    in 47n

* ---------------------------------------------------------------- channel and next stage
xdut    vdd 0 vdd in ref out rubias
cload   out    0  1p

* ngspice's ac analysis solves its own operating point, which at 0 C
* takes most of the run, so the deck runs ac alone and reads the DC state
* from the operating-point plot that keepopinfo keeps, rather than solving
* it twice.
.options keepopinfo

.control
* The sweep starts far below the lower corner, which falls below 1 mHz at
* 0 C once gmin no longer shunts the pseudo-resistor.
ac dec 50 100n 1meg

* ---------------------------------------------------------------- operating point
setplot op1
let supply_ua = -i(vdd) * 1e6
let out_v = v(out)
let vtail_v = v(xdut.tail)
let hold_v = v(xdut.hold)
let track_v = v(xdut.track)
let over_v = v(xdut.over)
let rstn_v = v(xdut.rstn)
let xerr_mv = (v(xdut.x) - v(ref)) * 1000
echo "supply_ua = $&supply_ua"
echo "out_v = $&out_v"
echo "vtail_v = $&vtail_v"
echo "hold_v = $&hold_v"
echo "track_v = $&track_v"
echo "over_v = $&over_v"
echo "rstn_v = $&rstn_v"
echo "xerr_mv = $&xerr_mv"

* The operating point is the first analog solution, with the logic at its
* initial IDLE (noopalter in the configuration): the window's over low and
* rstn high confirm that the logic would stay there. A dead bias draws
* almost nothing and still gives a clean response, and a sequencer left in
* hold or track shorts Cf. x within 20 mV of ref confirms a closed loop.
let valid = (supply_ua gt 1.5) * (hold_v lt 0.9) * (track_v lt 0.9)
let valid = valid * (over_v lt 0.9) * (rstn_v gt 0.9) * (abs(xerr_mv) lt 20)

* ---------------------------------------------------------------- gain and bandwidth
if valid = 0
  echo "Error: supply current $&supply_ua uA, hold $&hold_v V, track $&track_v V, over $&over_v V, rstn $&rstn_v V, x - ref $&xerr_mv mV at the operating point"
else
  setplot ac1
  let gain = db(v(out) / v(in))
  meas ac gain_db find gain at=100
  let corner_db = gain_db - 3.0103
  meas ac fh_hz when gain=$&corner_db fall=last
  meas ac fl_hz when gain=$&corner_db rise=1
  let fh_khz = fh_hz / 1000
  echo "fh_khz = $&fh_khz"
  write ac.raw v(out) v(in)
end
.endc

.end

Rubias channel supply rejection
* ============================================================================
* psrr.sp - input-referred supply rejection at 100 Hz
* ============================================================================
.include $ROOT/netlist/rubias.spice
.include $ROOT/netlist/rubias_seq.spice

* ---------------------------------------------------------------- supply and reference
vdd     vdd    0  dc {vdd} ac 0
vref    refsrc 0  0.6
rref    refsrc ref 100k

* ---------------------------------------------------------------- electrode
vsig    sig    0  dc 0 ac 1
relec   sig    in 1meg noisy=0
celec   sig    in 47n

* ---------------------------------------------------------------- channel and next stage
xdut    vdd 0 vdd in ref out rubias
cload   out    0  1p

* ngspice's ac analysis solves its own operating point, so the deck runs
* the signal's ac first and reads the DC state from the plot that
* keepopinfo keeps, rather than solving an operating point a third time.
.options keepopinfo

.control
ac lin 1 100 100
let supply_ua = -op1.i(vdd) * 1e6
echo "supply_ua = $&supply_ua"

let hold_v = op1.v(xdut.hold)
let track_v = op1.v(xdut.track)
echo "hold_v = $&hold_v"
echo "track_v = $&track_v"
let over_v = op1.v(xdut.over)
let rstn_v = op1.v(xdut.rstn)
echo "over_v = $&over_v"
echo "rstn_v = $&rstn_v"
let xerr_mv = (op1.v(xdut.x) - op1.v(ref)) * 1000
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
  let signal_gain = vm(out) / vm(in)
  let signal_gain_db = db(signal_gain)
  echo "signal_gain_db = $&signal_gain_db"

  alter vsig acmag = 0
  alter vdd acmag = 1
  ac lin 1 100 100
  let supply_gain = vm(out) / vm(vdd)
  let supply_gain_db = db(supply_gain)
  echo "supply_gain_db = $&supply_gain_db"

  let psrr_db = ac1.signal_gain_db - supply_gain_db
  echo "psrr_db = $&psrr_db"
end
.endc

.end

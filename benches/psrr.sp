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

.control
op
let supply_ua = -i(vdd) * 1e6
echo "supply_ua = $&supply_ua"

let hold_v = v(xdut.hold)
let track_v = v(xdut.track)
echo "hold_v = $&hold_v"
echo "track_v = $&track_v"

* A dead bias draws almost nothing and still gives a clean response, and a
* sequencer left in hold or track shorts Cf, so either voids the run.
let valid = (supply_ua gt 1.5) * (hold_v lt 0.9) * (track_v lt 0.9)
if valid = 0
  echo "Error: supply current $&supply_ua uA, hold $&hold_v V, track $&track_v V at the operating point"
else
  ac lin 1 100 100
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

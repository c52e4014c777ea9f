Rubias channel input-referred noise
* ============================================================================
* noise.sp - input-referred noise from 1 Hz to 1 kHz
* ============================================================================
.include $ROOT/netlist/rubias.spice
.include $ROOT/netlist/rubias_seq.spice
.options sparse

* ---------------------------------------------------------------- supply and reference
vdd     vdd    0  {vdd}
vref    refsrc 0  0.6
rref    refsrc ref 100k

* ---------------------------------------------------------------- electrode, noiseless
vsig    sig    0  dc 0 ac 1
relec   sig    in 1meg noisy=0
celec   sig    in 47n

* ---------------------------------------------------------------- channel and next stage
xdut    vdd 0 vdd in ref out rubias
cload   out    0  1p

* ngspice's noise analysis solves its own operating point, so the deck
* runs it alone and reads the DC state from the plot that keepopinfo keeps.
.options keepopinfo

.control
noise v(out) vsig dec 50 1 1k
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
  let vn_uvrms = noise2.inoise_total * 1e6
  echo "vn_uvrms = $&vn_uvrms"

* input-referred density for the datasheet plots
  setplot noise1
  write noise.raw inoise_spectrum
end
.endc

.end

Rubias channel supply rejection
* ============================================================================
* psrr.sp - input-referred supply rejection at 100 Hz
* ============================================================================
.include $ROOT/netlist/rubias.spice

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

if supply_ua < 1.5
  echo "Error: supply current $&supply_ua uA, the bias has not started"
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

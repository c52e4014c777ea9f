Rubias channel output offset
* ============================================================================
* offset.sp - output DC offset from the 0.6 V reference
* ============================================================================
.include $ROOT/netlist/rubias.spice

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

if supply_ua < 1.5
  echo "Error: supply current $&supply_ua uA, the bias has not started"
else
  let vos_mv = (v(out) - 0.6) * 1000
  echo "vos_mv = $&vos_mv"
end
.endc

.end

Rubias channel supply current in power-down
* ============================================================================
* shutdown.sp - supply current with en low after the supply ramp
* ============================================================================
.include $ROOT/netlist/rubias.spice
.include $ROOT/netlist/rubias_seq.spice

* ---------------------------------------------------------------- supply, enable and reference
vdd     vdd    0  pwl(0 0 10u {vdd})
ven     ensrc  0  0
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
save i(vdd) i(vref) v(out)

* The supply current is averaged after the charging of the clamped nodes
* and the wells has died away.
tran 10u 20m 0 20u
meas tran supply_a avg i(vdd) from=15m to=20m
meas tran ref_a avg i(vref) from=15m to=20m
let ipd_na = -supply_a * 1e9
let iref_na = ref_a * 1e9
echo "ipd_na = $&ipd_na"
echo "iref_na = $&iref_na"
.endc

.end

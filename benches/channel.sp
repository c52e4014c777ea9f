Rubias channel transient from power-up
* ============================================================================
* channel.sp - 100 Hz transient gain and supply power
* ============================================================================
.include $ROOT/netlist/rubias.spice
.include $ROOT/netlist/rubias_seq.spice

* ---------------------------------------------------------------- supply and reference
vdd     vdd    0  pwl(0 0 10u {vdd})
vref    refsrc 0  0.6
rref    refsrc ref 100k

* ---------------------------------------------------------------- electrode, 1 mV at 100 Hz
vsig    sig    0  sin(0 1m 100)
relec   sig    in 1meg noisy=0
celec   sig    in 47n

* ---------------------------------------------------------------- channel and next stage
xdut    vdd 0 vdd in ref out rubias
cload   out    0  1p

.control
tran 10u 50m 0 20u

* ---------------------------------------------------------------- supply power
meas tran supply_a avg i(vdd) from=30m to=50m
meas tran supply_v avg v(vdd) from=30m to=50m
let supply_ua = -supply_a * 1e6
let power_uw = supply_ua * supply_v
echo "supply_ua = $&supply_ua"

if supply_ua < 1.5
  echo "Error: supply current $&supply_ua uA, the bias has not started"
else
  echo "power_uw = $&power_uw"

* ---------------------------------------------------------------- 100 Hz amplitudes
* The output still drifts as the pseudo-resistor discharges Cf after power-up.
* A straight line through the means of the two periods is taken out first,
* because a drift leaks into the sine term of a two-period window.
  let omega = 2 * pi * 100
  let sine = sin(omega * time)
  let cosine = cos(omega * time)

  meas tran out_early avg v(out) from=30m to=40m
  meas tran out_late avg v(out) from=40m to=50m
  let slope = (out_late - out_early) / 10m
  let out_ac = v(out) - (out_early + out_late) / 2 - slope * (time - 40m)
  let out_sine = out_ac * sine
  let out_cosine = out_ac * cosine
  meas tran out_s integ out_sine from=30m to=50m
  meas tran out_c integ out_cosine from=30m to=50m

  let in_sine = v(in) * sine
  let in_cosine = v(in) * cosine
  meas tran in_s integ in_sine from=30m to=50m
  meas tran in_c integ in_cosine from=30m to=50m

  let out_amplitude = sqrt(out_s^2 + out_c^2) * 2 / 20m
  let in_amplitude = sqrt(in_s^2 + in_c^2) * 2 / 20m
  let gain_tran_db = db(out_amplitude / in_amplitude)
  echo "out_v = $&out_early"
  echo "gain_tran_db = $&gain_tran_db"
end
.endc

.end

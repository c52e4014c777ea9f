Rubias channel distortion and baseline shift at 2.5 mV
* ============================================================================
* swing.sp - THD and output mean shift of a 2.5 mV, 100 Hz sine
* ============================================================================
.include $ROOT/netlist/rubias.spice
.include $ROOT/netlist/rubias_seq.spice

.param amp = 2.5m

* ---------------------------------------------------------------- supply, enable and reference
* en is high from a dc source before the supply ramps, so the flip-flops
* never see en rise, and the power-up must still pass through hold.
vdd     vdd    0  pwl(0 0 10u {vdd})
ven     ensrc  0  1.8
ren     ensrc  en 1k
vref    refsrc 0  0.6
rref    refsrc ref 100k

* ---------------------------------------------------------------- electrode, sine from 0.4 s
vsig    sig    0  sin(0 {amp} 100 0.4)
relec   sig    in 1meg noisy=0
celec   sig    in 47n

* ---------------------------------------------------------------- channel and next stage
xdut    vdd 0 en in ref out rubias
cload   out    0  1p

.control
save v(out) v(in) v(vdd) v(xdut.hold) v(xdut.track)
let period = 10m

* ---------------------------------------------------------------- with the sine
* Steps of at most 50 us give the THD of 20 us within 4%; at 100 us the
* integration's own distortion showed (Rubias design failures, 1.22).
tran 20u 0.8 0 50u
meas tran hold_v find v(xdut.hold) at=0.35
meas tran track_v find v(xdut.track) at=0.35
meas tran powerup_hold_v max v(xdut.hold) from=0 to=20m
meas tran mean_sine avg v(out) from=0.78 to=0.8

* The window must never fire on the sine, so its restores are counted.
let points = length(time)
let high = v(xdut.hold) gt 0.9
let rising = (high[1,points - 1] - high[0,points - 2]) gt 0.5
let during = time[1,points - 1] ge 0.4
let restores = mean(rising * during) * (points - 1)

* Harmonics over the last period, after the period's mean is taken out.
let omega = 2 * pi * 100
let out_ac = v(out) - mean_sine
let harmonic = 1
let fundamental = 0
let distortion = 0
while harmonic le 7
  let sine = out_ac * sin(harmonic * omega * time)
  let cosine = out_ac * cos(harmonic * omega * time)
  meas tran part_s integ sine from=0.79 to=0.8
  meas tran part_c integ cosine from=0.79 to=0.8
  let amplitude = sqrt(part_s^2 + part_c^2) * 2 / period
  if harmonic eq 1
    let fundamental = amplitude
  else
    let distortion = distortion + amplitude^2
  end
  let harmonic = harmonic + 1
end
let thd_pct = 100 * sqrt(distortion) / fundamental
let out_peak_mv = fundamental * 1000

* ---------------------------------------------------------------- without it
alterparam amp = 0
reset
tran 20u 0.8 0 50u
meas tran quiet_hold_v find v(xdut.hold) at=0.35
meas tran quiet_track_v find v(xdut.track) at=0.35
meas tran mean_quiet avg v(out) from=0.78 to=0.8
let shift_mv = (tran1.mean_sine - mean_quiet) * 1000

* ---------------------------------------------------------------- figures
* A sequence still running at 0.35 s would move the baseline by itself, so
* the run is voided then, and so is a power-up that never held.
let powerup_hold = tran1.powerup_hold_v gt 0.9
let idle = (tran1.hold_v lt 0.9) * (tran1.track_v lt 0.9) * (quiet_hold_v lt 0.9) * (quiet_track_v lt 0.9)
echo "powerup_hold = $&powerup_hold"
if idle * powerup_hold
  echo "out_peak_mv = $&tran1.out_peak_mv"
  echo "restores = $&tran1.restores"
  echo "thd_pct = $&tran1.thd_pct"
  echo "shift_mv = $&shift_mv"
else
  echo "Error: the sequencer is not idle by 0.35 s, or did not hold at power-up"
end
.endc

.end

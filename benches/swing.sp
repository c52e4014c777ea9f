Rubias channel distortion and baseline shift at 2.5 mV
* ============================================================================
* swing.sp - THD and output mean shift of a 2.5 mV, 100 Hz sine
* ============================================================================
.include $ROOT/netlist/rubias.spice

.param amp = 2.5m

* ---------------------------------------------------------------- supply, enable and reference
vdd     vdd    0  pwl(0 0 10u {vdd})
ven     ensrc  0  pwl(0 0 10u {vdd})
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
save v(out) v(in) v(vdd) v(xdut.xrst.done) v(xdut.xrst.hold)
let period = 10m

* ---------------------------------------------------------------- with the sine
tran 20u 0.8 0 20u
meas tran done_v find v(xdut.xrst.done) at=0.35
meas tran mean_sine avg v(out) from=0.78 to=0.8
meas tran vdd_v find v(vdd) at=0.35

* The detector must never fire on the sine, so its restores are counted.
let points = length(time)
let high = v(xdut.xrst.hold) gt (vdd_v / 2)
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
tran 20u 0.8 0 20u
meas tran done_quiet_v find v(xdut.xrst.done) at=0.35
meas tran mean_quiet avg v(out) from=0.78 to=0.8
let shift_mv = (tran1.mean_sine - mean_quiet) * 1000

* ---------------------------------------------------------------- figures
* A restore still running at 0.35 s would move the baseline by itself, so
* the run is voided then.
let settled = (tran1.done_v gt tran1.vdd_v / 2) and (done_quiet_v gt tran1.vdd_v / 2)
if settled
  echo "out_peak_mv = $&tran1.out_peak_mv"
  echo "restores = $&tran1.restores"
  echo "thd_pct = $&tran1.thd_pct"
  echo "shift_mv = $&shift_mv"
else
  echo "Error: the restore has not finished by 0.35 s"
end
.endc

.end

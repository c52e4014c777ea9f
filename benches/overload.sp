Rubias channel recovery from electrode steps of 300 mV and 50 mV
* ============================================================================
* overload.sp - recovery after electrode steps of either sign
* ============================================================================
.include $ROOT/netlist/rubias.spice
.include $ROOT/netlist/rubias_seq.spice

.param step = 0.3
.param small = 0.05
.options method=gear

* ---------------------------------------------------------------- supply, enable and reference
vdd     vdd    0  pwl(0 0 10u {vdd})
ven     ensrc  0  pwl(0 0 10u {vdd})
ren     ensrc  en 1k
vref    refsrc 0  0.6
rref    refsrc ref 100k

* ---------------------------------------------------------------- electrode
* 300 mV up at 0.4 s and back at 1.0 s, then 50 mV up at 1.6 s and back at
* 2.2 s. A 50 mV step saturates the output while moving x by only 42 mV.
vsig    sig    0  pwl(0 0 0.4 0 0.40001 {step} 1.0 {step} 1.00001 0
+                 1.6 0 1.60001 {small} 2.2 {small} 2.20001 0)
relec   sig    in 1meg noisy=0
celec   sig    in 47n

* ---------------------------------------------------------------- channel and next stage
xdut    vdd 0 en in ref out rubias
cload   out    0  1p

.control
save v(out) v(vdd) v(xdut.hold) v(xdut.track) i(vref)
let band = 0.02
let starts = vector(5)
let starts[0] = 0.4
let starts[1] = 1.0
let starts[2] = 1.6
let starts[3] = 2.2
let starts[4] = 2.8

* ---------------------------------------------------------------- transient
* One run. The rest level is the output's mean over the 0.1 s before the
* first step, on a channel that the sequencer has left idle by 0.35 s, so
* any drift of the rest level after it counts against the recovery. Each
* step's window is 0.6 s, so an output still out of the band at the end of
* its window reads 600 ms, beyond the 500 ms row. Steps of at most 150 us
* take a third of the time of 50 us, but they shorten the oscillator's
* period in the whole channel, most at ff_2v0_70c, so the recovery times
* read short; 500 us moved them by up to 25% (Rubias design failures,
* 1.22). The Gear method (above) takes about half the time of the
* trapezoidal rule, whose recovery times scattered by several ms between
* steps and which, at ff_2v0_70c and 0 C, left the output outside its band
* after every restore (Rubias design failures, 1.27 and 1.28).
tran 1m 2.8 0 150u
meas tran hold_v find v(xdut.hold) at=0.35
meas tran track_v find v(xdut.track) at=0.35
meas tran rest avg v(out) from=0.3 to=0.4

* Restores are counted on the simulator's own time points, because a hold
* pulse can be shorter than the 1 ms output grid.
let points = length(time)
let high = v(xdut.hold) gt 0.9
let rising = (high[1,points - 1] - high[0,points - 2]) gt 0.5
let after = time[1,points - 1]
let restores = vector(4)
let window = 0
while window lt 4
  let inside = (after ge starts[window]) * (after lt starts[window + 1])
  let restores[window] = mean(rising * inside) * (points - 1)
  let window = window + 1
end

* Recovery: the last time point of each window at which the output is out
* of the band around the rest level.
let outside = abs(v(out) - rest) gt band
let recover = vector(4)
let window = 0
while window lt 4
  let inside = (time ge starts[window]) * (time lt starts[window + 1])
  let last_out = vecmax(time * outside * inside)
  if last_out gt 0
    let recover[window] = (last_out - starts[window]) * 1000
  end
  let window = window + 1
end
let recover_ms = vecmax(recover)

* Current drawn from ref, averaged over each 10 ms from the first step on,
* with out saturated either way in turn.
let iref_na = 0
let from = 0.4
while from lt 2.79
  let to = from + 10m
  meas tran ref_a avg i(vref) from=$&from to=$&to
  let draw_na = abs(ref_a) * 1e9
  if draw_na gt iref_na
    let iref_na = draw_na
  end
  let from = to
end

* ---------------------------------------------------------------- figures
* The steps start on a settled channel only if the sequencer is idle by
* 0.35 s, so the run is voided otherwise.
let idle = (hold_v lt 0.9) * (track_v lt 0.9)
if idle
  let restores_up = restores[0]
  let restores_down = restores[1]
  let restores_small_up = restores[2]
  let restores_small_down = restores[3]
  let recover_up_ms = recover[0]
  let recover_down_ms = recover[1]
  let recover_small_up_ms = recover[2]
  let recover_small_down_ms = recover[3]
  echo "rest_v = $&rest"
  echo "restores_up = $&restores_up"
  echo "restores_down = $&restores_down"
  echo "restores_small_up = $&restores_small_up"
  echo "restores_small_down = $&restores_small_down"
  echo "recover_up_ms = $&recover_up_ms"
  echo "recover_down_ms = $&recover_down_ms"
  echo "recover_small_up_ms = $&recover_small_up_ms"
  echo "recover_small_down_ms = $&recover_small_down_ms"
  echo "recover_ms = $&recover_ms"
  echo "iref_na = $&iref_na"
else
  echo "Error: the sequencer is not idle by 0.35 s"
end
.endc

.end

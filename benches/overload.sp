Rubias channel recovery from a 300 mV electrode step
* ============================================================================
* overload.sp - recovery after a 300 mV electrode step of either sign
* ============================================================================
.include $ROOT/netlist/rubias.spice

.param step = 0.3

* ---------------------------------------------------------------- supply, enable and reference
vdd     vdd    0  pwl(0 0 10u {vdd})
ven     ensrc  0  pwl(0 0 10u {vdd})
ren     ensrc  en 1k
vref    refsrc 0  0.6
rref    refsrc ref 100k

* ---------------------------------------------------------------- electrode, up at 0.4 s and back at 1.4 s
vsig    sig    0  pwl(0 0 0.4 0 0.40001 {step} 1.4 {step} 1.40001 0)
relec   sig    in 1meg noisy=0
celec   sig    in 47n

* ---------------------------------------------------------------- channel and next stage
xdut    vdd 0 en in ref out rubias
cload   out    0  1p

.control
save v(out) v(vdd) v(xdut.xrst.done) v(xdut.xrst.hold)
let band = 0.02

* ---------------------------------------------------------------- with the steps
tran 1m 2.4 0 50u
meas tran done_v find v(xdut.xrst.done) at=0.35
meas tran vdd_v find v(vdd) at=0.35

* Restores are counted on the simulator's own time points, because a hold
* pulse can be shorter than the 1 ms grid used for the comparison below.
let points = length(time)
let high = v(xdut.xrst.hold) gt (vdd_v / 2)
let rising = (high[1,points - 1] - high[0,points - 2]) gt 0.5
let after = time[1,points - 1]
let first = (after ge 0.4) * (after lt 1.4)
let second = after ge 1.4
let count_up = mean(rising * first) * (points - 1)
let count_down = mean(rising * second) * (points - 1)
linearize v(out)
let out_step = v(out)

* ---------------------------------------------------------------- without them
alterparam step = 0
reset
tran 1m 2.4 0 50u
meas tran done_quiet_v find v(xdut.xrst.done) at=0.35
linearize v(out)

* ---------------------------------------------------------------- recovery
* Each window ends at the next step. A window whose output is still out of
* the band at its end reads its whole length.
let error = abs(tran2.out_step - v(out))
let recover_up_ms = 0
let recover_down_ms = 0
let index = 0
let points = length(time)
while index lt points
  if error[index] gt band
    if (time[index] ge 0.4) and (time[index] lt 1.4)
      let recover_up_ms = (time[index] - 0.4) * 1000 + 1
    end
    if time[index] ge 1.4
      let recover_down_ms = (time[index] - 1.4) * 1000 + 1
    end
  end
  let index = index + 1
end
let recover_ms = recover_up_ms
if recover_down_ms gt recover_up_ms
  let recover_ms = recover_down_ms
end

* ---------------------------------------------------------------- figures
let settled = (tran1.done_v gt tran1.vdd_v / 2) and (tran3.done_quiet_v gt tran1.vdd_v / 2)
if settled
  echo "restores_up = $&tran1.count_up"
  echo "restores_down = $&tran1.count_down"
  echo "recover_up_ms = $&recover_up_ms"
  echo "recover_down_ms = $&recover_down_ms"
  echo "recover_ms = $&recover_ms"
else
  echo "Error: the restore has not finished by 0.35 s"
end
.endc

.end

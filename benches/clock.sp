Rubias restore oscillator period, duty and supply current
* ============================================================================
* clock.sp - gated restore oscillator on the bias core
* ============================================================================
* The bias core comes from the configuration's cells (the extracted core).
* The oscillator is part of the restore cell, which this deck does not
* instantiate, so its netlist is included here.
.include $ROOT/netlist/rubias_clock.spice

* ---------------------------------------------------------------- supplies
* The oscillator has its own source, so its current is read alone.
vdd     vdd    0  {vdd}
vddo    vddo   0  {vdd}

* ---------------------------------------------------------------- bias core
* rt stands in for the OTA's input pair.
xb      vdd 0 vdd vref tail vbpc vbn vbnc rubias_bias
rt      tail   0  400k

* ---------------------------------------------------------------- run
* Low for 3 ms, then high with a 1 us edge through 1 kOhm.
vrun    runsrc 0  pwl(0 0 3m 0 3.001m {vdd})
rrun    runsrc run 1k
vsleep  sleep  0  0

* ---------------------------------------------------------------- oscillator and load
xosc    vddo 0 sleep run vref vbpc vbn clk rubias_clock
* The next stage is the sequencer's 15 flip-flops, whose clock pins take
* about 27 fF (the same load as in the sequencer's simulation view).
cclk    clk    0  27f

* ---------------------------------------------------------------- integration
* Under the trapezoidal rule the latch and the ramp resets ring at long
* steps, and the ringing current left in a ramp capacitor when its reset
* opens shifts the next ramp by up to 0.4 V. Gear damps it. With steps of
* up to 5 us, 7 of 30 mismatch samples at ss_1v6_0c gave runt pulses of
* 0.1 us on clk and periods of 1.7 to 2.1 ms; at 1 and 2 us the same
* samples ran clean at 2.30 and 2.37 ms, as at 0.5 us (Rubias design
* failures, 1.26).
.options method=gear

.control
save v(clk) v(vddo) i(vddo)

* ---------------------------------------------------------------- transient
tran 0.1u 40m 0 1u
meas tran vdd_v avg v(vddo) from=0 to=1m
let half = vdd_v / 2
let low_v = 0.1 * vdd_v
let high_v = 0.9 * vdd_v
meas tran istop avg i(vddo) from=1m to=3m
let istop_na = -istop * 1e9

* ---------------------------------------------------------------- edges
* Rising edges are read up to the last one, and at most 60 of them.
meas tran last_t when v(clk)=half rise=last
let rises = vector(60)
let falls = vector(60)
let count = 0
let edge = 1
while edge le 60
  meas tran rise_t when v(clk)=half rise=$&edge
  let rises[count] = rise_t
  let count = count + 1
  if rise_t ge last_t
    break
  end
  meas tran fall_t when v(clk)=half fall=$&edge
  let falls[count - 1] = fall_t
  let edge = edge + 1
end
echo "edges = $&count"

* ---------------------------------------------------------------- figures
* The first period runs from the first to the second rising edge, and
* period_ms is the mean of those after it.
let first_ms = (rises[0] - 3m) * 1e3
let first_period_ms = (rises[1] - rises[0]) * 1e3
let total = 0
let duty_sum = 0
let period_min = 1
let period_max = 0
let index = 1
while index lt count - 1
  let period = rises[index + 1] - rises[index]
  let total = total + period
  let duty_sum = duty_sum + (falls[index] - rises[index]) / period
  if period lt period_min
    let period_min = period
  end
  if period gt period_max
    let period_max = period
  end
  let index = index + 1
end
let cycles = count - 2
let period_ms = total / cycles * 1e3
let period_min_ms = period_min * 1e3
let period_max_ms = period_max * 1e3
let duty = duty_sum / cycles

* 10 to 90% edges of the second cycle, in the bench's load
meas tran rise_lo when v(clk)=$&low_v rise=2
meas tran rise_hi when v(clk)=$&high_v rise=2
meas tran fall_hi when v(clk)=$&high_v fall=2
meas tran fall_lo when v(clk)=$&low_v fall=2
let rise_ns = (rise_hi - rise_lo) * 1e9
let fall_ns = (fall_lo - fall_hi) * 1e9
let first_rise = rises[1]
let last_rise = rises[count - 1]
meas tran irun avg i(vddo) from=$&first_rise to=$&last_rise
let irun_na = -irun * 1e9

echo "period_ms = $&period_ms"
echo "period_min_ms = $&period_min_ms"
echo "period_max_ms = $&period_max_ms"
echo "first_ms = $&first_ms"
echo "first_period_ms = $&first_period_ms"
echo "duty = $&duty"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "irun_na = $&irun_na"
echo "istop_na = $&istop_na"
.endc

.end

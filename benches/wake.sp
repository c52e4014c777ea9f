Rubias channel wake-up from power-down
* ============================================================================
* wake.sp - reference settling and gain after en rises
* ============================================================================
.include $ROOT/netlist/rubias.spice
.include $ROOT/netlist/rubias_seq.spice

* ---------------------------------------------------------------- supply and reference
vdd     vdd    0  dc {vdd} pwl(0 0 10u {vdd})
vref    refsrc 0  0.6
rref    refsrc ref 100k

* ---------------------------------------------------------------- enable
* Low from the ramp and high at 1 ms, then low for 10 us at 5 ms and for
* 10 ms from 10 ms. The operating point sees en high, so it gives the
* biased vref that each wake is judged against.
ven     ensrc  0  dc {vdd} pwl(0 0 1m 0 1.00001m {vdd} 5m {vdd} 5.00001m 0 5.01m 0 5.01001m {vdd}
+                 10m {vdd} 10.00001m 0 20m 0 20.00001m {vdd})
ren     ensrc  en 1k

* ---------------------------------------------------------------- electrode, 1 mV at 100 Hz
vsig    sig    0  sin(0 1m 100)
relec   sig    in 1meg noisy=0
celec   sig    in 47n

* ---------------------------------------------------------------- channel and next stage
xdut    vdd 0 en in ref out rubias
cload   out    0  1p

.control
save v(xdut.vref) v(xdut.hold) v(xdut.track) v(out) v(in) i(vdd)

* ---------------------------------------------------------------- biased reference
op
let vref_v = v(xdut.vref)
let supply_ua = -i(vdd) * 1e6
let hold_v = v(xdut.hold)
let track_v = v(xdut.track)
let biased = (supply_ua gt 1.5) and (vref_v gt 0.5) and (hold_v lt 0.9) and (track_v lt 0.9)
echo "vref_v = $&vref_v"
echo "hold_v = $&hold_v"
echo "track_v = $&track_v"
echo "biased = $&biased"

* ---------------------------------------------------------------- wakes
tran 2u 70m 0 10u
let band = 0.01 * op1.vref_v
let error = abs(v(xdut.vref) - op1.vref_v) - band

* Each wake is judged up to the next en fall. A reference outside the band
* at that point, or an operating point that is not the biased one, reads
* the whole window.
let settle_us = 0
let starts = vector(3)
let ends = vector(3)
let starts[0] = 1.00001m
let ends[0] = 5m
let starts[1] = 5.01001m
let ends[1] = 10m
let starts[2] = 20.00001m
let ends[2] = 70m
let wake = 0
while wake lt 3
  let window_us = (ends[wake] - starts[wake]) * 1e6
  let last_us = 0
  let index = 0
  while index lt length(time)
    if (time[index] ge starts[wake]) and (time[index] le ends[wake])
      if error[index] gt 0
        let last_us = (time[index] - starts[wake]) * 1e6
      end
    end
    let index = index + 1
  end
  if op1.biased lt 1
    let last_us = window_us
  end
  echo "settle_each_us = $&last_us"
  if last_us gt settle_us
    let settle_us = last_us
  end
  let wake = wake + 1
end
echo "settle_us = $&settle_us"

* ---------------------------------------------------------------- gain 30 to 50 ms after the last rise
let omega = 2 * pi * 100
let sine = sin(omega * time)
let cosine = cos(omega * time)
meas tran out_early avg v(out) from=50m to=60m
meas tran out_late avg v(out) from=60m to=70m
let slope = (out_late - out_early) / 10m
let out_ac = v(out) - (out_early + out_late) / 2 - slope * (time - 60m)
let out_sine = out_ac * sine
let out_cosine = out_ac * cosine
meas tran out_s integ out_sine from=50m to=70m
meas tran out_c integ out_cosine from=50m to=70m
let in_sine = v(in) * sine
let in_cosine = v(in) * cosine
meas tran in_s integ in_sine from=50m to=70m
meas tran in_c integ in_cosine from=50m to=70m
let out_amplitude = sqrt(out_s^2 + out_c^2) * 2 / 20m
let in_amplitude = sqrt(in_s^2 + in_c^2) * 2 / 20m
let gain_tran_db = db(out_amplitude / in_amplitude)
if op1.biased lt 1
  echo "Error: the operating point is not the biased, idle channel"
else
  echo "gain_tran_db = $&gain_tran_db"
end
.endc

.end

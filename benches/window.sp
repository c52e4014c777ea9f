Rubias output window thresholds, hysteresis and current
* ============================================================================
* window.sp - output window on a slow triangle, rails and power-down
* ============================================================================
* The bias core comes from the configuration's cells (the extracted core).
* The window is part of the restore cell, which this deck does not
* instantiate, so its netlist is included here.
.include $ROOT/netlist/rubias_window.spice

* ---------------------------------------------------------------- supply and enable
* en falls and sleep rises at 470 ms for the power-down current.
vdd     vdd    0  dc {vdd} pwl(0 0 10u {vdd})
vwin    vdd    vddw 0
ven     en     0  dc {vdd} pwl(0 0 10u {vdd} 470m {vdd} 470.01m 0)
vsleep  sleep  0  dc 0 pwl(0 0 470m 0 470.01m {vdd})

* ---------------------------------------------------------------- bias core
* rt stands in for the OTA's input pair.
xbias   vdd 0 en vref tail vbpc vbn vbnc rubias_bias
rt      tail   0  400k

* ---------------------------------------------------------------- reference and output
* out rises from ref by 0.6 V over 100 ms and returns, falls by 0.6 V and
* returns, then sits at vss, at vdd and back at ref. 6 mV/ms moves out by
* well under 1 mV within the window's delay.
vrefin  refsrc 0  0.6
rref    refsrc ref 100k
vout    outsrc 0  dc 0.6 pwl(0 0.6 20m 0.6 120m 1.2 220m 0.6 320m 0 420m 0.6
+                 420.01m 0 440m 0 440.01m {vdd} 460m {vdd} 460.01m 0.6)
rout    outsrc out 1k

* ---------------------------------------------------------------- window
* runp and idle low: the latch alone, as in IDLE before over rises. With
* the sequencer running they hold qb low, which leaves both thresholds where
* they are.
xdut    vddw 0 sleep ref out vbpc 0 0 over rubias_window
* over drives the sequencer's input, a few gate pins and their wire.
cover   over   0  10f

.control
save v(out) v(ref) v(over) v(vdd) i(vwin)
* Under Gear integration, tried for the configuration, steps of at most
* 50 us let the latch drop out as the trip comparator released in 1 of 30
* mismatch samples at ss_1v6_0c, reading the release at the trip
* threshold; 20 and 10 us agree within 0.4 mV there with Gear, and the
* trapezoidal rule at 50 us read the same (Rubias design failures, 1.26).
tran 20u 500m 0 20u

meas tran supply avg v(vdd) from=10m to=20m
let half = supply / 2
meas tran iq_a     avg i(vwin)  from=15m  to=20m
meas tran over_rest max v(over) from=10m  to=20m
meas tran t_trip_h when v(over)=half rise=1 td=20m
meas tran t_rel_h  when v(over)=half fall=1 td=20m
meas tran t_trip_l when v(over)=half rise=2 td=20m
meas tran t_rel_l  when v(over)=half fall=2 td=20m
meas tran v_trip_h find v(out) at=t_trip_h
meas tran v_rel_h  find v(out) at=t_rel_h
meas tran v_trip_l find v(out) at=t_trip_l
meas tran v_rel_l  find v(out) at=t_rel_l
meas tran r_trip_h find v(ref) at=t_trip_h
meas tran r_rel_h  find v(ref) at=t_rel_h
meas tran r_trip_l find v(ref) at=t_trip_l
meas tran r_rel_l  find v(ref) at=t_rel_l
meas tran over_vss min v(over) from=425m to=440m
meas tran over_vdd min v(over) from=445m to=460m
meas tran over_back max v(over) from=462m to=470m
meas tran ipd_a    avg i(vwin)  from=490m to=500m

let trip_high_mv    = 1000 * (v_trip_h - r_trip_h)
let release_high_mv = 1000 * (v_rel_h - r_rel_h)
let trip_low_mv     = 1000 * (r_trip_l - v_trip_l)
let release_low_mv  = 1000 * (r_rel_l - v_rel_l)
let iq_na           = iq_a * 1e9
let ipd_na          = ipd_a * 1e9
let rest_low        = over_rest lt half
let rail_low_high   = over_vss gt half
let rail_high_high  = over_vdd gt half
let back_low        = over_back lt half
echo "trip_high_mv = $&trip_high_mv"
echo "release_high_mv = $&release_high_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "release_low_mv = $&release_low_mv"
echo "iq_na = $&iq_na"
echo "ipd_na = $&ipd_na"
echo "over_rest_low = $&rest_low"
echo "over_high_out_vss = $&rail_low_high"
echo "over_high_out_vdd = $&rail_high_high"
echo "over_low_after_rails = $&back_low"
.endc

.end

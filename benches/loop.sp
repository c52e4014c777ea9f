Rubias loop gain by current injection at the OTA output
* ============================================================================
* loop.sp - loop gain and phase margin of the closed channel
* ============================================================================
.include $ROOT/netlist/rubias_seq.spice

* ---------------------------------------------------------------- supply
vdd    vdd  0    {vdd}
vss    vss  0    0

* ---------------------------------------------------------------- sources
vsig   sig  0    0
relec  sig  in   1meg noisy=0
celec  sig  in   47n
vrefin refs 0    0.6
rref   refs ref  100k

* ---------------------------------------------------------------- channel
* The channel is built from its blocks so that a 0 V probe can split the OTA
* output from the feedback network. A series voltage source would misread
* the loop, because the OTA output resistance is far above the load's.
xbias  vdd  vss  vdd  vref tail vbpc vbn vbnc rubias_bias
xota   vdd  vss  ref  x    ota  tail vbpc vbn vbnc rubias_ota
vprobe ota  out  0
xfb    vss  in   x    out  rubias_feedback
xrst   vdd  vss  vdd  ref  x    out  vref vbpc vbn hold track run rstn clk over rubias_restore
xseq   vdd  vss  rstn clk  over hold track run  rubias_seq
cload  out  vss  1p
iinj   0    out  dc 0 ac 1

* ngspice's ac analysis solves its own operating point, so the deck runs
* ac alone and reads the DC state from the plot that keepopinfo keeps.
.options keepopinfo

.control
ac dec 40 1 10meg
let hold_v = op1.v(hold)
let track_v = op1.v(track)
echo "hold_v = $&hold_v"
echo "track_v = $&track_v"
let over_v = op1.v(over)
let rstn_v = op1.v(rstn)
echo "over_v = $&over_v"
echo "rstn_v = $&rstn_v"
let xerr_mv = (op1.v(x) - op1.v(ref)) * 1000
echo "xerr_mv = $&xerr_mv"

* A sequencer left in hold or track shorts Cf, so the run is voided.
* The operating point is the first analog solution, with the logic at its
* initial IDLE (noopalter in the configuration): the window's over low and
* rstn high confirm that the logic would stay there, and x within 20 mV of
* ref confirms a closed loop.
let valid = (hold_v lt 0.9) * (track_v lt 0.9) * (over_v lt 0.9) * (rstn_v gt 0.9) * (abs(xerr_mv) lt 20)
if valid = 0
  echo "Error: hold $&hold_v V, track $&track_v V, over $&over_v V, rstn $&rstn_v V, x - ref $&xerr_mv mV at the operating point"
else

* current injection: T = -i_ota / i_feedback, with i_feedback = 1 + i_ota
let loop = -i(vprobe) / (1 + i(vprobe))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fc when loop_db=0 fall=1
meas ac phase_fc find loop_deg at=fc
meas ac loop_100hz_db find loop_db at=100

let pm_deg = 180 + phase_fc
let fc_khz = fc / 1e3
echo "pm_deg = $&pm_deg"
echo "fc_khz = $&fc_khz"
echo "loop_100hz_db = $&loop_100hz_db"
end
.endc

.end

* ============================================================================
* rubias.spice - Rubias ECG/EMG recording channel
* ============================================================================
.subckt rubias vdd vss en in ref out

* bias core
xbias vdd vss en vref tail vbpc vbn vbnc rubias_bias

* amplifier, inverting input on the summing node x
xota  vdd vss ref x out tail vbpc vbn vbnc rubias_ota

* input, feedback and load capacitors with the pseudo-resistor
xfb   vss in x out rubias_feedback

.ends rubias

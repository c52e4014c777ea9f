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

* power-up hold, fast restore and power-down hold of x on out
xrst  vdd vss en ref x out vref vbpc vbn hold track run rstn clk over rubias_restore

* restore sequencer, the channel's only logic
xseq  vdd vss rstn clk over hold track run rubias_seq

.ends rubias

* ============================================================================
* rubias_bias.spice - VTH0 reference, start-up and tail bias
* ============================================================================
.subckt rubias_bias vdd vss vref tail vbpc vbn vbnc

* Drawn by layout/rubias_bias.py. Benches simulate its extraction, so this
* schematic carries no wire loads.

xref   vdd vss vref vbp rubias_vref
xstart vdd vss vref vbp rubias_startup
xtail  vdd vss vbp tail vbpc vbn vbnc rubias_tailbias

.ends rubias_bias

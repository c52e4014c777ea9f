* ============================================================================
* rubias_bias.spice - VTH0 reference, start-up and tail bias
* ============================================================================
.subckt rubias_bias vdd vss vref tail vbpc vbn vbnc

xref   vdd vss vref vbp rubias_vref
xstart vdd vss vref vbp rubias_startup
xtail  vdd vss vbp tail vbpc vbn vbnc rubias_tailbias

* ---------------------------------------------------------------- wire loads
* Estimated routing capacitance of the undrawn core. These go when the
* extracted layout replaces this schematic. The bias and ac benches must then
* simulate the extracted netlist and fail when it is missing, because the
* kit's models depend on finger width and a drawn ratio can move I_P.
cw_vref vref vss 20f
cw_vbp  vbp  vss 30f
cw_vbpc vbpc vss 50f
cw_vbn  vbn  vss 50f
cw_vbnc vbnc vss 50f
cw_tail tail vss 30f

.ends rubias_bias

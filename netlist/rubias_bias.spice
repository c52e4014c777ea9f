* ============================================================================
* rubias_bias.spice - VTH0 reference, start-up and tail bias
* ============================================================================
.subckt rubias_bias vdd vss en vref tail vbpc vbn vbnc

* Drawn by layout/rubias_bias.py. Benches simulate its extraction, so this
* schematic carries no wire loads.

* en low powers the core down. The drawn core then draws 6.3 pA at
* tt_1v8_27c and 1.3 nA at ff_2v0_70c, and vref settles within 41 us of en
* rising at every corner (extracted, signoff sim signoff/rubias_bias.toml
* wake).

xref   vdd vss pd pdb vref vbp rubias_vref
xstart vdd vss pdb vref vbp rubias_startup
xtail  vdd vss vbp tail vbpc vbn vbnc rubias_tailbias

* ---------------------------------------------------------------- en buffer
* en comes from the chip at 1.8 V while vdd reaches 2.0 V, so it drives only
* standard-threshold devices. pd is high while the core is powered down.
xi1n   pd   en   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, long against leakage
xi1p   pd   en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off with en at 1.8 V and vdd at 2.0 V
xi2n   pdb  pd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xi1n
xi2p   pdb  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xi1n

* ---------------------------------------------------------------- bias line clamps
* The OTA's sinks, cascodes and timer are off while these hold.
xcbn   vbn  pd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, long against leakage
xcbc   vbnc pd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xcbn
xcpc   vbpc pdb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, standard threshold against leakage

.ends rubias_bias

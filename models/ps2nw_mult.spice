* ============================================================================
* ps2nw_mult.spice - multipliers for the kit's n-well junction diode
* ============================================================================
* The combined library defines no card for the n-well to substrate diode, so
* the kit's card is loaded from libs.tech/ngspice/parasitics and its two
* multipliers are set here. The values are the tt corner's, from
* libs.tech/ngspice/corners/tt/nonfet.spice. The corners scale only the
* junction capacitance (ss 1.118 and 1.040, ff 0.848 and 0.939), never the
* saturation currents js and jsw, so the leakage is the same at every corner
* and only a few fF of well capacitance differ.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 9.8286e-01
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 9.8954e-01

* Signoff turns every instance of a kit model into a subcircuit call, as the
* combined library defines its devices, so the card is wrapped under its own
* name.
.subckt sky130_fd_pr__model__parasitic__diode_ps2nw anode cathode area=1 pj=1
d0 anode cathode sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={pj}
.ends sky130_fd_pr__model__parasitic__diode_ps2nw

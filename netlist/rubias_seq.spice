* ============================================================================
* rubias_seq.spice - simulation view of the restore sequencer
* ============================================================================
.subckt rubias_seq vdd vss rstn clk over hold track run

* ---------------------------------------------------------------- input bridges
* One threshold with no band between in_low and in_high: an unknown level on
* clk would reach the logic as two rising edges (0 to x, then x to 1).
ain   [%vd(clk vss) %vd(rstq vss) %vd(over vss)] [clk_d rstq_d over_d] seq_in
.model seq_in adc_bridge(in_low=0.8 in_high=0.8)

* ---------------------------------------------------------------- reset at the operating point
* The channel at rest is at IDLE, which the module's initial block sets for
* the operating point. ngspice's gmin and source stepping take the bias
* core, and with it rstn, down and up from one iteration to the next, and
* every edge that reached the logic at time 0 held the solution back: with
* the bridge's input held constant, sample 15 of the ac bench at tt and 0 C
* converged in 7 s where it had failed, one of the causes of the 0 C
* failures (Rubias design failures, 1.23). So the logic's reset is
* held high while the operating point is solved and follows rstn from 2 ns
* on, where a level held low since the start reaches it as a falling edge.
* The two are joined on the analog side: a d_or gate starts a transient at
* 0 and rises only after its delay, so with en high at the operating point
* the logic saw a reset pulse at 1 ns and went to HOLD (Rubias design
* failures, 1.27). The bridge's output is right from the first time point.
* This source is of the simulation view only.
vopn  opn    vss  pwl(0 1.8 1n 1.8 2n 0)
bor   rstq   vss  v = max(v(rstn, vss), v(opn, vss))

* ---------------------------------------------------------------- logic
* The Verilator model of rtl/rubias_seq_cosim.v takes one vector each way,
* most significant bit first. Icarus's d_cosim runs only one analysis in an
* ngspice session, which an operating point followed by ac already breaks.
aseq  [clk_d rstq_d over_d] [hold_d track_d run_d] seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/rubias_seq_cosim.so"

* ---------------------------------------------------------------- output bridges
* An unknown output sits at mid-rail, so a bench that expects a level sees it.
aout  [hold_d track_d run_d] [%vd(hold vss) %vd(track vss) %vd(run vss)] seq_out
.model seq_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=1u t_fall=1u)

* ---------------------------------------------------------------- pin loads
* The bridges load nothing, so the synthesised logic's input pins stand
* here: `make seq` maps the module to 13 sky130_fd_sc_hd__dfrtp_1 and 2
* dfstp_1, whose clock pins take 1.79 fF each and whose reset and set pins
* 3.6 and 3.4 fF (tt_025C_1v80 library), before any buffering.
cclk  clk    vss  27f
crstn rstn   vss  54f

.ends rubias_seq

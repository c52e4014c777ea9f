# ============================================================================
# constraint.sdc - clock and port timing of the restore sequencer
# ============================================================================
current_design rubias_seq

# Oscillator at the fast end of its spread, 0.75 ms, in ns
set clk_period 750000
set io_pct     0.2

create_clock -name osc -period $clk_period [get_ports clk]

set_output_delay [expr {$clk_period * $io_pct}] -clock osc [all_outputs]
set_false_path -from [get_ports rstn]

# over comes from the window, asynchronous to the oscillator. It reaches one
# flip-flop alone, the synchroniser's first, and the gate that keeps run
# high, so it has no timing relation to clk.
set_false_path -from [get_ports over]

# Timing constraints of the self-test sequencer (rtl/seq.sv) for the stock OpenROAD flow and for its own
# timing of the routed design (flow/seq_flow.py). Times in ns, capacitances in pF (the kit's Liberty).
# TCLK is the one clock; TEST_EN and RST_N are asynchronous, CODE0/CODE1 reach EN0..EN3 only through
# gates, and CMP comes back from the comparator a cycle after CCLK.

# TCLK: 1 to 8 MHz allowed, so the period to close is the fastest one, 125 ns.
set clk_period 125.0 ;# the platform reads synthesis's delay target from this line
create_clock -name TCLK -period $clk_period [get_ports TCLK]
# TCLK's jitter is not specified: a round allowance on setup. Hold compares two flops on the same
# edge, which jitter doesn't move; the tree's skew is in the propagated clock, so hold keeps only a
# small allowance (0.05 ns) for what the extraction misses.
set_clock_uncertainty -setup 0.25 [get_clocks TCLK]
set_clock_uncertainty -hold 0.05 [get_clocks TCLK]

# Budgets of the loop through the comparator, counted from TCLK's rise at its pin. Every output (all
# but EN0..EN3 come from a flop) must settle within out_budget, which also covers ls_up behind it; the
# comparator (CCLK_H rising to CMP at VDDL/2, ls_dn included) is held to 80 ns by its block bench
# (doc/crossings.md: at most 52 ns measured, at slow). CMP is then due at out_budget + 80 ns, and the
# mask flops that sample it on the next rise keep the 25 ns left for their own input path.
set out_budget 20.0
set cmp_decision 80.0

# What drives the inputs and what the outputs drive. CMP comes from ls_dn's last inverter (lv NMOS
# 1u, PMOS 2u), TCLK, TEST_EN, RST_N and CODE from outside the IP: sg13g2_buf_1, the weaker of the
# cells that bracket ls_dn, stands for every one. Each output drives one ls_up input (its hv NMOS 6u by
# 0.45u and an lv inverter, about 20 fF) and its wire; MASK and DONE leave the IP: 25 fF for all.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# CMP: the comparator's latched decision, sampled by the mask flops one full TCLK cycle after CCLK
# rises. Latest: out_budget + cmp_decision after TCLK's rise. Earliest: CMP moves only after a CCLK
# rise, itself after a TCLK rise through the CCLK flop, its output gate, ls_up and the comparator's
# regeneration (its fastest decision in the block bench is 10 ns, at fast); 2 ns is a floor well below.
set_input_delay -clock TCLK -max [expr {$out_budget + $cmp_decision}] [get_ports CMP]
set_input_delay -clock TCLK -min 2.0 [get_ports CMP]

# Outputs: the level shifters and the analog blocks behind them count TCLK cycles, and nothing outside
# samples an output on TCLK. So each output gets a bound, not an output delay: it settles within
# out_budget of what moves it, a TCLK rise at the pin (the registered outputs, and EN0..EN3 after a
# MASK or DONE change) or an input's change (TEST_EN, RST_N; CODE0/CODE1 reach EN0..EN3 through gates
# alone, the drive selection, with no clock). An output delay would be subtracted from those inputs'
# bounds. No hold requirement: nothing outside holds an output against TCLK.
set_max_delay $out_budget -to [all_outputs]

# TEST_EN and RST_N are asynchronous to TCLK. TEST_EN feeds the two-flop synchroniser and, with RST_N,
# the asynchronous reset of the test-domain flops; RST_N alone resets MASK and DONE. A release near a
# TCLK edge is harmless (read from rtl/seq.sv): in the cycle where either reset lets go, each flop it
# frees has its reset state as next state, but for the synchroniser's first stage, whose late or
# metastable sample the second stage absorbs. They keep a bound instead of a false path: each reaches
# every flop (as data or reset) and every output within one out_budget, so that a change takes effect
# within the cycle. No hold check: nothing is sampled in step with them.
set async_inputs [get_ports {TEST_EN RST_N}]
set_max_delay $out_budget -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ============================================================================
# khulp_seq.sdc  constraints of the wake-up sequencer
# ============================================================================
set clk_period 500

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The gated clock leaves the macro for the phase generator. It is declared on
# the port, so that the filter's constraints can time against it.
create_generated_clock -name gclk -source [get_ports clk] -combinational [get_ports gclk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Boundary
# ----------------------------------------------------------------------------
# loads in pF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_load 0.02 [get_ports gclk]

# bias_en, int_rst and ready feed the bias, the integrator resets and the
# phase generator on the same 2 MHz clock, with 20% of the period outside
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {bias_en int_rst ready}]
set_output_delay -clock clk -min 0                           [get_ports {bias_en int_rst ready}]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# pd and rst_n assert the clear asynchronously, and their release is taken
# through the two-flop synchroniser, so removal is not checked. The release
# must still reach every register before the synchroniser lets the counter
# run, a period later, so recovery is bounded at a fifth of the period.
set_input_delay -clock clk 0 [get_ports {pd rst_n}]
set_max_delay -ignore_clock_latency 100 -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]

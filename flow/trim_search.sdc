# =============================================================================
# trim_search.sdc  clocks and port budgets of trim_search
# =============================================================================

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
# The logic testbench runs clk_ref 25 times faster than the 4 MHz
# oscillator, which makes 100 MHz the fastest reference to meet.
set ref_period 10.0
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# The oscillator stays below 10 MHz at every corner and trim code.
set osc_period 100.0
create_clock -name osc_clk -period $osc_period [get_ports osc_clk]

# Every signal between the domains passes a two-flop synchroniser or is a
# count held still while it is read, so no path between them is timed.
set_clock_groups -asynchronous -group {clk_ref} -group {osc_clk}

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------
# The specification times the logic with 5 % on cells and wires.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Port drive and load
# -----------------------------------------------------------------------------
set data_inputs [list \
    [get_ports rst_n] [get_ports start] [get_ports window*] [get_ports target*]]
set data_outputs [all_outputs]

# A 4x buffer of the kit and 10 fF stand for the tester's drivers and for
# the wire to the trim switches or a test pad.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $data_outputs

# -----------------------------------------------------------------------------
# Port budgets
# -----------------------------------------------------------------------------
# The tester launches and captures on clk_ref and takes 30 % of the period
# for its own flops and wiring, leaving 70 % to the block.
set port_fraction 0.3
set_input_delay  -clock clk_ref -max [expr {$ref_period * $port_fraction}] $data_inputs
set_output_delay -clock clk_ref -max [expr {$ref_period * $port_fraction}] $data_outputs

# Hold is checked against ports that change right at the clk_ref edge.
set_input_delay  -clock clk_ref -min 0.0 $data_inputs
set_output_delay -clock clk_ref -min 0.0 $data_outputs

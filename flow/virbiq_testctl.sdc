# =============================================================================
# virbiq_testctl.sdc  timing constraints of the test logic
# =============================================================================

current_design virbiq_testctl

# Tester clock
create_clock -name clk_test -period 50 [get_ports clk_test]

# Asynchronous inputs
# test_en and pd come from the tester without any relation to clk_test and
# are taken in through the reset synchroniser, so their paths are not timed.
set_false_path -from [get_ports {test_en pd}]

# Outputs
set_output_delay 10 -clock clk_test [get_ports {sq test_on}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

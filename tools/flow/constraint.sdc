# ---------------------------------------------------------------------------
# constraint.sdc  Decoder clock and port budgets
# ---------------------------------------------------------------------------
current_design pelta_decoder

# ---------------------------------------------------------------- clock
# CODE and LOAD are written by the chip's control bus at up to 50 MHz. The
# analog benches clock the register at 1 MHz, well inside this period.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drive and load
# Each output drives the input of its level shifter (a kit-size inverter and
# one HV gate), about 10 fF with the wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------- port budgets
# The bus registers take 8 ns (40 %) for clock to output and the wiring
# across the chip, and hold their data at least 0.5 ns. RST_N is released
# by a synchroniser on the same clock and gets the same budget. The outputs
# keep 8 ns for the routes and the level shifters (5.4 ns at most), so the
# switches have changed before the next edge.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 8.0 [all_inputs -no_clocks]
set_input_delay  {*}$outside -min 0.5 [all_inputs -no_clocks]
set_output_delay {*}$outside -max 8.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

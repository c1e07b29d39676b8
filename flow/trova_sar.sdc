# trova_sar constraints, in ns and pF

current_design trova_sar

# conversion clock
# 24 MHz, 12 cycles a conversion at 2 MS/s. Both edges are used: the frame
# counter and the SAR register take the falling edge, held and DONE the rising
# edge, and DATA the rising edge through its clock gate.
create_clock -name clk -period 41.667 [get_ports clk]

# comparator strobe
# cmp_clk = clk AND converting. The clock is generated on the port so that CMP
# counts from the strobe as it leaves the block. -combinational keeps OpenSTA
# from tracing its latency through the register behind converting.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational [get_ports cmp_clk]

# propagated once the tree is built (flow/post_cts.tcl)
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
# CLK is the and2_1 in trova_aon that stops it in power-down, rst_n the
# dfrtp_1 at the end of the reset synchroniser, and CMP the output inverter of
# trova_srlatch, which is about the size of an inv_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtp_1 -pin Q [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]

# loads
# Every output drives one input of an and2 clamp in trova_aon (1.5 to 2.4 fF)
# and its wiring.
set_load 0.005 [all_outputs]

# CMP
# Launched by the comparator after CMPCLK rises, and read at the falling edge.
# 12.5 ns = 10 ns decision time for 1 mV (the comparator's limit), 2 ns for the
# set-reset latch and 0.5 ns for the and2_0 clamp on CMPCLK at the slow corner.
# No fastest decision is characterised, so the earliest change is taken at the
# strobe itself.
set_input_delay -clock cmp_clk -max 12.5 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0.0 [get_ports cmp]

# rst_n
# The synchroniser's second flop is clocked by CLK AND EN, the same net as clk.
# Its clock to Q is 0.2 ns at the fast corner and 1.2 ns at the slow corner,
# where it also drives the 27 clamps (about 40 fF).
set_input_delay -clock clk -max 1.2 [get_ports rst_n]
set_input_delay -clock clk -min 0.2 [get_ports rst_n]

# analog controls
# SAMPLE, TIE and the DAC controls pass an and2 clamp (0.5 ns at the slow
# corner), and the driven bottom plate settles within 10 ns. All must be
# settled when the comparator fires at the next rising edge.
set analog_controls [get_ports {sample tie p_dn[*] n_dn[*]}]
set_output_delay -clock clk -max 10.5 $analog_controls
set_output_delay -clock clk -min 0.0 $analog_controls

# DATA and DONE
# They leave the macro through and2_0 clamps and are read at the rising edge
# after DONE rises. Half the period is left to the clamps, the wiring and the
# reading flop.
set code_outputs [get_ports {data[*] done}]
set_output_delay -clock clk -max 20.8 $code_outputs
set_output_delay -clock clk -min 0.0 $code_outputs

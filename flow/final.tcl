# worst slack at each corner, beside the flow's worst over both
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -corner $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner" [worst_slack -corner $corner -min]
}

# netlist for simulation
# 6_final.v leaves out every physical-only cell. The SPICE view keeps the taps
# and any decaps on the logic's supply, and drops only the fill, which has no
# devices.
set fill_masters {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if { [string match sky130_fd_sc_hd__fill_* [$master getName]] } {
      lappend fill_masters [$master getName]
    }
  }
}
write_verilog -remove_cells $fill_masters $::env(RESULTS_DIR)/6_final_sim.v

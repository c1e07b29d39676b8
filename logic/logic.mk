# logic: Icarus image for d_cosim, Yosys netlist and its SPICE view
logic:

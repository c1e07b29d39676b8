// trova_sar behind one input and one output vector for ngspice d_cosim
`timescale 1ns / 1ps

// d_cosim lists vector bits most significant first, so the concatenations below
// follow the port order of the trova_sar_cosim subcircuit.
module trova_sar_cosim (
  input  logic [2:0]  inputs,
  output logic [26:0] outputs
);

  trova_sar sar (
    .clk     (inputs[2]),
    .rst_n   (inputs[1]),
    .cmp     (inputs[0]),
    .sample  (outputs[26]),
    .tie     (outputs[25]),
    .cmp_clk (outputs[24]),
    .p_dn    (outputs[23:17]),
    .n_dn    (outputs[16:9]),
    .data    (outputs[8:1]),
    .done    (outputs[0])
  );

endmodule

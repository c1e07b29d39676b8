// TROVA model: trova_sar around the real-number analog core, one code per input
`timescale 1ns / 1ps

module tb_trova_model;

  localparam real PERIOD = 1000.0 / 24.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic       sample;
  logic       tie;
  logic       cmp_clk;
  logic [6:0] p_dn;
  logic [7:0] n_dn;
  logic [7:0] data;
  logic       done;
  real        vin;
  real        vref;

  trova_sar sar (.*);
  trova_analog analog (.*);

  // Inputs, one voltage a conversion
  real inputs [$];
  int  converted = 0;
  int  taken = 0;
  int  output_file;

  initial begin
    string input_path;
    string output_path;
    int    file;
    real   value;
    if (!$value$plusargs("vref=%f", vref)) $fatal(1, "no +vref=VOLTS");
    if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "no +inputs=FILE");
    if (!$value$plusargs("codes=%s", output_path)) $fatal(1, "no +codes=FILE");
    file = $fopen(input_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", input_path);
    while ($fscanf(file, "%f", value) == 1) inputs.push_back(value);
    if (!$feof(file)) $fatal(1, "%s holds something other than numbers", input_path);
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "%s holds no input", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "cannot open %s", output_path);
    vin = inputs[0];
  end

  // 24 MHz clock; the reset synchroniser lets go a little after a rising edge
  always #(PERIOD / 2.0) clk = !clk;

  initial begin
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
  end

  // The next input arrives 5 ns after each sampling instant
  always @(negedge sample) if (rst_n === 1'b1) begin
    taken++;
    if (taken < inputs.size()) vin <= #5 inputs[taken];
  end

  always @(posedge done) begin
    #1;
    $fdisplay(output_file, "%0d", data);
    converted++;
    if (converted == inputs.size()) begin
      $fclose(output_file);
      $finish;
    end
  end

  // Twenty frames past the last input without its code is a hang
  initial begin
    wait (rst_n);
    #(PERIOD * 12.0 * (inputs.size() + 20));
    $fatal(1, "%0d codes for %0d inputs", converted, inputs.size());
  end

endmodule

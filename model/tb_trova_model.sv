// TROVA model: trova_sar around the real-number analog core, on a list of inputs or a sine
`timescale 1ns / 1fs

module tb_trova_model;

  localparam real PERIOD = 1000.0 / 24.0;
  localparam real SOURCE_STEP = 1.0;
  localparam real HOLD_STEP = 5.0;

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

  // Inputs: one voltage a conversion from a list, or a sine for a number of conversions
  real inputs [$];
  bit  sine = 1'b0;
  real sine_hz;
  real sine_amplitude;
  real sine_offset;
  real sine_phase = 0.0;
  int  conversions;
  int  converted = 0;
  int  taken = 0;
  int  output_file;
  int  samples_file = 0;

  function automatic real sine_at(input realtime ns);
    return sine_offset + sine_amplitude * $sin(2.0 * 3.14159265358979 * sine_hz * ns * 1.0e-9 + sine_phase);
  endfunction

  initial begin
    string input_path;
    string output_path;
    string samples_path;
    int    file;
    real   value;
    if (!$value$plusargs("vref=%f", vref)) $fatal(1, "no +vref=VOLTS");
    if (!$value$plusargs("codes=%s", output_path)) $fatal(1, "no +codes=FILE");
    if ($value$plusargs("sine_hz=%f", sine_hz)) begin
      sine = 1'b1;
      if (!$value$plusargs("sine_amplitude=%f", sine_amplitude)) $fatal(1, "no +sine_amplitude=VOLTS");
      if (!$value$plusargs("sine_offset=%f", sine_offset)) $fatal(1, "no +sine_offset=VOLTS");
      if (!$value$plusargs("conversions=%d", conversions) || conversions < 1) $fatal(1, "no +conversions=COUNT");
      void'($value$plusargs("sine_phase=%f", sine_phase));
      if (sine_hz <= 0.0 || sine_hz > 1.0e9 / SOURCE_STEP / 20.0) $fatal(1, "sine of %g Hz", sine_hz);
      vin = sine_at(SOURCE_STEP / 2.0);
    end else begin
      if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "no +inputs=FILE or +sine_hz=HZ");
      file = $fopen(input_path, "r");
      if (file == 0) $fatal(1, "cannot open %s", input_path);
      while ($fscanf(file, "%f", value) == 1) inputs.push_back(value);
      if (!$feof(file)) $fatal(1, "%s holds something other than numbers", input_path);
      $fclose(file);
      if (inputs.size() == 0) $fatal(1, "%s holds no input", input_path);
      conversions = inputs.size();
      vin = inputs[0];
    end
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "cannot open %s", output_path);
    if ($value$plusargs("samples=%s", samples_path)) begin
      samples_file = $fopen(samples_path, "w");
      if (samples_file == 0) $fatal(1, "cannot open %s", samples_path);
      $fdisplay(samples_file, "time_ns source_v tracked_v held_v");
    end
  end

  // While TOP_P tracks, the sine is held over each step at its value in the
  // middle of the step, so that the held source lags the sine by nothing on
  // average. While it is held, only the gate's leakage reads the source.
  always @(posedge sample) if (sine)
    while (sample === 1'b1) begin
      vin = sine_at($realtime + SOURCE_STEP / 2.0);
      #(SOURCE_STEP);
    end

  always @(negedge sample) if (sine)
    while (sample !== 1'b1) begin
      #(HOLD_STEP);
      if (sample !== 1'b1) vin = sine_at($realtime);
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
    if (!sine && taken < inputs.size()) vin <= #5 inputs[taken];
    if (samples_file != 0) begin
      #0;
      $fdisplay(samples_file, "%0.4f %0.6f %0.6f %0.6f", $realtime, sine ? sine_at($realtime) : vin,
                analog.v_track, analog.v_sampled);
    end
  end

  always @(posedge done) begin
    #1;
    $fdisplay(output_file, "%0d", data);
    converted++;
    if (converted == conversions) begin
      $fclose(output_file);
      if (samples_file != 0) $fclose(samples_file);
      $finish;
    end
  end

  // Twenty frames past the last input without its code is a hang
  initial begin
    wait (rst_n);
    #(PERIOD * 12.0 * (conversions + 20));
    $fatal(1, "%0d codes for %0d inputs", converted, conversions);
  end

endmodule

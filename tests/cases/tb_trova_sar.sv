// Self-checking testbench of trova_sar with an ideal comparator and capacitor arrays
`timescale 1ns / 1ps

module tb_trova_sar;

  localparam real PERIOD = 1000.0 / 24.0;
  localparam real HALF = PERIOD / 2.0;
  localparam real QUARTER = PERIOD / 4.0;
  localparam real COMPARE_DELAY = 2.0;

  // Inputs in LSB, one frame each: codes 0, 1, 127, 128, 254, 255 and 77
  localparam int LEVELS = 7;
  real levels [LEVELS] = '{0.5, 1.5, 127.5, 128.5, 254.5, 255.5, 77.3};

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic       sample;
  logic       tie;
  logic       cmp_clk;
  logic [6:0] p_dn;
  logic [7:0] n_dn;
  logic [7:0] data;
  logic       done;

  trova_sar dut (.*);

  // Clock and reset, each noting the time of its last change first
  realtime edge_time = -1.0;
  realtime reset_time = -1.0;

  initial forever begin
    #(HALF);
    edge_time = $realtime;
    clk = ~clk;
  end

  task automatic set_reset(input logic level);
    reset_time = $realtime;
    rst_n = level;
  endtask

  // Ideal arrays and comparator, in LSB. Each top plate carries 256 units, so
  // a capacitor of weight 2^i pulled down moves its plate by 2^i LSB.
  real vin = 0.0;
  real held = 0.0;

  function automatic real pulled(input logic [7:0] controls);
    real sum = 0.0;
    for (int i = 0; i < 8; i++)
      if (controls[i]) sum += 2.0 ** i;
    return sum;
  endfunction

  always @(negedge sample) held = vin;

  always @(posedge cmp_clk) begin
    #(COMPARE_DELAY);
    cmp = (held - pulled({1'b0, p_dn})) > (256.0 - pulled(n_dn));
  end

  // Frame bookkeeping: cycle is k of ck, edges counts rising edges since release
  int cycle = 0;
  int edges = 0;
  int releases = 0;
  logic running = 1'b0;
  logic expect_valid = 1'b0;
  logic [7:0] decided = 8'd0;
  logic [7:0] expect_data = 8'd0;
  int frame_level = 0;
  int ideal_code = 0;
  int pulses = 0;
  realtime sample_rise = -1.0;

  function automatic int ideal(input real level);
    int code = $floor(level);
    if (code < 0) code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  always @(posedge clk) if (running) begin
    edges++;
    cycle = (cycle + 1) % 12;
    if (cycle == 0) begin
      if (edges >= 12) $display("frame pulses %0d", pulses);
      pulses = 0;
      if (expect_valid) expect_data = decided;
    end
  end

  always @(negedge clk) if (running) begin
    if (cycle >= 4) decided[11 - cycle] = cmp;
    if (cycle == 11) begin
      expect_valid = 1'b1;
      ideal_code = ideal(held);
    end
  end

  always @(posedge cmp_clk) if (running) pulses++;

  // Expected outputs in each half cycle
  typedef enum int {UNKNOWN, RESET, SAMPLE, TIE, CMP_CLK, DAC, DONE, DATA, TIMING, KINDS} kind_t;
  string names [KINDS] = '{"unknown", "reset", "sample", "tie", "cmp_clk", "dac", "done", "data", "timing"};
  int checks [KINDS];
  int failures [KINDS];

  task automatic judge(input kind_t kind, input logic ok);
    checks[kind]++;
    if (!ok) begin
      failures[kind]++;
      if (failures[kind] <= 5)
        $display("mismatch %s at %0.3f ns, cycle %0d, clk %b", names[kind], $realtime, cycle, clk);
    end
  endtask

  function automatic logic switched(input int i, input int k, input logic high);
    // bit i is decided at the falling edge of c(11-i); every control drops at c11 falling
    if (k == 11 && !high) return 1'b0;
    return k > 11 - i || (k == 11 - i && !high);
  endfunction

  task automatic check_outputs(input logic high);
    logic [6:0] want_p;
    logic [7:0] want_n;
    logic want_sample, want_tie, want_cmp_clk, want_done;
    int k = cycle;

    // XOR reduction rather than $isunknown, which misreads some port nets in Icarus
    judge(UNKNOWN, (^{sample, tie, cmp_clk, p_dn, n_dn, data, done}) !== 1'bx);

    if (!rst_n) begin
      judge(RESET, {sample, tie, cmp_clk, p_dn, n_dn, data, done} === '0);
      return;
    end

    want_sample = k <= 2 || (k == 3 && high) || (k == 11 && !high);
    want_tie = k <= 2 || (k == 11 && !high);
    want_cmp_clk = k >= 4 && high;
    want_n = '0;
    want_p = '0;
    want_n[7] = (k == 3 && !high) || (k >= 4 && !(k == 11 && !high));
    for (int i = 1; i < 8; i++)
      if (switched(i, k, high)) begin
        if (decided[i]) want_p[i - 1] = 1'b1;
        else            want_n[i - 1] = 1'b1;
      end
    want_done = k == 0 && expect_valid && edges >= 12;

    judge(SAMPLE, sample === want_sample);
    judge(TIE, tie === want_tie);
    judge(CMP_CLK, cmp_clk === want_cmp_clk);
    judge(DAC, p_dn === want_p && n_dn === want_n);
    judge(DONE, done === want_done);
    judge(DATA, data === expect_data);
  endtask

  always @(posedge clk) begin #(QUARTER); if (running || !rst_n) check_outputs(1'b1); end
  always @(negedge clk) begin #(QUARTER); if (running || !rst_n) check_outputs(1'b0); end

  // Every analog control changes only at its own clock edge or at reset
  function automatic logic at_edge(input logic rising);
    return $realtime == reset_time || ($realtime == edge_time && clk == rising);
  endfunction

  always @(sample) if (running) begin
    judge(TIMING, at_edge(1'b0));
    if (sample) sample_rise = $realtime == reset_time ? -1.0 : $realtime;
    else if (sample_rise >= 0.0) begin
      $display("sample high %0.3f ns", $realtime - sample_rise);
      sample_rise = -1.0;
    end
  end
  always @(tie) if (running) judge(TIMING, at_edge(tie ? 1'b0 : 1'b1));
  always @(cmp_clk) if (running) judge(TIMING, at_edge(cmp_clk));
  always @(p_dn or n_dn) if (running) judge(TIMING, at_edge(1'b0));
  always @(data or done) if (running) judge(TIMING, at_edge(1'b1));

  always @(posedge done)
    $display("done release %0d edge %0d data %0d model %0d ideal %0d",
             releases, edges, data, expect_data, ideal_code);

  // Sequences
  task automatic release_after_edge();
    @(posedge clk);
    #1.0;
    set_reset(1'b1);
    releases++;
    running = 1'b1;
    cycle = 0;
    edges = 0;
    pulses = 0;
  endtask

  task automatic release_before_edge();
    @(negedge clk);
    #(HALF - 1.0);
    set_reset(1'b1);
    releases++;
    running = 1'b1;
    cycle = 11;
    edges = -1;
    pulses = 0;
  endtask

  task automatic enter_reset();
    set_reset(1'b0);
    running = 1'b0;
    expect_valid = 1'b0;
    expect_data = 8'd0;
    sample_rise = -1.0;
  endtask

  task automatic wait_cycle(input int k, input logic falling);
    do begin
      @(posedge clk);
      #0.01;
    end while (cycle != k);
    if (falling) @(negedge clk);
  endtask

  initial begin
    enter_reset();
    vin = levels[0];
    repeat (3) @(posedge clk);

    // Power-up: one frame for each level
    release_after_edge();
    for (int f = 0; f < LEVELS; f++) begin
      vin = levels[f];
      wait_cycle(11, 1'b0);
    end
    vin = 200.5;
    wait_cycle(1, 1'b0);

    // Reset in the middle of a conversion, released after a rising edge
    wait_cycle(6, 1'b0);
    #7.0;
    enter_reset();
    vin = 33.5;
    repeat (2) @(negedge clk);
    release_after_edge();
    wait_cycle(11, 1'b0);
    vin = 222.5;
    wait_cycle(11, 1'b0);
    vin = 180.5;
    wait_cycle(2, 1'b0);

    // Reset after b0 was read but before DATA took it
    wait_cycle(11, 1'b1);
    #5.0;
    enter_reset();
    vin = 99.5;
    repeat (3) @(posedge clk);
    release_after_edge();
    wait_cycle(11, 1'b0);
    wait_cycle(2, 1'b0);

    // Reset released just before a rising edge, which then acts as c0
    #3.0;
    enter_reset();
    vin = 150.5;
    repeat (2) @(posedge clk);
    release_before_edge();
    wait_cycle(11, 1'b0);
    wait_cycle(2, 1'b0);

    for (int kind = 0; kind < KINDS; kind++)
      $display("check %s %0d %0d", names[kind], checks[kind], failures[kind]);
    $display("finished");
    $finish;
  end

endmodule

// Reset test of trova_sar: no output may be unknown in power-down or after EN rises
`timescale 1ns / 1ps

module tb_trova_reset;

  localparam realtime HALF = 20.833;
  localparam realtime PERIOD = 2.0 * HALF;
  localparam real     VREF = 1.8;
  localparam realtime SYNC_DELAY = 0.3;
  localparam realtime SETTLE = 0.1;
  localparam int      LOW_CYCLES = 6;
  localparam int      HIGH_CYCLES = 40;
  localparam int      RUNS = 2;
  localparam int      BITS = 27;
  localparam int      CYCLE_LIMIT = 400;

  logic clk = 1'b0;
  logic en;
  logic lclk;
  logic [1:0] sync;
  wire  rst_n;

  logic       cmp;
  logic       sample;
  logic       tie;
  logic       cmp_clk;
  logic [6:0] p_dn;
  logic [7:0] n_dn;
  logic [7:0] data;
  logic       done;
  real        vin = 0.37 * VREF;
  real        vref = VREF;

  always #(HALF) clk = !clk;

  // trova_aon, modelled behaviourally: CLK AND EN clocks a two-flop reset
  // synchroniser that EN low clears at once, and RST_N is its second flop
  assign lclk = clk && en;

  always @(posedge lclk or negedge en)
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  assign #(SYNC_DELAY, 0) rst_n = sync[1];

  trova_sar sar (.clk(lclk), .rst_n, .cmp, .sample, .tie, .cmp_clk, .p_dn, .n_dn, .data, .done);

  // The clamps of trova_aon sit between the logic and the analog core
  trova_analog analog (
    .vin, .vref,
    .sample(sample && rst_n),
    .tie(tie && rst_n),
    .cmp_clk(cmp_clk && rst_n),
    .p_dn(p_dn & {7{rst_n}}),
    .n_dn(n_dn & {8{rst_n}}),
    .cmp
  );

  // Every output bit of trova_sar
  wire [BITS - 1:0] outputs = {sample, tie, cmp_clk, p_dn, n_dn, data, done};

  function automatic string bit_name(input int index);
    if (index == 26) return "sample";
    if (index == 25) return "tie";
    if (index == 24) return "cmp_clk";
    if (index >= 17) return $sformatf("p_dn[%0d]", index - 17);
    if (index >= 9)  return $sformatf("n_dn[%0d]", index - 9);
    if (index >= 1)  return $sformatf("data[%0d]", index - 1);
    return "done";
  endfunction

  // We count each output bit once per run if it was x or z at any CLK edge of
  // the run's window, or at any change of the outputs inside it. A bit that was
  // never looked at counts as unknown too.
  int              run = 0;
  logic [BITS-1:0] unknown [1:RUNS];
  int              looks [1:RUNS][BITS];
  int              edges [1:RUNS];

  initial
    for (int r = 1; r <= RUNS; r++) begin
      unknown[r] = '0;
      edges[r] = 0;
      for (int i = 0; i < BITS; i++) looks[r][i] = 0;
    end

  task automatic inspect();
    for (int i = 0; i < BITS; i++) begin
      looks[run][i]++;
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!unknown[run][i]) $display("unknown %s run %0d at %0.3f ns", bit_name(i), run, $realtime);
        unknown[run][i] = 1'b1;
      end
    end
  endtask

  always @(clk) if (run > 0) begin
    #(SETTLE);
    if (run > 0) begin
      edges[run]++;
      inspect();
    end
  end

  always @(outputs) if (run > 0) inspect();

  // Frame position after release, for the drop inside a frame
  int rising = 0;

  always @(posedge lclk) rising = rst_n === 1'b1 ? rising + 1 : 0;

  initial begin
    // Run 1: EN low from power-up, raised 5 ns after a rising edge. The window
    // opens 1 ns after EN is first driven, once the reset has gone through.
    #1.0 en = 1'b0;
    #1.0 run = 1;
    repeat (LOW_CYCLES) @(posedge clk);
    #5.0 en = 1'b1;
    repeat (HIGH_CYCLES) @(posedge clk);

    // Run 2: EN dropped in c6 of a frame, raised mid-cycle in the low phase
    vin = 0.81 * VREF;
    wait (rising % 12 == 6);
    #7.0;
    run = 2;
    en = 1'b0;
    repeat (LOW_CYCLES - 2) @(posedge clk);
    #(HALF + HALF / 2.0) en = 1'b1;
    repeat (HIGH_CYCLES) @(posedge clk);
    #(SETTLE);
    run = 0;

    // Counted bit by bit: $countones of an array element misreads in Icarus
    begin
      int total;
      int count;
      total = 0;
      for (int r = 1; r <= RUNS; r++) begin
        count = 0;
        for (int i = 0; i < BITS; i++) begin
          if (looks[r][i] == 0 && !unknown[r][i]) begin
            $display("unknown %s run %0d never checked", bit_name(i), r);
            unknown[r][i] = 1'b1;
          end
          if (unknown[r][i]) count++;
        end
        $display("run %0d edges %0d unknown %0d", r, edges[r], count);
        total += count;
      end
      $display("summary unknown_outputs %0d bits %0d", total, RUNS * BITS);
    end
    $display("finished tb_trova_reset");
    $finish(0);
  end

  // A run that outlives its cycle budget stops without a summary
  int cycles = 0;

  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      $display("stopped at cycle limit %0d", CYCLE_LIMIT);
      $finish(0);
    end
  end

endmodule

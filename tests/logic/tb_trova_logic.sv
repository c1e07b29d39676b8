// Self-checking testbench of trova_sar with the real-number model of the analog core
`timescale 1ns / 1ps

module tb_trova_logic;

  // 24 MHz, with the half period rounded to the 1 ps step so that every CLK edge
  // falls on a known multiple of it
  localparam realtime HALF = 20.833;
  localparam realtime PERIOD = 2.0 * HALF;
  localparam longint HALF_PS = 20833;

  localparam real     VREF = 1.8;
  localparam realtime SYNC_DELAY = 0.3;
  localparam realtime SETTLE = 1.0;
  localparam realtime TOLERANCE = 0.01;
  localparam int      STEPS_PER_CODE = 4;
  localparam int      RANDOM_INPUTS = 400;
  localparam int      SEED = 7919;
  localparam int      CYCLE_LIMIT = 30000;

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
  real        vin = 0.0;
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

  // Check bookkeeping
  typedef enum int {SAMPLE, TIE, CMP_CLK, DAC, DONE, DATA, CODE, WINDOW, READ, TIMING, COVERAGE, KINDS} kind_t;
  string names [KINDS] = '{"sample", "tie", "cmp_clk", "dac", "done", "data", "code", "window", "read",
                           "timing", "coverage"};
  int checks [KINDS];
  int failures [KINDS];

  task automatic judge(input kind_t kind, input bit ok, input string detail = "");
    checks[kind]++;
    if (!ok) begin
      failures[kind]++;
      if (detail == "") $display("fail %s at %0.3f ns", names[kind], $realtime);
      else              $display("fail %s at %0.3f ns: %s", names[kind], $realtime, detail);
    end
  endtask

  // CLK edge at time t: 1 rising, -1 falling, 0 none
  function automatic int clock_edge(input realtime t);
    longint ps = longint'(t * 1000.0);
    if (ps <= 0 || ps % HALF_PS != 0) return 0;
    return (ps / HALF_PS) % 2 == 1 ? 1 : -1;
  endfunction

  function automatic int quantise(input real volts);
    int code = int'($floor(256.0 * volts / VREF));
    if (code < 0) code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  // Frame position. The rising edge after which the logic leaves reset is c0.
  logic       running = 1'b0;
  int         rising = 0;
  int         cycle = 0;
  realtime    release_time = -1.0;
  logic [7:0] decision = '0;
  int         frame_code = -1;
  logic       frame_ready = 1'b0;
  int         ready_code = 0;
  logic [7:0] ready_bits = '0;
  logic       done_due = 1'b0;
  logic [7:0] held_data = '0;
  int         pulses_in_cycle = 0;
  int         pulses_in_frame = 0;
  int         frames_completed = 0;
  int         dones_seen = 0;
  int         reported [256];
  event       sampled;

  always @(posedge sync[1]) release_time = $realtime + SYNC_DELAY;

  always @(posedge rst_n) begin
    running = 1'b1;
    rising = 0;
    cycle = 0;
    pulses_in_cycle = 0;
    pulses_in_frame = 0;
  end

  always @(negedge rst_n) begin
    running = 1'b0;
    frame_code = -1;
    frame_ready = 1'b0;
    done_due = 1'b0;
    held_data = '0;
  end

  always @(posedge lclk) if (running) begin
    rising++;
    cycle = rising % 12;
    pulses_in_cycle = 0;
    done_due = 1'b0;
    if (cycle == 0) begin
      pulses_in_frame = 0;
      if (frame_ready) begin
        done_due = 1'b1;
        frame_ready = 1'b0;
        frames_completed++;
      end
    end
  end

  // Decisions as the comparator latched them, and the frame's code from the
  // voltage the model holds after the sampling instant
  always @(negedge lclk) if (running) begin
    if (cycle >= 4) decision[11 - cycle] = cmp;
    if (cycle == 11 && frame_code >= 0) begin
      frame_ready = 1'b1;
      ready_code = frame_code;
      ready_bits = decision;
      judge(CMP_CLK, pulses_in_frame == 8, $sformatf("%0d CMPCLK pulses in the frame", pulses_in_frame));
    end
  end

  always @(negedge lclk) if (running && cycle == 3) begin
    #(SETTLE);
    if (running) begin
      frame_code = quantise(analog.v_sampled);
      -> sampled;
    end
  end

  always @(posedge cmp_clk) begin
    pulses_in_cycle++;
    pulses_in_frame++;
  end

  // Levels, 1 ns after every CLK edge. The read of a bit moves two flops in one
  // time step, so the losing side of the DAC may glitch for zero time in
  // simulation. We take the controls once they have settled.
  function automatic logic switched(input int bit_index, input int k, input logic high);
    if (k == 11 && !high) return 1'b0;
    return k > 11 - bit_index || (k == 11 - bit_index && !high);
  endfunction

  task automatic check_levels(input logic high);
    int k = cycle;
    logic want_sample, want_tie, want_cmp_clk, want_done;
    logic [6:0] want_p;
    logic [7:0] want_n;

    if (!running) begin
      judge(SAMPLE, sample === 1'b0);
      judge(TIE, tie === 1'b0);
      judge(CMP_CLK, cmp_clk === 1'b0);
      judge(DAC, p_dn === '0 && n_dn === '0);
      judge(DONE, done === 1'b0);
      judge(DATA, data === 8'd0, $sformatf("data %0d while in reset", data));
      return;
    end

    want_sample = k <= 2 || (k == 3 && high) || (k == 11 && !high);
    want_tie = k <= 2 || (k == 11 && !high);
    want_cmp_clk = k >= 4 && high;
    want_p = '0;
    want_n = '0;
    want_n[7] = (k == 3 && !high) || (k >= 4 && k <= 10) || (k == 11 && high);
    for (int i = 1; i < 8; i++)
      if (switched(i, k, high)) begin
        if (decision[i]) want_p[i - 1] = 1'b1;
        else             want_n[i - 1] = 1'b1;
      end
    want_done = k == 0 && done_due;

    judge(SAMPLE, sample === want_sample);
    judge(TIE, tie === want_tie);
    judge(CMP_CLK, cmp_clk === want_cmp_clk);
    judge(DAC, p_dn === want_p && n_dn === want_n,
          $sformatf("cycle %0d, p_dn %b n_dn %b, expected %b %b", k, p_dn, n_dn, want_p, want_n));
    judge(DONE, done === want_done);

    if (k == 0 && high && done_due) begin
      judge(CODE, data === 8'(ready_code), $sformatf("data %0d, ideal %0d", data, ready_code));
      judge(READ, cmp_clk === 1'b0 && pulses_in_cycle == 0 && data[0] === ready_bits[0],
            "b0 not taken from the decision of c11");
      held_data = data;
      if (!$isunknown(data)) reported[data]++;
    end else begin
      judge(DATA, data === held_data, $sformatf("data %0d, held %0d", data, held_data));
    end

    // The bit is taken as the comparator goes to reset, after one pulse in the cycle
    if (k >= 4 && !high)
      judge(READ, cmp_clk === 1'b0 && pulses_in_cycle == 1, $sformatf("cycle %0d", k));
    if (k < 4)
      judge(CMP_CLK, pulses_in_cycle == 0, $sformatf("CMPCLK pulse in cycle %0d", k));
  endtask

  always @(posedge clk) begin
    #(SETTLE);
    if (en !== 1'bx) check_levels(1'b1);
  end

  always @(negedge clk) begin
    #(SETTLE);
    if (en !== 1'bx) check_levels(1'b0);
  end

  // Event checks while the logic runs. An output moves only at its own CLK
  // edge, or (SAMPLE and TIE) rises as the logic leaves reset. We skip the
  // instants when EN falls: CLK AND EN then gives the logic one last falling
  // edge just ahead of the reset, and the levels are checked after it.
  realtime sample_rise = -1.0;
  realtime tie_fall = -1.0;
  realtime width;
  logic    first_window;

  function automatic logic near(input realtime a, input realtime b);
    return a - b < 0.0005 && b - a < 0.0005;
  endfunction

  function automatic logic enabled();
    return en === 1'b1 && rst_n === 1'b1;
  endfunction

  function automatic logic at_release();
    return near($realtime, release_time);
  endfunction

  always @(sample) if (enabled()) begin
    if (sample === 1'b1) begin
      judge(WINDOW, clock_edge($realtime) == -1 || at_release(), "SAMPLE rises off c11 falling");
      sample_rise = $realtime;
    end else begin
      width = $realtime - sample_rise;
      first_window = near(sample_rise, release_time);
      judge(WINDOW, clock_edge($realtime) == -1, "SAMPLE falls off a falling edge");
      if (first_window)
        judge(WINDOW, width > 3.5 * PERIOD - 1.0 && width <= 3.5 * PERIOD + TOLERANCE,
              $sformatf("first tracking window %0.3f ns", width));
      else
        judge(WINDOW, width > 4.0 * PERIOD - TOLERANCE && width < 4.0 * PERIOD + TOLERANCE,
              $sformatf("tracking window %0.3f ns", width));
      judge(TIE, tie === 1'b0 && $realtime - tie_fall > HALF - TOLERANCE && $realtime - tie_fall < HALF + TOLERANCE,
            $sformatf("TIE opened %0.3f ns before SAMPLE fell", $realtime - tie_fall));
    end
  end

  always @(tie) if (enabled()) begin
    if (tie === 1'b1) judge(TIMING, clock_edge($realtime) == -1 || at_release(), "TIE rises off a falling edge");
    else begin
      judge(TIMING, clock_edge($realtime) == 1, "TIE falls off a rising edge");
      tie_fall = $realtime;
    end
  end

  always @(cmp_clk) if (enabled())
    judge(TIMING, clock_edge($realtime) == (cmp_clk === 1'b1 ? 1 : -1), "CMPCLK off its edge");

  always @(p_dn or n_dn) if (enabled()) begin
    judge(DAC, (p_dn & n_dn[6:0]) === 7'd0, $sformatf("both sides, p_dn %b n_dn %b", p_dn, n_dn));
    judge(TIMING, clock_edge($realtime) == -1, "DAC controls off a falling edge");
  end

  always @(posedge n_dn[7]) if (enabled())
    judge(TIMING, sample === 1'b0 && running && cycle == 3 && clock_edge($realtime) == -1,
          "N_DN[7] rises off the sampling instant");

  always @(data or done) if (enabled())
    judge(TIMING, clock_edge($realtime) == 1, "DATA or DONE off a rising edge");

  always @(posedge done) if (rst_n === 1'b1) dones_seen++;

  // CMP moves only while the comparator evaluates, so every read sees a held decision
  always @(cmp) if (running) judge(READ, cmp_clk === 1'b1, "CMP moved while CMPCLK was low");

  // Stimulus
  task automatic convert(input real volts);
    vin = volts;
    @(sampled);
    #5.0;
  endtask

  task automatic wait_cycle(input int k, input logic falling);
    do begin
      @(posedge clk);
      #(SETTLE);
    end while (!(running && cycle == k));
    if (falling) @(negedge clk);
  endtask

  task automatic disable_for(input int cycles);
    en = 1'b0;
    repeat (cycles) @(posedge clk);
  endtask

  int seed = SEED;

  function automatic real random_input();
    real unit = real'($random(seed) & 32'h7fffffff) / 2147483648.0;
    return VREF * (-0.02 + 1.04 * unit);
  endfunction

  initial begin
    // EN low from power-up, raised 3 ns after a falling edge
    #1.0 en = 1'b0;
    repeat (6) @(posedge clk);
    @(negedge clk);
    #3.0 en = 1'b1;

    // Ramp: every code, several inputs each, and one input beyond each end
    convert(-0.5 * VREF / 256.0);
    for (int code = 0; code < 256; code++)
      for (int step = 0; step < STEPS_PER_CODE; step++)
        convert((code + (step + 0.5) / STEPS_PER_CODE) * VREF / 256.0);
    convert(256.5 * VREF / 256.0);

    // EN cut in the middle of a decision, raised again mid-cycle in the low phase.
    // Neither this input nor the one cut after b0 must ever be reported.
    convert(0.3 * VREF);
    wait_cycle(6, 1'b0);
    #6.0;
    disable_for(3);
    #(HALF + HALF / 2.0) en = 1'b1;

    for (int n = 0; n < RANDOM_INPUTS; n++) convert(random_input());

    // EN cut after b0 was read and before DATA took it, raised 1 ns before a rising edge
    convert(0.7 * VREF);
    wait_cycle(11, 1'b1);
    #5.0;
    disable_for(2);
    #(PERIOD - 1.0) en = 1'b1;
    for (int n = 0; n < 5; n++) convert(random_input());

    // EN cut while DONE is high, raised in the high phase
    wait_cycle(0, 1'b0);
    #9.0;
    disable_for(2);
    #10.0 en = 1'b1;
    for (int n = 0; n < 5; n++) convert(random_input());

    // EN low for 5 ns during tracking
    wait_cycle(1, 1'b1);
    #3.0 en = 1'b0;
    #5.0 en = 1'b1;
    for (int n = 0; n < 3; n++) convert(random_input());
    wait_cycle(1, 1'b0);

    // Totals
    judge(DONE, dones_seen == frames_completed,
          $sformatf("%0d DONE pulses for %0d completed frames", dones_seen, frames_completed));
    for (int code = 0; code < 256; code++)
      judge(COVERAGE, reported[code] >= STEPS_PER_CODE, $sformatf("code %0d reported %0d times", code, reported[code]));

    begin
      int failed;
      int made;
      failed = 0;
      made = 0;
      for (int kind = 0; kind < KINDS; kind++) begin
        $display("checks %s %0d %0d", names[kind], checks[kind], failures[kind]);
        failed += failures[kind];
        made += checks[kind];
      end
      $display("summary failures %0d checks %0d", failed, made);
    end
    $display("finished tb_trova_logic");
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

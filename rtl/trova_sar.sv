// TROVA successive-approximation control
`timescale 1ns / 1ps

// We run one 12-cycle conversion frame after another. A frame counter on the
// falling edge holds the tracking phase for four states and the eight decisions
// for the other eight, and it steps through a sequence in which exactly one bit
// changes at each edge, so every decode of it is free of function hazards. The
// comparator is read at each falling edge of c4 to c11, the DAC controls are
// decoded from the SAR register and the counter, and the finished code is moved
// into DATA at the next c0 through a latch-based clock gate.
module trova_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       sample,
  output logic       cmp_clk,
  output logic [6:0] p_dn,
  output logic [7:0] n_dn,
  output logic [7:0] data,
  output logic       done
);

  // Frame sequence. Bit 3 is high exactly while converting; the low bits walk
  // a path that visits 000 001 011 111 while tracking and every code while
  // converting.
  function automatic logic [3:0] next_phase(input logic [3:0] phase);
    case (phase)
      4'b0000: next_phase = 4'b0001;
      4'b0001: next_phase = 4'b0011;
      4'b0011: next_phase = 4'b0111;
      4'b0111: next_phase = 4'b1111;
      4'b1111: next_phase = 4'b1110;
      4'b1110: next_phase = 4'b1010;
      4'b1010: next_phase = 4'b1011;
      4'b1011: next_phase = 4'b1001;
      4'b1001: next_phase = 4'b1101;
      4'b1101: next_phase = 4'b1100;
      4'b1100: next_phase = 4'b1000;
      default: next_phase = 4'b0000;
    endcase
  endfunction

  // Number of falling edges since c11 fell
  function automatic logic [3:0] position_of(input logic [3:0] phase);
    case (phase)
      4'b0001: position_of = 4'd1;
      4'b0011: position_of = 4'd2;
      4'b0111: position_of = 4'd3;
      4'b1111: position_of = 4'd4;
      4'b1110: position_of = 4'd5;
      4'b1010: position_of = 4'd6;
      4'b1011: position_of = 4'd7;
      4'b1001: position_of = 4'd8;
      4'b1101: position_of = 4'd9;
      4'b1100: position_of = 4'd10;
      4'b1000: position_of = 4'd11;
      default: position_of = 4'd0;
    endcase
  endfunction

  logic [3:0] phase;
  logic [3:0] position;
  logic       converting;
  logic [7:0] bits;
  logic       valid;
  logic       held;
  logic       load;
  logic       load_open;
  logic       load_clk;

  assign position   = position_of(phase);
  assign converting = phase[3];

  // Frame counter
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) phase <= 4'b0000;
    else        phase <= next_phase(phase);

  // SAR register, bit i read at the falling edge of c(11-i)
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      bits <= 8'd0;
    else
      for (int i = 0; i < 8; i++)
        if (position == 4'(11 - i)) bits[i] <= cmp;

  // Set by the b0 capture, so DONE never reports a frame cut by reset
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)              valid <= 1'b0;
    else if (position == 11) valid <= 1'b1;

  // Rising-edge state: end of tracking (c3) and DONE (c0)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held <= 1'b0;
      done <= 1'b0;
    end else begin
      held <= position == 3;
      done <= valid && position == 0;
    end

  // Analog controls
  assign sample  = rst_n && !converting && !held;
  assign cmp_clk = clk && converting;

  // The decision edge of bit i changes both the counter and bits[i]. Where
  // bits[i] flips, the side that loses may pulse for the skew between the two
  // flops (tens of ps), which the DAC drivers do not follow.
  always_comb begin
    n_dn[7] = converting;
    for (int i = 1; i < 8; i++) begin
      p_dn[i - 1] = converting && position >= 4'(12 - i) && bits[i];
      n_dn[i - 1] = converting && position >= 4'(12 - i) && !bits[i];
    end
  end

  // DATA clock gate, open for the c0 rising edge only
  assign load = valid && position == 0;

  always_latch
    if (!rst_n)   load_open = 1'b0;
    else if (!clk) load_open = load;

  assign load_clk = clk && load_open;

  always_ff @(posedge load_clk or negedge rst_n)
    if (!rst_n) data <= 8'd0;
    else        data <= bits;

endmodule

// TROVA successive-approximation control
`timescale 1ns / 1ps

// We run one 12-cycle conversion frame after another: four cycles of tracking,
// then eight decisions read from the comparator at the falling edges of c4 to
// c11. TOP_N is let go at the rising edge of c3 and TOP_P at its falling edge,
// where the N array takes its first step. The frame counter is a six-bit
// Johnson counter, so one flop changes per edge and every DAC control is a
// single gate of at most three flop outputs, which keeps the analog controls
// free of decode glitches. The finished code is moved into DATA at c0 through a
// clock gate.
module trova_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       sample,
  output logic       tie,
  output logic       cmp_clk,
  output logic [6:0] p_dn,
  output logic [7:0] n_dn,
  output logic [7:0] data,
  output logic       done
);

  // Number of falling edges since c11 fell
  function automatic logic [3:0] position_of(input logic [5:0] count);
    case (count)
      6'b000001: position_of = 4'd1;
      6'b000011: position_of = 4'd2;
      6'b000111: position_of = 4'd3;
      6'b001111: position_of = 4'd4;
      6'b011111: position_of = 4'd5;
      6'b111111: position_of = 4'd6;
      6'b111110: position_of = 4'd7;
      6'b111100: position_of = 4'd8;
      6'b111000: position_of = 4'd9;
      6'b110000: position_of = 4'd10;
      6'b100000: position_of = 4'd11;
      default:   position_of = 4'd0;
    endcase
  endfunction

  logic [5:0] count;
  logic [3:0] position;
  logic       converting;
  logic [7:1] decided;
  logic [7:1] bits;
  logic       valid;
  logic       held;
  logic       load;
  logic       load_clk;

  assign position = position_of(count);

  // Frame counter
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) count <= 6'b000000;
    else        count <= {count[4:0], !count[5]};

  // SAR register, bit i read at the falling edge of c(11-i)
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      bits <= 7'd0;
    else
      for (int i = 1; i < 8; i++)
        if (position == 4'(11 - i)) bits[i] <= cmp;

  // Set by the b0 read, so DONE never reports a frame cut by reset
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)              valid <= 1'b0;
    else if (position == 11) valid <= 1'b1;

  // Rising-edge state: end of the tie (c3) and DONE (c0)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held <= 1'b0;
      done <= 1'b0;
    end else begin
      held <= position == 3;
      done <= valid && position == 0;
    end

  // Windows of the counter: converting is c3 falling to c11 falling, and
  // decided[i] runs from the read of bit i to c11 falling
  assign converting = count[3] || count[5];
  assign decided[7] = count[4] || count[5];
  assign decided[6] = count[5];
  assign decided[5] = count[5] && !count[0];
  assign decided[4] = count[5] && !count[1];
  assign decided[3] = count[5] && !count[2];
  assign decided[2] = count[5] && !count[3];
  assign decided[1] = count[5] && !count[4];

  // Analog controls
  assign sample  = rst_n && !converting;
  assign tie     = rst_n && !converting && !held;
  assign cmp_clk = clk && converting;

  // The decision edge of bit i changes both decided[i] and bits[i]. Where
  // bits[i] flips, the side that loses may pulse for the skew between the two
  // flops (tens of ps), which the DAC drivers do not follow.
  always_comb begin
    n_dn[7] = converting;
    for (int i = 1; i < 8; i++) begin
      p_dn[i - 1] = decided[i] && bits[i];
      n_dn[i - 1] = decided[i] && !bits[i];
    end
  end

  // DATA clock gate, open for the c0 rising edge only
  assign load = valid && position == 0;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 data_gate (.CLK(clk), .GATE(load), .GCLK(load_clk));
`else
  logic load_open;

  always_latch
    if (!clk) load_open = load;

  assign load_clk = clk && load_open;
`endif

  // b0 goes straight from CMP into DATA to save a flop. The comparator stays
  // in reset from c11 falling to c4, and its output latch holds the decision.
  always_ff @(posedge load_clk or negedge rst_n)
    if (!rst_n) data <= 8'd0;
    else        data <= {bits, cmp};

endmodule

// Temperature compensation of the Hall code on one shared digit multiplier.
`timescale 1ns / 1ps

module alfos_tcomp (
    input  logic               clk,    // 3.2 MHz tick clock
    input  logic               rst_n,
    input  logic               start,  // takes x and t, ignored while a run is in flight
    input  logic signed [15:0] x,      // Hall code
    input  logic signed [15:0] t,      // temperature code
    input  logic        [17:0] g0,     // 2^-16
    input  logic signed [18:0] g1,     // 2^-28 per code
    input  logic signed [19:0] g2,     // 2^-41 per code squared
    input  logic signed [15:0] t0,     // temperature code, as t
    output logic signed [15:0] y,
    output logic               valid   // one clock, y is new
);

  // Each product takes four steps, one digit of its short operand each, lowest digit first:
  // G2 (t - T0), then slope (t - T0), then gain x.
  logic               busy;
  logic [3:0]         step;
  logic [1:0]         phase;
  logic               first;
  logic               last;
  logic signed [16:0] delta;         // t - T0
  logic signed [15:0] hall;
  logic signed [29:0] multiplicand;  // 2 G2, then slope, then gain
  logic signed [34:0] acc;

  assign phase = step[3:2];
  assign first = (step[1:0] == 2'd0);
  assign last  = (step[1:0] == 2'd3);

  // DIGIT
  // The top digit is five bits with the sign, the three below are unsigned.
  logic signed [16:0] operand;
  logic signed [4:0]  digit;

  assign operand = (phase == 2'd2) ? 17'(hall) : delta;

  assign digit   = last ? operand[16:12] : {1'b0, operand[4*step[1:0] +: 4]};

  // ROUNDING
  // Each product starts from the coefficient that is added to it, plus half an LSB of the result.
  // The accumulator drops the bits that it shifts out, which rounds the sum down, so the result
  // is rounded half up. G2 is loaded doubled so that the slope, like the gain, is the low end of
  // the last sum.
  logic signed [34:0] preload;

  assign preload = (phase == 2'd0) ? 35'($signed({g1, 3'b001, 11'd0}))
                 : (phase == 2'd1) ? 35'({g0, 3'b001, 11'd0})
                 : 35'sd1 <<< 17;

  // ACCUMULATE
  logic signed [34:0] partial;
  logic signed [34:0] acc_next;

  assign partial  = multiplicand * digit;

  assign acc_next = (first ? preload : acc >>> 4) + partial;

  // RESULTS
  logic signed [25:0] slope;         // 2^-30
  logic signed [29:0] gain;          // 2^-18
  logic signed [28:0] rounded;
  logic signed [15:0] saturated;

  assign slope   = acc_next[25:0];
  assign gain    = acc_next[29:0];
  assign rounded = acc_next[34:6];

  assign saturated = (rounded[28:15] == {14{rounded[28]}}) ? rounded[15:0]
                   : rounded[28] ? -16'sd32768
                   : 16'sd32767;

  // CONTROL AND OUTPUTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      step  <= 4'd0;
      y     <= 16'sd0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (!busy) begin
        busy <= start;
        step <= 4'd0;
      end else begin
        step <= step + 4'd1;
        if (last && phase == 2'd2) begin
          busy  <= 1'b0;
          y     <= saturated;
          valid <= 1'b1;
        end
      end
    end
  end

  // DATAPATH
  // g1 and g0 are read one and five clocks after start, not with x and t, so they must stay put
  // while a run is in flight. Trim memory holds them.
  always_ff @(posedge clk) begin
    if (!busy) begin
      if (start) begin
        delta        <= t - t0;
        hall         <= x;
        multiplicand <= 30'(g2) <<< 1;
      end
    end else begin
      acc <= acc_next;
      if (last && phase == 2'd0) multiplicand <= 30'(slope);
      if (last && phase == 2'd1) multiplicand <= gain;
    end
  end

endmodule

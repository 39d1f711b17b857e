// Digital top of the readout, the phase sequencer and the temperature compensation on one clock.
`timescale 1ns / 1ps

module alfos_digital #(
    parameter int WARMUP_PERIODS = 4
) (
    input  logic               clk,       // 3.2 MHz tick clock
    input  logic               rst_n,

    // SEQUENCER
    input  logic               range_in,
    output logic               spin,
    output logic               az_cds,
    output logic               az_amp,
    output logic               sample,
    output logic               range,

    // TEMPERATURE COMPENSATION
    input  logic               start,
    input  logic signed [15:0] x,
    input  logic signed [15:0] t,
    input  logic        [17:0] g0,
    input  logic signed [18:0] g1,
    input  logic signed [19:0] g2,
    input  logic signed [15:0] t0,
    output logic signed [15:0] y,
    output logic               valid
);

  alfos_seq #(
      .WARMUP_PERIODS(WARMUP_PERIODS)
  ) sequencer (
      .clk     (clk),
      .rst_n   (rst_n),
      .range_in(range_in),
      .spin    (spin),
      .az_cds  (az_cds),
      .az_amp  (az_amp),
      .sample  (sample),
      .range   (range)
  );

  alfos_tcomp compensation (
      .clk  (clk),
      .rst_n(rst_n),
      .start(start),
      .x    (x),
      .t    (t),
      .g0   (g0),
      .g1   (g1),
      .g2   (g2),
      .t0   (t0),
      .y    (y),
      .valid(valid)
  );

endmodule

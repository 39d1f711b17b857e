// Phase sequencer of the spinning-plate readout, 16 ticks to one spin period.
`timescale 1ns / 1ps

module alfos_seq #(
    parameter int WARMUP_PERIODS = 4  // periods without a sample strobe after reset
) (
    input  logic clk,      // 3.2 MHz tick clock
    input  logic rst_n,
    output logic spin,     // orientation II
    output logic az_cds,   // CDS autozero
    output logic az_amp,   // gain-5 autozero
    output logic sample    // converter strobe, read at its falling edge
);

  logic [3:0] tick;
  logic [3:0] tick_next;
  logic [2:0] warm;        // completed periods, saturating
  logic       warm_done;

  assign tick_next = tick + 4'd1;
  assign warm_done = (warm == 3'(WARMUP_PERIODS));

  // TICK AND WARM-UP COUNTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick <= 4'd0;
      warm <= 3'd0;
    end else begin
      tick <= tick_next;
      if (tick == 4'd15 && !warm_done) warm <= warm + 3'd1;
    end
  end

  // REGISTERED PHASES
  // Both autozeros are held on in reset so that the stages start from a shorted feedback capacitor.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      spin   <= 1'b0;
      az_cds <= 1'b1;
      az_amp <= 1'b1;
      sample <= 1'b0;
    end else begin
      spin   <= tick_next[3];
      az_cds <= (tick_next >= 4'd1) && (tick_next <= 4'd5);
      az_amp <= (tick_next >= 4'd1) && (tick_next <= 4'd6);
      sample <= (tick_next == 4'd14) && warm_done;
    end
  end

endmodule

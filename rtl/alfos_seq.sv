// Phase sequencer of the spinning-plate readout, 16 ticks to one spin period.
`timescale 1ns / 1ps

module alfos_seq #(
    parameter int WARMUP_PERIODS = 4  // periods without a sample strobe after reset
) (
    input  logic clk,      // 3.2 MHz tick clock
    input  logic rst_n,
    input  logic range_in, // +/-200 mT range, asynchronous chip pin
    output logic spin,     // orientation II
    output logic az_cds,   // CDS autozero
    output logic az_amp,   // gain-5 autozero
    output logic sample,   // converter strobe, read at its falling edge
    output logic range     // gain-5 feedback bank, moves only as az_amp rises
);

  logic [3:0] tick;
  logic [3:0] tick_next;
  logic [2:0] warm;        // completed periods, saturating
  logic       warm_done;
  logic [1:0] range_sync;  // two-flop synchroniser of range_in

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

  // RANGE
  // range is taken on the edge that raises az_amp, so it changes only while the gain-5 stage
  // autozeroes and every output plate of its feedback bank sits on VCM2.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range_sync <= 2'b00;
      range      <= 1'b0;
    end else begin
      range_sync <= {range_sync[0], range_in};
      if (tick_next == 4'd1) range <= range_sync[1];
    end
  end

endmodule

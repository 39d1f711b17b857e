// Self-checking testbench of the phase sequencer, with reset tests.
`timescale 1ns / 1ps

module alfos_seq_tb;

  // PHASE TABLE
  // Bit N of each word is the level in tick N.
  localparam logic [15:0] SPIN_TICKS   = 16'b1111_1111_0000_0000;
  localparam logic [15:0] AZ_CDS_TICKS = 16'b0000_0000_0011_1110;
  localparam logic [15:0] AZ_AMP_TICKS = 16'b0000_0000_0111_1110;
  localparam logic [15:0] SAMPLE_TICKS = 16'b0100_0000_0000_0000;
  localparam int          SILENT_PERIODS = 4;       // periods without a strobe after reset
  localparam realtime     TICK_NS = 312.5;          // 3.2 MHz
  localparam int          MAX_REPORTS = 20;
  localparam realtime     NEAR_NS = 1.0;            // a range_in change this close to an edge may be taken either way

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic range_in = 1'b0;
  logic spin, az_cds, az_amp, sample, range;

  alfos_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .range_in(range_in),
      .spin(spin),
      .az_cds(az_cds),
      .az_amp(az_amp),
      .sample(sample),
      .range(range)
  );

  always #(TICK_NS / 2) clk = ~clk;

  // REFERENCE MODEL
  int      edges = 0;          // rising edges since reset was released
  bit      armed = 1'b0;       // first reset seen
  realtime last_rise = -1.0;
  realtime last_reset = -1.0;
  realtime last_range_change = -100.0;
  logic    range_taken[0:4095];  // range_in as each edge since release took it
  bit      range_near[0:4095];   // that edge saw range_in change within NEAR_NS

  always @(posedge clk) begin
    last_rise = $realtime;
    if (rst_n === 1'b1) begin
      edges = edges + 1;
      range_taken[edges] = range_in;
      range_near[edges] = ($realtime - last_range_change) < NEAR_NS;
    end
  end

  always @(range_in) begin
    last_range_change = $realtime;
    if (rst_n === 1'b1 && edges > 0 && ($realtime - last_rise) < NEAR_NS) range_near[edges] = 1'b1;
  end

  always @(negedge rst_n) begin
    last_reset = $realtime;
    armed = 1'b1;
    edges = 0;
  end

  // Until the first edge after release the outputs keep their reset values.
  function automatic logic [3:0] expected();
    int tick, period;
    if (rst_n !== 1'b1 || edges == 0) return 4'b0110;
    tick   = edges % 16;
    period = edges / 16;
    return {SPIN_TICKS[tick], AZ_CDS_TICKS[tick], AZ_AMP_TICKS[tick],
            SAMPLE_TICKS[tick] && (period >= SILENT_PERIODS)};
  endfunction

  // range is loaded on the edges that start tick 1, from range_in as the synchroniser took it two edges before.
  function automatic int range_source();
    int load;
    if (rst_n !== 1'b1 || edges == 0) return 0;
    load = edges - ((edges + 15) % 16);
    return load - 2;
  endfunction

  // CHECKER
  int failures = 0;
  int checks = 0;
  int strobes = 0;
  int unregistered = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= MAX_REPORTS) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  task automatic check(input string where);
    logic [3:0] seen, want;
    seen = {spin, az_cds, az_amp, sample};
    want = expected();
    checks = checks + 1;
    if ($isunknown(range)) begin
      fail($sformatf("%s, unknown output range %b", where, range));
    end else if (range_source() >= 1 && !range_near[range_source()] && range !== range_taken[range_source()]) begin
      fail($sformatf("%s, edge %0d, range %b, expected %b from edge %0d",
                     where, edges, range, range_taken[range_source()], range_source()));
    end else if (range_source() < 1 && range !== 1'b0) begin
      fail($sformatf("%s, edge %0d, range %b before its first load", where, edges, range));
    end
    if ($isunknown(seen)) begin
      fail($sformatf("%s, unknown output spin %b az_cds %b az_amp %b sample %b",
                     where, spin, az_cds, az_amp, sample));
    end else if (seen !== want) begin
      fail($sformatf("%s, edge %0d (tick %0d), spin/az_cds/az_amp/sample %b, expected %b",
                     where, edges, edges % 16, seen, want));
    end
    if (want[0]) strobes = strobes + 1;
  endtask

  always @(negedge clk) if (armed) check("mid-tick");

  // Every output must come from a register: it may move only on a rising clock edge or on reset.
  always @(spin or az_cds or az_amp or sample or range) begin
    if (armed && $realtime != last_rise && $realtime != last_reset)
      fail($sformatf("output moved between clock edges (spin %b az_cds %b az_amp %b sample %b range %b)",
                     spin, az_cds, az_amp, sample, range));
  end

  // range may move only on an edge that starts tick 1
  int range_moves = 0;
  always @(range) begin
    if (armed && rst_n === 1'b1) begin
      range_moves = range_moves + 1;
      if (edges % 16 != 1) fail($sformatf("range moved on edge %0d, in tick %0d", edges, edges % 16));
    end
  end

  // STIMULUS
  // Reset edges fall between a rising edge and the next falling one, so the model's edge count is never ambiguous.
  task automatic wait_ticks(input int ticks);
    repeat (ticks) @(posedge clk);
  endtask

  task automatic pulse_reset(input int hold_ticks);
    #(TICK_NS / 10) rst_n = 1'b0;
    #1 check("reset asserted");
    if (hold_ticks > 0) begin
      wait_ticks(hold_ticks / 2);
      #(TICK_NS / 3) range_in = ~range_in;
      wait_ticks(hold_ticks - hold_ticks / 2);
      #(TICK_NS / 10);
    end
    #(TICK_NS / 10) check("before release");
    rst_n = 1'b1;
    #1 check("reset released");
  endtask

  // range_in toggles once every 17.5 ticks, so its change walks through every tick of the period
  initial begin
    wait_ticks(8);
    repeat (40) begin
      #(TICK_NS / 2) range_in = ~range_in;
      wait_ticks(17);
    end
  end

  initial begin
    // outputs found without a flip-flop by the netlist check
    if (!$value$plusargs("unregistered=%d", unregistered))
      fail("the netlist check gave no count of unregistered outputs (+unregistered=N)");
    else if (unregistered > 0)
      for (int i = 0; i < unregistered; i++) fail("an output is not driven by a flip-flop");

    // first reset, outputs unknown before it
    wait_ticks(2);
    pulse_reset(3);

    // reset in the middle of the warm-up, which must start again
    wait_ticks(2 * 16 + 5);
    pulse_reset(2);

    // reset while the strobe is high, released before the next clock edge
    wait_ticks(6 * 16 + 14);
    pulse_reset(0);

    // long reset, then a long run
    wait_ticks(5 * 16 + 3);
    pulse_reset(40);
    wait_ticks(30 * 16);

    // range_in next to the clock edge, before and after it
    wait_ticks(3);
    #(TICK_NS - 0.2) range_in = ~range_in;
    wait_ticks(2 * 16);
    #0.2 range_in = ~range_in;
    wait_ticks(2 * 16);

    #(TICK_NS / 4);
    $display("checked %0d points, %0d of them with the strobe high, %0d range changes", checks, strobes, range_moves);
    if (strobes == 0) fail("no strobe was checked");
    if (range_moves < 16) fail($sformatf("only %0d range changes were checked", range_moves));
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

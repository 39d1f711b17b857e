// Self-checking testbench of the temperature compensation, with reset tests.
`timescale 1ns / 1ps

module alfos_tcomp_tb;

  localparam realtime TICK_NS = 312.5;       // 3.2 MHz
  localparam int      MAX_LATENCY = 16;      // clocks from the edge that takes start to valid
  localparam int      PERIOD_TICKS = 16;     // one result per spin period
  localparam int      MAX_VECTORS = 4096;
  localparam int      MAX_REPORTS = 20;

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               start = 1'b0;
  logic signed [15:0] x, t, t0;
  logic        [17:0] g0;
  logic signed [18:0] g1;
  logic signed [19:0] g2;
  logic signed [15:0] y;
  logic               valid;

  alfos_tcomp dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .x(x),
      .t(t),
      .g0(g0),
      .g1(g1),
      .g2(g2),
      .t0(t0),
      .y(y),
      .valid(valid)
  );

  always #(TICK_NS / 2) clk = ~clk;

  // CHECKER
  int      failures = 0;
  bit      armed = 1'b0;             // first reset seen
  realtime last_rise = -1.0;
  realtime last_reset = -1.0;
  logic signed [15:0] held = 16'sd0; // y as the last valid left it
  int      strobes = 0;              // valid pulses seen since the last count was taken
  int      unregistered = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= MAX_REPORTS) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  always @(posedge clk) last_rise = $realtime;

  always @(negedge rst_n) begin
    last_reset = $realtime;
    armed = 1'b1;
  end

  // Outputs are read mid-tick, and y may change only with valid.
  always @(negedge clk) begin
    if (armed) begin
      if ($isunknown(y) || $isunknown(valid)) begin
        fail($sformatf("unknown output y %b valid %b", y, valid));
      end else if (rst_n !== 1'b1) begin
        if (y !== 16'sd0 || valid !== 1'b0) fail($sformatf("in reset y %0d valid %b, expected 0 and 0", y, valid));
      end else if (valid) begin
        strobes = strobes + 1;
      end else if (y !== held) begin
        fail($sformatf("y moved from %0d to %0d without valid", held, y));
      end
      held = y;
    end
  end

  // Every output must come from a register: it may move only on a rising clock edge or on reset.
  always @(y or valid) begin
    if (armed && $realtime != last_rise && $realtime != last_reset)
      fail($sformatf("output moved between clock edges (y %0d valid %b)", y, valid));
  end

  // VECTORS
  int vectors[0:MAX_VECTORS-1][0:6];  // x t g0 g1 g2 t0 y
  int lines[0:MAX_VECTORS-1];
  int count = 0;

  function automatic bit fits(input int value, input int bits, input bit is_signed);
    if (is_signed) return value >= -(1 <<< (bits - 1)) && value < (1 <<< (bits - 1));
    return value >= 0 && value < (1 <<< bits);
  endfunction

  task automatic read_vectors(input string path);
    int    handle, number, fields;
    int    v[0:7];
    string line;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      fail($sformatf("can't open the vector file %s", path));
      return;
    end
    number = 0;
    while ($fgets(line, handle) != 0) begin
      number = number + 1;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      fields = $sscanf(line, "%d %d %d %d %d %d %d %d", v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7]);
      if (fields != 7) begin
        fail($sformatf("%s line %0d is not a row of 7 numbers", path, number));
      end else if (!(fits(v[0], 16, 1) && fits(v[1], 16, 1) && fits(v[2], 18, 0) && fits(v[3], 19, 1)
                     && fits(v[4], 20, 1) && fits(v[5], 16, 1) && fits(v[6], 16, 1))) begin
        fail($sformatf("%s line %0d holds a value that its port can't carry", path, number));
      end else if (count == MAX_VECTORS) begin
        fail($sformatf("%s holds more than %0d vectors", path, MAX_VECTORS));
      end else begin
        for (int column = 0; column < 7; column++) vectors[count][column] = v[column];
        lines[count] = number;
        count = count + 1;
      end
    end
    $fclose(handle);
  endtask

  // STIMULUS
  // Inputs change 1 ns after a rising edge. x and t are unknown except in the clock that takes
  // start, and the coefficients are unknown outside a run.
  int latency_min = MAX_LATENCY + 1;
  int latency_max = 0;

  task automatic wait_ticks(input int ticks);
    repeat (ticks) @(posedge clk);
    #1;
  endtask

  task automatic load(input int index);
    x  = vectors[index][0];
    t  = vectors[index][1];
    g0 = vectors[index][2];
    g1 = vectors[index][3];
    g2 = vectors[index][4];
    t0 = vectors[index][5];
  endtask

  task automatic release_inputs();
    {x, t, g0, g1, g2, t0} = 'x;
  endtask

  // start is taken on the next edge. Returns the clocks to valid, or 0 where none came.
  task automatic launch(output int latency);
    start = 1'b1;
    wait_ticks(1);
    start = 1'b0;
    x = 'x;
    t = 'x;
    strobes = 0;
    latency = 0;
    for (int clocks = 1; clocks <= MAX_LATENCY; clocks++) begin
      wait_ticks(1);
      if (valid === 1'b1) begin
        latency = clocks;
        break;
      end
    end
  endtask

  task automatic run_vector(input int index);
    int latency;
    load(index);
    launch(latency);
    if (latency == 0) begin
      fail($sformatf("vector of line %0d, no valid within %0d clocks", lines[index], MAX_LATENCY));
    end else begin
      latency_min = (latency < latency_min) ? latency : latency_min;
      latency_max = (latency > latency_max) ? latency : latency_max;
      if (y !== 16'(vectors[index][6]))
        fail($sformatf("vector of line %0d (x %0d t %0d g0 %0d g1 %0d g2 %0d t0 %0d), y %0d, expected %0d",
                       lines[index], vectors[index][0], vectors[index][1], vectors[index][2], vectors[index][3],
                       vectors[index][4], vectors[index][5], y, vectors[index][6]));
      wait_ticks(1);
      if (valid !== 1'b0) fail($sformatf("vector of line %0d, valid high for more than one clock", lines[index]));
    end
    wait_ticks(PERIOD_TICKS - latency - 2);
    release_inputs();
    if (strobes > 1) fail($sformatf("vector of line %0d, %0d valid pulses for one start", lines[index], strobes));
  endtask

  task automatic pulse_reset(input int hold_ticks);
    #(TICK_NS / 10) rst_n = 1'b0;
    wait_ticks(hold_ticks);
    #(TICK_NS / 10) rst_n = 1'b1;
  endtask

  initial begin
    string path;
    int    probe;
    int    latency;

    // outputs found without a flip-flop by the netlist check
    if (!$value$plusargs("unregistered=%d", unregistered))
      fail("the netlist check gave no count of unregistered outputs (+unregistered=N)");
    else if (unregistered > 0)
      for (int i = 0; i < unregistered; i++) fail("an output is not driven by a flip-flop");

    if (!$value$plusargs("vectors=%s", path)) path = "tests/cases/tcomp_vectors.txt";
    read_vectors(path);
    if (count == 0) fail($sformatf("no vectors in %s", path));
    release_inputs();

    // first reset, outputs unknown before it, then a quiet stretch with start low
    wait_ticks(2);
    pulse_reset(3);
    wait_ticks(2 * PERIOD_TICKS);
    if (strobes != 0) fail($sformatf("%0d valid pulses after reset without start", strobes));

    // every vector, one per spin period
    for (int index = 0; index < count; index++) run_vector(index);

    if (count > 0) begin
      // reset in the middle of a run, which must be dropped
      load(0);
      start = 1'b1;
      wait_ticks(1);
      start = 1'b0;
      x = 'x;
      t = 'x;
      wait_ticks(5);
      pulse_reset(2);
      strobes = 0;
      wait_ticks(2 * PERIOD_TICKS);
      if (strobes != 0) fail($sformatf("%0d valid pulses after a reset in the middle of a run", strobes));
      release_inputs();

      // start while a run is in flight is ignored, checked on a vector with every coefficient in use
      probe = -1;
      for (int index = 0; index < count && probe < 0; index++)
        if (vectors[index][3] != 0 && vectors[index][4] != 0 && vectors[index][0] != -32768
            && vectors[index][6] != 0 && vectors[index][6] != 32767 && vectors[index][6] != -32768) probe = index;
      if (probe < 0) begin
        fail("no vector for the test of a second start");
      end else begin
        load(probe);
        start = 1'b1;
        wait_ticks(1);
        start = 1'b0;
        strobes = 0;
        latency = 0;
        for (int clocks = 1; clocks <= 2 * PERIOD_TICKS; clocks++) begin
          if (clocks == 3) begin
            x = -vectors[probe][0];
            t = vectors[probe][1];
            start = 1'b1;
          end else begin
            x = 'x;
            t = 'x;
            start = 1'b0;
          end
          wait_ticks(1);
          if (valid === 1'b1 && latency == 0) begin
            latency = clocks;
            if (y !== 16'(vectors[probe][6]))
              fail($sformatf("a second start in a run changed y to %0d, expected %0d", y, vectors[probe][6]));
          end
        end
        if (strobes != 1 || latency != latency_max)
          fail($sformatf("a second start in a run gave %0d valid pulses, the first %0d clocks after start, expected 1 after %0d",
                         strobes, latency, latency_max));
        release_inputs();
      end
    end

    #(TICK_NS / 4);
    $display("checked %0d vectors from %s, valid %0d to %0d clocks after start", count, path, latency_min, latency_max);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

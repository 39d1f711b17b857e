// Runs the temperature compensation on a file of codes and writes each result, for the trim bench.
`timescale 1ns / 1ps

module alfos_tcomp_codes_tb;

  localparam realtime TICK_NS = 312.5;
  localparam int      MAX_LATENCY = 16;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               start = 1'b0;
  logic signed [15:0] x = '0, t = '0, t0 = '0;
  logic        [17:0] g0 = '0;
  logic signed [18:0] g1 = '0;
  logic signed [19:0] g2 = '0;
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

  task automatic wait_ticks(input int ticks);
    repeat (ticks) @(posedge clk);
    #1;
  endtask

  initial begin
    string input_path, output_path, line;
    int    source, sink, fields, clocks;
    int    v[0:5];

    if (!$value$plusargs("codes=%s", input_path) || !$value$plusargs("results=%s", output_path)) begin
      $display("ERROR: +codes=FILE and +results=FILE are needed");
      $finish(1);
    end
    source = $fopen(input_path, "r");
    sink = $fopen(output_path, "w");
    if (source == 0 || sink == 0) begin
      $display("ERROR: can't open %s or %s", input_path, output_path);
      $finish(1);
    end

    wait_ticks(3);
    rst_n = 1'b1;
    wait_ticks(2);

    // ONE RUN PER ROW
    while ($fgets(line, source) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      fields = $sscanf(line, "%d %d %d %d %d %d", v[0], v[1], v[2], v[3], v[4], v[5]);
      if (fields != 6) begin
        $display("ERROR: not a row of 6 codes: %s", line);
        $finish(1);
      end
      {x, t, g0, g1, g2, t0} = {16'(v[0]), 16'(v[1]), 18'(v[2]), 19'(v[3]), 20'(v[4]), 16'(v[5])};
      start = 1'b1;
      wait_ticks(1);
      start = 1'b0;
      clocks = 0;
      while (valid !== 1'b1 && clocks < MAX_LATENCY) begin
        wait_ticks(1);
        clocks = clocks + 1;
      end
      if (valid !== 1'b1) begin
        $display("ERROR: no valid within %0d clocks for x %0d t %0d", MAX_LATENCY, v[0], v[1]);
        $finish(1);
      end
      $fdisplay(sink, "%0d", y);
      wait_ticks(2);
    end

    $fclose(source);
    $fclose(sink);
    $finish(0);
  end

endmodule

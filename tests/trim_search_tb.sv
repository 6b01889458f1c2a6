// trim_search testbench

`timescale 1ns/1ps

module trim_search_tb;

  localparam real CLK_PERIOD  = 40.0;
  localparam real PULSE_WIDTH = 4.0;
  localparam int  TIMEOUT_CYCLES = 1200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       count_en = 1'b0;
  logic       pixel_event = 1'b0;
  logic       test_event = 1'b0;
  logic       event_in;
  logic [4:0] code;
  logic       done;
  logic [8:0] count;

  // model the pixel
  bit  light = 1'b0;
  real t_fixed = 3.0;
  real k_factor = 890.0;

  int    failures = 0;
  string misses[$];

  assign event_in = pixel_event | test_event;

  trim_search dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .\event   (event_in),
    .count_en (count_en),
    .host_we  (1'b0),
    .host_code(5'd0),
    .code     (code),
    .done     (done),
    .count    (count)
  );

  always #(CLK_PERIOD / 2.0) clk = ~clk;

  function automatic real dead_time(input real fixed, input real k, input int trim);
    return fixed + k / (14.0 + trim);
  endfunction

  // Fire again as soon as the pixel re-arms, with the dead time of the code in force.
  always begin
    if (!light) begin
      pixel_event = 1'b0;
      @(posedge light);
    end else begin
      #(dead_time(t_fixed, k_factor, code) - PULSE_WIDTH);
      if (light) begin
        pixel_event = 1'b1;
        #(PULSE_WIDTH);
        pixel_event = 1'b0;
      end
    end
  end

  // record the window timing
  // Each count update is taken from the clear that is raised on the same clock edge.
  bit      recording = 1'b0;
  realtime search_origin;
  realtime gate_open[$];
  realtime gate_close[$];
  realtime count_update[$];
  int      window_events = 0;
  int      events_seen[$];
  int      counts_read[$];

  always @(posedge dut.gate)
    if (recording) gate_open.push_back($realtime);
  always @(negedge dut.gate)
    if (recording) gate_close.push_back($realtime);
  always @(posedge dut.clear)
    if (recording) begin
      count_update.push_back($realtime);
      #1 counts_read.push_back(count);
    end
  always @(posedge event_in)
    if (recording && dut.gate) window_events++;
  always @(negedge dut.gate)
    if (recording) begin
      events_seen.push_back(window_events);
      window_events = 0;
    end
  always @(posedge clk)
    if (recording && dut.start_rise) search_origin = $realtime;

  // record the count-mode gate
  int      enable_cycles = 0;
  realtime gate_rise;
  realtime gate_width = 0.0;

  always @(posedge clk)
    if (count_en) enable_cycles++;
  always @(posedge dut.gate)
    gate_rise = $realtime;
  always @(negedge dut.gate)
    gate_width = $realtime - gate_rise;

  task automatic check(input string name, input bit pass, input string detail);
    if (pass) begin
      $display("PASS  %-34s %s", name, detail);
    end else begin
      $display("FAIL  %-34s %s", name, detail);
      failures++;
    end
  endtask

  // Test bit by bit because Icarus 13 gives wrong answers for $isunknown on a concatenation.
  function automatic int unknown_outputs();
    logic [14:0] outputs;
    int          unknown = 0;
    outputs = {code, done, count};
    for (int i = 0; i < 15; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    return unknown;
  endfunction

  function automatic int nearest_code(input real fixed, input real k);
    int  best = 0;
    real best_error = 1.0e9;
    for (int trim = 0; trim < 32; trim++) begin
      real error = dead_time(fixed, k, trim) - 40.0;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = trim;
      end
    end
    return best;
  endfunction

  task automatic apply_reset();
    rst_n = 1'b0;
    #(3.3 * CLK_PERIOD);
    rst_n = 1'b1;
    #(2.0 * CLK_PERIOD);
  endtask

  task automatic pulse_start(input real offset);
    #(offset);
    start = 1'b1;
    #(3.0 * CLK_PERIOD);
    start = 1'b0;
  endtask

  task automatic wait_done(output bit finished, output int cycles);
    cycles = 0;
    while (!done && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    finished = done;
  endtask

  task automatic run_search(input string name, input real fixed, input real k, input real offset);
    bit    finished;
    int    cycles;
    int    expected;
    string detail;

    t_fixed  = fixed;
    k_factor = k;
    expected = nearest_code(fixed, k);
    light    = 1'b1;
    #(offset);

    pulse_start(17.3);
    @(negedge clk);
    check({name, " done falls on start"}, !done, $sformatf("done = %0d", done));

    wait_done(finished, cycles);
    #(CLK_PERIOD);
    detail = $sformatf("t_fixed = %0.1f ns, K = %0.0f, expected code %0d (%0.2f ns), got %0d (%0.2f ns), count = %0d",
                       fixed, k, expected, dead_time(fixed, k, expected), code, dead_time(fixed, k, code), count);
    if (!finished)
      detail = {detail, ", no done"};
    check({name, " search"}, finished && code === 5'(expected), detail);
    if (!(finished && code === 5'(expected)))
      misses.push_back(name);
    light = 1'b0;
    #(4.0 * CLK_PERIOD);
  endtask

  task automatic send_pulses(input int pulses, input real spacing);
    repeat (pulses) begin
      test_event = 1'b1;
      #(PULSE_WIDTH);
      test_event = 1'b0;
      #(spacing - PULSE_WIDTH);
    end
  endtask

  task automatic run_count(input string name, input int pulses, input real spacing, input int expected);
    int gate_cycles;

    enable_cycles = 0;
    count_en = 1'b1;
    #(10.0 * CLK_PERIOD + 7.1);
    send_pulses(pulses, spacing);
    #(4.0 * CLK_PERIOD);
    count_en = 1'b0;
    #(10.0 * CLK_PERIOD);
    check(name, count === 9'(expected),
          $sformatf("%0d pulses at %0.1f ns, expected %0d, got %0d", pulses, spacing, expected, count));
    gate_cycles = $rtoi(gate_width / CLK_PERIOD + 0.5);
    check({name, " gate"}, gate_cycles == enable_cycles,
          $sformatf("count_en seen on %0d edges, gate open %0d cycles", enable_cycles, gate_cycles));
  endtask

  initial begin
    string names[$];
    real   fixed_list[$];
    real   k_list[$];
    int    unknown_after_reset;

    if ($test$plusargs("vcd")) begin
      $dumpfile("trim_search_tb.vcd");
      $dumpvars(0, trim_search_tb);
    end

    // check reset
    $display("reset");
    #(1.7 * CLK_PERIOD);
    check("outputs known in reset", unknown_outputs() == 0,
          $sformatf("code = %b, done = %b, count = %b", code, done, count));
    apply_reset();
    unknown_after_reset = unknown_outputs();
    check("outputs known after reset", unknown_after_reset == 0,
          $sformatf("code = %b, done = %b, count = %b", code, done, count));
    check("outputs zero after reset", code === 5'd0 && done === 1'b0 && count === 9'd0,
          $sformatf("code = %0d, done = %0d, count = %0d", code, done, count));

    // check the window timing
    $display("window timing");
    recording = 1'b1;
    run_search("timing case", 3.0, 890.0, 0.0);
    recording = 1'b0;
    check("six windows", gate_open.size() == 6 && gate_close.size() == 6 && count_update.size() == 6,
          $sformatf("%0d opened, %0d closed, %0d reads", gate_open.size(), gate_close.size(), count_update.size()));
    for (int w = 0; w < gate_open.size() && w < gate_close.size() && w < count_update.size(); w++) begin
      int open_cycle;
      int close_cycle;
      int read_cycle;
      open_cycle  = $rtoi((gate_open[w] - search_origin) / CLK_PERIOD + 0.5);
      close_cycle = $rtoi((gate_close[w] - search_origin) / CLK_PERIOD + 0.5);
      read_cycle  = $rtoi((count_update[w] - search_origin) / CLK_PERIOD + 0.5);
      check($sformatf("window %0d timing", w + 1),
            open_cycle == 139 * w + 8 && close_cycle == 139 * w + 136 && read_cycle == 139 * w + 139,
            $sformatf("gate open at %0d, closed at %0d, count at %0d cycles", open_cycle, close_cycle, read_cycle));
    end
    for (int w = 0; w < events_seen.size() && w < counts_read.size(); w++)
      check($sformatf("window %0d count", w + 1), counts_read[w] == events_seen[w],
            $sformatf("%0d events under the gate, count = %0d", events_seen[w], counts_read[w]));

    // run the search cases
    $display("search");
    names      = '{"case 1", "case 2", "case 3", "case 4", "case 5", "case 6", "case 7"};
    fixed_list = '{3.0, 3.0, 3.0, 2.0, 4.0, 3.0, 2.0};
    k_list     = '{890.0, 798.0, 990.0, 620.0, 1100.0, 1800.0, 400.0};
    foreach (names[i])
      run_search(names[i], fixed_list[i], k_list[i], 11.0 * i + 0.9);

    $display("search after reset");
    apply_reset();
    run_search("case 2 from reset", 3.0, 798.0, 5.5);

    // check count mode
    $display("count mode");
    run_count("count 32 at 50 ns", 32, 50.0, 32);
    run_count("count 1", 1, 50.0, 1);
    run_count("count 0", 0, 50.0, 0);
    run_count("count 200 at 21.3 ns", 200, 21.3, 200);
    run_count("count saturates at 511", 600, 20.0, 511);
    run_count("count 32 after saturation", 32, 50.0, 32);
    check("code held in count mode", code === 5'd8 && done === 1'b1,
          $sformatf("code = %0d, done = %0d", code, done));

    foreach (misses[i])
      $display("missed: %s", misses[i]);
    $display("unknown_outputs = %0d", unknown_after_reset);
    $display("failures = %0d", failures);

    // Stop on a failure so that vvp -N exits with status 1.
    if (failures != 0)
      $stop;
    $finish;
  end

endmodule

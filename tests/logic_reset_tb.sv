// Trim logic reset test

`timescale 1ns/1ps

module logic_reset_tb;

  localparam real CLK_PERIOD     = 40.0;
  localparam int  PHASE_CYCLES   = 6;
  localparam int  RELEASE_CYCLES = 40;
  localparam int  LIMIT_CYCLES   = 200;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       event_in;
  logic       count_en;
  logic       host_we;
  logic [4:0] host_code;
  logic [4:0] code;
  logic       done;
  logic [8:0] count;

  logic [14:0] found_unknown = '0;
  bit          clock_on = 1'b0;

  trim_search dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .\event   (event_in),
    .count_en (count_en),
    .host_we  (host_we),
    .host_code(host_code),
    .code     (code),
    .done     (done),
    .count    (count)
  );

  always #(CLK_PERIOD / 2.0)
    if (clock_on)
      clk = ~clk;

  // stop a test that never ends
  // The limit is in clock periods of simulated time because the clock is stopped at first.
  initial begin
    #(LIMIT_CYCLES * CLK_PERIOD);
    $display("logic_reset_tb: stopped at the limit of %0d clock periods", LIMIT_CYCLES);
    $fatal(1);
  end

  // Test bit by bit because Icarus 13 gives wrong answers for $isunknown on a concatenation.
  function automatic int sample();
    logic [14:0] outputs;
    int          unknown = 0;
    outputs = {code, done, count};
    for (int i = 0; i < 15; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        found_unknown[i] = 1'b1;
        unknown++;
      end
    return unknown;
  endfunction

  task automatic report(input string phase, input int samples, input int unknown_samples);
    $display("%s: %0d of %0d samples with unknown outputs, last code %b, done %b, count %b", phase,
             unknown_samples, samples, code, done, count);
  endtask

  task automatic sample_cycles(input string phase, input int cycles);
    int unknown_samples = 0;
    repeat (cycles) begin
      @(negedge clk);
      if (sample() != 0)
        unknown_samples++;
    end
    report(phase, cycles, unknown_samples);
  endtask

  initial begin
    int unknown;

    // hold reset with the clock and every input unknown
    clk       = 1'bx;
    rst_n     = 1'bx;
    start     = 1'bx;
    event_in  = 1'bx;
    count_en  = 1'bx;
    host_we   = 1'bx;
    host_code = 5'bx;
    #1.0;
    rst_n = 1'b0;
    #(2.0 * CLK_PERIOD);
    report("reset, clock and inputs unknown", 1, sample() != 0);

    // run the clock with the inputs still unknown
    clk      = 1'b0;
    clock_on = 1'b1;
    sample_cycles("reset, clock running, inputs unknown", PHASE_CYCLES);

    // bring the inputs low, away from the clock edges
    #7.0;
    start     = 1'b0;
    event_in  = 1'b0;
    count_en  = 1'b0;
    host_we   = 1'b0;
    host_code = 5'd0;
    sample_cycles("reset, clock running, inputs low", PHASE_CYCLES);

    // release reset with known inputs, then start a search with events coming
    #7.0;
    rst_n = 1'b1;
    sample_cycles("released, inputs low", PHASE_CYCLES);
    #7.0;
    start = 1'b1;
    fork
      repeat (RELEASE_CYCLES) begin
        event_in = 1'b1;
        #4.0;
        event_in = 1'b0;
        #33.0;
      end
    join_none
    sample_cycles("released, search started", RELEASE_CYCLES);

    unknown = 0;
    for (int i = 0; i < 15; i++)
      unknown += found_unknown[i];
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule

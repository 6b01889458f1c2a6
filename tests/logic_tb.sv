// Trim logic bench around the pixel model

`timescale 1ns/1ps

module logic_tb;

  import pixel_model_pkg::*;

  localparam real CLK_PERIOD    = 40.0;
  localparam real WINDOW_NS     = 5120.0;
  localparam int  SETTLE_CYCLES = 8;
  localparam int  WINDOW_CYCLES = 128;
  localparam int  READ_CYCLES   = 3;
  localparam int  STEP_CYCLES   = SETTLE_CYCLES + WINDOW_CYCLES + READ_CYCLES;
  localparam int  TARGET_COUNT  = 128;
  localparam int  FULL_COUNT    = 511;
  localparam int  START_CYCLES  = 8;
  localparam int  HOLD_CYCLES   = 900;
  localparam int  LIMIT_CYCLES  = 60000;

  // trim_search's state_t, in its declared order
  localparam logic [2:0] IDLE       = 3'd0;
  localparam logic [2:0] SETTLE     = 3'd1;
  localparam logic [2:0] WINDOW     = 3'd2;
  localparam logic [2:0] READ       = 3'd3;
  localparam logic [2:0] COUNT_ARM  = 3'd4;
  localparam logic [2:0] COUNT      = 3'd5;
  localparam logic [2:0] COUNT_READ = 3'd6;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       count_en = 1'b0;
  logic       host_we = 1'b0;
  logic [4:0] host_code = 5'd0;
  logic       photon = 1'b0;
  logic       saturate = 1'b0;
  logic       pixel_event;
  logic       avalanche;
  logic       quenched;
  logic       armed;
  logic [4:0] code;
  logic       done;
  logic [8:0] count;

  // model values at tt
  real t_fixed_ns = 4.2;
  real k_ns       = 815.0;
  real n_base     = 13.0;
  real trigger_ns = 0.36;
  real quench_ns  = 0.55;
  real path_ns    = 1.0;
  real width_ns   = 4.5;

  int failures = 0;

  pixel_model pixel (
    .t_fixed_ns(t_fixed_ns),
    .k_ns      (k_ns),
    .n_base    (n_base),
    .trigger_ns(trigger_ns),
    .quench_ns (quench_ns),
    .path_ns   (path_ns),
    .width_ns  (width_ns),
    .code      (code),
    .photon    (photon),
    .saturate  (saturate),
    .avalanche (avalanche),
    .quenched  (quenched),
    .\event    (pixel_event),
    .armed     (armed)
  );

  trim_search dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .\event   (pixel_event),
    .count_en (count_en),
    .host_we  (host_we),
    .host_code(host_code),
    .code     (code),
    .done     (done),
    .count    (count)
  );

  always #(CLK_PERIOD / 2.0) clk = ~clk;

  // count clock edges
  // Each record is made in the active region of a rising edge, before the logic's
  // nonblocking updates of that edge, so it sees what the logic acts on there.
  int cycle = 0;
  int starts = 0;
  int start_cycle = 0;
  int enable_cycles = 0;

  always @(posedge clk) begin
    cycle++;
    if (dut.start_rise === 1'b1) begin
      starts++;
      start_cycle = cycle;
    end
    if (count_en === 1'b1)
      enable_cycles++;
  end

  // record every gate opening
  // Events are counted on the same edge and with the same gate value that the counter
  // sees, so an event that lands on a gate edge is judged exactly as the logic judges it.
  int gate_open_cycle = 0;
  int gate_events = 0;
  int gate_code = 0;
  bit gate_code_moved = 1'b0;
  int window_open[$];
  int window_close[$];
  int window_events[$];
  int window_code[$];
  bit window_code_moved[$];

  always @(posedge dut.gate) begin
    gate_open_cycle = cycle;
    gate_events     = 0;
    gate_code       = code;
    gate_code_moved = 1'b0;
  end

  always @(posedge pixel_event)
    if (dut.gate === 1'b1)
      gate_events++;

  always @(code)
    if (dut.gate === 1'b1)
      gate_code_moved = 1'b1;

  always @(negedge dut.gate) begin
    window_open.push_back(gate_open_cycle);
    window_close.push_back(cycle);
    window_events.push_back(gate_events);
    window_code.push_back(gate_code);
    window_code_moved.push_back(gate_code_moved);
  end

  // stop a bench that never ends
  initial begin
    repeat (LIMIT_CYCLES) @(posedge clk);
    $display("logic_tb: stopped at the limit of %0d clock cycles", LIMIT_CYCLES);
    $fatal(1);
  end

  // Icarus pads a string picked by ?: to the longer choice, so strings are chosen with if.
  task automatic check(input string name, input bit pass, input string detail);
    if (pass) begin
      $display("PASS  %-46s  %s", name, detail);
    end else begin
      $display("FAIL  %-46s  %s", name, detail);
      failures++;
    end
  endtask

  function automatic string pick(input bit choice, input string yes, input string no);
    if (choice)
      return yes;
    return no;
  endfunction

  // Test bit by bit because Icarus 13 gives wrong answers for $isunknown on a concatenation.
  function automatic int unknown_outputs();
    logic [14:0] outputs;
    int          unknown = 0;
    outputs = {code, done, count};
    for (int i = 0; i < 15; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown++;
    return unknown;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int distance(input int value);
    return value < TARGET_COUNT ? TARGET_COUNT - value : value - TARGET_COUNT;
  endfunction

  function automatic real dead_ns(input int trim);
    return dead_time_ns(t_fixed_ns, k_ns, n_base, trim);
  endfunction

  function automatic real saturated_count(input int trim);
    return WINDOW_NS / (dead_ns(trim) + trigger_ns);
  endfunction

  function automatic int nearest_code();
    int best = 0;
    for (int trim = 1; trim < 32; trim++)
      if (magnitude(dead_ns(trim) - 40.0) < magnitude(dead_ns(best) - 40.0))
        best = trim;
    return best;
  endfunction

  function automatic string outputs_text();
    return $sformatf("code %b, done %b, count %b", code, done, count);
  endfunction

  // Drive inputs 27 ns after a rising edge, well clear of both clock edges.
  task automatic mid_cycle();
    @(negedge clk);
    #7.0;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  task automatic wait_for_state(input logic [2:0] state, input int after_cycle, output bit found);
    found = 1'b0;
    while (!found && cycle < after_cycle + STEP_CYCLES) begin
      @(negedge clk);
      found = cycle >= after_cycle && dut.state === state;
    end
  endtask

  task automatic send_photons(input int photons, input real spacing);
    repeat (photons) begin
      photon = 1'b1;
      #2.0;
      photon = 1'b0;
      #(spacing - 2.0);
    end
  endtask

  task automatic write_code(input logic [4:0] value);
    mid_cycle();
    host_we   = 1'b1;
    host_code = value;
    mid_cycle();
    host_we   = 1'b0;
  endtask

  // Raise start and return the edge that starts the search.
  task automatic launch(input string name, output int origin, output bit started);
    int earlier;
    int waited = 0;
    earlier = starts;
    mid_cycle();
    start = 1'b1;
    while (starts == earlier && waited < START_CYCLES) begin
      @(negedge clk);
      waited++;
    end
    started = starts != earlier;
    origin  = start_cycle;
    @(negedge clk);
    check({name, " start"}, started && code === 5'd16 && done === 1'b0,
          pick(started, $sformatf("search started %0d cycles after start rose, %s", waited, outputs_text()),
               $sformatf("no start seen within %0d cycles", START_CYCLES)));
    #7.0;
    start = 1'b0;
  endtask

  // follow one search window by window
  // Each window's count must equal the events under the gate, and the code after it must
  // be the one that the search rule gives for that count.
  task automatic follow_search(input string name, input int origin, output int chosen, output bit finished);
    int    index;
    int    trial = 16;
    int    trial_bit = 16;
    int    base = 0;
    int    lower_count = 0;
    int    upper_count = 0;
    bit    measured_lower = 1'b0;
    int    expected;
    bit    expected_done;
    int    read_count;
    int    read_code;
    bit    read_done;
    string rule;

    finished = 1'b0;
    chosen   = code;
    index    = window_open.size();
    while (index < window_open.size() && window_open[index] <= origin)
      index++;

    for (int window = 1; window <= 6; window++) begin
      int waited = 0;
      int opened;
      int closed;
      int events;

      // wait for the gate to close
      while (window_open.size() <= index && waited < STEP_CYCLES + 20) begin
        @(negedge clk);
        waited++;
      end
      if (window_open.size() <= index) begin
        check($sformatf("%s window %0d", name, window), 1'b0, $sformatf("no gate closed within %0d cycles", waited));
        return;
      end
      opened = window_open[index] - origin;
      closed = window_close[index] - origin;
      events = window_events[index];
      check($sformatf("%s window %0d timing", name, window),
            opened == (window - 1) * STEP_CYCLES + SETTLE_CYCLES && closed == opened + WINDOW_CYCLES
              && window_code[index] == trial && !window_code_moved[index],
            $sformatf("gate open at cycle %0d, closed at %0d, code %0d held %s, expected %0d to %0d at code %0d",
                      opened, closed, window_code[index], pick(window_code_moved[index], "no", "yes"),
                      (window - 1) * STEP_CYCLES + SETTLE_CYCLES,
                      (window - 1) * STEP_CYCLES + SETTLE_CYCLES + WINDOW_CYCLES, trial));

      // read the count
      while (cycle < window_close[index] + READ_CYCLES)
        @(negedge clk);
      index++;
      read_count = count;
      read_code  = code;
      read_done  = done;
      check($sformatf("%s window %0d count", name, window), count !== 9'bx && read_count == events,
            $sformatf("count %0d, %0d events under the gate", read_count, events));

      // decide the trial bit
      if (window <= 5) begin
        bit keep;
        keep = read_count < TARGET_COUNT;
        base = keep ? trial : trial & ~trial_bit;
        rule = $sformatf("trial code %0d, count %0d, bit %0d %s", trial, read_count, 5 - window,
                         pick(keep, "kept", "dropped"));
        expected_done = 1'b0;
        if (window < 5) begin
          expected = base | (trial_bit >> 1);
        end else begin
          measured_lower = keep;
          if (keep)
            lower_count = read_count;
          else
            upper_count = read_count;
          expected      = keep ? base + 1 : base;
          expected_done = keep && base == 31;
          if (expected_done)
            expected = 31;
        end
      end else begin
        if (measured_lower)
          upper_count = read_count;
        else
          lower_count = read_count;
        expected      = distance(upper_count) < distance(lower_count) ? base + 1 : base;
        expected_done = 1'b1;
        rule = $sformatf("code %0d count %0d, code %0d count %0d", base, lower_count, base + 1, upper_count);
      end
      check($sformatf("%s window %0d decision", name, window),
            read_code == expected && read_done === expected_done,
            $sformatf("%s, expected code %0d done %0d, got code %0d done %b", rule, expected, expected_done,
                      read_code, read_done));

      chosen    = read_code;
      trial     = read_code;
      trial_bit = trial_bit >> 1;
      if (expected_done || read_done === 1'b1) begin
        finished = read_done === 1'b1;
        return;
      end
    end
    check({name, " done"}, 1'b0, "no done after six windows");
  endtask

  // judge the chosen code against the model
  task automatic judge_code(input string name, input int chosen, input bit finished);
    int  near;
    real chosen_error;
    real near_error;
    near         = nearest_code();
    chosen_error = magnitude(saturated_count(chosen) - TARGET_COUNT);
    near_error   = magnitude(saturated_count(near) - TARGET_COUNT);
    check({name, " code"}, finished && chosen_error <= near_error + 1.0,
          $sformatf("t_fixed %0.3f ns, K %0.2f ns, code %0d (%0.2f ns, %0.2f counts), nearest 40 ns code %0d (%0.2f ns, %0.2f counts)%s",
                    t_fixed_ns, k_ns, chosen, dead_ns(chosen), saturated_count(chosen), near, dead_ns(near),
                    saturated_count(near), pick(finished, "", ", unfinished")));
  endtask

  task automatic run_search(input string name);
    int origin;
    bit started;
    int chosen;
    bit finished;
    launch(name, origin, started);
    if (!started)
      return;
    follow_search(name, origin, chosen, finished);
    judge_code(name, chosen, finished);
  endtask

  task automatic set_model(input real t_fixed, input real k);
    t_fixed_ns = t_fixed;
    k_ns       = k;
  endtask

  task automatic set_light(input bit on);
    saturate = on;
    // let the model finish a cycle that is under way
    #(2.0 * dead_ns(0));
  endtask

  // hold the code after a host write
  task automatic watch_code(input string name, input logic [4:0] value, input int cycles);
    int moves = 0;
    int raised = 0;
    int windows;
    windows = window_open.size();
    repeat (cycles) begin
      @(negedge clk);
      if (code !== value)
        moves++;
      if (done !== 1'b0)
        raised++;
    end
    check({name, " holds"}, moves == 0 && raised == 0 && window_open.size() == windows && dut.gate === 1'b0,
          $sformatf("over %0d cycles: code off %0d on cycles, done high on %0d, %0d gates opened", cycles, moves,
                    raised, window_open.size() - windows));
  endtask

  task automatic host_write(input string name, input logic [4:0] value);
    mid_cycle();
    check({name, " before the edge"}, code !== value, $sformatf("code %0d, writing %0d", code, value));
    host_we   = 1'b1;
    host_code = value;
    @(negedge clk);
    host_we = 1'b0;
    check({name, " in force"}, code === value && done === 1'b0,
          $sformatf("wrote %0d, next clock %s", value, outputs_text()));
  endtask

  task automatic host_during_search(input string name, input logic [2:0] state, input int window,
                                    input logic [4:0] value);
    int origin;
    bit started;
    bit found;
    launch(name, origin, started);
    wait_for_state(state, origin + (window - 1) * STEP_CYCLES + 2, found);
    if (!found) begin
      check({name, " reached"}, 1'b0, $sformatf("state %0d not seen in window %0d", state, window));
      return;
    end
    host_write(name, value);
    watch_code(name, value, HOLD_CYCLES);
    run_search({name, " then search"});
  endtask

  task automatic restart(input string name, input int window, input int offset);
    int origin;
    int second;
    bit started;
    int chosen;
    bit finished;
    launch({name, " first"}, origin, started);
    while (cycle < origin + (window - 1) * STEP_CYCLES + offset)
      @(negedge clk);
    launch(name, second, started);
    if (!started)
      return;
    follow_search(name, second, chosen, finished);
    judge_code(name, chosen, finished);
    check({name, " six windows"}, finished && start_cycle == second && cycle - second == 6 * STEP_CYCLES,
          $sformatf("done %0d cycles after the second start, expected %0d", cycle - second, 6 * STEP_CYCLES));
  endtask

  task automatic run_count(input string name, input int photons, input real spacing);
    int expected;
    int windows;
    int gate_cycles;
    expected      = photons < FULL_COUNT ? photons : FULL_COUNT;
    windows       = window_open.size();
    enable_cycles = 0;
    mid_cycle();
    count_en = 1'b1;
    wait_cycles(6);
    #3.1;
    send_photons(photons, spacing);
    wait_cycles(3);
    mid_cycle();
    count_en = 1'b0;
    wait_cycles(8);
    if (window_open.size() != windows + 1) begin
      check(name, 1'b0, $sformatf("%0d gates opened, expected one", window_open.size() - windows));
      return;
    end
    gate_cycles = window_close[windows] - window_open[windows];
    check(name, count === 9'(expected) && window_events[windows] == photons,
          $sformatf("%0d photons, %0d events under the gate, count %0d, expected %0d", photons,
                    window_events[windows], count, expected));
    check({name, " gate"}, gate_cycles == enable_cycles,
          $sformatf("count_en seen on %0d edges, gate open %0d cycles", enable_cycles, gate_cycles));
  endtask

  task automatic count_with_write(input string name, input logic [4:0] value);
    int windows;
    windows = window_open.size();
    mid_cycle();
    count_en = 1'b1;
    wait_cycles(6);
    #3.1;
    send_photons(20, 97.3);
    host_write(name, value);
    #11.3;
    send_photons(20, 97.3);
    wait_cycles(3);
    mid_cycle();
    count_en = 1'b0;
    wait_cycles(8);
    check({name, " count"}, window_open.size() == windows + 1 && count === 9'd40 && code === value,
          $sformatf("%0d gates opened, count %0d, expected 40, %s", window_open.size() - windows, count,
                    outputs_text()));
  endtask

  // start a search while count mode is on
  task automatic start_in_count(input string name);
    bit found;
    mid_cycle();
    count_en = 1'b1;
    wait_for_state(COUNT, cycle, found);
    if (!found) begin
      check({name, " reached"}, 1'b0, "count mode not seen");
      return;
    end
    run_search(name);
    mid_cycle();
    count_en = 1'b0;
    wait_cycles(8);
  endtask

  // raise start so that its synchronised edge meets a host write on the same clock edge
  task automatic start_with_write(input string name, input logic [4:0] value);
    int earlier;
    int chosen;
    bit finished;
    earlier = starts;
    mid_cycle();
    start = 1'b1;
    wait (dut.start_rise === 1'b1);
    @(negedge clk);
    host_we   = 1'b1;
    host_code = value;
    @(negedge clk);
    host_we = 1'b0;
    check({name, " start"}, starts == earlier + 1 && code === 5'd16 && done === 1'b0,
          $sformatf("%0d start edges seen, %s", starts - earlier, outputs_text()));
    #7.0;
    start = 1'b0;
    if (starts != earlier + 1)
      return;
    follow_search(name, start_cycle, chosen, finished);
    judge_code(name, chosen, finished);
  endtask

  // host write on the cycle in which count mode opens or closes its gate
  task automatic count_gate_write(input string name, input logic [4:0] value, input bit closing);
    int windows;
    int gate_cycles;
    bit written = 1'b0;
    windows       = window_open.size();
    enable_cycles = 0;
    mid_cycle();
    count_en = 1'b1;
    fork
      send_photons(60, 97.3);
      begin
        if (!closing) begin
          wait_for_state(COUNT_ARM, cycle, written);
          host_we   = 1'b1;
          host_code = value;
          @(negedge clk);
          host_we = 1'b0;
        end
        wait_cycles(120);
        mid_cycle();
        count_en = 1'b0;
        if (closing) begin
          while (!written && dut.state === COUNT) begin
            @(negedge clk);
            written = dut.state === COUNT && dut.counting_late === 1'b0;
          end
          host_we   = written;
          host_code = value;
          @(negedge clk);
          host_we = 1'b0;
        end
      end
    join
    wait_cycles(8);
    if (!written || window_open.size() != windows + 1) begin
      check(name, 1'b0, $sformatf("write made %0d, %0d gates opened, expected one", written,
                                  window_open.size() - windows));
      return;
    end
    gate_cycles = window_close[windows] - window_open[windows];
    check(name, gate_cycles == enable_cycles && count === 9'(window_events[windows]) && code === value,
          $sformatf("count_en seen on %0d edges, gate open %0d cycles, count %0d for %0d events, %s",
                    enable_cycles, gate_cycles, count, window_events[windows], outputs_text()));
  endtask

  // reset in one state
  // Inputs go low with rst_n so that the logic wakes idle, while the pixel keeps firing.
  task automatic reset_in(input string name, input logic [2:0] state);
    int  origin;
    bit  started;
    bit  found = 1'b0;
    bit  zero;
    string held;

    case (state)
      IDLE: begin
        found = dut.state === IDLE;
      end
      SETTLE, WINDOW, READ: begin
        launch(name, origin, started);
        wait_for_state(state, origin + STEP_CYCLES + 2, found);
      end
      default: begin
        set_light(1'b0);
        mid_cycle();
        count_en = 1'b1;
        if (state == COUNT || state == COUNT_READ) begin
          fork
            send_photons(30, 61.7);
          join_none
          wait_cycles(20);
        end
        if (state == COUNT_READ) begin
          mid_cycle();
          count_en = 1'b0;
        end
        wait_for_state(state, cycle, found);
      end
    endcase
    if (!found) begin
      check({name, " reached"}, 1'b0, $sformatf("state %0d not seen", state));
      return;
    end

    held = outputs_text();
    #3.0;
    rst_n    = 1'b0;
    start    = 1'b0;
    count_en = 1'b0;
    #1.0;
    check({name, " in reset"}, unknown_outputs() == 0 && code === 5'd0 && done === 1'b0 && count === 9'd0,
          $sformatf("state %0d with %s, in reset %s", state, held, outputs_text()));
    wait_cycles(3);
    #5.0;
    rst_n = 1'b1;

    zero = 1'b1;
    repeat (5) begin
      @(negedge clk);
      zero &= unknown_outputs() == 0 && code === 5'd0 && done === 1'b0 && count === 9'd0;
    end
    check({name, " after reset"}, zero && dut.state === IDLE,
          $sformatf("five cycles after release %s, state %0d", outputs_text(), dut.state));

    set_light(1'b1);
    run_search({name, " then search"});
  endtask

  initial begin
    real k_scale[5];
    real fixed_scale[3];

    if ($test$plusargs("vcd")) begin
      $dumpfile("logic_tb.vcd");
      $dumpvars(0, logic_tb);
    end

    // reset at power-up
    #1.0;
    rst_n = 1'b0;
    wait_cycles(3);
    #5.0;
    rst_n = 1'b1;
    @(negedge clk);
    check("power-up reset", unknown_outputs() == 0 && code === 5'd0 && done === 1'b0 && count === 9'd0,
          outputs_text());

    // search over the spread of K and t_fixed
    $display("search over K and t_fixed within 30 %%");
    set_light(1'b1);
    k_scale     = '{0.7, 0.85, 1.0, 1.15, 1.3};
    fixed_scale = '{0.7, 1.0, 1.3};
    foreach (k_scale[i])
      foreach (fixed_scale[j]) begin
        set_model(4.2 * fixed_scale[j], 815.0 * k_scale[i]);
        run_search($sformatf("search K %0.2f t_fixed %0.2f", k_scale[i], fixed_scale[j]));
      end

    // A period of exactly 40 ns at code 16 puts exactly 128 events into the first window.
    $display("first trial window at exactly the target count");
    set_model(4.2, 1027.76);
    run_search("search 128 at code 16");

    $display("start again before done");
    set_model(4.2, 815.0);
    restart("restart in window 3", 3, SETTLE_CYCLES + 50);
    set_model(4.2 * 1.3, 815.0 * 0.85);
    restart("restart in window 6", 6, SETTLE_CYCLES + 90);

    $display("host write");
    set_model(4.2, 815.0);
    host_during_search("host write in settle", SETTLE, 2, 5'd3);
    host_during_search("host write in window", WINDOW, 3, 5'd27);
    host_during_search("host write in read", READ, 4, 5'd9);
    host_write("host write while idle", 5'd14);
    watch_code("host write while idle", 5'd14, 50);

    $display("count mode");
    set_light(1'b0);
    run_count("count 1 photon", 1, 97.3);
    run_count("count 37 photons", 37, 97.3);
    run_count("count 300 photons", 300, 61.7);
    run_count("count 600 photons saturates", 600, 61.7);
    run_count("count 37 photons after saturation", 37, 97.3);
    count_with_write("host write in count mode", 5'd21);
    count_gate_write("host write as the count gate opens", 5'd6, 1'b0);
    count_gate_write("host write as the count gate closes", 5'd25, 1'b1);

    $display("start in count mode and beside a host write");
    set_light(1'b1);
    set_model(4.2, 815.0);
    start_in_count("start in count mode");
    start_with_write("start beside a host write", 5'd7);

    $display("reset in every state");
    set_light(1'b1);
    set_model(4.2 * 0.85, 815.0 * 1.15);
    run_search("search before reset");
    reset_in("reset in IDLE", IDLE);
    reset_in("reset in SETTLE", SETTLE);
    reset_in("reset in WINDOW", WINDOW);
    reset_in("reset in READ", READ);
    reset_in("reset in COUNT_ARM", COUNT_ARM);
    reset_in("reset in COUNT", COUNT);
    reset_in("reset in COUNT_READ", COUNT_READ);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

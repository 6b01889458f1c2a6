// Model bench top

`timescale 1ns/1ps

module model_top;

  localparam real CLOCK_NS   = 40.0;
  localparam real SETTLE_NS  = 100.0;
  localparam real PHOTON_NS  = 0.05;
  localparam real LIMIT_NS   = 200000.0;
  localparam int  SEARCH_MAX = 2000;

  real t_fixed_ns, k_ns, n_base, trigger_ns, quench_ns, path_ns, width_ns;

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b0;
  logic       start     = 1'b0;
  logic       photon    = 1'b0;
  logic       saturate  = 1'b0;
  logic       searching = 1'b0;
  logic [4:0] set_code  = 5'd0;
  logic [4:0] search_code;
  logic [4:0] code;
  logic [8:0] count;
  logic       done;
  logic       avalanche, quenched, pixel_event, armed;

  assign code = searching ? search_code : set_code;

  pixel_model pixel (
    .t_fixed_ns (t_fixed_ns),
    .k_ns       (k_ns),
    .n_base     (n_base),
    .trigger_ns (trigger_ns),
    .quench_ns  (quench_ns),
    .path_ns    (path_ns),
    .width_ns   (width_ns),
    .code       (code),
    .photon     (photon),
    .saturate   (saturate),
    .avalanche  (avalanche),
    .quenched   (quenched),
    .\event     (pixel_event),
    .armed      (armed)
  );

  trim_search search (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .\event    (pixel_event),
    .count_en  (1'b0),
    .host_we   (1'b0),
    .host_code (5'd0),
    .code      (search_code),
    .done      (done),
    .count     (count)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  // read one parameter
  task automatic parameter_value(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("model_top: no +%s", name);
      $fatal(1);
    end
  endtask

  // time one isolated photon at a code
  task automatic dead_time(input int value, output real result);
    real onset;
    set_code = 5'(value);
    #(SETTLE_NS);
    if (armed !== 1'b1) begin
      $display("model_top: the model is not armed at code %0d", value);
      $fatal(1);
    end
    // Wait for the avalanche alongside the photon, since the trigger time can be
    // shorter than the photon.
    fork
      begin
        @(posedge avalanche) onset = $realtime;
        @(posedge armed) result = $realtime - onset;
      end
      begin
        photon = 1'b1;
        #(PHOTON_NS) photon = 1'b0;
      end
    join
  endtask

  initial begin
    real result;
    int  cycles;

    parameter_value("t_fixed_ns", t_fixed_ns);
    parameter_value("k_ns", k_ns);
    parameter_value("n_base", n_base);
    parameter_value("trigger_ns", trigger_ns);
    parameter_value("quench_ns", quench_ns);
    parameter_value("path_ns", path_ns);
    parameter_value("width_ns", width_ns);

    if ($test$plusargs("search")) begin
      // search under saturating light
      repeat (4) @(posedge clk);
      rst_n = 1'b1;
      searching = 1'b1;
      saturate = 1'b1;
      repeat (4) @(posedge clk);
      start = 1'b1;
      repeat (4) @(posedge clk);
      start = 1'b0;
      cycles = 0;
      while (done !== 1'b1 && cycles < SEARCH_MAX) begin
        @(posedge clk);
        cycles++;
      end
      if (done !== 1'b1) begin
        $display("model_top: the search did not finish in %0d cycles", SEARCH_MAX);
        $fatal(1);
      end
      $display("search: code %0d count %0d cycles %0d", search_code, count, cycles);
    end else begin
      // time every code
      for (int value = 0; value < 32; value++) begin
        dead_time(value, result);
        $display("curve: code %0d deadtime_ns %.6f", value, result);
      end
    end
    $finish;
  end

  // stop a model that never answers
  initial begin
    #(LIMIT_NS);
    $display("model_top: no result after %0.0f ns", LIMIT_NS);
    $fatal(1);
  end

endmodule

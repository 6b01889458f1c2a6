// Dead-time trim search

`timescale 1ns/1ps

module trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       \event ,
  input  logic       count_en,
  input  logic       host_we,
  input  logic [4:0] host_code,
  output logic [4:0] code,
  output logic       done,
  output logic [8:0] count
);

  localparam int SETTLE_CYCLES = 8;
  localparam int WINDOW_CYCLES = 128;
  localparam int READ_CYCLES   = 3;

  localparam logic [8:0] TARGET_COUNT = 9'd128;
  localparam logic [8:0] GRAY_FULL    = 9'b1_0000_0000;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    WINDOW,
    READ,
    COUNT_ARM,
    COUNT,
    COUNT_READ
  } state_t;

  function automatic logic [8:0] gray_to_binary(input logic [8:0] gray);
    logic [8:0] binary;
    binary[8] = gray[8];
    for (int i = 7; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [8:0] distance(input logic [8:0] value);
    return (value >= TARGET_COUNT) ? value - TARGET_COUNT : TARGET_COUNT - value;
  endfunction

  logic gate;
  logic clear;

  // count events
  // The count is kept in Gray code so that each event flips exactly one bit. A gate
  // edge that lands on an event edge can then only leave the count one off, never
  // a mix of old and new bits.
  logic [8:0] gray_count;
  logic [8:0] window_count;
  logic [8:0] next_binary;
  logic [8:0] flip;
  logic       advance;

  // The clk domain samples window_count only after the counter has been frozen for
  // READ_CYCLES, so the path from gray_count into the clk domain is a false path.
  assign window_count = gray_to_binary(gray_count);
  assign next_binary  = window_count + 9'd1;
  assign flip         = (next_binary ^ (next_binary >> 1)) ^ gray_count;
  assign advance      = gate && gray_count != GRAY_FULL;

  always_ff @(posedge \event or posedge clear) begin
    if (clear)
      gray_count <= '0;
    else
      gray_count <= gray_count ^ (flip & {9{advance}});
  end

  // synchronise inputs
  logic [1:0] start_sync;
  logic [2:0] count_sync;
  logic       start_last;
  logic       start_rise;
  logic       counting;
  logic       counting_late;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= '0;
      count_sync <= '0;
      start_last <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      count_sync <= {count_sync[1:0], count_en};
      start_last <= start_sync[1];
    end
  end

  assign start_rise = start_sync[1] && !start_last;
  assign counting   = count_sync[1];

  // The gate opens one cycle late to let the clear go first, so it closes on the later copy
  // of count_en too and stays open for exactly as many cycles as count_en was seen high.
  assign counting_late = count_sync[2];

  // decide the trial bit
  logic [4:0] trial_bit;
  logic       keep_bit;
  logic [4:0] trial_code;
  logic [4:0] next_trial;

  state_t     state;
  logic [6:0] timer;
  logic [2:0] bit_index;
  logic       final_pass;
  logic [8:0] held_count;
  logic       held_upper;

  logic [8:0] lower_count;
  logic [8:0] upper_count;
  logic [4:0] lower_code;

  assign trial_bit  = 5'b00001 << bit_index;
  assign keep_bit   = window_count < TARGET_COUNT;
  assign trial_code = keep_bit ? code : code & ~trial_bit;
  assign next_trial = trial_code | (trial_bit >> 1);

  assign lower_count = held_upper ? window_count : held_count;
  assign upper_count = held_upper ? held_count : window_count;
  assign lower_code  = held_upper ? code : code - 5'd1;

  logic searching;

  assign searching = state == SETTLE || state == WINDOW || state == READ;

  // step the search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      bit_index  <= '0;
      final_pass <= 1'b0;
      held_count <= '0;
      held_upper <= 1'b0;
      gate       <= 1'b0;
      clear      <= 1'b1;
      code       <= '0;
      done       <= 1'b0;
      count      <= '0;
    end else begin
      // A host write puts its code in force in every state. It ends a search, while count
      // mode keeps stepping so that its gate still follows count_en.
      if (host_we) begin
        code <= host_code;
        done <= 1'b0;
      end

      // A start edge begins a search from the first trial in every state, and wins over a
      // write on the same edge, because start is not synchronous to the host.
      if (start_rise) begin
        code       <= 5'b10000;
        bit_index  <= 3'd4;
        final_pass <= 1'b0;
        done       <= 1'b0;
        gate       <= 1'b0;
        clear      <= 1'b1;
        timer      <= 7'(SETTLE_CYCLES - 1);
        state      <= SETTLE;
      end else if (host_we && searching) begin
        gate  <= 1'b0;
        clear <= 1'b1;
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (counting) begin
              clear <= 1'b0;
              state <= COUNT_ARM;
            end
          end

          // Release the clear one cycle ahead of the gate so that the two never change together.
          SETTLE: begin
            if (timer == 7'd1)
              clear <= 1'b0;
            if (timer == 7'd0) begin
              gate  <= 1'b1;
              timer <= 7'(WINDOW_CYCLES - 1);
              state <= WINDOW;
            end else begin
              timer <= timer - 7'd1;
            end
          end

          WINDOW: begin
            if (timer == 7'd0) begin
              gate  <= 1'b0;
              timer <= 7'(READ_CYCLES - 1);
              state <= READ;
            end else begin
              timer <= timer - 7'd1;
            end
          end

          READ: begin
            if (timer != 7'd0) begin
              timer <= timer - 7'd1;
            end else begin
              count <= window_count;
              clear <= 1'b1;
              timer <= 7'(SETTLE_CYCLES - 1);
              state <= SETTLE;

              if (final_pass) begin
                // keep c or c + 1, c on a tie
                code  <= (distance(upper_count) < distance(lower_count)) ? lower_code + 5'd1 : lower_code;
                done  <= 1'b1;
                state <= IDLE;
              end else if (bit_index != 3'd0) begin
                code      <= next_trial;
                bit_index <= bit_index - 3'd1;
              end else begin
                // The fifth window measured c when bit 0 was kept, else c + 1.
                held_count <= window_count;
                held_upper <= !keep_bit;
                final_pass <= 1'b1;
                if (keep_bit && code == 5'd31) begin
                  done  <= 1'b1;
                  state <= IDLE;
                end else begin
                  code <= keep_bit ? code + 5'd1 : trial_code;
                end
              end
            end
          end

          COUNT_ARM: begin
            gate  <= 1'b1;
            state <= COUNT;
          end

          COUNT: begin
            if (!counting_late) begin
              gate  <= 1'b0;
              timer <= 7'(READ_CYCLES - 1);
              state <= COUNT_READ;
            end
          end

          COUNT_READ: begin
            if (timer != 7'd0) begin
              timer <= timer - 7'd1;
            end else begin
              count <= window_count;
              clear <= 1'b1;
              state <= IDLE;
            end
          end

          default: begin
            gate  <= 1'b0;
            clear <= 1'b1;
            state <= IDLE;
          end
        endcase
      end
    end
  end

endmodule

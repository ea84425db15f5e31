// Start-up calibration of the aegboost pump code, and the pump clock divider.

// A 1 ns precision lets ngspice's co-simulation shim accept the sub-nanosecond step-backs of the
// analog solver after a reference edge, which it reports as time reversal at 1 ps.
`timescale 1ns / 1ns

module aegboost_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       recal,
    input  logic       manual,
    input  logic [3:0] code_manual,
    input  logic       cmp_out,
    output logic       clk_pump,
    output logic       clk_pump_n,
    output logic       clk_wide_up,
    output logic       clk_wide_up_n,
    output logic       clk_wide_down,
    output logic       clk_wide_down_n,
    output logic       sense_en_n,
    output logic       cmp_clk,
    output logic [3:0] code,
    output logic       cal_done,
    output logic       no_pass
);

  // waits and window, in reference cycles
  localparam int unsigned WAIT_LONG = 1500;
  localparam int unsigned WAIT_SHORT = 256;
  localparam int unsigned WINDOW = 32;
  localparam int unsigned STROBE = 30;
  localparam int unsigned SAMPLE = 31;
  localparam int unsigned RECHECKS = 3;   // short code 11 checks after a failed long one
  // short code 11 waits after a failed trial; at ss_cold code 11 takes the output from 1.19 V back
  // over the trip in 13 of them, because it settles only about 30 mV above the trip there
  localparam int unsigned RECOVERS = 31;

  // A search trial also opens a window every INTERVAL cycles of its wait and ends as failed at
  // the first low decision. A failing code at the slow corner pulls vout down by about 1 mV/us,
  // so 256 cycles (80 us) end it within about 80 mV under the trip. Each window loads vout with
  // the divider for 32 cycles, about 17 nA on average at this interval, and the sense path's
  // rail current stays under 2 nA at typical against its 0.2 uA limit.
  localparam int unsigned INTERVAL = 256;
  localparam int unsigned INTERIMS = (WAIT_LONG - WINDOW - 16) / INTERVAL;  // all closed before the last window

  localparam logic [3:0] CODE_CHECK = 4'd11;
  localparam logic [3:0] CODE_WIDE = 4'd8;  // lowest code that runs the driver's wide segment

  typedef enum logic [2:0] {
    CHECK,   // code 11, long wait
    RECHECK, // code 11, short wait
    RECOVER, // code 11, short wait, after a failed trial
    SEARCH,  // binary search over 0..11
    DONE,
    MANUAL
  } state_t;

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT SYNCHRONIZERS
  logic [1:0] recal_sync;
  logic [1:0] manual_sync;
  logic [3:0] code_manual_meta;
  logic [3:0] code_manual_sync;
  logic       recal_last;
  logic       manual_last;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      recal_sync       <= '0;
      manual_sync      <= '0;
      code_manual_meta <= '0;
      code_manual_sync <= '0;
      recal_last       <= 1'b0;
      manual_last      <= 1'b0;
    end else begin
      recal_sync       <= {recal_sync[0], recal};
      manual_sync      <= {manual_sync[0], manual};
      code_manual_meta <= code_manual;
      code_manual_sync <= code_manual_meta;
      recal_last       <= recal_sync[1];
      manual_last      <= manual_sync[1];
    end

  logic manual_mode;
  logic restart;

  assign manual_mode = manual_sync[1];
  assign restart = (recal_sync[1] & ~recal_last) | (manual_last & ~manual_sync[1]);

  // CALIBRATION
  state_t      state;
  logic [10:0] tick;          // cycles since the trial code was set
  logic [10:0] wait_cycles;
  logic [5:0]  slot;          // cycle of the sense window, 0 outside one
  logic [3:0]  open_phase;
  logic [3:0]  half_count;
  logic [1:0]  rechecks_left;
  logic [4:0]  recovers_left;
  logic [3:0]  low;
  logic [3:0]  high;
  logic        verdict;
  logic        interim;       // the open window is an intermediate one of a search trial
  logic [2:0]  interims;      // intermediate windows opened in this trial
  logic        interim_due;

  logic [3:0] next_low;
  logic [3:0] next_high;

  assign wait_cycles = (state == RECHECK || state == RECOVER) ? 11'(WAIT_SHORT) : 11'(WAIT_LONG);
  assign next_low = verdict ? low : code + 4'd1;
  assign next_high = verdict ? code : high;

  // The window opens once the wait is over and the pump divider is at this count, so the
  // strobe comes in the last reference cycle of a pump half period, where vout is lowest.
  assign open_phase = 4'((5'(STROBE) + 5'd1) % (5'd16 - 5'(code)));

  assign interim_due = state == SEARCH && 32'(interims) < INTERIMS
                       && tick >= 11'(INTERVAL) * (11'(interims) + 11'd1) - 11'd1;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state         <= CHECK;
      tick          <= '0;
      slot          <= '0;
      rechecks_left <= '0;
      recovers_left <= '0;
      code          <= CODE_CHECK;
      low           <= '0;
      high          <= CODE_CHECK;
      verdict       <= 1'b0;
      interim       <= 1'b0;
      interims      <= '0;
      sense_en_n    <= 1'b1;
      cmp_clk       <= 1'b0;
      cal_done      <= 1'b0;
      no_pass       <= 1'b0;
    end else if (manual_mode) begin
      state      <= MANUAL;
      tick       <= '0;
      slot       <= '0;
      code       <= code_manual_sync;
      interims   <= '0;
      sense_en_n <= 1'b1;
      cmp_clk    <= 1'b0;
      cal_done   <= 1'b0;
      no_pass    <= 1'b0;
    end else if (restart) begin
      state      <= CHECK;
      tick       <= '0;
      slot       <= '0;
      code       <= CODE_CHECK;
      interims   <= '0;
      sense_en_n <= 1'b1;
      cmp_clk    <= 1'b0;
      cal_done   <= 1'b0;
      no_pass    <= 1'b0;
    end else if (state != DONE && state != MANUAL) begin
      // settling wait
      // tick also counts through intermediate windows, so they never delay the last one.
      tick <= tick + 11'd1;
      if (slot == '0) begin
        if (half_count == open_phase && tick >= wait_cycles - 11'd1) begin
          sense_en_n <= 1'b0;
          slot       <= 6'd1;
          interim    <= 1'b0;
        end else if (half_count == open_phase && interim_due) begin
          sense_en_n <= 1'b0;
          slot       <= 6'd1;
          interim    <= 1'b1;
          interims   <= interims + 3'd1;
        end
      end else begin
        slot <= slot + 6'd1;
      end

      // sense window
      if (slot == 6'(STROBE)) cmp_clk <= 1'b1;

      // The latch has had a whole cycle to settle since the strobe, so cmp_out
      // is sampled here without a synchronizer.
      if (slot == 6'(SAMPLE)) verdict <= cmp_out;

      // decision
      // A high intermediate decision leaves the trial waiting.
      if (slot == 6'(WINDOW)) begin
        slot       <= '0;
        sense_en_n <= 1'b1;
        cmp_clk    <= 1'b0;
      end

      if (slot == 6'(WINDOW) && !(interim && verdict)) begin
        tick     <= '0;
        interims <= '0;

        case (state)
          // The output may still be rising from a cold start, so code 11 stays on
          // and is checked again every short wait; no_pass tells that none has passed.
          CHECK, RECHECK:
            if (verdict) begin
              state <= SEARCH;
              low   <= '0;
              high  <= CODE_CHECK;
              code  <= CODE_CHECK >> 1;
            end else if (state == CHECK) begin
              state         <= RECHECK;
              rechecks_left <= 2'(RECHECKS - 1);
            end else if (rechecks_left != '0) begin
              rechecks_left <= rechecks_left - 2'd1;
            end else begin
              no_pass <= 1'b1;
            end

          // A failed trial leaves the output under the trip, where a passing code with
          // little margin rises too slowly for the next trial's first window. Code 11
          // lifts it back over the trip before the search goes on or ends.
          RECOVER:
            if (verdict) begin
              if (low == high) begin
                state    <= DONE;
                code     <= low;
                cal_done <= 1'b1;
                no_pass  <= 1'b0;
              end else begin
                state <= SEARCH;
                code  <= 4'((5'(low) + 5'(high)) >> 1);
              end
            end else if (recovers_left != '0) begin
              recovers_left <= recovers_left - 5'd1;
            end else begin
              state <= CHECK;
              code  <= CODE_CHECK;
            end

          SEARCH: begin
            low  <= next_low;
            high <= next_high;
            if (!verdict) begin
              state         <= RECOVER;
              code          <= CODE_CHECK;
              recovers_left <= 5'(RECOVERS - 1);
            end else if (next_low == next_high) begin
              state    <= DONE;
              code     <= next_low;
              cal_done <= 1'b1;
              no_pass  <= 1'b0;
            end else begin
              code <= 4'((5'(next_low) + 5'(next_high)) >> 1);
            end
          end

          default: ;
        endcase
      end
    end

  // PUMP CLOCK
  // Each half period is loaded from the code when it starts, so a code change
  // waits for the next half-period boundary and never cuts a pulse short.
  // The driver's two phase chains each take one of a registered complementary
  // pair, so both phases switch on the same reference edge.
  // The wide segment's enable is taken from the same code at the same boundary,
  // so the segment joins or leaves only where a half period starts.
  logic wide_on;

  assign wide_on = code >= CODE_WIDE;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      clk_pump        <= 1'b0;
      clk_pump_n      <= 1'b1;
      clk_wide_up     <= 1'b0;
      clk_wide_up_n   <= 1'b0;
      clk_wide_down   <= 1'b1;
      clk_wide_down_n <= 1'b1;
      half_count      <= '0;
    end else if (half_count == '0) begin
      clk_pump        <= ~clk_pump;
      clk_pump_n      <= clk_pump;
      clk_wide_up     <= wide_on & ~clk_pump;
      clk_wide_up_n   <= wide_on & clk_pump;
      clk_wide_down   <= ~wide_on | ~clk_pump;
      clk_wide_down_n <= ~wide_on | clk_pump;
      half_count      <= 4'd15 - code;
    end else begin
      half_count <= half_count - 4'd1;
    end

endmodule

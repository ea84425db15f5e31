// Reset test of the start-up logic, counting output bits left unknown in and after reset.

`timescale 1ns / 1ns

module aegboost_ctrl_reset_tb;

  localparam int RESET_CYCLES = 8;
  localparam int IN_RESET = 4;       // check point, cycles after time zero
  localparam int AFTER = 200;        // cycles checked after release, well before the first window
  localparam int SEARCH_CYCLES = 12_000;  // limit of each run through the search
  localparam int LOWEST = 4;         // lowest code that passes in the search runs

  // REFERENCE CLOCK
  logic clk_ref = 1'b0;
  int   cycle = 0;

  initial forever begin
    #156 clk_ref = 1'b1;
    #156 clk_ref = 1'b0;
    #156 clk_ref = 1'b1;
    #157 clk_ref = 1'b0;
  end

  always @(posedge clk_ref) cycle <= cycle + 1;

  logic rst_n = 1'b0;
  logic defined_cmp = 1'b0;

  // DEFINED INPUTS
  wire       defined_pump;
  wire       defined_pump_n;
  wire       defined_wide_up;
  wire       defined_wide_up_n;
  wire       defined_wide_down;
  wire       defined_wide_down_n;
  wire       defined_sense_n;
  wire       defined_strobe;
  wire [3:0] defined_code;
  wire       defined_done;
  wire       defined_no_pass;

  aegboost_ctrl defined (
      .clk_ref        (clk_ref),
      .rst_n          (rst_n),
      .recal          (1'b0),
      .manual         (1'b0),
      .code_manual    (4'd0),
      .cmp_out        (defined_cmp),
      .clk_pump       (defined_pump),
      .clk_pump_n     (defined_pump_n),
      .clk_wide_up    (defined_wide_up),
      .clk_wide_up_n  (defined_wide_up_n),
      .clk_wide_down  (defined_wide_down),
      .clk_wide_down_n(defined_wide_down_n),
      .sense_en_n     (defined_sense_n),
      .cmp_clk        (defined_strobe),
      .code           (defined_code),
      .cal_done       (defined_done),
      .no_pass        (defined_no_pass)
  );

  // UNKNOWN INPUTS
  // Inputs may be X only in reset, where the synchronizers are held, and cmp_out until a strobe, as only cycle 31 reads it.
  logic       recal = 1'bx;
  logic       manual = 1'bx;
  logic [3:0] code_manual = 4'bx;
  logic       cmp_out = 1'bx;
  wire        unknown_pump;
  wire        unknown_pump_n;
  wire        unknown_wide_up;
  wire        unknown_wide_up_n;
  wire        unknown_wide_down;
  wire        unknown_wide_down_n;
  wire        unknown_sense_n;
  wire        unknown_strobe;
  wire  [3:0] unknown_code;
  wire        unknown_done;
  wire        unknown_no_pass;

  aegboost_ctrl unknown (
      .clk_ref        (clk_ref),
      .rst_n          (rst_n),
      .recal          (recal),
      .manual         (manual),
      .code_manual    (code_manual),
      .cmp_out        (cmp_out),
      .clk_pump       (unknown_pump),
      .clk_pump_n     (unknown_pump_n),
      .clk_wide_up    (unknown_wide_up),
      .clk_wide_up_n  (unknown_wide_up_n),
      .clk_wide_down  (unknown_wide_down),
      .clk_wide_down_n(unknown_wide_down_n),
      .sense_en_n     (unknown_sense_n),
      .cmp_clk        (unknown_strobe),
      .code           (unknown_code),
      .cal_done       (unknown_done),
      .no_pass        (unknown_no_pass)
  );

  // COMPARATOR
  // In the search runs cmp_out passes every code from LOWEST up.
  bit comparing = 1'b0;

  always @(negedge clk_ref)
    if (comparing) begin
      defined_cmp = defined_code >= 4'(LOWEST);
      cmp_out = unknown_code >= 4'(LOWEST);
    end

  // CHECKS
  // Each output bit that is ever X or Z counts once for each instance.
  localparam int BITS = 14;

  int unknown_outputs = 0;
  int checks = 0;
  bit [BITS-1:0] defined_seen = '0;
  bit [BITS-1:0] unknown_seen = '0;

  function automatic string bit_name(input int index);
    case (index)
      0:       return "clk_pump";
      1:       return "clk_pump_n";
      2:       return "clk_wide_up";
      3:       return "clk_wide_up_n";
      4:       return "clk_wide_down";
      5:       return "clk_wide_down_n";
      6:       return "sense_en_n";
      7:       return "cmp_clk";
      8:       return "code[3]";
      9:       return "code[2]";
      10:      return "code[1]";
      11:      return "code[0]";
      12:      return "cal_done";
      default: return "no_pass";
    endcase
  endfunction

  task automatic check_bits(input string label, input logic [BITS-1:0] outputs, inout bit [BITS-1:0] seen,
                            input string when);
    logic value;
    for (int index = 0; index < BITS; index++) begin
      value = outputs[BITS - 1 - index];
      checks++;
      if ((value === 1'bx || value === 1'bz) && !seen[index]) begin
        seen[index] = 1'b1;
        unknown_outputs++;
        $display("FAIL %s: %s is %b %s", label, bit_name(index), value, when);
      end
    end
  endtask

  // A run that never reaches its intermediate window ends without the closing counts, so it can never pass.
  task automatic stop(input string why);
    $display("FAIL %s, so the reset checks are incomplete", why);
    $finish;
  endtask

  task automatic check_all(input string when);
    check_bits("defined_inputs", {defined_pump, defined_pump_n, defined_wide_up, defined_wide_up_n,
                                  defined_wide_down, defined_wide_down_n, defined_sense_n, defined_strobe,
                                  defined_code, defined_done, defined_no_pass}, defined_seen, when);
    check_bits("unknown_inputs", {unknown_pump, unknown_pump_n, unknown_wide_up, unknown_wide_up_n,
                                  unknown_wide_down, unknown_wide_down_n, unknown_sense_n, unknown_strobe,
                                  unknown_code, unknown_done, unknown_no_pass}, unknown_seen, when);
  endtask

  initial begin
    repeat (IN_RESET) @(negedge clk_ref);
    check_all($sformatf("%0d cycles into reset", IN_RESET));

    repeat (RESET_CYCLES - IN_RESET) @(negedge clk_ref);
    rst_n = 1'b1;
    recal = 1'b0;
    manual = 1'b0;
    code_manual = 4'd0;

    for (int i = 1; i <= AFTER; i++) begin
      @(negedge clk_ref);
      check_all($sformatf("%0d cycles after release", i));
    end

    // SEARCH
    // Codes from LOWEST up pass, so the search's trials at codes 5 and 4 pass through their
    // intermediate windows and those at codes 2 and 3 fail at their first. Reset comes in the
    // first intermediate window at code 5, and the run after it goes through the whole search.
    // The logic bench judges the search itself, so only a missed window ends this run early.
    comparing = 1'b1;
    for (int i = 0; i < SEARCH_CYCLES && !(defined_code == 4'd5 && !defined_sense_n); i++) begin
      @(negedge clk_ref);
      check_all("in the search");
    end
    if (defined_code != 4'd5 || defined_sense_n) stop("no intermediate window at code 5");

    rst_n = 1'b0;
    recal = 1'bx;
    manual = 1'bx;
    code_manual = 4'bx;
    comparing = 1'b0;
    cmp_out = 1'bx;
    for (int i = 1; i <= RESET_CYCLES; i++) begin
      @(negedge clk_ref);
      check_all($sformatf("%0d cycles into a reset in an intermediate window", i));
    end
    rst_n = 1'b1;
    recal = 1'b0;
    manual = 1'b0;
    code_manual = 4'd0;
    comparing = 1'b1;

    for (int i = 1; i <= SEARCH_CYCLES && !(defined_done && unknown_done); i++) begin
      @(negedge clk_ref);
      check_all($sformatf("%0d cycles after a reset in an intermediate window", i));
    end
    repeat (AFTER) begin
      @(negedge clk_ref);
      check_all("after the search");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule

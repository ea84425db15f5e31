// Directed cases for the start-up calibration logic, one result line each.

`timescale 1ns / 1ps

module ctrl_cases_tb;

  localparam realtime PERIOD = 312.5;           // 3.2 MHz reference
  localparam realtime SETTLE = 150_000.0;       // input present before any pass
  localparam realtime LIMIT = 3_000_000.0;      // input applied to calibration done
  localparam longint LIMIT_CYCLES = 9600;       // 3 ms of reference cycles
  localparam int INTERVAL = 256;                // intermediate windows of a search trial
  localparam int INTERIMS = 5;

  // window codes of a passing search trial, five intermediate windows and the last
  localparam string PASSING_5 = " 5 5 5 5 5 5";
  localparam string PASSING_4 = " 4 4 4 4 4 4";

  // DUT
  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       recal = 1'b0;
  logic       manual = 1'b0;
  logic [3:0] code_manual = 4'd0;
  logic       cmp_out = 1'b0;
  wire        clk_pump;
  wire        clk_pump_n;
  wire        clk_wide_up;
  wire        clk_wide_up_n;
  wire        clk_wide_down;
  wire        clk_wide_down_n;
  wire        sense_en_n;
  wire        cmp_clk;
  wire  [3:0] code;
  wire        cal_done;
  wire        no_pass;

  aegboost_ctrl dut (.*);

  always #(PERIOD / 2) clk_ref = ~clk_ref;

  longint cycle = 0;
  always @(posedge clk_ref) cycle <= cycle + 1;

  // COMPARATOR
  int      lowest;          // lowest passing code, 16 when none passes
  realtime arrival;         // input applied
  bit      window_probe;    // cmp_out high across cycle 31 of a window only

  function automatic bit passes(input logic [3:0] trial);
    return ($realtime - arrival >= SETTLE) && (int'(trial) >= lowest);
  endfunction

  always @(posedge cmp_clk)
    if (!window_probe) cmp_out <= #5 passes(code);

  // RECORDS
  // Everything is observed on the falling reference edge, so an output that
  // changed on rising edge N is recorded at cycle N.
  longint  release_cycle;
  realtime release_time;
  realtime done_time;
  longint  window_open[$];
  longint  window_close[$];
  longint  strobe_rise[$];
  longint  strobe_fall[$];
  int      window_code[$];
  longint  code_change[$];
  int      code_seen[$];
  int      pump_half[$];
  longint  pump_edge[$];
  int      pump_run;
  bit      unknown;
  bit      pair_broken;     // clk_pump_n not the complement of clk_pump
  bit      watch_unknown = 1'b0;
  bit      no_pass_seen;
  longint  no_pass_rise;    // cycle at which no_pass first rose, -1 before
  bit      no_pass_fell;
  bit      no_pass_dropped; // no_pass fell with cal_done low
  bit      done_seen;
  bit      strobe_seen;
  int      wide_held;       // cycles with the up pair low and the down pair high
  int      wide_following;  // cycles with both pairs equal to the pump pair
  int      wide_other;
  bit      wide_off_edge;   // the wide segment joined or left between pump edges

  logic       last_sense;
  logic       last_strobe;
  logic       last_pump;
  logic       last_no_pass;
  logic       last_done;
  logic [3:0] last_code;
  int         last_wide;

  task automatic clear_records();
    done_time = -1.0;
    window_open.delete();
    window_close.delete();
    strobe_rise.delete();
    strobe_fall.delete();
    window_code.delete();
    code_change.delete();
    code_seen.delete();
    pump_half.delete();
    pump_edge.delete();
    pump_run = 0;
    unknown = 1'b0;
    pair_broken = 1'b0;
    no_pass_seen = 1'b0;
    no_pass_rise = -1;
    no_pass_fell = 1'b0;
    no_pass_dropped = 1'b0;
    done_seen = 1'b0;
    strobe_seen = 1'b0;
    wide_held = 0;
    wide_following = 0;
    wide_other = 0;
    wide_off_edge = 1'b0;
  endtask

  // Icarus misreads $isunknown on a concatenation, so the reduction is used.
  function automatic bit outputs_unknown();
    return (^{clk_pump, clk_pump_n, clk_wide_up, clk_wide_up_n, clk_wide_down, clk_wide_down_n, sense_en_n,
              cmp_clk, code, cal_done, no_pass}) === 1'bx;
  endfunction

  // 0 held, 1 following the pump pair, 2 neither
  function automatic int wide_state();
    if (clk_wide_up === 1'b0 && clk_wide_up_n === 1'b0 && clk_wide_down === 1'b1 && clk_wide_down_n === 1'b1)
      return 0;
    if (clk_wide_up === clk_pump && clk_wide_up_n === clk_pump_n && clk_wide_down === clk_pump
        && clk_wide_down_n === clk_pump_n)
      return 1;
    return 2;
  endfunction

  always @(negedge clk_ref) begin
    if (watch_unknown && outputs_unknown())
      unknown = 1'b1;
    if (clk_pump_n !== ~clk_pump)
      pair_broken = 1'b1;

    if (last_sense && !sense_en_n) begin
      window_open.push_back(cycle);
      window_code.push_back(int'(code));
    end
    if (!last_sense && sense_en_n) window_close.push_back(cycle);
    if (!last_strobe && cmp_clk) strobe_rise.push_back(cycle);
    if (last_strobe && !cmp_clk) strobe_fall.push_back(cycle);
    if (cmp_clk) strobe_seen = 1'b1;

    if (code !== last_code) begin
      code_change.push_back(cycle);
      code_seen.push_back(int'(code));
    end

    if (no_pass && !no_pass_seen) no_pass_rise = cycle;
    if (no_pass) no_pass_seen = 1'b1;
    if (last_no_pass && !no_pass) no_pass_fell = 1'b1;
    if (last_no_pass && !no_pass && !cal_done) no_pass_dropped = 1'b1;
    if (cal_done && !last_done && !done_seen) begin
      done_seen = 1'b1;
      done_time = $realtime;
    end

    if (clk_pump !== last_pump) begin
      pump_half.push_back(pump_run);
      pump_edge.push_back(cycle);
      pump_run = 1;
    end else begin
      pump_run++;
    end

    case (wide_state())
      0:       wide_held++;
      1:       wide_following++;
      default: wide_other++;
    endcase
    if (wide_state() != last_wide && clk_pump === last_pump) wide_off_edge = 1'b1;

    // cycle 31 of the latest window, for the sample-point probe
    if (window_probe && window_open.size() > 0)
      cmp_out = (cycle == window_open[$] + 30);

    last_sense   = sense_en_n;
    last_strobe  = cmp_clk;
    last_pump    = clk_pump;
    last_no_pass = no_pass;
    last_done    = cal_done;
    last_code    = code;
    last_wide    = wide_state();
  end

  // STEPS
  task automatic begin_case(input int lowest_code, input realtime input_delay,
                            input bit manual_level, input logic [3:0] manual_code);
    rst_n = 1'b0;
    recal = 1'b0;
    manual = manual_level;
    code_manual = manual_code;
    window_probe = 1'b0;
    cmp_out = 1'b0;
    lowest = lowest_code;
    repeat (4) @(negedge clk_ref);
    clear_records();
    rst_n = 1'b1;
    release_cycle = cycle;
    release_time = $realtime;
    arrival = release_time + input_delay;
  endtask

  task automatic run_cycles(input longint count);
    repeat (count) @(negedge clk_ref);
  endtask

  task automatic wait_done(input longint count);
    for (longint i = 0; i < count && !cal_done; i++) @(negedge clk_ref);
  endtask

  // A late input: cal_done within 3 ms of the input, at a code within one step of 4.
  function automatic string check_late();
    string why = "";
    int chosen = int'(code);
    if (!done_seen) return " cal_done never rose;";
    if (done_time - arrival > LIMIT)
      why = {why, $sformatf(" cal_done %.0f us after the input;", (done_time - arrival) / 1000.0)};
    if (chosen < 3 || chosen > 5) why = {why, $sformatf(" code %0d;", chosen)};
    if (no_pass) why = {why, " no_pass high;"};
    return why;
  endfunction

  task automatic report(input string name, input string why);
    if (unknown) why = {why, " x/z on an output after reset;"};
    if (why == "") $display("case %s: pass", name);
    else $display("case %s: FAIL%s", name, why);
  endtask

  function automatic string trial_text();
    string text = "";
    foreach (window_code[i]) text = {text, $sformatf(" %0d", window_code[i])};
    return text;
  endfunction

  function automatic string code_text();
    string text = "";
    foreach (code_seen[i]) text = {text, $sformatf(" %0d", code_seen[i])};
    return text;
  endfunction

  // Checks a finished calibration against the chosen code and the trial sequence.
  function automatic string check_finish(input int expected_code, input string trials);
    string why = "";
    if (!done_seen) return " cal_done never rose;";
    if (done_time - release_time > LIMIT)
      why = {why, $sformatf(" cal_done %.0f us after reset;", (done_time - release_time) / 1000.0)};
    if (int'(code) != expected_code) why = {why, $sformatf(" code %0d, expected %0d;", code, expected_code)};
    if (no_pass) why = {why, " no_pass high;"};
    if (trial_text() != trials) why = {why, " trial codes", trial_text(), ", expected", trials, ";"};
    return why;
  endfunction

  // Checks the idle state after cal_done for a while.
  function automatic string check_idle(input int windows_at_done);
    string why = "";
    if (window_open.size() != windows_at_done) why = {why, " window opened after cal_done;"};
    if (!sense_en_n || cmp_clk) why = {why, " divider or comparator left active;"};
    if (!cal_done) why = {why, " cal_done fell;"};
    return why;
  endfunction

  function automatic string check_pump(input int half);
    string why = "";
    if (pump_half.size() < 4) return $sformatf(" only %0d pump half periods;", pump_half.size());
    for (int i = 1; i < pump_half.size(); i++)
      if (pump_half[i] != half) begin
        why = $sformatf(" half period %0d cycles, expected %0d;", pump_half[i], half);
        break;
      end
    return why;
  endfunction

  // Longest wait before a window at a code: the wait itself, then up to one pump half
  // period less a cycle for the strobe to line up with the pump clock.
  function automatic bit wait_fits(input longint length, input int trial, input int wait_cycles);
    return length >= wait_cycles && length <= wait_cycles + 15 - trial;
  endfunction

  // Checks a calibration in which code 11 never passes: code 11 stays on and is checked after the
  // long wait, then after every short wait, and no_pass rises with the third failed recheck.
  function automatic string check_no_pass();
    string  why = "";
    longint wait_length;
    if (done_seen) why = {why, " cal_done rose;"};
    if (!no_pass) why = {why, " no_pass low at the end;"};
    if (no_pass_fell) why = {why, " no_pass fell while rechecking;"};
    if (code_seen.size() != 0) why = {why, " codes", code_text(), ";"};
    foreach (window_code[i])
      if (window_code[i] != 11) begin
        why = {why, " trial codes", trial_text(), ";"};
        break;
      end
    if (window_open.size() < 5) return {why, $sformatf(" only %0d windows;", window_open.size())};
    // The wait counts from the release of the two-stage reset synchronizer.
    if (!wait_fits(window_open[0] - release_cycle - 2, 11, 1500))
      why = {why, $sformatf(" check %0d cycles after reset;", window_open[0] - release_cycle)};
    for (int i = 1; i < window_open.size() && i <= window_close.size(); i++) begin
      wait_length = window_open[i] - window_close[i - 1];
      if (!wait_fits(wait_length, 11, 256)) begin
        why = {why, $sformatf(" recheck %0d after %0d cycles;", i, wait_length)};
        break;
      end
    end
    if (no_pass_rise != window_close[3])
      why = {why, $sformatf(" no_pass rose at cycle %0d, the third recheck closed at %0d;",
                            no_pass_rise - release_cycle, window_close[3] - release_cycle)};
    return why;
  endfunction

  // Every strobe in the last reference cycle of a pump half period.
  function automatic string check_strobe_phase();
    string why = "";
    bit    aligned;
    foreach (strobe_rise[i]) begin
      aligned = 1'b0;
      foreach (pump_edge[j]) if (pump_edge[j] == strobe_rise[i] + 1) aligned = 1'b1;
      if (!aligned) begin
        why = {why, $sformatf(" strobe at cycle %0d, code %0d, not one cycle before a pump edge;",
                              strobe_rise[i] - release_cycle, window_code[i])};
        break;
      end
    end
    return why;
  endfunction

  // CASES
  initial begin
    string why;
    int    windows;
    longint wait_length;
    int    pump_codes[$];
    int    wide_count;
    int    edge_count;

    // reset_defined: outputs known as soon as rst_n falls, before any clock edge
    clear_records();
    #10 rst_n = 1'b0;
    #10 why = "";
    if (outputs_unknown())
      why = " x/z on an output in reset before the first clock edge;";
    else if (clk_pump || !sense_en_n || cmp_clk || cal_done || no_pass || code != 4'd11 || wide_state() != 0)
      why = $sformatf(" reset values pump %b sense_n %b strobe %b code %0d done %b no_pass %b wide %b%b%b%b;",
                      clk_pump, sense_en_n, cmp_clk, code, cal_done, no_pass, clk_wide_up, clk_wide_up_n,
                      clk_wide_down, clk_wide_down_n);
    watch_unknown = 1'b1;
    run_cycles(20);
    if (clk_pump) why = {why, " clk_pump toggles in reset;"};
    if (pair_broken) why = {why, " clk_pump_n is not the complement of clk_pump;"};
    report("reset_defined", why);

    // typical: lowest passing code 4, with a recovery at code 11 after each failed trial
    begin_case(4, 0.0, 1'b0, 4'd0);
    wait_done(LIMIT_CYCLES + 100);
    why = check_finish(4, {" 11", PASSING_5, " 2 11", PASSING_4, " 3 11"});
    windows = window_open.size();
    run_cycles(2000);
    why = {why, check_idle(windows)};
    report("typical", why);

    // every code passes
    begin_case(0, 0.0, 1'b0, 4'd0);
    wait_done(LIMIT_CYCLES + 100);
    why = check_finish(0, {" 11", PASSING_5, " 2 2 2 2 2 2 1 1 1 1 1 1 0 0 0 0 0 0"});
    report("all_pass", why);

    // lowest passing code 11: three failed trials, each followed by a recovery at code 11
    begin_case(11, 0.0, 1'b0, 4'd0);
    wait_done(LIMIT_CYCLES + 100);
    why = check_finish(11, " 11 5 11 8 11 10 11");
    report("lowest_11", why);

    // no code passes: code 11 rechecked with no_pass high
    begin_case(16, 0.0, 1'b0, 4'd0);
    run_cycles(32_000);
    why = "";
    if (!no_pass) why = {why, " no_pass low at 10 ms;"};
    windows = window_open.size();
    run_cycles(4800);
    if (window_open.size() < windows + 2) why = {why, " no recheck after 10 ms;"};
    why = {why, check_no_pass()};
    report("none_pass", why);

    // only codes above 11 pass, which the logic never tries, so it ends as where none passes
    begin_case(12, 0.0, 1'b0, 4'd0);
    run_cycles(LIMIT_CYCLES + 100);
    why = check_no_pass();
    report("only_above_11", why);

    // input 400 us after reset, lowest 4
    begin_case(4, 400_000.0, 1'b0, 4'd0);
    wait_done(LIMIT_CYCLES + 1380);
    why = check_late();
    report("late_400us", why);

    // input 2.5 ms after reset, lowest 4: no_pass is high from the third recheck to cal_done
    begin_case(4, 2_500_000.0, 1'b0, 4'd0);
    wait_done(LIMIT_CYCLES + 8100);
    why = check_late();
    if (!no_pass_seen) why = {why, " no_pass never rose before the input;"};
    if (no_pass_dropped) why = {why, " no_pass fell before cal_done;"};
    report("late_2500us", why);

    // manual mode holds code_manual and never senses
    begin_case(4, 0.0, 1'b1, 4'd9);
    run_cycles(100);
    why = "";
    if (code != 4'd9) why = {why, $sformatf(" code %0d, expected 9;", code)};
    code_manual = 4'd3;
    run_cycles(4);
    if (code != 4'd3) why = {why, $sformatf(" code %0d after code_manual 3;", code)};
    run_cycles(16_000);
    if (code != 4'd3) why = {why, $sformatf(" code %0d at 5 ms;", code)};
    if (window_open.size() != 0 || strobe_seen) why = {why, " a window opened;"};
    if (done_seen || no_pass_seen) why = {why, " cal_done or no_pass rose;"};
    // leaving manual mode calibrates
    manual = 1'b0;
    wait_done(LIMIT_CYCLES + 100);
    if (!cal_done || code != 4'd4) why = {why, $sformatf(" after manual: done %b code %0d;", cal_done, code)};
    report("manual", why);

    // recal restarts a calibration
    begin_case(4, 0.0, 1'b0, 4'd0);
    wait_done(LIMIT_CYCLES + 100);
    why = check_finish(4, {" 11", PASSING_5, " 2 11", PASSING_4, " 3 11"});
    run_cycles(500);
    lowest = 9;
    windows = window_open.size();
    recal = 1'b1;
    run_cycles(4);
    recal = 1'b0;
    if (cal_done) why = {why, " cal_done still high after recal;"};
    release_time = $realtime;
    done_seen = 1'b0;
    wait_done(LIMIT_CYCLES + 100);
    if (!done_seen) why = {why, " no second calibration;"};
    else begin
      if (done_time - release_time > LIMIT) why = {why, " second calibration too slow;"};
      if (code != 4'd9) why = {why, $sformatf(" code %0d after recal, expected 9;", code)};
      if (window_code.size() <= windows || window_code[windows] != 11)
        why = {why, " recal did not restart at code 11;"};
    end
    report("recal", why);

    // window edges, with cmp_out high only across the cycle 31 sample
    begin_case(4, 0.0, 1'b0, 4'd0);
    window_probe = 1'b1;
    for (int i = 0; i < 3400 && window_close.size() < 2; i++) @(negedge clk_ref);
    why = "";
    if (window_close.size() < 2 || strobe_fall.size() < 2) why = " fewer than two windows;";
    else begin
      for (int i = 0; i < 2; i++) begin
        if (strobe_rise[i] - window_open[i] != 30)
          why = {why, $sformatf(" strobe at cycle %0d;", strobe_rise[i] - window_open[i])};
        if (strobe_fall[i] - window_open[i] != 32)
          why = {why, $sformatf(" strobe ends at cycle %0d;", strobe_fall[i] - window_open[i])};
        if (window_close[i] - window_open[i] != 32)
          why = {why, $sformatf(" window closes at cycle %0d;", window_close[i] - window_open[i])};
      end
      if (window_code[1] != 5) why = {why, " cycle 31 sample not taken as a pass;"};
      if (!wait_fits(window_open[1] - window_close[0], window_code[1], INTERVAL))
        why = {why, $sformatf(" wait %0d cycles;", window_open[1] - window_close[0])};
    end
    report("window", why);

    // strobe against the pump clock, over five searches that open windows at every code from 0 to 11
    why = "";
    pump_codes = '{4, 0, 11, 7, 9};
    foreach (pump_codes[k]) begin
      begin_case(pump_codes[k], 0.0, 1'b0, 4'd0);
      wait_done(LIMIT_CYCLES + 100);
      if (!done_seen) why = {why, $sformatf(" lowest %0d: cal_done never rose;", pump_codes[k])};
      why = {why, check_strobe_phase()};
    end
    report("strobe_phase", why);

    // search trial windows: code 5 passes through its intermediate windows every INTERVAL cycles
    // and its last after the long wait, code 2 ends as failed at its first, and code 11 recovers
    // after the short wait before code 4
    begin_case(4, 0.0, 1'b0, 4'd0);
    wait_done(LIMIT_CYCLES + 100);
    why = check_finish(4, {" 11", PASSING_5, " 2 11", PASSING_4, " 3 11"});
    if (why == "") begin
      for (int k = 1; k <= INTERIMS + 1; k++) begin
        wait_length = window_open[k] - window_close[0];
        if (!wait_fits(wait_length, 5, (k <= INTERIMS) ? INTERVAL * k : 1500))
          why = {why, $sformatf(" window %0d of code 5 opened %0d cycles into the trial;", k, wait_length)};
      end
      if (!wait_fits(window_open[INTERIMS + 2] - window_close[INTERIMS + 1], 2, INTERVAL))
        why = {why, $sformatf(" window of code 2 opened %0d cycles into the trial;",
                              window_open[INTERIMS + 2] - window_close[INTERIMS + 1])};
      if (!wait_fits(window_open[INTERIMS + 3] - window_close[INTERIMS + 2], 11, 256))
        why = {why, $sformatf(" recovery window opened %0d cycles after code 2 failed;",
                              window_open[INTERIMS + 3] - window_close[INTERIMS + 2])};
      // The code changes with the close of the deciding window only.
      if (code_seen[0] != 5 || code_change[0] != window_close[0] || code_seen[1] != 2
          || code_change[1] != window_close[INTERIMS + 1] || code_seen[2] != 11
          || code_change[2] != window_close[INTERIMS + 2] || code_seen[3] != 4
          || code_change[3] != window_close[INTERIMS + 3])
        why = {why, " codes", code_text(), $sformatf(" changed at cycles %0d, %0d, %0d and %0d;",
                                                      code_change[0], code_change[1], code_change[2],
                                                      code_change[3])};
    end
    report("interim_windows", why);

    // slow start: code 11 fails its first check and passes the first recheck
    begin_case(4, 360_000.0, 1'b0, 4'd0);
    wait_done(LIMIT_CYCLES + 100);
    why = check_finish(4, {" 11 11", PASSING_5, " 2 11", PASSING_4, " 3 11"});
    if (window_open.size() > 1 && !wait_fits(window_open[1] - window_close[0], 11, 256))
      why = {why, $sformatf(" recheck after %0d cycles;", window_open[1] - window_close[0])};
    if (no_pass_seen) why = {why, " no_pass rose;"};
    report("recheck_pass", why);

    // slow start: code 11 first passes 700 us after reset, at the last recheck
    begin_case(4, 550_000.0, 1'b0, 4'd0);
    wait_done(LIMIT_CYCLES + 100);
    why = check_finish(4, {" 11 11 11 11", PASSING_5, " 2 11", PASSING_4, " 3 11"});
    if (no_pass_seen) why = {why, " no_pass rose;"};
    report("slow_start_700us", why);

    // pump clock period at codes 0, 7 and 15, and no runt on a code change
    why = "";
    pump_codes = '{0, 7, 15};
    foreach (pump_codes[k]) begin
      begin_case(4, 0.0, 1'b1, 4'(pump_codes[k]));
      run_cycles(60);
      pump_half.delete();
      run_cycles(200);
      why = {why, check_pump(16 - pump_codes[k])};
    end
    begin_case(4, 0.0, 1'b1, 4'd0);
    run_cycles(60);
    pump_half.delete();
    run_cycles(37);
    code_manual = 4'd15;
    run_cycles(60);
    code_manual = 4'd7;
    run_cycles(5);
    code_manual = 4'd12;
    run_cycles(100);
    for (int i = 1; i < pump_half.size(); i++)
      if (pump_half[i] != 16 && pump_half[i] != 1 && pump_half[i] != 9 && pump_half[i] != 4) begin
        why = {why, $sformatf(" runt of %0d cycles;", pump_half[i])};
        break;
      end
    if (pair_broken) why = {why, " clk_pump_n is not the complement of clk_pump;"};
    report("pump_period", why);

    // wide segment held at code 7 and following at code 8, joining and leaving only on a pump edge
    why = "";
    begin_case(4, 0.0, 1'b1, 4'd7);
    run_cycles(60);
    wide_count = wide_held;
    run_cycles(100);
    if (wide_held - wide_count != 100)
      why = {why, $sformatf(" held for %0d of 100 cycles at code 7;", wide_held - wide_count)};
    code_manual = 4'd8;
    run_cycles(60);
    wide_count = wide_following;
    edge_count = pump_edge.size();
    run_cycles(100);
    if (wide_following - wide_count != 100)
      why = {why, $sformatf(" following for %0d of 100 cycles at code 8;", wide_following - wide_count)};
    if (pump_edge.size() - edge_count < 10)
      why = {why, $sformatf(" only %0d pump edges at code 8;", pump_edge.size() - edge_count)};
    code_manual = 4'd7;
    run_cycles(43);
    code_manual = 4'd15;
    run_cycles(31);
    code_manual = 4'd0;
    run_cycles(60);
    if (wide_off_edge) why = {why, " the wide segment switched between pump edges;"};
    if (wide_other != 0) why = {why, $sformatf(" wide clocks neither held nor following for %0d cycles;", wide_other)};
    if (pair_broken) why = {why, " clk_pump_n is not the complement of clk_pump;"};
    report("wide_clocks", why);

    $display("cases finished");
    $finish;
  end

endmodule

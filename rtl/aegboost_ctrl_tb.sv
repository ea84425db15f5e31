// Self-checking testbench of the start-up logic searching on the real-number pump model.

`timescale 1ns / 1ns

module aegboost_ctrl_tb;

  localparam real    REF_PERIOD = 312.5e-9;    // s
  localparam real    I_LOAD = 1e-6;            // A
  localparam int     WAIT_LONG = 1500;
  localparam int     WAIT_SHORT = 256;
  localparam int     INTERVAL = 256;           // between the intermediate windows of a search trial
  localparam int     INTERIMS = 5;             // intermediate windows before a search trial's last one
  localparam int     RECOVERS = 31;            // failed recovery decisions that restart the calibration
  localparam int     RESTART_SLACK = 4;        // synchronizer and edge detector after rst_n, recal or manual
  localparam int     CODE_CHECK = 11;          // check, rechecks, recovery and top of the search
  localparam int     CODE_WIDE = 8;            // lowest code that runs the driver's wide segment
  localparam longint CASE_CYCLES = 12_000;     // input applied to cal_done, with margin
  localparam longint IDLE_CYCLES = 2_000;
  localparam longint NONE_CYCLES = 9_000;      // the long check and about 25 short rechecks at code 11
  localparam longint BENCH_CYCLES = 1_000_000;

  // REFERENCE CLOCK
  // Periods of 312 and 313 ns alternate, so the reference averages 3.2 MHz on the 1 ns grid.
  logic   clk_ref = 1'b0;
  longint cycle = 0;

  initial forever begin
    #156 clk_ref = 1'b1;
    #156 clk_ref = 1'b0;
    #156 clk_ref = 1'b1;
    #157 clk_ref = 1'b0;
  end

  always @(posedge clk_ref) cycle <= cycle + 1;

  // A hang ends the run without the closing counts, so it can never pass.
  always @(posedge clk_ref)
    if (cycle >= BENCH_CYCLES) begin
      $display("FAIL bench stopped at its limit of %0d reference cycles", BENCH_CYCLES);
      $finish;
    end

  // DUT AND MODEL
  logic       rst_n = 1'b0;
  logic       recal = 1'b0;
  logic       manual = 1'b0;
  logic [3:0] code_manual = 4'd0;
  wire        cmp_out;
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
  real        v_source = 0.0;
  real        i_load = I_LOAD;
  wire real   vout;
  wire real   vin;

  aegboost_ctrl dut (.*);
  pump_model model (.*);

  // CHECKS
  int    failures = 0;
  int    checks = 0;
  string case_name = "start";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // MODEL CORNERS
  // These sets are chosen to reach each outcome of the search over the four input levels (lowest
  // passing code low, in the middle, at 11, above 11, none passing), not fitted to transistors.
  // Each keeps its strobe levels rising with the code and clear of the trip by 8 mV or more.
  localparam int CORNERS = 5;
  string corner_name;

  task automatic use_corner(input int index);
    case (index)
      //                name        alpha r_on   i_x     i_0     k_f      t_delay tau_start v_trip
      0:       set_model("low",      0.97, 1.5e3, 20e-9,  0.5e-6, 1e-12,   20e-6,  100e-6,   1.070);
      1:       set_model("middle",   0.95, 2.0e3, 400e-9, 1.0e-6, 1e-12,   50e-6,  200e-6,   1.392);
      2:       set_model("at_11",    0.92, 2.5e3, 400e-9, 1.5e-6, 1e-12,   100e-6, 150e-6,   1.917);
      3:       set_model("above_11", 0.90, 1.0e3, 800e-9, 1.5e-6, 0.5e-12, 30e-6,  250e-6,   1.9495);
      default: set_model("none",     0.85, 3.0e3, 150e-9, 2.0e-6, 1e-12,   50e-6,  200e-6,   1.861);
    endcase
  endtask

  task automatic set_model(input string name, input real alpha, input real r_on, input real i_x,
                           input real i_0, input real k_f, input real t_delay, input real tau_start,
                           input real v_trip);
    corner_name     = name;
    model.alpha     = alpha;
    model.r_on      = r_on;
    model.i_x       = i_x;
    model.i_0       = i_0;
    model.k_f       = k_f;
    model.t_delay   = t_delay;
    model.tau_start = tau_start;
    model.v_trip    = v_trip;
    model.r_divider = 10e6;
  endtask

  // SETTLED STROBE LEVELS
  // The divider loads the output from the first cycle of the window, so the 30 cycles up to the
  // strobe are replayed from the settled output as the model runs them.
  function automatic real strobe_level(input real source, input int setting);
    real level;
    real load;
    real target;
    level = model.settled(source, 4'(setting), i_load);
    load = i_load;
    for (int k = 0; k < 30; k++) begin
      load = i_load + level / model.r_divider;
      target = model.settled(source, 4'(setting), load);
      level = level + (target - level) * (1.0 - $exp(-REF_PERIOD / model.pump_tau(4'(setting))));
    end
    return level - model.ripple_half(4'(setting), load);
  endfunction

  // lowest code whose settled strobe level is above the trip, 16 when none is
  function automatic int lowest_passing(input real source);
    for (int setting = 0; setting < 16; setting++)
      if (strobe_level(source, setting) > model.v_trip) return setting;
    return 16;
  endfunction

  function automatic bit strobe_rising(input real source);
    for (int setting = 0; setting < 15; setting++)
      if (strobe_level(source, setting + 1) <= strobe_level(source, setting)) return 1'b0;
    return 1'b1;
  endfunction

  function automatic real trip_margin(input real source);
    real margin = 1e9;
    for (int setting = 0; setting < 16; setting++)
      if ($abs(strobe_level(source, setting) - model.v_trip) < margin)
        margin = $abs(strobe_level(source, setting) - model.v_trip);
    return margin;
  endfunction

  // OUTCOMES
  localparam int OUTCOMES = 6;

  function automatic int outcome(input int lowest);
    if (lowest <= 4) return 0;
    if (lowest <= 8) return 1;
    if (lowest < CODE_CHECK) return 2;
    if (lowest == CODE_CHECK) return 3;
    if (lowest < 16) return 4;
    return 5;
  endfunction

  function automatic string outcome_text(input int index);
    case (index)
      0:       return "low";
      1:       return "middle";
      2:       return "high";
      3:       return "at_11";
      4:       return "above_11";
      default: return "none";
    endcase
  endfunction

  // A lowest passing code above the check code fails every check, so the calibration never ends,
  // as where no code passes (16).
  function automatic int final_code(input int lowest);
    return (lowest > CODE_CHECK) ? 16 : lowest;
  endfunction

  // REFERENCE SEARCH
  typedef enum {IDLE, CHECK, RECHECK, RECOVER, SEARCH, DONE, MANUAL} step_t;

  step_t  step = IDLE;
  int     trial;            // code of the next window, or the final code
  int     low;
  int     high;
  int     rechecks;         // short code 11 checks since the long one
  int     recovers;         // failed code 11 recovery decisions since the failed trial
  bit     expect_no_pass;
  longint since;            // reference edge from which the next wait counts
  int     interims;         // intermediate windows that the current search trial passed
  int     slack;            // extra cycles allowed on the next wait
  longint quiet_until;      // outputs may still be changing after an input change
  bit     diverged;         // the logic left the reference search, which is then no longer followed
  int     expected_code;    // lowest passing code of the case, 16 for none
  string  trials;
  string  search_log;       // each search trial as code/windows and p or f
  int     interim_passes;   // over the whole bench
  int     interim_fails;
  string  stray;            // first output change between decisions

  task automatic expect_restart();
    step           = CHECK;
    trial          = CODE_CHECK;
    rechecks       = 0;
    recovers       = 0;
    expect_no_pass = 1'b0;
    since          = cycle;
    interims       = 0;
    slack          = RESTART_SLACK;
    quiet_until    = cycle + RESTART_SLACK;
    diverged       = 1'b0;
  endtask

  task automatic expect_manual();
    step        = MANUAL;
    quiet_until = cycle + RESTART_SLACK;
    diverged    = 1'b0;
  endtask

  function automatic string step_text(input step_t s);
    case (s)
      CHECK:   return "check";
      RECHECK: return "recheck";
      RECOVER: return "recovery";
      SEARCH:  return "search";
      DONE:    return "done";
      MANUAL:  return "manual";
      default: return "idle";
    endcase
  endfunction

  // The window opens after its wait once the pump divider lines the strobe up with the end of a
  // pump half period, which takes up to 15 - code more cycles. A search trial's windows all count
  // from the decision that set its code.
  function automatic int wait_cycles(input step_t s);
    if (s == RECHECK || s == RECOVER) return WAIT_SHORT;
    if (s == SEARCH && interims < INTERIMS) return INTERVAL * (interims + 1);
    return WAIT_LONG;
  endfunction

  function automatic bit interim_window(input step_t s);
    return s == SEARCH && interims < INTERIMS;
  endfunction

  // The outputs after a decision show the verdict that the logic took, since only a fail leaves
  // code 11 on with cal_done low.
  function automatic int verdict_taken(input step_t s);
    case (s)
      CHECK, RECHECK:  return int'(code) != CODE_CHECK;
      SEARCH, RECOVER: return cal_done || int'(code) != CODE_CHECK;
      default:         return -1;
    endcase
  endfunction

  task automatic decide(input bit pass, input real level);
    step_t prior;
    int    taken;
    string model_text;

    prior = step;
    if (prior == SEARCH)
      search_log = {search_log, $sformatf(" %0d/%0d%s", trial, interims + 1, pass ? "p" : "f")};
    if (pass) model_text = "passes";
    else model_text = "fails";
    model_text = $sformatf("model %s at code %0d (strobe %.4f V, trip %.4f V)", model_text, trial, level,
                           model.v_trip);
    taken = verdict_taken(prior);
    if (taken >= 0)
      check(taken == int'(pass), $sformatf("%s decision took a %s, %s", step_text(prior),
                                           taken ? "pass" : "fail", model_text));

    case (step)
      // Code 11 stays on after the third failed recheck, with no_pass high until cal_done.
      CHECK, RECHECK:
        if (pass) begin
          step  = SEARCH;
          low   = 0;
          high  = CODE_CHECK;
          trial = CODE_CHECK / 2;
        end else if (step == CHECK) begin
          step     = RECHECK;
          rechecks = 0;
        end else begin
          rechecks++;
          if (rechecks >= 3) expect_no_pass = 1'b1;
        end

      SEARCH:
        if (!pass) begin
          low      = trial + 1;
          step     = RECOVER;
          trial    = CODE_CHECK;
          recovers = 0;
        end else begin
          high = trial;
          if (low == high) begin
            step           = DONE;
            trial          = low;
            expect_no_pass = 1'b0;
          end else begin
            trial = (low + high) / 2;
          end
        end

      // The last failed recovery decision in a row restarts the calibration with the long check.
      RECOVER:
        if (pass && low == high) begin
          step           = DONE;
          trial          = low;
          expect_no_pass = 1'b0;
        end else if (pass) begin
          step  = SEARCH;
          trial = (low + high) / 2;
        end else begin
          recovers++;
          if (recovers == RECOVERS) step = CHECK;
        end

      default: ;
    endcase

    since = cycle;
    interims = 0;
    slack = 0;
    if (int'(code) !== trial || cal_done !== (step == DONE) || no_pass !== expect_no_pass) begin
      diverged = 1'b1;
      check(1'b0, $sformatf({"after the %s decision (%s) expected code %0d cal_done %0b no_pass %0b, ",
                             "saw code %0d cal_done %b no_pass %b; the rest of the case is not followed"},
                            step_text(prior), model_text, trial, step == DONE, expect_no_pass, code, cal_done,
                            no_pass));
    end else begin
      check(1'b1, "");
    end
  endtask

  // Between decisions the outputs hold what the last decision set.
  function automatic string held_outputs();
    case (step)
      CHECK, RECHECK, RECOVER, SEARCH:
        if (int'(code) !== trial || cal_done !== 1'b0 || no_pass !== expect_no_pass)
          return $sformatf("code %0d cal_done %b no_pass %b during the %s wait, expected %0d, 0 and %0b",
                           code, cal_done, no_pass, step_text(step), trial, expect_no_pass);
      DONE:
        if (int'(code) !== trial || cal_done !== 1'b1 || no_pass !== 1'b0 || sense_en_n !== 1'b1 || cmp_clk !== 1'b0)
          return $sformatf("code %0d cal_done %b no_pass %b sense_en_n %b cmp_clk %b after cal_done at code %0d",
                           code, cal_done, no_pass, sense_en_n, cmp_clk, trial);
      MANUAL:
        if (cal_done !== 1'b0 || no_pass !== 1'b0 || sense_en_n !== 1'b1 || cmp_clk !== 1'b0)
          return $sformatf("cal_done %b no_pass %b sense_en_n %b cmp_clk %b in manual",
                           cal_done, no_pass, sense_en_n, cmp_clk);
      default: ;
    endcase
    return "";
  endfunction

  // WIDE SEGMENT
  // A pump edge starts a half period at the code held before that edge, which is the code the
  // divider loaded. From that edge the wide clocks follow the pump pair at code 8 and above, and
  // are held with the up pair low and the down pair high below it, in reset and before the first edge.
  int divider_code = -1;  // code of the running pump half period, -1 before the first one
  bit wide_broken;        // a wide clock left its rule, which is then no longer followed

  task automatic check_wide();
    bit   wide;
    logic expected[4];
    logic seen[4];
    wide = divider_code >= CODE_WIDE;
    expected = '{wide ? clk_pump : 1'b0, wide ? clk_pump_n : 1'b0, wide ? clk_pump : 1'b1,
                 wide ? clk_pump_n : 1'b1};
    seen = '{clk_wide_up, clk_wide_up_n, clk_wide_down, clk_wide_down_n};
    foreach (seen[i]) begin
      if (seen[i] === expected[i]) check(1'b1, "");
      else begin
        wide_broken = 1'b1;
        check(1'b0, $sformatf({"%s %b at cycle %0d, expected %b with the divider at code %0d; ",
                               "the wide clocks are not followed for the rest of the case"},
                              wide_text(i), seen[i], cycle, expected[i], divider_code));
      end
    end
  endtask

  function automatic string wide_text(input int index);
    case (index)
      0:       return "clk_wide_up";
      1:       return "clk_wide_up_n";
      2:       return "clk_wide_down";
      default: return "clk_wide_down_n";
    endcase
  endfunction

  // MONITOR
  // Outputs are read at the falling reference edge, so a change on rising edge N is seen at cycle N.
  bit     watching = 1'b0;
  bit     in_window = 1'b0;
  longint open_cycle;
  longint strobe_cycle;
  bit     model_pass;
  real    model_level;
  logic   last_sense = 1'b1;
  logic   last_strobe = 1'b0;
  logic   last_pump = 1'b0;
  logic   last_done = 1'b0;
  logic [3:0] last_code;
  int     windows;
  bit     done_seen;

  always @(negedge clk_ref) begin
    if (watching) begin
      // window opens
      if (last_sense === 1'b1 && sense_en_n === 1'b0) begin
        in_window    = 1'b1;
        open_cycle   = cycle;
        strobe_cycle = -1;
        windows++;
        trials = {trials, $sformatf(" %0d", code)};
        if (!diverged && (step == CHECK || step == RECHECK || step == RECOVER || step == SEARCH))
          check(cycle - since >= wait_cycles(step)
                && cycle - since <= wait_cycles(step) + 15 - int'(code) + slack,
                $sformatf("%s window at code %0d opened %0d cycles after the last decision, expected %0d to %0d",
                          step_text(step), code, cycle - since, wait_cycles(step),
                          wait_cycles(step) + 15 - int'(code) + slack));
        else if (!diverged)
          check(1'b0, $sformatf("a window opened at code %0d in %s", code, step_text(step)));
      end

      // strobe
      if (last_strobe === 1'b0 && cmp_clk === 1'b1) begin
        strobe_cycle = cycle;
        model_level  = model.vout - model.ripple_half(code, model.load_now);
        model_pass   = model_level > model.v_trip;
      end

      // sample, in the last cycle of a pump half period
      if (in_window && cycle == open_cycle + 31 && !diverged) begin
        check(cmp_out === model_pass, $sformatf("cmp_out %b at the sample, the model's strobe gives %0b",
                                                cmp_out, model_pass));
        check(clk_pump !== last_pump, $sformatf("strobe at code %0d not in the last cycle of a pump half period",
                                                code));
      end

      // window closes with the decision
      if (last_sense === 1'b0 && sense_en_n === 1'b1 && in_window) begin
        in_window = 1'b0;
        if (!diverged) begin
          check(cycle - open_cycle == 32 && strobe_cycle - open_cycle == 30 && cmp_clk === 1'b0,
                $sformatf("window of %0d cycles with the strobe at cycle %0d, expected 32 and 30",
                          cycle - open_cycle, strobe_cycle - open_cycle));
          if (interim_window(step) && model_pass) begin
            interim_passes++;
            interims++;
            if (stray == "") stray = held_outputs();
          end else begin
            if (interim_window(step)) interim_fails++;
            decide(model_pass, model_level);
          end
        end
      end else if (!diverged && !in_window && cycle >= quiet_until && stray == "") begin
        stray = held_outputs();
      end

      // The final code is checked whenever cal_done rises, whatever the search did.
      if (last_done === 1'b0 && cal_done === 1'b1) begin
        done_seen = 1'b1;
        if (final_code(expected_code) == 16)
          check(1'b0, $sformatf("cal_done rose at code %0d, though no code up to %0d passes when settled", code,
                                CODE_CHECK));
        else
          check(int'(code) === expected_code,
                $sformatf("cal_done rose at code %0d, expected %0d, the lowest whose settled strobe level is above the trip",
                          code, expected_code));
      end
    end

    // wide segment, at every edge in and after reset
    if (rst_n === 1'b0) divider_code = -1;
    else if (clk_pump !== last_pump) divider_code = int'(last_code);
    if (!wide_broken) check_wide();

    last_sense   = sense_en_n;
    last_strobe  = cmp_clk;
    last_pump    = clk_pump;
    last_done    = cal_done;
    last_code    = code;
  end

  // late input
  longint arrival_cycle = -1;
  real    arrival_level;

  always @(negedge clk_ref)
    if (cycle == arrival_cycle) v_source = arrival_level;

  // STEPS
  task automatic cycles(input longint count);
    repeat (count) @(negedge clk_ref);
  endtask

  task automatic wait_done(input longint limit);
    for (longint i = 0; i < limit && !done_seen; i++) @(negedge clk_ref);
  endtask

  // The model has no reset, so its output is emptied between cases with the input away.
  task automatic begin_case(input string name, input int corner, input real level, input real delay,
                            input bit manual_level, input logic [3:0] manual_code);
    watching = 1'b0;
    rst_n = 1'b0;
    recal = 1'b0;
    manual = manual_level;
    code_manual = manual_code;
    v_source = 0.0;
    arrival_cycle = -1;
    cycles(2);
    model.vout = 0.0;
    use_corner(corner);
    case_name = name;
    wide_broken = 1'b0;
    expected_code = lowest_passing(level);
    done_seen = 1'b0;
    trials = "";
    search_log = "";
    stray = "";
    windows = 0;
    check(strobe_rising(level), $sformatf("corner %s at %.3g V has strobe levels that do not rise with the code",
                                          corner_name, level));
    cycles(2);

    rst_n = 1'b1;
    if (manual_level) expect_manual();
    else expect_restart();
    if (delay <= 0.0) v_source = level;
    else begin
      arrival_cycle = cycle + longint'(delay / REF_PERIOD);
      arrival_level = level;
    end
    watching = 1'b1;
  endtask

  task automatic end_case(input real level);
    string ending;
    check(stray == "", stray);
    if (done_seen) ending = $sformatf("cal_done at code %0d", code);
    else ending = $sformatf("cal_done low, no_pass %b", no_pass);
    if (diverged) ending = {ending, ", search not followed"};
    $display("case %s: corner %s at %.3g V, lowest passing code %0d (%s, margin %.1f mV), trials%s, %s",
             case_name, corner_name, level, expected_code, outcome_text(outcome(expected_code)),
             trip_margin(level) * 1e3, trials, ending);
  endtask

  // Runs to cal_done and holds it, or where no code up to 11 passes, rechecks code 11 with cal_done low.
  task automatic finish_calibration(input longint limit);
    int windows_at_done;
    if (final_code(expected_code) == 16) begin
      wait_done(NONE_CYCLES);
      check(!done_seen && cal_done === 1'b0 && no_pass === 1'b1,
            $sformatf("no code up to %0d passes, but cal_done %b no_pass %b after %0d windows", CODE_CHECK,
                      cal_done, no_pass, windows));
    end else begin
      wait_done(limit);
      check(done_seen, $sformatf("cal_done did not rise within %0d cycles, expected code %0d", limit,
                                 expected_code));
      if (done_seen) begin
        windows_at_done = windows;
        cycles(IDLE_CYCLES);
        check(cal_done === 1'b1 && windows == windows_at_done,
              $sformatf("cal_done %b and %0d more windows after cal_done", cal_done, windows - windows_at_done));
      end
    end
  endtask

  task automatic pulse_recal();
    recal = 1'b1;
    expect_restart();
    done_seen = 1'b0;
    cycles(RESTART_SLACK);
    check(cal_done === 1'b0 && int'(code) === CODE_CHECK,
          $sformatf("after recal: cal_done %b code %0d, expected 0 and %0d", cal_done, code, CODE_CHECK));
    cycles(16);
    recal = 1'b0;
  endtask

  // CASES
  real levels[4] = '{0.30, 0.35, 0.40, 0.45};              // V
  real delays[5] = '{100e-6, 400e-6, 1e-3, 2.5e-3, 4e-3};  // input after reset, s
  real starts[3] = '{600e-6, 1.5e-3, 3e-3};               // tau_start, s
  bit  reached[OUTCOMES];

  initial begin
    logic [3:0] held;
    int         windows_before;

    // corners over the input levels
    for (int corner = 0; corner < CORNERS; corner++)
      foreach (levels[i]) begin
        use_corner(corner);
        begin_case($sformatf("%s_%0.0f", corner_name, levels[i] * 100), corner, levels[i], 0.0, 1'b0, 4'd0);
        finish_calibration(CASE_CYCLES);
        reached[outcome(expected_code)] = 1'b1;
        end_case(levels[i]);
      end
    case_name = "corners";
    for (int index = 0; index < OUTCOMES; index++)
      if (outcome_text(index) != "high")
        check(reached[index], $sformatf("no corner reaches the outcome %s", outcome_text(index)));

    // input after reset
    foreach (delays[i]) begin
      begin_case($sformatf("late_%0.0fus", delays[i] * 1e6), 1, 0.35, delays[i], 1'b0, 4'd0);
      finish_calibration(longint'(delays[i] / REF_PERIOD) + CASE_CYCLES);
      end_case(0.35);
    end
    begin_case("late_2500us_at_11", 2, 0.45, 2.5e-3, 1'b0, 4'd0);
    finish_calibration(longint'(2.5e-3 / REF_PERIOD) + CASE_CYCLES);
    end_case(0.45);

    // slow start
    foreach (starts[i]) begin
      begin_case($sformatf("slow_start_%0.0fus", starts[i] * 1e6), 1, 0.35, 0.0, 1'b0, 4'd0);
      model.tau_start = starts[i];
      finish_calibration(longint'(5 * starts[i] / REF_PERIOD) + CASE_CYCLES);
      end_case(0.35);
    end

    // search trials, as code/windows: code 5 passes after five high intermediate windows, and
    // codes 2 and 4 fail at their first (the log leaves out the recovery windows at code 11)
    begin_case("search_trials", 1, 0.35, 0.0, 1'b0, 4'd0);
    finish_calibration(CASE_CYCLES);
    check(search_log == " 5/6p 2/1f 4/1f", $sformatf("search trials%s, expected 5/6p 2/1f 4/1f", search_log));
    end_case(0.35);

    // The trip is raised after code 5 has passed two intermediate windows, so its third ends the
    // trial as failed. The search then recovers at code 11 and goes on above code 5, which it can
    // no longer choose.
    begin_case("interim_fail", 1, 0.35, 0.0, 1'b0, 4'd0);
    for (int i = 0; i < CASE_CYCLES && !(step == SEARCH && trial == 5 && interims == 2); i++) cycles(1);
    model.v_trip = 2.5;
    for (int i = 0; i < CASE_CYCLES && step == SEARCH && trial == 5; i++) cycles(1);
    use_corner(1);
    expected_code = 6;
    finish_calibration(CASE_CYCLES);
    check(search_log == " 5/3f 8/6p 7/6p 6/6p",
          $sformatf("search trials%s, expected 5/3f 8/6p 7/6p 6/6p", search_log));
    end_case(0.35);

    // recovery that passes: after the check and two rechecks, codes 5 and 8 fail, and each time code
    // 11 lifts the output back over the trip at its first recovery window, so the search goes on and
    // ends with two passing trials
    begin_case("recovery_pass", 1, 0.335, 0.0, 1'b0, 4'd0);
    finish_calibration(CASE_CYCLES);
    check(trials == " 11 11 11 5 11 8 11 10 10 10 10 10 10 9 9 9 9 9 9",
          $sformatf("window codes%s, expected 11 11 11 5 11 8 11, then 10 and 9 six times each", trials));
    end_case(0.335);

    // The trip is raised as soon as code 2 has failed, so all 31 recovery decisions at code 11 fail
    // and the calibration starts again with the long check, from which the trip is restored.
    begin_case("recovery_restart", 1, 0.35, 0.0, 1'b0, 4'd0);
    for (int i = 0; i < CASE_CYCLES && step != RECOVER; i++) cycles(1);
    check(step == RECOVER && low == 3 && high == 5,
          $sformatf("%s with bounds %0d and %0d, expected a recovery after code 2 failed", step_text(step), low,
                    high));
    model.v_trip = 2.5;
    windows_before = windows;
    for (int i = 0; i < CASE_CYCLES && step == RECOVER; i++) cycles(1);
    check(step == CHECK && windows - windows_before == RECOVERS,
          $sformatf("%s after %0d failed recovery windows, expected a check after %0d", step_text(step),
                    windows - windows_before, RECOVERS));
    use_corner(1);
    finish_calibration(CASE_CYCLES);
    check(search_log == " 5/6p 2/1f 5/6p 2/1f 4/1f",
          $sformatf("search trials%s, expected 5/6p 2/1f 5/6p 2/1f 4/1f", search_log));
    end_case(0.35);

    // reset in an intermediate window closes it, and the calibration starts again at code 11
    begin_case("reset_interim", 1, 0.40, 0.0, 1'b0, 4'd0);
    for (int i = 0; i < CASE_CYCLES && !(step == SEARCH && interims == 1 && in_window); i++) cycles(1);
    cycles(10);
    watching = 1'b0;
    in_window = 1'b0;
    rst_n = 1'b0;
    cycles(2);
    check(sense_en_n === 1'b1 && cmp_clk === 1'b0 && int'(code) === CODE_CHECK && cal_done === 1'b0
          && no_pass === 1'b0,
          $sformatf("in reset from an intermediate window: sense_en_n %b cmp_clk %b code %0d cal_done %b no_pass %b",
                    sense_en_n, cmp_clk, code, cal_done, no_pass));
    rst_n = 1'b1;
    expect_restart();
    watching = 1'b1;
    finish_calibration(CASE_CYCLES);
    end_case(0.40);

    // recal after cal_done, with the input raised
    begin_case("recal_done", 1, 0.35, 0.0, 1'b0, 4'd0);
    finish_calibration(CASE_CYCLES);
    held = code;
    v_source = 0.40;
    cycles(1000);
    check(code === held && cal_done === 1'b1, $sformatf("code %0d cal_done %b with no recal, was %0d and 1",
                                                        code, cal_done, held));
    expected_code = lowest_passing(0.40);
    pulse_recal();
    finish_calibration(CASE_CYCLES);
    end_case(0.40);

    // recal in the search, with the input lowered
    begin_case("recal_search", 1, 0.40, 0.0, 1'b0, 4'd0);
    for (int i = 0; i < CASE_CYCLES && windows < 3; i++) cycles(1);
    cycles(500);
    check(step == SEARCH, $sformatf("recal came in the %s, not in the search", step_text(step)));
    v_source = 0.35;
    expected_code = lowest_passing(0.35);
    pulse_recal();
    finish_calibration(CASE_CYCLES);
    end_case(0.35);

    // manual from reset, then leaving it
    begin_case("manual", 1, 0.35, 0.0, 1'b1, 4'd9);
    cycles(10);
    check(code === 4'd9, $sformatf("manual: code %0d, expected 9", code));
    code_manual = 4'd3;
    cycles(RESTART_SLACK);
    check(code === 4'd3, $sformatf("manual: code %0d after code_manual 3", code));
    held = code;
    cycles(5000);
    check(code === held && windows == 0, $sformatf("manual: code %0d and %0d windows in 5000 cycles", code, windows));
    // lowest code with the wide segment
    code_manual = 4'd8;
    cycles(100);
    check(code === 4'd8 && windows == 0, $sformatf("manual: code %0d and %0d windows after code_manual 8", code,
                                                  windows));
    manual = 1'b0;
    expect_restart();
    finish_calibration(CASE_CYCLES);
    end_case(0.35);

    // manual in the search stops it, and leaving it restarts
    begin_case("manual_search", 1, 0.35, 0.0, 1'b0, 4'd0);
    for (int i = 0; i < CASE_CYCLES && !(step == SEARCH && in_window); i++) cycles(1);
    cycles(500);
    check(step == SEARCH, $sformatf("manual came in the %s, not in the search", step_text(step)));
    manual = 1'b1;
    code_manual = 4'd12;
    expect_manual();
    cycles(RESTART_SLACK);
    check(code === 4'd12, $sformatf("manual in the search: code %0d, expected 12", code));
    cycles(3000);
    manual = 1'b0;
    expect_restart();
    finish_calibration(CASE_CYCLES);
    end_case(0.35);

    // manual after cal_done, and leaving it
    begin_case("manual_done", 0, 0.30, 0.0, 1'b0, 4'd0);
    finish_calibration(CASE_CYCLES);
    manual = 1'b1;
    code_manual = 4'd15;
    expect_manual();
    cycles(RESTART_SLACK);
    check(code === 4'd15 && cal_done === 1'b0, $sformatf("manual after cal_done: code %0d cal_done %b", code, cal_done));
    cycles(100);
    manual = 1'b0;
    expect_restart();
    done_seen = 1'b0;
    finish_calibration(CASE_CYCLES);
    end_case(0.30);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule

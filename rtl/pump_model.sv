// Real-number model of the aegboost pump, clock driver, sense divider and comparator.

`timescale 1ns / 1ns

module pump_model (
    input  logic       clk_ref,
    input  logic [3:0] code,
    input  logic       sense_en_n,
    input  logic       cmp_clk,
    input  real        v_source,   // harvester open-circuit voltage, zero until the input arrives
    input  real        i_load,
    output real        vout,
    output real        vin,
    output logic       cmp_out
);

  // DESIGN VALUES
  localparam int  STAGES = 4;
  localparam int  CODE_WIDE = 8;        // lowest code that clocks the driver's wide segment
  localparam real F_REF = 3.2e6;
  localparam real C_FLY = 100.8e-12;
  localparam real C_OUT = 201.6e-12;
  localparam real R_SOURCE = 2e3;
  localparam real SETTLED_BAND = 0.05;  // end of the start-up, as a share of the settled output

  // FITTED AT EACH CORNER
  // Defaults are placeholders of the right size; every run passes the fitted set as plusargs.
  real alpha = 0.95;        // stage gain on the phase swing
  real r_on = 5e3;          // switch resistance of one transfer, base segment, ohm
  real i_x = 50e-9;         // stage loss, leakage and junction current, A
  real i_0 = 1e-6;          // driver and pump input current at zero frequency, base segment, A
  real k_f = 10e-12;        // driver input current per hertz of pump clock, base segment, A/Hz
  real t_delay = 50e-6;     // input applied to the first rise of the output, s
  real tau_start = 200e-6;  // time constant of the rise from zero at the check code, s
  real v_trip = 1.30;       // comparator trip referred to the output, V
  real r_divider = 10e6;    // sense divider, top to ground, ohm
  real v_start = -1.0;      // output at time zero, started and following the code; negative for zero

  // The wide segment's values hold from CODE_WIDE up. One that is not given follows its base value,
  // also where a bench sets the base value later by name.
  real r_on_wide = 0.0;
  real i_0_wide = 0.0;
  real k_f_wide = 0.0;
  bit  r_on_wide_given = 1'b0;
  bit  i_0_wide_given = 1'b0;
  bit  k_f_wide_given = 1'b0;

  // A segment saturates only where its own i_sat is given; the wide one never takes the base value.
  real t_edge = 0.0;        // time constant of the driver's inner edges, s; zero for edges that finish
  real i_sat = 0.0;         // largest current through the base segment, A
  real i_sat_wide = 0.0;
  real v_collapse = 0.0;    // output where the base segment has collapsed, V
  real v_collapse_wide = 0.0;
  real swing_min = 0.0;     // smallest share of the phase swing at which the pump still lifts
  bit  i_sat_given = 1'b0;
  bit  i_sat_wide_given = 1'b0;

  initial begin
    void'($value$plusargs("alpha=%f", alpha));
    void'($value$plusargs("r_on=%f", r_on));
    void'($value$plusargs("i_x=%f", i_x));
    void'($value$plusargs("i_0=%f", i_0));
    void'($value$plusargs("k_f=%f", k_f));
    void'($value$plusargs("t_delay=%f", t_delay));
    void'($value$plusargs("tau_start=%f", tau_start));
    void'($value$plusargs("v_trip=%f", v_trip));
    void'($value$plusargs("r_divider=%f", r_divider));
    void'($value$plusargs("v_start=%f", v_start));
    r_on_wide_given = $value$plusargs("r_on_wide=%f", r_on_wide) != 0;
    i_0_wide_given  = $value$plusargs("i_0_wide=%f", i_0_wide) != 0;
    k_f_wide_given  = $value$plusargs("k_f_wide=%f", k_f_wide) != 0;
    void'($value$plusargs("t_edge=%f", t_edge));
    i_sat_given      = $value$plusargs("i_sat=%f", i_sat) != 0;
    i_sat_wide_given = $value$plusargs("i_sat_wide=%f", i_sat_wide) != 0;
    void'($value$plusargs("v_collapse=%f", v_collapse));
    void'($value$plusargs("v_collapse_wide=%f", v_collapse_wide));
    void'($value$plusargs("swing_min=%f", swing_min));
  end

  // EQUATIONS
  function automatic real coth(input real x);
    return 1.0 / $tanh(x);
  endfunction

  function automatic real pump_hz(input logic [3:0] setting);
    return F_REF / (2.0 * (16 - setting));
  endfunction

  function automatic bit wide(input logic [3:0] setting);
    return setting >= CODE_WIDE;
  endfunction

  function automatic real switch_resistance(input logic [3:0] setting);
    return (wide(setting) && r_on_wide_given) ? r_on_wide : r_on;
  endfunction

  // share of its full swing that an inner node of the driver reaches in a half period
  function automatic real edge_share(input logic [3:0] setting);
    return (t_edge > 0.0) ? $tanh(1.0 / (4.0 * pump_hz(setting) * t_edge)) : 1.0;
  endfunction

  // input current beyond the transfer, I_0 + k_f f tanh(1/(4 f t_edge)), of the segments that run
  function automatic real idle_current(input logic [3:0] setting);
    real zero_hz;
    real per_hz;
    zero_hz = (wide(setting) && i_0_wide_given) ? i_0_wide : i_0;
    per_hz = (wide(setting) && k_f_wide_given) ? k_f_wide : k_f;
    return zero_hz + per_hz * edge_share(setting) * pump_hz(setting);
  endfunction

  function automatic bit saturates(input logic [3:0] setting);
    return wide(setting) ? i_sat_wide_given : i_sat_given;
  endfunction

  function automatic real saturation_current(input logic [3:0] setting);
    return wide(setting) ? i_sat_wide : i_sat;
  endfunction

  // N transfers of the load and the segments' own current, up to the saturation current
  function automatic real segment_current(input logic [3:0] setting, input real load);
    real wanted;
    wanted = STAGES * load + idle_current(setting);
    if (saturates(setting) && wanted > saturation_current(setting)) return saturation_current(setting);
    return wanted;
  endfunction

  // A saturated segment still passes the transfers and loses swing, and with it idle current.
  function automatic real swing_share(input logic [3:0] setting, input real load);
    real idle;
    real spare;
    if (!saturates(setting)) return 1.0;
    idle = idle_current(setting);
    spare = saturation_current(setting) - STAGES * load;
    if (spare >= idle) return 1.0;
    return (idle > 0.0) ? spare / idle : 0.0;
  endfunction

  // half the equivalent resistance of a flying capacitor, incomplete transfer included
  function automatic real r_eq_half(input logic [3:0] setting);
    real f;
    f = pump_hz(setting);
    return coth(1.0 / (4.0 * f * switch_resistance(setting) * C_FLY)) / (2.0 * f * C_FLY);
  endfunction

  function automatic real input_current(input logic [3:0] setting, input real load);
    return load + segment_current(setting, load);
  endfunction

  function automatic real input_level(input real source, input logic [3:0] setting, input real load);
    real v_in;
    if (source <= 0.0) return 0.0;
    v_in = source - R_SOURCE * input_current(setting, load);
    return (v_in > 0.0) ? v_in : 0.0;
  endfunction

  // Where the swing share is at or below swing_min the pump's switches no longer turn on, and the
  // output rests at the segment's collapse level.
  function automatic real settled(input real source, input logic [3:0] setting, input real load);
    real v_in;
    real v_out;
    v_in = input_level(source, setting, load);
    if (v_in <= 0.0) return 0.0;
    if (swing_share(setting, load) <= swing_min) return wide(setting) ? v_collapse_wide : v_collapse;
    v_out = v_in + STAGES * (alpha * v_in - (load + i_x) * (switch_resistance(setting) + r_eq_half(setting)));
    return (v_out > 0.0) ? v_out : 0.0;
  endfunction

  // the pump's own output time constant, N C_out (R_on + R_eq/2)
  function automatic real pump_tau(input logic [3:0] setting);
    return STAGES * C_OUT * (switch_resistance(setting) + r_eq_half(setting));
  endfunction

  // The strobe comes at the end of a pump half period, where the output is lowest.
  function automatic real ripple_half(input logic [3:0] setting, input real load);
    return load / (4.0 * pump_hz(setting) * C_OUT);
  endfunction

  // OUTPUT
  // The output rests at zero until t_delay after the input arrives, rises with tau_start until it
  // first comes within SETTLED_BAND of its settled value, and then follows each code with the pump's
  // own time constant. A code at which the pump collapses starts it again: the output falls, and
  // later rises, with tau_start, as the transistors recover over a millisecond and more.
  real  t_input;       // input arrival, s; negative while the input is absent
  real  t_last;
  logic rising;
  logic started;
  logic collapsed;
  real  load_now;
  real  target;
  real  tau;
  real  dt;

  initial begin
    vout    = 0.0;
    vin     = 0.0;
    cmp_out = 1'b0;
    t_input = -1.0;
    t_last  = 0.0;
    rising  = 1'b0;
    started = 1'b0;
    #0;
    if (v_start >= 0.0) begin
      vout    = v_start;
      t_input = 0.0;
      rising  = 1'b1;
      started = 1'b1;
    end
  end

  always @(posedge clk_ref) begin
    dt = $realtime * 1e-9 - t_last;
    t_last = $realtime * 1e-9;

    if (v_source > 0.0 && t_input < 0.0) t_input = t_last;
    if (v_source <= 0.0) begin
      t_input = -1.0;
      rising  = 1'b0;
      started = 1'b0;
    end

    // Before the logic's reset has reached the code, the output holds.
    if ((^{code, sense_en_n}) !== 1'bx) begin
      load_now = i_load + (sense_en_n ? 0.0 : vout / r_divider);
      vin = input_level(v_source, code, load_now);
      target = settled(v_source, code, load_now);
      collapsed = swing_share(code, load_now) <= swing_min;
      if (collapsed) started = 1'b0;

      if (t_input >= 0.0 && t_last - t_input >= t_delay) rising = 1'b1;
      if (!rising) target = 0.0;
      tau = started ? pump_tau(code) : tau_start;

      vout = vout + (target - vout) * (1.0 - $exp(-dt / tau));
      if (rising && !collapsed && vout >= (1.0 - SETTLED_BAND) * target) started = 1'b1;
    end
  end

  // COMPARATOR
  // The divider's tap rests at ground while sense_en_n is high, so the comparator reads low then.
  always @(posedge cmp_clk)
    cmp_out <= !sense_en_n && (vout - ripple_half(code, load_now) > v_trip);

  // SETTLED TABLE
  // One line a code at the given load, for the bench that compares the model with transistors.
  task automatic print_table(input real source, input real load);
    for (int setting = 0; setting < 16; setting++)
      $display("model code %0d hz %.6e vin %.6f vout %.6f strobe %.6f tau %.6e", setting,
               pump_hz(4'(setting)), input_level(source, 4'(setting), load),
               settled(source, 4'(setting), load),
               settled(source, 4'(setting), load) - ripple_half(4'(setting), load),
               pump_tau(4'(setting)));
  endtask

endmodule

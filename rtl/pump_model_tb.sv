// One calibration of the real-number pump model by the start-up logic, for the model bench.

`timescale 1ns / 1ps

module pump_model_tb;

  localparam realtime PERIOD = 312.5;     // 3.2 MHz reference
  localparam realtime RELEASE = 1000.0;   // reset released, as in the transistor harness

  // CASE
  real    source = 0.35;                  // harvester open-circuit voltage
  real    input_delay = 0.0;              // input after reset release, s; zero applies it at time zero
  real    load = 1e-6;
  longint limit_cycles = 32000;           // reference cycles after the input, 10 ms
  string  record_file = "";               // optional record of the output and the code

  initial begin
    void'($value$plusargs("source=%f", source));
    void'($value$plusargs("input_delay=%f", input_delay));
    void'($value$plusargs("load=%f", load));
    void'($value$plusargs("limit_cycles=%d", limit_cycles));
    void'($value$plusargs("record=%s", record_file));
  end

  // LOGIC AND MODEL
  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp_out;
  logic       clk_pump;
  logic       clk_pump_n;
  logic       clk_wide_up;
  logic       clk_wide_up_n;
  logic       clk_wide_down;
  logic       clk_wide_down_n;
  logic       sense_en_n;
  logic       cmp_clk;
  logic [3:0] code;
  logic       cal_done;
  logic       no_pass;
  real        v_source = 0.0;
  real        vout;
  real        vin;

  aegboost_ctrl ctrl (
      .clk_ref, .rst_n, .recal(1'b0), .manual(1'b0), .code_manual(4'd0), .cmp_out,
      .clk_pump, .clk_pump_n, .clk_wide_up, .clk_wide_up_n, .clk_wide_down, .clk_wide_down_n,
      .sense_en_n, .cmp_clk, .code, .cal_done, .no_pass
  );

  pump_model model (
      .clk_ref, .code, .sense_en_n, .cmp_clk, .v_source, .i_load(load), .vout, .vin, .cmp_out
  );

  always #(PERIOD / 2) clk_ref = ~clk_ref;

  // RECORD
  integer record = 0;
  longint cycle = 0;

  always @(posedge clk_ref) begin
    cycle <= cycle + 1;
    if (record != 0 && cycle % 16 == 0)
      $fdisplay(record, "%.4e %.6f %0d %0d %0d", $realtime * 1e-9, vout, code, cal_done, no_pass);
  end

  // RUN
  realtime arrival;
  longint  cycles;

  initial begin
    #1;
    if (record_file != "") begin
      record = $fopen(record_file, "w");
      $fdisplay(record, "time vout code cal_done no_pass");
    end
    model.print_table(source, load);

    arrival = (input_delay > 0.0) ? RELEASE + input_delay * 1e9 : 0.0;
    if (arrival == 0.0) v_source = source;
    #(RELEASE - 1) rst_n = 1'b1;
    if (arrival > 0.0) begin
      #(arrival - RELEASE);
      v_source = source;
    end

    cycles = 0;
    while (!cal_done && cycles < limit_cycles) begin
      @(posedge clk_ref);
      cycles++;
    end

    if (cal_done)
      $display("result done %.6e code %0d no_pass %0d", ($realtime - arrival) * 1e-9, code, no_pass);
    else
      $display("result never %.6e code %0d no_pass %0d", ($realtime - arrival) * 1e-9, code, no_pass);
    if (record != 0) $fclose(record);
    $finish;
  end

endmodule

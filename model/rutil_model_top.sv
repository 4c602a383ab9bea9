`timescale 1ps/1fs

// Run modes of the model: cold start and the closed-loop step
//
// Each mode prints its figures as name = value lines on stdout and any
// failure ends in $fatal, so a runner can trust a zero exit status.

module rutil_model_top;

  localparam logic [1:0] CTRL   = 2'd0;
  localparam logic [1:0] BAND   = 2'd2;

  localparam logic [7:0] CTRL_MANUAL      = 8'h01;
  localparam logic [7:0] CTRL_MANUAL_HOLD = 8'h05;

  localparam logic [3:0] WAIT_RDY = 4'd0;
  localparam logic [3:0] PRESET   = 4'd1;
  localparam logic [3:0] CONFIRM  = 4'd4;
  localparam logic [3:0] LOCKED   = 4'd5;
  localparam logic [3:0] HOLD     = 4'd6;

  localparam real HOLD_LIMIT_PS = 5.0e6;
  localparam int  PH0_SPARE     = 64;

  real        period_ps = 1000.0;
  logic       clock_running = 1'b0;
  logic       power_on = 1'b0;
  real        line_scale = 1.0;
  logic       rst_n = 1'b0;
  logic       reg_we;
  logic [1:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic       clk_in;
  logic       clk_div4;
  logic       clk_out;
  logic       locked;

  rutil_model model (
    .period_ps     (period_ps),
    .clock_running (clock_running),
    .power_on      (power_on),
    .line_scale    (line_scale),
    .rst_n         (rst_n),
    .reg_we        (reg_we),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .clk_in        (clk_in),
    .clk_div4      (clk_div4),
    .clk_out       (clk_out),
    .locked        (locked)
  );

  model_host host (
    .clk       (clk_div4),
    .reg_rdata (reg_rdata),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata)
  );

  model_args args ();

  string mode;
  string corner;
  real   fin_ghz;
  real   release_time;

  // Sequencer state from STATUS, sampled mid-cycle while the host is idle
  int         cycle = 0;
  logic [3:0] state = WAIT_RDY;
  logic [3:0] last_state = WAIT_RDY;
  int         rdy_cycle = -1;
  int         confirm_cycle = -1;
  int         locked_cycle = -1;
  int         presets = 0;
  real        locked_time = -1.0;

  always @(posedge clk_div4)
    if (rst_n)
      cycle++;

  always @(negedge clk_div4)
    if (rst_n && !host.busy) begin
      state = reg_rdata[7:4];
      if (state != last_state) begin
        if (last_state == WAIT_RDY && rdy_cycle < 0)
          rdy_cycle = cycle;
        if (state == PRESET)
          presets++;
        if (state == CONFIRM)
          confirm_cycle = cycle;
        if (state == LOCKED && locked_cycle < 0)
          locked_cycle = cycle;
      end
      last_state = state;
    end

  always @(posedge locked)
    if (locked_time < 0.0)
      locked_time = $realtime;

  // Power-up, and rst_n released after two clk_div4 cycles
  task automatic power_up();
    period_ps = 1000.0 / fin_ghz;
    power_on = 1'b1;
    clock_running = 1'b1;
    repeat (2) @(posedge clk_div4);
    @(negedge clk_div4);
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  task automatic run_cold();
    real limit_us;
    if (!$value$plusargs("limit_us=%f", limit_us))
      limit_us = 10.0;
    power_up();
    fork : watch
      wait (locked === 1'b1);
      #(limit_us * 1.0e6 - release_time);
    join_any
    disable watch;
    if (locked !== 1'b1) begin
      $display("locked = 0");
      // A band still being tried has not failed
      $display("failed_bands = %0d", state >= PRESET && state <= CONFIRM ? presets - 1 : presets);
      $fatal(1, "model: no lock within %0.3f us at %0.4f GHz", limit_us, fin_ghz);
    end
    repeat (2) @(negedge clk_div4);
    if (locked_cycle < 0 || confirm_cycle < 0 || rdy_cycle < 0)
      $fatal(1, "model: locked rose but STATUS did not show the states before it");
    $display("locked = 1");
    $display("cold_start_us = %0.4f", (locked_time - release_time) / 1.0e6);
    $display("band = %0d", model.band);
    $display("rdy_cycles = %0d", rdy_cycle);
    $display("search_cycles = %0d", confirm_cycle - rdy_cycle);
    $display("confirm_cycles = %0d", locked_cycle - confirm_cycle);
    $display("failed_bands = %0d", presets - 1);
  endtask

  // Closed-loop step
  int   band_arg;
  int   cycles;
  real  start_err_ps;
  real  start_vctrl;
  int   file;
  real  ph10_times [];
  real  ph10_vctrl [];
  real  ph0_times  [];
  int   ph10_count = 0;
  int   ph0_count = 0;
  logic stepping = 1'b0;
  logic recording = 1'b0;
  real  first_time;

  always @(posedge model.ph[10])
    if (stepping && ph10_count < cycles && (recording || model.pump.enabled)) begin
      if (!recording)
        first_time = $realtime;
      recording = 1'b1;
      ph10_times[ph10_count] = $realtime;
      ph10_vctrl[ph10_count] = model.vctrl;
      ph10_count++;
    end

  // ph0 edges from the release of the hold to one after the last compared ph10 edge
  logic released = 1'b0;

  always @(posedge model.ph[0])
    if (released && ph0_count < cycles + PH0_SPARE) begin
      ph0_times[ph0_count] = $realtime;
      ph0_count++;
    end

  function automatic real nearest_ph0(input real t);
    real best;
    best = ph0_times[0];
    for (int i = 1; i < ph0_count; i++)
      if ($abs(ph0_times[i] - t) < $abs(best - t))
        best = ph0_times[i];
    return best;
  endfunction

  task automatic run_step();
    string     out;
    real       period;
    real       hold_limit;
    int        locked_at;
    logic      waiting;
    band_arg     = args.int_arg("band");
    start_err_ps = args.real_arg("start_err_ps");
    cycles       = args.int_arg("cycles");
    out          = args.text_arg("out");
    if (band_arg < 0 || band_arg > 3)
      $fatal(1, "model: +band=%0d, bands 0 to 3", band_arg);
    if (cycles < 1)
      $fatal(1, "model: +cycles=%0d", cycles);
    stepping = 1'b1;
    ph10_times = new[cycles];
    ph10_vctrl = new[cycles];
    ph0_times  = new[cycles + PH0_SPARE];

    power_up();
    period = period_ps;
    // The logic's reset synchroniser keeps the registers in reset two cycles longer
    repeat (3) @(posedge clk_div4);
    host.write(BAND, 8'(band_arg));
    host.write(CTRL, CTRL_MANUAL_HOLD);
    hold_limit = $realtime + HOLD_LIMIT_PS;
    waiting = 1'b1;
    while (waiting) begin
      @(negedge clk_div4);
      if (state == HOLD && model.band == 2'(band_arg))
        waiting = 1'b0;
      else if ($realtime > hold_limit)
        $fatal(1, "model: the logic did not reach HOLD in band %0d", band_arg);
    end

    start_vctrl = model.line.voltage_for_delay(band_arg, period + start_err_ps);
    model.pump.set_vctrl(start_vctrl);
    // Let the edges in flight leave the line before the PFD is released
    repeat (4) @(posedge clk_div4);
    released = 1'b1;
    host.write(CTRL, CTRL_MANUAL);

    fork : run_out
      wait (ph10_count == cycles);
      #(4.0 * cycles * period + HOLD_LIMIT_PS);
    join_any
    disable run_out;
    if (ph10_count < cycles)
      $fatal(1, "model: only %0d of %0d ph10 edges compared", ph10_count, cycles);
    #(2.0 * period);
    released = 1'b0;

    file = $fopen(out, "w");
    if (file == 0)
      $fatal(1, "model: cannot write %s", out);
    for (int i = 0; i < cycles; i++)
      $fdisplay(file, "%0d %0.4f %0.6f", i, ph10_times[i] - nearest_ph0(ph10_times[i]), ph10_vctrl[i]);
    $fclose(file);

    if (locked_time >= 0.0 && locked_time >= first_time) begin
      locked_at = $rtoi((locked_time - first_time) / period);
      if (locked_at < cycles)
        $display("logic_locked_cycle = %0d", locked_at);
    end
    $display("start_vctrl_v = %0.6f", start_vctrl);
  endtask

  initial begin
    mode   = args.text_arg("mode");
    corner = args.text_arg("corner");
    fin_ghz = args.real_arg("fin_ghz");
    if (!(fin_ghz > 0.0))
      $fatal(1, "model: +fin_ghz=%f", fin_ghz);
    $fdisplay(32'h8000_0002, "model: corner %s, mode %s, %0.4f GHz", corner, mode, fin_ghz);
    // Icarus mishandles a case on strings
    if (mode == "cold")
      run_cold();
    else if (mode == "step")
      run_step();
    else
      $fatal(1, "model: unknown +mode=%s", mode);
    $finish(0);
  end

endmodule

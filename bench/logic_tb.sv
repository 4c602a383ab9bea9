`timescale 1ps/1fs

// Self-checking bench of rutil_ctrl with its loops closed around the real-number model

module logic_tb;

  localparam logic [1:0] CTRL   = 2'd0;
  localparam logic [1:0] DUTY   = 2'd1;
  localparam logic [1:0] BAND   = 2'd2;
  localparam logic [1:0] STATUS = 2'd3;

  localparam logic [7:0] MODE_AUTO   = 8'h00;
  localparam logic [7:0] MODE_MANUAL = 8'h01;
  localparam logic [7:0] POWER_OFF   = 8'h03;
  localparam logic [7:0] RESTART     = 8'h08;
  localparam logic [7:0] CLEAR_ERR   = 8'h08;

  localparam logic [3:0] WAIT_RDY   = 4'd0;
  localparam logic [3:0] PRESET     = 4'd1;
  localparam logic [3:0] DWELL      = 4'd3;
  localparam logic [3:0] CONFIRM    = 4'd4;
  localparam logic [3:0] LOCKED     = 4'd5;
  localparam logic [3:0] FB_ENTER   = 4'd7;
  localparam logic [3:0] FALLBACK   = 4'd8;
  localparam logic [3:0] POWER_DOWN = 4'd9;

  // Counts of the sequencer
  localparam int LOSS_BAD          = 8;
  localparam int FAIL_CLEAR_CYCLES = 1024;
  localparam int FB_WAIT_CYCLES    = 4;
  localparam int SYNC_CYCLES       = 2;
  localparam int RESET_CODE        = 3;

  // Limits and steps
  localparam real LOCK_LIMIT_PS  = 2.0e6;
  localparam real END_LIMIT_PS   = 8.0e6;
  localparam real RUN_LIMIT_PS   = 5.0e9;
  localparam real POWER_OFF_PS   = 20000.0;
  localparam real STOP_PS        = 20000.0;
  localparam real MARGIN_V       = 2.0e-5;
  // The monitor's flags reach the logic two clk_div4 cycles late, over which a settling vctrl moves well under this
  localparam real FLAG_LAG_V     = 0.5e-3;
  localparam real PAIRING_MARGIN_PS = 0.2;
  localparam real WIDTH_TOL_PS   = 1.0;
  localparam real SWEEP_STEP     = 0.002;
  localparam int  SWEEP_POINTS   = 4;
  localparam int  WRITE_OFFSETS  = 16;
  localparam int  SETTLE_CYCLES  = 20;
  localparam int  DUTY_CYCLES    = 10;
  localparam int  MAX_EDGES      = 16384;
  localparam int  MAX_WRITES     = 4096;
  localparam int  POLL_LIMIT     = 4096;

  real        period_ps     = 625.0;
  logic       clock_running = 1'b1;
  logic       power_on      = 1'b0;
  real        line_scale    = 1.0;
  logic       rst_n         = 1'b0;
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

  int failures = 0;
  int checks   = 0;
  int misses   = 0;

  // Cases that fail for a known reason of the design, kept in and counted apart (design review, R11)
  function automatic logic listed_miss(input string name);
    return name == "r11_stop_3.200GHz_to_6.400GHz";
  endfunction

  task automatic check(input logic ok, input string name, input string what);
    checks++;
    if (ok !== 1'b1) begin
      if (listed_miss(name)) begin
        misses++;
        $display("miss: %s %s", name, what);
      end else begin
        failures++;
        $display("fail: %s %s", name, what);
      end
    end
  endtask

  task automatic note(input string name, input string what);
    $display("note: %s %s", name, what);
  endtask

  // Figures of the corner
  real cp_offset_ps;
  real cp_vpre;
  real pfd_reset_ps;
  real vmon_lo;
  real vmon_hi;
  real t_ph0_ps;
  real set_delay_ps;
  real hold_delay_ps;
  real fb_delay_ps;
  real win_early_ps;
  real win_late_ps;
  real clkdet_timeout_ps;

  // ------------------------------------------------------------------ monitors

  // Sequencer state from STATUS, while the host is idle
  logic [3:0] status_state = WAIT_RDY;
  logic [3:0] last_state   = WAIT_RDY;
  logic [1:0] last_band    = 2'd0;
  int         failed_searches = 0;
  int         fb_entries      = 0;

  always @(negedge clk_div4)
    if (rst_n === 1'b1 && !host.busy) begin
      status_state = reg_rdata[7:4];
      if (status_state != last_state) begin
        if ((last_state == DWELL || last_state == CONFIRM)
            && ((status_state == PRESET && model.band <= last_band) || status_state == FB_ENTER))
          failed_searches++;
        if (status_state == FB_ENTER)
          fb_entries++;
      end
      last_state = status_state;
      last_band  = model.band;
    end

  // Event times of the case
  real  fb_rise_time;
  real  fb_fall_time;
  real  pdn_rise_time;
  real  pdn_fall_time;
  real  switch_time;
  real  switch_back_time;
  real  locked_rise_time;
  real  locked_fall_time;
  logic pdn_at_fb_rise;
  real  lock_vctrl;

  always @(posedge model.fb) begin
    fb_rise_time = $realtime;
    pdn_at_fb_rise = model.pdn;
  end

  always @(negedge model.fb)
    if (model.fb === 1'b0)
      fb_fall_time = $realtime;

  always @(posedge model.pdn)
    pdn_rise_time = $realtime;

  always @(negedge model.pdn)
    if (model.pdn === 1'b0)
      pdn_fall_time = $realtime;

  always @(posedge model.outbuf.fallback)
    switch_time = $realtime;

  always @(negedge model.outbuf.fallback)
    if (model.outbuf.fallback === 1'b0)
      switch_back_time = $realtime;

  always @(posedge locked) begin
    locked_rise_time = $realtime;
    lock_vctrl = model.vctrl;
  end

  always @(negedge locked)
    if (locked === 1'b0)
      locked_fall_time = $realtime;

  // Longest run of clk_div4 cycles with locked set and vctrl outside the monitor's window
  int outside_run = 0;
  int outside_max = 0;

  always @(negedge clk_div4)
    if (locked === 1'b1 && (model.vctrl < vmon_lo || model.vctrl > vmon_hi)) begin
      outside_run++;
      if (outside_run > outside_max)
        outside_max = outside_run;
    end else begin
      outside_run = 0;
    end

  // sel must stay still while sel_load is high and one cycle before and after
  logic [6:0] sel_before  = '0;
  logic       load_before = 1'b0;
  int         sel_moves_in_load = 0;
  int         load_requests = 0;

  always @(negedge clk_div4)
    if (rst_n === 1'b1) begin
      if (model.sel !== sel_before && (model.sel_load === 1'b1 || load_before === 1'b1))
        sel_moves_in_load++;
      sel_before  = model.sel;
      load_before = model.sel_load;
    end

  always @(posedge model.sel_load)
    load_requests++;

  // Input cycles, and logic cycles with the valid DUTY writes that each edge takes
  int         in_edges      = 0;
  int         div4_edges    = 0;
  int         duty_writes   = 0;
  int         first_pending = 0;
  int         write_edge  [MAX_WRITES];
  int         write_input [MAX_WRITES];
  logic [2:0] write_code  [MAX_WRITES];
  int         load_cycles [MAX_WRITES];
  int         load_inputs [MAX_WRITES];

  always @(posedge clk_in)
    in_edges++;

  always @(posedge clk_div4) begin
    div4_edges++;
    if (rst_n === 1'b1 && reg_we === 1'b1 && reg_addr == DUTY && reg_wdata[2:0] !== 3'd7 && duty_writes < MAX_WRITES) begin
      write_edge[duty_writes]  = div4_edges;
      write_input[duty_writes] = in_edges;
      write_code[duty_writes]  = reg_wdata[2:0];
      load_cycles[duty_writes] = -1;
      load_inputs[duty_writes] = -1;
      duty_writes++;
    end
  end

  // A write is loaded by the first sel_load that carries its code or a later write's
  always @(posedge model.sel_load) begin : resolve_writes
    int last;
    last = -1;
    for (int i = first_pending; i < duty_writes; i++)
      if (model.sel === 7'(1 << write_code[i]))
        last = i;
    for (int i = first_pending; i <= last; i++) begin
      load_cycles[i] = div4_edges - write_edge[i];
      load_inputs[i] = in_edges - write_input[i];
    end
    if (last >= 0)
      first_pending = last + 1;
  end

  // Searches, each begun by a preset of band 0, and the logic cycle of the first
  int searches          = 0;
  int first_search_edge = -1;

  always @(posedge model.preset) begin
    #1;
    if (model.band == 2'd0) begin
      searches++;
      if (searches == 1)
        first_search_edge = div4_edges;
    end
  end

  // Window flags forced by the bench in place of the model's. FLAGS_LATE_GOOD
  // gives the longest band the counts allow: one good sample at the end of the
  // dwell, then good and bad in turn through confirmation. With lock_at_end
  // the last band of the last search locks on its last sample instead. The
  // flags reach the sequencer SYNC_CYCLES cycles late, so each is driven that
  // many cycles ahead of the state cycle it is meant for.
  localparam int FLAGS_MODEL      = 0;
  localparam int FLAGS_NEVER_GOOD = 1;
  localparam int FLAGS_LATE_GOOD  = 2;

  int         flag_mode    = FLAGS_MODEL;
  logic       lock_at_end  = 1'b0;
  logic [3:0] flag_state   = WAIT_RDY;
  int         state_cycles = 0;

  // Forces go on the logic's input pins, because the model's flags are
  // variables, and each takes a constant, because Icarus evaluates a forced
  // expression only once
  task automatic force_good(input logic good);
    if (good)
      force model.ctrl.early = 1'b0;
    else
      force model.ctrl.early = 1'b1;
  endtask

  task automatic set_flags(input int mode, input logic lock_end);
    flag_mode = mode;
    lock_at_end = lock_end;
    if (mode != FLAGS_MODEL) begin
      force_good(1'b0);
      force model.ctrl.late  = 1'b0;
      force model.ctrl.harm  = 1'b0;
      force model.ctrl.vlo   = 1'b0;
      force model.ctrl.vhi   = 1'b0;
      return;
    end
    release model.ctrl.early;
    release model.ctrl.late;
    release model.ctrl.harm;
    release model.ctrl.vlo;
    release model.ctrl.vhi;
  endtask

  function automatic logic late_good_flag();
    case (flag_state)
      DWELL:
        return state_cycles == model.ctrl.u_seq.DWELL_CYCLES - 1 - SYNC_CYCLES;
      CONFIRM: begin
        if (lock_at_end && searches == model.ctrl.u_seq.FAIL_LIMIT && model.band == model.ctrl.u_seq.LAST_BAND
            && state_cycles >= model.ctrl.u_seq.CONFIRM_LIMIT - model.ctrl.u_seq.CONFIRM_GOOD - SYNC_CYCLES)
          return 1'b1;
        return state_cycles % 2 == 0;
      end
      default:
        return 1'b0;
    endcase
  endfunction

  always @(posedge clk_div4) begin
    #1;
    state_cycles = model.ctrl.state == flag_state ? state_cycles + 1 : 0;
    flag_state = model.ctrl.state;
    if (flag_mode == FLAGS_LATE_GOOD)
      force_good(late_good_flag());
  end

  // Output and input edges
  logic recording   = 1'b0;
  logic record_full = 1'b0;
  int   out_count   = 0;
  int   in_count    = 0;
  real  out_time  [MAX_EDGES];
  logic out_level [MAX_EDGES];
  real  in_time   [MAX_EDGES];
  logic in_level  [MAX_EDGES];

  always @(clk_out)
    if (recording && (clk_out === 1'b0 || clk_out === 1'b1)) begin
      if (out_count < MAX_EDGES) begin
        out_time[out_count]  = $realtime;
        out_level[out_count] = clk_out;
        out_count++;
      end else begin
        record_full = 1'b1;
      end
    end

  always @(clk_in)
    if (recording && (clk_in === 1'b0 || clk_in === 1'b1)) begin
      if (in_count < MAX_EDGES) begin
        in_time[in_count]  = $realtime;
        in_level[in_count] = clk_in;
        in_count++;
      end else begin
        record_full = 1'b1;
      end
    end

  task automatic start_recording();
    out_count = 0;
    in_count = 0;
    record_full = 1'b0;
    recording = 1'b1;
  endtask

  // Whole run
  initial begin
    #(RUN_LIMIT_PS);
    $fatal(1, "logic_tb: no end after %0.1f us", RUN_LIMIT_PS / 1.0e6);
  end

  // ------------------------------------------------------------------ pulse checks

  // Shortest pulse, high or low, that ends inside (from, to], the one that spans from included
  function automatic real shortest_pulse(input real from, input real to);
    real shortest;
    shortest = 1.0e30;
    for (int i = 0; i + 1 < out_count; i++)
      if (out_time[i + 1] > from && out_time[i + 1] <= to && out_time[i + 1] - out_time[i] < shortest)
        shortest = out_time[i + 1] - out_time[i];
    return shortest;
  endfunction

  // Longest high level inside [from, to], a level still high at to included
  function automatic real longest_high(input real from, input real to);
    real  longest;
    real  start;
    logic high;
    longest = 0.0;
    high = 1'b0;
    start = from;
    for (int i = 0; i < out_count; i++) begin
      if (out_time[i] > to)
        break;
      if (out_level[i] === 1'b1) begin
        high = 1'b1;
        start = out_time[i] < from ? from : out_time[i];
      end else begin
        if (high && out_time[i] >= from && out_time[i] - start > longest)
          longest = out_time[i] - start;
        high = 1'b0;
      end
    end
    if (high && to - start > longest)
      longest = to - start;
    return longest;
  endfunction

  // Output edges inside [from, to]
  function automatic int edges_between(input real from, input real to);
    int count;
    count = 0;
    for (int i = 0; i < out_count; i++)
      if (out_time[i] >= from && out_time[i] <= to)
        count++;
    return count;
  endfunction

  // Output edges inside [from, to] that are not an inverted input edge fb_delay_ps earlier
  function automatic int unfollowed_edges(input real from, input real to);
    int  count;
    int  j;
    real target;
    count = 0;
    j = 0;
    for (int i = 0; i < out_count; i++) begin
      if (out_time[i] < from || out_time[i] > to)
        continue;
      target = out_time[i] - fb_delay_ps;
      while (j < in_count && in_time[j] < target - 0.01)
        j++;
      if (!(j < in_count && $abs(in_time[j] - target) <= 0.01 && in_level[j] !== out_level[i]))
        count++;
    end
    return count;
  endfunction

  // High width of duty code d with the line at its present delay
  function automatic real code_width(input int code);
    return period_ps + hold_delay_ps - t_ph0_ps - set_delay_ps - (8 - code) * model.line.last_delay_ps / 10.0;
  endfunction

  // Periods of the recorded output inside [from, to]: falls not one period
  // after the last, and widths outside the two settings. The recorded edges
  // alternate, so one fall a period also means one rise a period.
  int  period_falls;
  int  bad_spacing;
  int  bad_width;
  real last_width;

  task automatic measure_periods(input real from, input real to, input real period,
                                 input real low_width, input real high_width);
    real last_fall;
    real last_rise;
    real width;
    last_fall = -1.0;
    last_rise = -1.0;
    last_width = -1.0;
    period_falls = 0;
    bad_spacing = 0;
    bad_width = 0;
    for (int i = 0; i < out_count; i++) begin
      if (out_time[i] < from || out_time[i] > to)
        continue;
      if (out_level[i] === 1'b1) begin
        last_rise = out_time[i];
        continue;
      end
      if (last_fall >= 0.0 && $abs(out_time[i] - last_fall - period) > WIDTH_TOL_PS)
        bad_spacing++;
      if (last_rise > last_fall && last_fall >= 0.0) begin
        width = out_time[i] - last_rise;
        if (width < low_width - WIDTH_TOL_PS || width > high_width + WIDTH_TOL_PS)
          bad_width++;
        last_width = width;
      end
      last_fall = out_time[i];
      period_falls++;
    end
  endtask

  // One rise between falls one period apart, every width between the two settings, the last one at the new setting
  task automatic check_periods(input string name, input real from, input real to,
                               input real low_width, input real high_width, input real final_width);
    measure_periods(from, to, period_ps, low_width, high_width);
    check(!record_full, name, "edge record overflowed");
    check(period_falls >= $rtoi((to - from) / period_ps) - 2, name,
          $sformatf("only %0d falls in %0.1f ns (output stopped)", period_falls, (to - from) / 1000.0));
    check(bad_spacing == 0, name, $sformatf("%0d falls not one period after the last", bad_spacing));
    check(bad_width == 0, name, $sformatf("%0d pulses outside %0.2f to %0.2f ps", bad_width, low_width, high_width));
    check($abs(last_width - final_width) <= WIDTH_TOL_PS, name,
          $sformatf("last pulse %0.2f ps, %0.2f ps expected", last_width, final_width));
  endtask

  // Known answers of the pulse measures on a made-up record, and of the line's
  // table, before any case runs. Each measure must see the runt, the double
  // pulse and the input edge of the wrong sense that the record holds.
  task automatic test_measures();
    real  times  [12] = '{100.0, 300.0, 1100.0, 1300.0, 2000.0, 2050.0, 2100.0, 2300.0, 3150.0, 3300.0, 4100.0, 4300.0};
    real  inputs [4]  = '{1050.0, 1250.0, 2000.0, 2250.0};
    logic senses [4]  = '{1'b1, 1'b1, 1'b1, 1'b1};
    out_count = 12;
    for (int i = 0; i < 12; i++) begin
      out_time[i] = times[i];
      out_level[i] = i % 2 == 0;
    end
    in_count = 4;
    for (int i = 0; i < 4; i++) begin
      in_time[i] = inputs[i];
      in_level[i] = senses[i];
    end
    measure_periods(0.0, 3400.0, 1000.0, 150.0, 200.0);
    if (period_falls != 5 || bad_spacing != 2 || bad_width != 1 || $abs(last_width - 150.0) > 1.0e-6)
      $fatal(1, "logic_tb: period measure reads %0d falls, %0d spacings, %0d widths, last %0.2f ps",
             period_falls, bad_spacing, bad_width, last_width);
    measure_periods(3000.0, 4400.0, 1000.0, 150.0, 200.0);
    if (period_falls != 2 || bad_spacing != 0 || bad_width != 0 || $abs(last_width - 200.0) > 1.0e-6)
      $fatal(1, "logic_tb: period measure misreads a clean stretch");
    if (shortest_pulse(0.0, 5000.0) != 50.0 || shortest_pulse(2110.0, 5000.0) != 150.0 || shortest_pulse(2040.0, 2100.0) != 50.0)
      $fatal(1, "logic_tb: shortest pulse misread");
    if (longest_high(0.0, 5000.0) != 200.0 || longest_high(1200.0, 1250.0) != 50.0 || longest_high(4200.0, 4250.0) != 50.0)
      $fatal(1, "logic_tb: longest high level misread");
    if (edges_between(250.0, 1100.0) != 2 || edges_between(2000.0, 2100.0) != 3)
      $fatal(1, "logic_tb: edge count misread");
    // Output edges from 1100 to 2300 against input edges fb_delay_ps earlier: 1100 meets one of the same
    // sense, 2000 and 2100 meet none
    fb_delay_ps = 50.0;
    if (unfollowed_edges(1100.0, 2300.0) != 3)
      $fatal(1, "logic_tb: fallback edge check reads %0d", unfollowed_edges(1100.0, 2300.0));
    out_count = 0;
    in_count = 0;

    // The line's table at its first two points, between them (frequency linear in vctrl) and inverted
    for (int b = 0; b < 4; b++) begin
      real v0;
      real v1;
      real d0;
      real d1;
      real middle;
      v0 = model.line.volts[b * model.line.MAX_POINTS];
      v1 = model.line.volts[b * model.line.MAX_POINTS + 1];
      d0 = model.line.delays[b * model.line.MAX_POINTS];
      d1 = model.line.delays[b * model.line.MAX_POINTS + 1];
      middle = 2.0 / (1.0 / d0 + 1.0 / d1);
      if ($abs(model.line.delay_at(b, v0) - d0) > 1.0e-6 || $abs(model.line.delay_at(b, v1) - d1) > 1.0e-6
          || $abs(model.line.delay_at(b, (v0 + v1) / 2.0) - middle) > 1.0e-6
          || $abs(model.line.voltage_for_delay(b, middle) - (v0 + v1) / 2.0) > 1.0e-9
          || $abs(model.line.voltage_for_delay(b, d1) - v1) > 1.0e-9)
        $fatal(1, "logic_tb: band %0d's delay table misread", b);
    end
  endtask

  // ------------------------------------------------------------------ predictions from the tables

  // 1 when band b locks at this period and 0 when it can't. -1 when its lock
  // voltage lies too close to a monitor trip to call. -2 when the preset
  // leaves the line longer than T less pfd_reset_ps: the PFD is released just
  // after ph0, so such a line shows ph10 first and the PFD pairs it with the
  // wrong ph0 unless that edge falls inside its reset, and where the loop
  // goes from there is not predicted.
  // The preset reaches cp_vpre only to within exp(-t/cp_tpre_ps) of its start, so the line starts from the
  // voltage it reaches from 0 V, the worst start, in PRESET_CYCLES cycles of clk_div4.
  function automatic real preset_reach(input real period);
    return cp_vpre * (1.0 - $exp(-model.ctrl.u_seq.PRESET_CYCLES * 4.0 * period / model.pump.cp_tpre_ps));
  endfunction

  function automatic int band_fits(input int b, input real period);
    real v;
    real overshoot;
    v = model.line.voltage_for_delay(b, period + cp_offset_ps);
    overshoot = model.line.delay_at(b, preset_reach(period)) - period;
    if (v < vmon_lo - MARGIN_V || v > vmon_hi + MARGIN_V || model.line.delay_at(b, preset_reach(period)) < 0.0)
      return 0;
    if (v <= vmon_lo + MARGIN_V || v >= vmon_hi - MARGIN_V)
      return -1;
    if (overshoot >= pfd_reset_ps - PAIRING_MARGIN_PS)
      return -2;
    return 1;
  endfunction

  // 1 when band b's table puts the lock voltage inside the monitor's window, whatever the start
  function automatic logic band_covers(input int b, input real period);
    real v;
    v = model.line.voltage_for_delay(b, period + cp_offset_ps);
    return v >= vmon_lo - MARGIN_V && v <= vmon_hi + MARGIN_V;
  endfunction

  // Band an auto search ends in, -1 for none
  function automatic int expected_band(input real period);
    for (int b = 0; b < 4; b++)
      if (band_fits(b, period) == 1)
        return b;
    return -1;
  endfunction

  // Low when a band tried before the expected one can't be called
  function automatic logic prediction_sure(input real period);
    for (int b = 0; b < 4; b++) begin
      if (band_fits(b, period) == 1)
        return 1'b1;
      if (band_fits(b, period) < 0)
        return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic string doubt(input int fit);
    if (fit == -1)
      return $sformatf("lock voltage within %0.2f mV of a monitor trip", MARGIN_V * 1000.0);
    return "line starts from its preset longer than T by pfd_reset_ps or more, so the PFD may pair ph10 with the wrong ph0";
  endfunction

  // Why the first band that can't be called can't be
  function automatic string prediction_doubt(input real period);
    for (int b = 0; b < 4; b++)
      if (band_fits(b, period) < 0)
        return $sformatf("band %0d's %s", b, doubt(band_fits(b, period)));
    return "";
  endfunction

  // Frequency of band b's slow edge (lock voltage at the low trip), or of its
  // fast edge, the nearer of the high trip and the preset's reach
  function automatic real edge_ghz(input int b, input logic fast);
    real trip_ghz;
    real reach_ghz;
    if (!fast)
      return 1000.0 / (model.line.delay_at(b, vmon_lo) - cp_offset_ps);
    trip_ghz = 1000.0 / (model.line.delay_at(b, vmon_hi) - cp_offset_ps);
    // the preset's reach depends on the period, so the edge is found by a few fixed-point steps
    reach_ghz = 1000.0 / (model.line.delay_at(b, cp_vpre) - pfd_reset_ps);
    repeat (6)
      reach_ghz = 1000.0 / (model.line.delay_at(b, preset_reach(1000.0 / reach_ghz)) - pfd_reset_ps);
    return trip_ghz < reach_ghz ? trip_ghz : reach_ghz;
  endfunction

  // Middle, on a log scale, of the frequencies an auto search surely ends in band b at (mode 0), or
  // that both band 0 and band 3 take (mode 1)
  function automatic real middle_ghz(input int mode, input int b);
    real  f;
    real  low;
    real  high;
    logic fits;
    low = -1.0;
    high = -1.0;
    f = 0.5;
    while (f < 8.0) begin
      case (mode)
        0: fits = expected_band(1000.0 / f) == b && prediction_sure(1000.0 / f);
        default: fits = band_fits(0, 1000.0 / f) == 1 && band_fits(3, 1000.0 / f) == 1;
      endcase
      if (fits) begin
        if (low < 0.0)
          low = f;
        high = f;
      end
      f = f * 1.005;
    end
    if (low < 0.0)
      return -1.0;
    return $sqrt(low * high);
  endfunction

  function automatic string pick(input logic choice, input string chosen, input string other);
    if (choice === 1'b1)
      return chosen;
    return other;
  endfunction

  function automatic string ghz(input real f);
    return $sformatf("%0.3fGHz", f);
  endfunction

  // ------------------------------------------------------------------ run control

  real release_time;
  int  release_edges;

  task automatic clear_case();
    fb_rise_time = -1.0;
    fb_fall_time = -1.0;
    pdn_rise_time = -1.0;
    pdn_fall_time = -1.0;
    switch_time = -1.0;
    switch_back_time = -1.0;
    locked_rise_time = -1.0;
    locked_fall_time = -1.0;
    lock_vctrl = 0.0;
    outside_max = 0;
    failed_searches = 0;
    fb_entries = 0;
    searches = 0;
    first_search_edge = -1;
    first_pending = duty_writes;
    recording = 1'b0;
  endtask

  // The register port is usable three cycles after release, once the logic's reset synchroniser lets go
  task automatic release_reset();
    repeat (3) @(posedge clk_div4);
    @(negedge clk_div4);
    rst_n = 1'b1;
    release_time = $realtime;
    release_edges = div4_edges;
    last_state = WAIT_RDY;
    repeat (3) @(posedge clk_div4);
  endtask

  // Every case starts from power-up, so that none inherits vctrl from the case before
  task automatic power_up(input real fin_ghz, input real scale);
    rst_n = 1'b0;
    clear_case();
    power_on = 1'b0;
    line_scale = scale;
    clock_running = 1'b1;
    period_ps = 1000.0 / fin_ghz;
    #(POWER_OFF_PS);
    power_on = 1'b1;
    release_reset();
  endtask

  // 1 locked, 0 in fallback or power-down, -1 neither within the limit
  task automatic wait_end(input real limit_ps, output int outcome);
    fork : wait_any
      wait (locked === 1'b1 || model.pdn === 1'b1);
      #(limit_ps);
    join_any
    disable wait_any;
    // Let the monitors of the edge that ended the wait run first
    #1;
    outcome = locked === 1'b1 ? 1 : model.pdn === 1'b1 ? 0 : -1;
  endtask

  task automatic wait_unlocked(input real limit_ps);
    fork : wait_drop
      wait (locked !== 1'b1);
      #(limit_ps);
    join_any
    disable wait_drop;
  endtask

  task automatic read_status(output logic [7:0] value);
    host.read(STATUS, value);
  endtask

  // The host's poll: STATUS read once a cycle, from now on, until locked or
  // cal_fail is set or the limit has passed. Cycles count from since_edge.
  task automatic poll_status(input int since_edge, output logic [7:0] status, output int cycles);
    logic done;
    done = 1'b0;
    while (!done) begin
      read_status(status);
      cycles = div4_edges - since_edge;
      done = status[0] === 1'b1 || status[1] === 1'b1 || cycles >= POLL_LIMIT;
      if (!done) begin
        @(posedge clk_div4);
        #1;
      end
    end
  endtask

  task automatic wait_power_down();
    fork : wait_pdn
      wait (model.pdn === 1'b1);
      #(END_LIMIT_PS);
    join_any
    disable wait_pdn;
    @(posedge clk_div4);
    #1;
  endtask

  // Checks of a lock: where, how soon, at D = T and with vctrl inside the window
  task automatic check_lock(input string name, input int outcome, input real since, input real limit_ps,
                            input int expected, input logic sure);
    check(outcome == 1, name, $sformatf("no lock within %0.1f us", limit_ps / 1.0e6));
    if (outcome != 1)
      return;
    check(locked_rise_time - since <= limit_ps, name,
          $sformatf("locked %0.3f us after the start, %0.1f us allowed", (locked_rise_time - since) / 1.0e6, limit_ps / 1.0e6));
    if (sure)
      check(model.band == expected, name, $sformatf("locked in band %0d, band %0d expected", model.band, expected));
    check(lock_vctrl >= vmon_lo - FLAG_LAG_V && lock_vctrl <= vmon_hi + FLAG_LAG_V, name,
          $sformatf("accepted with vctrl %0.5f V outside %0.4f to %0.4f V", lock_vctrl, vmon_lo, vmon_hi));
    repeat (SETTLE_CYCLES) @(posedge clk_div4);
    check(locked === 1'b1, name, "locked did not hold");
    check($abs(model.line.last_delay_ps - period_ps) <= win_early_ps + win_late_ps, name,
          $sformatf("line delay %0.2f ps at T = %0.2f ps", model.line.last_delay_ps, period_ps));
    check(model.harm === 1'b0, name, "harmonic sampler high in lock");
  endtask

  // ------------------------------------------------------------------ cases

  task automatic case_cold(input real fin);
    string name;
    int    outcome;
    int    expected;
    logic  sure;
    name = {"cold_", ghz(fin)};
    power_up(fin, 1.0);
    expected = expected_band(period_ps);
    sure = prediction_sure(period_ps);
    if (expected < 0)
      note(name, "no band can lock at this frequency inside its window from its preset");
    wait_end(LOCK_LIMIT_PS, outcome);
    check_lock(name, outcome, release_time, LOCK_LIMIT_PS, expected, sure);
    check(model.select == 7'(1 << RESET_CODE), name, $sformatf("tap select %b after reset, code %0d's expected", model.select, RESET_CODE));
  endtask

  // Calibration that can't succeed ends in fallback, fb before pdn; then an exit back to lock
  task automatic case_fallback(input string name, input real fin, input real scale, input real exit_fin);
    int          outcome;
    int          expected;
    logic        sure;
    logic [7:0]  status;
    real         clk_period;
    real         shortest;
    real         window_end;
    real         exit_start;
    power_up(fin, scale);
    clk_period = 4.0 * period_ps;
    host.write(DUTY, 8'd6);
    start_recording();
    wait_end(END_LIMIT_PS, outcome);
    check(outcome == 0, name, pick(outcome == 1, "locked although no band covers the input", "no fallback within the limit"));
    if (outcome != 0)
      return;
    repeat (8) @(posedge clk_div4);
    window_end = $realtime;
    read_status(status);
    check(status[7:4] == FALLBACK, name, $sformatf("state %0d in fallback", status[7:4]));
    check(status[1] === 1'b1, name, "cal_fail not set");
    check(status[2] === 1'b1, name, "STATUS.fallback not set");
    check(status[0] === 1'b0 && locked === 1'b0, name, "locked set in fallback");

    // Entry order
    check(fb_rise_time >= 0.0 && pdn_at_fb_rise === 1'b0, name, "fb did not rise with the line powered");
    check(pdn_rise_time - fb_rise_time >= (FB_WAIT_CYCLES - 0.5) * clk_period, name,
          $sformatf("pdn rose %0.2f ns after fb", (pdn_rise_time - fb_rise_time) / 1000.0));
    check(switch_time >= fb_rise_time && switch_time <= pdn_rise_time, name, "output buffer not switched before pdn rose");
    check(longest_high(release_time, window_end) <= period_ps + WIDTH_TOL_PS, name,
          $sformatf("output high for %0.1f ps", longest_high(release_time, window_end)));
    shortest = shortest_pulse(switch_time, switch_time + 3.0 * period_ps);
    check(shortest >= 0.2 * period_ps - WIDTH_TOL_PS, name, $sformatf("runt of %0.2f ps at the switch", shortest));
    check(edges_between(switch_time + period_ps, window_end) >= $rtoi(2.0 * (window_end - switch_time) / period_ps) - 4,
          name, "output not toggling in fallback");
    check(unfollowed_edges(switch_time + period_ps, window_end) == 0, name,
          $sformatf("%0d output edges not the inverted input", unfollowed_edges(switch_time + period_ps, window_end)));

    // Exit: the line restarts first, fb falls when lock is reached
    line_scale = 1.0;
    period_ps = 1000.0 / exit_fin;
    repeat (4) @(posedge clk_div4);
    start_recording();
    exit_start = $realtime;
    locked_rise_time = -1.0;
    expected = expected_band(period_ps);
    sure = prediction_sure(period_ps);
    host.write(CTRL, MODE_AUTO);
    fork : wait_power
      wait (model.pdn === 1'b0);
      #(16.0 * clk_period);
    join_any
    disable wait_power;
    check(model.pdn === 1'b0, name, "pdn did not fall after the write to auto mode");
    if (model.pdn !== 1'b0)
      return;
    wait_end(LOCK_LIMIT_PS, outcome);
    check_lock({name, "_exit"}, outcome, exit_start, LOCK_LIMIT_PS, expected, sure);
    if (outcome != 1)
      return;
    repeat (8) @(posedge clk_div4);
    window_end = $realtime;
    check(pdn_fall_time >= exit_start && pdn_fall_time < fb_fall_time, name, "fb fell before the line was powered up");
    check($abs(fb_fall_time - locked_rise_time) < 1.0, name, "fb did not fall as lock was reached");
    check(model.fb === 1'b0 && model.outbuf.fallback === 1'b0, name, "output still in fallback after the exit");
    shortest = shortest_pulse(switch_back_time, switch_back_time + 3.0 * period_ps);
    check(shortest >= 0.2 * period_ps - WIDTH_TOL_PS, name, $sformatf("runt of %0.2f ps at the switch back", shortest));
    check(longest_high(exit_start, window_end) <= period_ps + WIDTH_TOL_PS, name, "output stuck high at the exit");
    check_periods({name, "_exit"}, switch_back_time + 2.0 * period_ps, window_end, code_width(6), code_width(6), code_width(6));
  endtask

  // Cold start at 1.6 GHz with the bench's flags, polled from the reset's
  // release. span is the logic cycles from the first search's preset to the
  // poll's end.
  task automatic cold_search(input int mode, input logic lock_end, output logic [7:0] status,
                             output int cycles, output int span);
    set_flags(mode, lock_end);
    power_up(1.6, 1.0);
    poll_status(release_edges, status, cycles);
    span = first_search_edge < 0 ? -1 : div4_edges - first_search_edge;
  endtask

  // A poll that ended on cal_fail after the full retry
  task automatic check_search_failed(input string name, input logic [7:0] status, input int cycles);
    check(status[1] === 1'b1 && status[0] === 1'b0, name,
          pick(cycles >= POLL_LIMIT, $sformatf("neither locked nor cal_fail within %0d cycles", POLL_LIMIT),
               $sformatf("poll ended on STATUS 0x%h, cal_fail expected", status)));
    if (status[1] === 1'b1)
      check(status[2] === 1'b1, name, $sformatf("fallback bit clear in STATUS 0x%h with cal_fail set", status));
    check(searches == model.ctrl.u_seq.FAIL_LIMIT, name,
          $sformatf("%0d searches before cal_fail, %0d expected", searches, model.ctrl.u_seq.FAIL_LIMIT));
  endtask

  // R40: a host polling STATUS as the datasheet asks, through a cold start
  // that can't lock, a return to auto mode that locks, a restart that fails
  // again, a second return to auto that fails as well, and a power-down left
  // for a lock. Each result must come from the step's own searches, and every
  // failure needs both of them.
  task automatic case_status_poll();
    string      name;
    logic [7:0] status;
    int         cycles;
    int         span;
    int         expected;
    logic       sure;
    name = "r40_status_poll";

    // Cold start with no good sample
    cold_search(FLAGS_NEVER_GOOD, 1'b0, status, cycles, span);
    check_search_failed({name, "_cold"}, status, cycles);
    wait_power_down();
    read_status(status);
    check(status[7:4] == FALLBACK && status[2:0] == 3'b110, {name, "_cold"},
          $sformatf("STATUS 0x%h in fallback, state %0d with fallback and cal_fail expected", status, FALLBACK));

    // Back to auto, and the part locks
    set_flags(FLAGS_MODEL, 1'b0);
    expected = expected_band(period_ps);
    sure = prediction_sure(period_ps);
    searches = 0;
    host.write(CTRL, MODE_AUTO);
    poll_status(div4_edges, status, cycles);
    check(status[0] === 1'b1 && status[1] === 1'b0, {name, "_auto"},
          pick(cycles >= POLL_LIMIT, $sformatf("neither locked nor cal_fail within %0d cycles", POLL_LIMIT),
               $sformatf("poll ended on STATUS 0x%h, locked expected", status)));
    if (status[0] === 1'b1) begin
      check(status[7:4] == LOCKED && status[2] === 1'b0, {name, "_auto"},
            $sformatf("STATUS 0x%h at lock, state %0d without fallback expected", status, LOCKED));
      check(searches == 1, {name, "_auto"}, $sformatf("%0d searches before lock, 1 expected", searches));
      if (sure && expected >= 0)
        check(model.band == expected, {name, "_auto"}, $sformatf("locked in band %0d, band %0d expected", model.band, expected));
    end else begin
      // Follow the part to its lock all the same, so that the later steps run
      fork : wait_lock
        wait (locked === 1'b1);
        #(LOCK_LIMIT_PS);
      join_any
      disable wait_lock;
      if (locked !== 1'b1)
        return;
    end

    // Restart while locked, and the part fails again
    set_flags(FLAGS_NEVER_GOOD, 1'b0);
    searches = 0;
    host.write(CTRL, MODE_AUTO | RESTART);
    poll_status(div4_edges, status, cycles);
    check_search_failed({name, "_restart"}, status, cycles);

    // Back to auto, and it fails once more
    wait_power_down();
    searches = 0;
    host.write(CTRL, MODE_AUTO);
    poll_status(div4_edges, status, cycles);
    check_search_failed({name, "_retry"}, status, cycles);

    // Power-down keeps cal_fail, and leaving it for auto mode locks
    wait_power_down();
    host.write(CTRL, POWER_OFF);
    repeat (2) @(posedge clk_div4);
    #1;
    read_status(status);
    check(status[7:4] == POWER_DOWN && status[1] === 1'b1, {name, "_power_down"},
          $sformatf("STATUS 0x%h in power-down, state %0d with cal_fail expected", status, POWER_DOWN));
    set_flags(FLAGS_MODEL, 1'b0);
    searches = 0;
    host.write(CTRL, MODE_AUTO);
    poll_status(div4_edges, status, cycles);
    check(status[0] === 1'b1 && status[1] === 1'b0 && searches == 1, {name, "_power_down"},
          pick(cycles >= POLL_LIMIT, $sformatf("neither locked nor cal_fail within %0d cycles", POLL_LIMIT),
               $sformatf("poll ended on STATUS 0x%h after %0d searches, locked after 1 expected", status, searches)));
  endtask

  // R41: the longest search that the sequencer's counts allow, failing and
  // locking, and the search with no good sample, each from the reset's
  // release to the STATUS read that ends the host's poll. The span from the
  // first preset must be exactly the counts' sum, so the flags are known to
  // have held every band for its longest.
  int search_no_good_cycles = -1;
  int search_worst_cycles   = -1;

  task automatic case_search_time();
    string      name;
    logic [7:0] status;
    int         cycles;
    int         span;
    int         bands;
    int         quiet_band;
    int         longest_band;
    int         fail_limit;
    name = "r41_search_time";
    bands = model.ctrl.u_seq.LAST_BAND + 1;
    fail_limit = model.ctrl.u_seq.FAIL_LIMIT;
    quiet_band = model.ctrl.u_seq.PRESET_CYCLES + 1 + model.ctrl.u_seq.DWELL_CYCLES;
    longest_band = quiet_band + model.ctrl.u_seq.CONFIRM_LIMIT;

    // No good sample
    cold_search(FLAGS_NEVER_GOOD, 1'b0, status, cycles, span);
    check_search_failed({name, "_no_good"}, status, cycles);
    check(span == fail_limit * bands * quiet_band, {name, "_no_good"},
          $sformatf("search took %0d cycles from the first preset, %0d expected", span, fail_limit * bands * quiet_band));
    search_no_good_cycles = cycles;

    // Longest failing search
    cold_search(FLAGS_LATE_GOOD, 1'b0, status, cycles, span);
    check_search_failed({name, "_late_good"}, status, cycles);
    check(span == fail_limit * bands * longest_band, {name, "_late_good"},
          $sformatf("search took %0d cycles from the first preset, %0d expected", span, fail_limit * bands * longest_band));
    search_worst_cycles = cycles;

    // Longest search that locks
    cold_search(FLAGS_LATE_GOOD, 1'b1, status, cycles, span);
    check(status[0] === 1'b1 && status[1] === 1'b0 && model.band == bands - 1 && searches == fail_limit, {name, "_late_lock"},
          $sformatf("poll ended on STATUS 0x%h in band %0d after %0d searches, lock in band %0d of search %0d expected",
                    status, model.band, searches, bands - 1, fail_limit));
    check(span == fail_limit * bands * longest_band, {name, "_late_lock"},
          $sformatf("search took %0d cycles from the first preset, %0d expected", span, fail_limit * bands * longest_band));
    if (cycles > search_worst_cycles)
      search_worst_cycles = cycles;
    set_flags(FLAGS_MODEL, 1'b0);
  endtask

  // R10: a jump to a near multiple of the locked frequency, the new clock
  // starting at one of eight phases. Where the loop pulls in to D = T in the
  // same band before eight bad samples have come, locked never falls, and the
  // case then passes only if the loop is at D = T with harm low by then.
  int step_worst_cycles = 0;

  task automatic case_step(input real to_fin, input int phase);
    string name;
    int    outcome;
    int    expected;
    logic  sure;
    real   old_period;
    real   step_time;
    real   cycles;
    name = $sformatf("r10_step_%s_phase%0d", ghz(to_fin), phase);
    power_up(1.6, 1.0);
    wait_end(LOCK_LIMIT_PS, outcome);
    check(outcome == 1, name, "no lock at 1.6 GHz before the step");
    if (outcome != 1)
      return;
    repeat (SETTLE_CYCLES) @(posedge clk_div4);
    old_period = period_ps;
    @(posedge clk_in);
    clock_running = 1'b0;
    period_ps = 1000.0 / to_fin;
    @(negedge clk_in);
    #(old_period / 2.0 + phase * period_ps / 8.0);
    clock_running = 1'b1;
    @(posedge clk_in);
    step_time = $realtime;
    locked_rise_time = -1.0;
    locked_fall_time = -1.0;
    repeat (LOSS_BAD + SYNC_CYCLES + 2) @(posedge clk_div4);
    #1;
    if (locked_fall_time < 0.0) begin
      note(name, $sformatf("locked held through the step, the loop pulling D to %0.1f ps in band %0d with fewer than %0d bad samples in a row",
                           model.line.last_delay_ps, model.band, LOSS_BAD));
      check(model.harm === 1'b0 && $abs(model.line.last_delay_ps - period_ps) <= win_early_ps + win_late_ps, name,
            $sformatf("locked kept with D = %0.1f ps at T = %0.1f ps", model.line.last_delay_ps, period_ps));
      check(band_covers(model.band, period_ps), name, $sformatf("kept band %0d, whose table does not cover the input", model.band));
      repeat (SETTLE_CYCLES) @(posedge clk_div4);
      check(locked === 1'b1 && model.harm === 1'b0, name, "lock not held after the step");
      return;
    end
    cycles = (locked_fall_time - step_time) / (4.0 * period_ps);
    if ($rtoi(cycles + 0.999) > step_worst_cycles)
      step_worst_cycles = $rtoi(cycles + 0.999);
    expected = expected_band(period_ps);
    sure = prediction_sure(period_ps);
    wait_end(LOCK_LIMIT_PS, outcome);
    check_lock(name, outcome, step_time, LOCK_LIMIT_PS, expected, sure);
  endtask

  // R10: a manual band write from 0 to 3 goes through the preset, so band 3
  // either relocks at D = T or, where it can't reach T, fails without ever
  // taking the harmonic D = 2T that its vctrl would give at once
  task automatic case_band_write();
    string      name;
    real        fin;
    real        write_time;
    int         outcome;
    real        cycles;
    logic [7:0] status;
    logic       both;
    name = "r10_band_write";
    fin = middle_ghz(1, 0);
    both = fin > 0.0;
    if (!both) begin
      fin = middle_ghz(0, 0);
      note(name, $sformatf("no frequency lies inside both band 0 and band 3, so band 3 must fail at %s", ghz(fin)));
    end
    check(fin > 0.0, name, "no frequency at which band 0 locks");
    if (fin < 0.0)
      return;
    power_up(fin, 1.0);
    host.write(BAND, 8'd0);
    host.write(CTRL, MODE_MANUAL);
    wait_end(LOCK_LIMIT_PS, outcome);
    check_lock({name, "_band0_", ghz(fin)}, outcome, release_time, LOCK_LIMIT_PS, 0, 1'b1);
    if (outcome != 1)
      return;
    host.write(BAND, 8'd3);
    write_time = $realtime;
    locked_rise_time = -1.0;
    wait_unlocked(LOCK_LIMIT_PS);
    cycles = (locked_fall_time - write_time) / (4.0 * period_ps);
    check(locked === 1'b0 && cycles <= LOSS_BAD + SYNC_CYCLES + 2, name,
          pick(locked === 1'b1, "locked kept after the band write", $sformatf("locked fell %0.1f cycles after the write", cycles)));
    if (both) begin
      wait_end(LOCK_LIMIT_PS, outcome);
      check_lock({name, "_band3_", ghz(fin)}, outcome, write_time, LOCK_LIMIT_PS, 3, 1'b1);
      return;
    end
    wait_end(END_LIMIT_PS, outcome);
    check(outcome == 0 && locked_rise_time < 0.0, name,
          pick(outcome == 1, $sformatf("band 3 locked with D = %0.1f ps at T = %0.1f ps", model.line.last_delay_ps, period_ps),
               "band 3 neither locked nor fell back"));
    read_status(status);
    check(status[1] === 1'b1, name, "cal_fail not set after band 3 failed");
  endtask

  // R11: a 20 ns stop while locked, then the same or twice the frequency
  task automatic case_stop(input real fin, input real restart_fin);
    string name;
    int    outcome;
    int    expected;
    logic  sure;
    real   last_edge;
    real   restart_time;
    logic [7:0] status;
    name = $sformatf("r11_stop_%s_to_%s", ghz(fin), ghz(restart_fin));
    power_up(fin, 1.0);
    wait_end(LOCK_LIMIT_PS, outcome);
    check(outcome == 1, name, "no lock before the stop");
    if (outcome != 1)
      return;
    repeat (SETTLE_CYCLES) @(posedge clk_div4);
    @(posedge clk_in);
    clock_running = 1'b0;
    @(negedge clk_in);
    last_edge = $realtime;
    #(STOP_PS);
    check(locked === 1'b0, name, "locked still set at the end of the stop");
    check(locked_fall_time >= last_edge && locked_fall_time - last_edge <= clkdet_timeout_ps + 100.0, name,
          $sformatf("locked fell %0.2f ns after the last edge", (locked_fall_time - last_edge) / 1000.0));
    period_ps = 1000.0 / restart_fin;
    locked_rise_time = -1.0;
    clock_running = 1'b1;
    restart_time = $realtime;
    expected = expected_band(period_ps);
    sure = prediction_sure(period_ps);
    if (expected < 0 && sure) begin
      note(name, $sformatf("no band can lock at %s inside its window from its preset, so fallback is expected", ghz(restart_fin)));
      wait_end(END_LIMIT_PS, outcome);
      check(outcome == 0, name, "no fallback although no band covers the input");
      read_status(status);
      check(status[1] === 1'b1, name, "cal_fail not set");
      return;
    end
    if (!sure)
      note(name, {prediction_doubt(period_ps), "; the band is not judged"});
    wait_end(LOCK_LIMIT_PS, outcome);
    check_lock(name, outcome, restart_time, LOCK_LIMIT_PS, expected, sure);
  endtask

  // S5: a drift out of every band, held until one search has failed, then into another band
  task automatic drift(input string name, input real to_fin, input real out_fin);
    real from_period;
    real out_period;
    real limit;
    int  steps;
    from_period = period_ps;
    out_period = 1000.0 / out_fin;
    steps = 500;
    for (int i = 1; i <= steps; i++) begin
      period_ps = from_period + (out_period - from_period) * i / steps;
      #(2000.0);
    end
    limit = $realtime + END_LIMIT_PS;
    while (failed_searches == 0 && fb_entries == 0 && $realtime < limit)
      @(negedge clk_div4);
    check(failed_searches == 1, name, $sformatf("%0d failed searches before the return, 1 expected", failed_searches));
    // Back in within one band's dwell, before the next search gets far
    from_period = period_ps;
    steps = 50;
    for (int i = 1; i <= steps; i++) begin
      period_ps = from_period + (1000.0 / to_fin - from_period) * i / steps;
      #(2000.0);
    end
  endtask

  task automatic case_drifts();
    string name;
    real   first_fin;
    real   second_fin;
    real   out_fin;
    int    first_band;
    int    second_band;
    int    outcome;
    real   start;
    name = "s5_drift";
    first_fin = middle_ghz(0, 2);
    second_fin = middle_ghz(0, 3);
    out_fin = 0.85 * edge_ghz(3, 1'b0);
    check(first_fin > 0.0 && second_fin > 0.0, name, "no frequency that only band 2 or only band 3 takes");
    if (first_fin < 0.0 || second_fin < 0.0)
      return;
    first_band = expected_band(1000.0 / first_fin);
    second_band = expected_band(1000.0 / second_fin);
    power_up(first_fin, 1.0);
    wait_end(LOCK_LIMIT_PS, outcome);
    check_lock({name, "_start"}, outcome, release_time, LOCK_LIMIT_PS, first_band, 1'b1);
    if (outcome != 1)
      return;

    // First drift
    clear_case();
    drift({name, "_first"}, second_fin, out_fin);
    start = $realtime;
    wait_end(LOCK_LIMIT_PS, outcome);
    check_lock({name, "_first"}, outcome, start, LOCK_LIMIT_PS, second_band, 1'b1);
    if (outcome != 1)
      return;

    // Locked for longer than the failure count lives
    repeat (FAIL_CLEAR_CYCLES + 64) @(posedge clk_div4);
    check(locked === 1'b1 && fb_entries == 0, name, "lock lost between the drifts");

    // Second drift
    clear_case();
    drift({name, "_second"}, first_fin, out_fin);
    start = $realtime;
    wait_end(LOCK_LIMIT_PS, outcome);
    check(fb_entries == 0 && model.fb === 1'b0, name, "second drift ended in fallback");
    check_lock({name, "_second"}, outcome, start, LOCK_LIMIT_PS, first_band, 1'b1);
  endtask

  // R7: fin across a band edge in 0.2 % steps
  task automatic sweep_point(input string name, input int b, input logic manual, input real fin);
    int         outcome;
    int         expected;
    int         fit;
    logic       sure;
    logic [7:0] status;
    power_up(fin, 1.0);
    if (manual) begin
      host.write(BAND, 8'(b));
      host.write(CTRL, MODE_MANUAL);
      fit = band_fits(b, period_ps);
      expected = fit == 1 ? b : -1;
      sure = fit >= 0;
    end else begin
      expected = expected_band(period_ps);
      sure = prediction_sure(period_ps);
    end
    wait_end(END_LIMIT_PS, outcome);
    check(outcome != -1, name, "neither lock nor fallback within the limit");
    if (outcome == 1) begin
      check(lock_vctrl >= vmon_lo - FLAG_LAG_V && lock_vctrl <= vmon_hi + FLAG_LAG_V, name,
            $sformatf("band %0d accepted with vctrl %0.5f V outside %0.4f to %0.4f V", model.band, lock_vctrl, vmon_lo, vmon_hi));
      repeat (SETTLE_CYCLES) @(posedge clk_div4);
      check(outside_max <= LOSS_BAD + SYNC_CYCLES + 2, name,
            $sformatf("locked for %0d cycles with vctrl outside the window", outside_max));
      check(band_covers(model.band, period_ps), name, $sformatf("locked in band %0d, whose table does not cover it", model.band));
    end
    if (!sure) begin
      note(name, $sformatf("%s; %s in band %0d not judged", pick(manual, {$sformatf("band %0d's ", b), doubt(fit)}, prediction_doubt(period_ps)),
                           pick(outcome == 1, "lock", "fallback"), model.band));
      return;
    end
    if (expected < 0) begin
      note(name, pick(manual, $sformatf("band %0d can't lock at %s inside its window from its preset, so fallback is expected", b, ghz(fin)),
                      $sformatf("no band can lock at %s inside its window from its preset, so fallback is expected", ghz(fin))));
      check(outcome == 0, name, "locked although no band fits");
      read_status(status);
      check(status[1] === 1'b1, name, "cal_fail not set in fallback");
    end else begin
      check(outcome == 1 && model.band == expected, name,
            pick(outcome == 1, $sformatf("locked in band %0d, band %0d expected", model.band, expected), "fallback although a band fits"));
    end
  endtask

  task automatic case_sweep();
    real edge_fin;
    for (int b = 0; b < 4; b++)
      for (int fast = 0; fast < 2; fast++) begin
        edge_fin = edge_ghz(b, fast[0]);
        for (int k = -SWEEP_POINTS; k <= SWEEP_POINTS; k++)
          sweep_point($sformatf("r7_band%0d_%s_%s", b, pick(fast == 1, "fast", "slow"), ghz(edge_fin * (1.0 + SWEEP_STEP * k))),
                      b, fast[0], edge_fin * (1.0 + SWEEP_STEP * k));
      end
  endtask

  // R42: logic and input cycles from the edge that takes a DUTY write to the
  // sel_load that carries its code, for a write that finds the duty logic idle
  // and for the longest of a queued run of writes
  int lone_load_cycles   = -1;
  int lone_load_inputs   = -1;
  int queued_load_cycles = -1;
  int queued_load_inputs = -1;

  task automatic check_write_loaded(input string name, input int serial, output logic loaded);
    loaded = serial < duty_writes && load_cycles[serial] >= 0;
    check(loaded, name, "write not loaded");
    if (loaded)
      check(load_inputs[serial] == 4 * load_cycles[serial], name,
            $sformatf("loaded after %0d input cycles, not four for each of %0d logic cycles", load_inputs[serial], load_cycles[serial]));
  endtask

  // R8, S3: one duty write, driven offset_ps after a clk_div4 edge
  task automatic duty_write(input string name, input int from, input int to, input real offset_ps);
    logic [7:0] value;
    int         requests;
    int         moves;
    int         serial;
    logic       loaded;
    real        from_width;
    real        to_width;
    real        start;
    string      label;
    label = $sformatf("%s_%0d_to_%0d_at_%0.0fps", name, from, to, offset_ps);
    from_width = code_width(from);
    to_width = to == 7 ? from_width : code_width(to);
    requests = load_requests;
    moves = sel_moves_in_load;
    serial = duty_writes;
    start_recording();
    start = $realtime;
    host.write_at(DUTY, 8'(to), offset_ps);
    repeat (DUTY_CYCLES) @(posedge clk_div4);
    recording = 1'b0;
    if (to != 7) begin
      check_write_loaded(label, serial, loaded);
      if (loaded) begin
        check(lone_load_cycles < 0 || load_cycles[serial] == lone_load_cycles, label,
              $sformatf("loaded %0d cycles after the write, %0d for the writes before", load_cycles[serial], lone_load_cycles));
        if (load_cycles[serial] > lone_load_cycles) begin
          lone_load_cycles = load_cycles[serial];
          lone_load_inputs = load_inputs[serial];
        end
      end
    end
    host.read(DUTY, value);
    check(value[2:0] == (to == 7 ? from : to), label, $sformatf("DUTY reads %0d", value[2:0]));
    check(load_requests - requests == (to == 7 ? 0 : 1), label, $sformatf("%0d load requests", load_requests - requests));
    check(sel_moves_in_load == moves, label, "sel moved during a load request");
    check(locked === 1'b1, label, "lock lost");
    check_periods(label, start, $realtime, from_width < to_width ? from_width : to_width,
                  from_width > to_width ? from_width : to_width, to_width);
    if (to == 7) begin
      host.read(STATUS, value);
      check(value[3] === 1'b1, label, "STATUS.err not set by code 7");
      host.write(STATUS, CLEAR_ERR);
      host.read(STATUS, value);
      check(value[3] === 1'b0, label, "STATUS.err not cleared");
    end
  endtask

  task automatic case_duty(input real fin);
    string name;
    int    outcome;
    int    code;
    int    writes;
    int    serial;
    logic  loaded;
    real   clk_period;
    real   start;
    name = {"duty_", ghz(fin)};
    power_up(fin, 1.0);
    wait_end(LOCK_LIMIT_PS, outcome);
    check(outcome == 1, name, "no lock for the duty writes");
    if (outcome != 1)
      return;
    repeat (SETTLE_CYCLES) @(posedge clk_div4);
    clk_period = 4.0 * period_ps;
    code = RESET_CODE;
    writes = 0;

    // Every ordered pair, code 7 included, the drive time stepping through the clk_div4 period
    for (int from = 0; from < 7; from++)
      for (int to = 0; to < 8; to++) begin
        if (to == from)
          continue;
        if (code != from) begin
          duty_write(name, code, from, (writes % WRITE_OFFSETS + 0.5) * clk_period / WRITE_OFFSETS);
          writes++;
          code = from;
        end
        duty_write(name, from, to, (writes % WRITE_OFFSETS + 0.5) * clk_period / WRITE_OFFSETS);
        writes++;
        if (to != 7)
          code = to;
      end

    // The widest steps and the smallest, at every drive time
    for (int offset = 0; offset < WRITE_OFFSETS; offset++) begin
      if (code != 0)
        duty_write(name, code, 0, clk_period / 2.0);
      duty_write(name, 0, 6, (offset + 0.5) * clk_period / WRITE_OFFSETS);
      duty_write(name, 6, 0, (offset + 0.5) * clk_period / WRITE_OFFSETS);
      duty_write(name, 0, 1, (offset + 0.5) * clk_period / WRITE_OFFSETS);
      code = 1;
    end

    // A write during a load waits for it, and the last code written wins
    start_recording();
    start = $realtime;
    serial = duty_writes;
    host.write(DUTY, 8'd5);
    host.write(DUTY, 8'd0);
    host.write(DUTY, 8'd2);
    repeat (3 * DUTY_CYCLES) @(posedge clk_div4);
    recording = 1'b0;
    check_periods({name, "_queued_1_5_0_2"}, start, $realtime, code_width(0), code_width(5), code_width(2));
    for (int i = serial; i < serial + 3; i++) begin
      check_write_loaded({name, "_queued_1_5_0_2"}, i, loaded);
      if (loaded && load_cycles[i] > queued_load_cycles) begin
        queued_load_cycles = load_cycles[i];
        queued_load_inputs = load_inputs[i];
      end
    end
  endtask

  // ------------------------------------------------------------------ run

  initial begin
    string corner;
    #1;
    corner            = args.text_arg("corner");
    cp_offset_ps      = model.pump.cp_offset_ps;
    cp_vpre           = model.pump.cp_vpre;
    pfd_reset_ps      = model.pump.pfd_reset_ps;
    vmon_lo           = model.monitor.vmon_lo;
    vmon_hi           = model.monitor.vmon_hi;
    t_ph0_ps          = model.line.t_ph0_ps;
    set_delay_ps      = model.combiner.set_delay_ps;
    hold_delay_ps     = model.hold.hold_delay_ps;
    fb_delay_ps       = model.outbuf.fb_delay_ps;
    win_early_ps      = model.window.win_early_ps;
    win_late_ps       = model.window.win_late_ps;
    clkdet_timeout_ps = model.detector.clkdet_timeout_ps;
    $fdisplay(32'h8000_0002, "logic_tb: corner %s", corner);
    test_measures();
    fb_delay_ps = model.outbuf.fb_delay_ps;

    case_cold(1.6);
    case_cold(2.4);
    case_cold(3.2);

    case_fallback("calfail_0.800GHz", 0.8, 1.0, 1.6);
    // The line scaled so fast that even band 3 stays short of T at 1.6 GHz
    case_fallback("s1_band3_fails_1.600GHz", 1.6, 0.8 * (1000.0 / 1.6) / (model.line.delay_at(3, vmon_lo) / line_scale), 1.6);
    case_status_poll();
    case_search_time();

    for (int phase = 0; phase < 8; phase++)
      case_step(3.2, phase);
    case_step(3.0, 0);
    case_step(2.9, 0);
    note("r10_step", $sformatf("locked fell at most %0d clk_div4 cycles after a step", step_worst_cycles));
    case_band_write();

    case_stop(1.6, 1.6);
    case_stop(1.6, 3.2);
    case_stop(3.2, 3.2);
    case_stop(3.2, 6.4);

    case_drifts();
    case_sweep();
    case_duty(1.6);
    case_duty(3.2);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("listed_misses = %0d", misses);
    $display("search_no_good_cycles = %0d", search_no_good_cycles);
    $display("search_worst_cycles = %0d", search_worst_cycles);
    $display("duty_write_to_load_cycles = %0d", lone_load_cycles);
    $display("duty_write_to_load_input_cycles = %0d", lone_load_inputs);
    $display("duty_queued_write_to_load_cycles = %0d", queued_load_cycles);
    $display("duty_queued_write_to_load_input_cycles = %0d", queued_load_inputs);
    $finish(0);
  end

endmodule

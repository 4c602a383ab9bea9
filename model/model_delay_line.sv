`timescale 1ps/1fs

// Delay line: the line's conditioner, ten cells and the tap buffers, one tuning table a band
//
// Every reference edge, rising or falling, reaches ph0 t_ph0_ps later, and
// each cell passes it on after D/10, with D read from the band's table at the
// vctrl of the moment the edge enters that cell and multiplied by scale, so a
// vctrl step reaches the cells that an edge has not passed yet, as on
// transistors. Between table points the line's frequency 1/D is linear in
// vctrl, and beyond the ends it is extended from the two end points, so a line
// driven far past its slow end passes no edge. Band and pdn act at once,
// power-down cancels the edges in flight, and an edge that would reach a tap
// no later than the one before it swallows that pulse. A band with no table
// (n = 0) was not measured for this run, and selecting it stops the run.

module model_delay_line (
  input  logic        ref_clk,
  input  real         vctrl,
  input  logic [1:0]  band,
  input  logic        pdn,
  input  real         scale,
  output logic [10:0] ph
);

  localparam int BANDS      = 4;
  localparam int MAX_POINTS = 8;
  localparam int TAPS       = 11;
  localparam int PENDING    = 256;

  model_args args ();

  real t_ph0_ps;
  int  points [BANDS];
  real volts  [BANDS * MAX_POINTS];
  real delays [BANDS * MAX_POINTS];

  // D of the last reference edge, -1 while the line passes none
  real last_delay_ps = -1.0;

  // Edges in flight carry the power-down stamp they were launched with and a
  // number of their own, so that power-down or a swallowed pulse can cancel
  // them. A tap keeps its edges in flight on a stack, and numbers come round
  // again after PENDING edges, far more than a tap ever holds.
  logic [7:0]  stamp = 8'd0;
  logic [16:0] tap_event [TAPS];
  int          launched  [TAPS];
  int          top       [TAPS];
  logic        cancelled [TAPS * PENDING];
  real         pending_time [TAPS * PENDING];
  int          pending_slot [TAPS * PENDING];

  // Tables
  initial begin
    ph = '0;
    for (int k = 0; k < TAPS; k++) begin
      launched[k] = 0;
      top[k] = 0;
    end
    for (int i = 0; i < TAPS * PENDING; i++)
      pending_time[i] = -1.0;
    t_ph0_ps = args.real_arg("t_ph0_ps");
    for (int b = 0; b < BANDS; b++) begin
      points[b] = args.int_arg($sformatf("line_b%0d_n", b));
      if (points[b] != 0 && (points[b] < 2 || points[b] > MAX_POINTS))
        $fatal(1, "model: line_b%0d_n = %0d, 0 or 2 to %0d points allowed", b, points[b], MAX_POINTS);
      for (int i = 0; i < points[b]; i++) begin
        volts[b * MAX_POINTS + i]  = args.real_arg($sformatf("line_b%0d_v%0d", b, i));
        delays[b * MAX_POINTS + i] = args.real_arg($sformatf("line_b%0d_d%0d", b, i));
        if (!(delays[b * MAX_POINTS + i] > 0.0))
          $fatal(1, "model: line_b%0d_d%0d is not positive", b, i);
        if (i > 0 && !(volts[b * MAX_POINTS + i] > volts[b * MAX_POINTS + i - 1]))
          $fatal(1, "model: line_b%0d_v%0d does not rise", b, i);
        if (i > 0 && !(delays[b * MAX_POINTS + i] < delays[b * MAX_POINTS + i - 1]))
          $fatal(1, "model: line_b%0d_d%0d does not fall", b, i);
      end
    end
  end

  // Table frequency 1/D (1/ps) at v, before the scale factor
  function automatic real frequency(input int b, input real v);
    int  i;
    int  first;
    real f0;
    real f1;
    first = b * MAX_POINTS;
    i = 0;
    while (i < points[b] - 2 && v > volts[first + i + 1])
      i++;
    f0 = 1.0 / delays[first + i];
    f1 = 1.0 / delays[first + i + 1];
    return f0 + (f1 - f0) * (v - volts[first + i]) / (volts[first + i + 1] - volts[first + i]);
  endfunction

  // Line delay in ps, or -1 where the line passes no edge
  function automatic real delay_at(input int b, input real v);
    real f;
    f = frequency(b, v);
    if (!(f > 0.0))
      return -1.0;
    return scale / f;
  endfunction

  // vctrl at which band b delays by d_ps, extended beyond the table like the delay
  function automatic real voltage_for_delay(input int b, input real d_ps);
    int  i;
    int  first;
    real target;
    real f0;
    real f1;
    first = b * MAX_POINTS;
    target = scale / d_ps;
    i = 0;
    while (i < points[b] - 2 && target > 1.0 / delays[first + i + 1])
      i++;
    f0 = 1.0 / delays[first + i];
    f1 = 1.0 / delays[first + i + 1];
    return volts[first + i] + (target - f0) * (volts[first + i + 1] - volts[first + i]) / (f1 - f0);
  endfunction

  // Launch
  always @(ref_clk)
    if (ref_clk === 1'b0 || ref_clk === 1'b1)
      launch(ref_clk);

  task launch(input logic level);
    real d;
    if (pdn !== 1'b0 || !(scale > 0.0)) begin
      last_delay_ps = -1.0;
      return;
    end
    if (points[band] == 0)
      $fatal(1, "model: band %0d has no tuning table in this parameter set", band);
    d = delay_at(band, vctrl);
    last_delay_ps = d;
    if (d < 0.0)
      return;
    send(0, $realtime + t_ph0_ps, level);
  endtask

  // Each cell's delay at the moment the edge enters it
  task pass_on(input int k, input logic level);
    real d;
    if (pdn !== 1'b0 || !(scale > 0.0))
      return;
    d = delay_at(band, vctrl);
    if (d > 0.0)
      send(k + 1, $realtime + d / 10.0, level);
  endtask

  // The edges in flight on a tap arrive in order, so only the last can be overtaken
  task send(input int k, input real at, input logic level);
    int last;
    int slot;
    last = k * PENDING + top[k];
    if (at <= pending_time[last]) begin
      cancelled[k * PENDING + pending_slot[last]] = 1'b1;
      top[k] = (top[k] + PENDING - 1) % PENDING;
      return;
    end
    slot = launched[k] % PENDING;
    launched[k]++;
    cancelled[k * PENDING + slot] = 1'b0;
    top[k] = (top[k] + 1) % PENDING;
    last = k * PENDING + top[k];
    pending_time[last] = at;
    pending_slot[last] = slot;
    tap_event[k] <= #(at - $realtime) {stamp, 8'(slot), level};
  endtask

  for (genvar k = 0; k < TAPS; k++) begin : g_tap
    always @(tap_event[k])
      if (tap_event[k][16:9] == stamp && !cancelled[k * PENDING + tap_event[k][8:1]]) begin
        ph[k] = tap_event[k][0];
        if (k < TAPS - 1)
          pass_on(k, tap_event[k][0]);
      end
  end

  // Power-down
  always @(posedge pdn) begin
    stamp = stamp + 8'd1;
    ph = '0;
  end

endmodule

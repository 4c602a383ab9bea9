`timescale 1ps/1fs

// Lock-window and harmonic samplers, read at ph0's rising edge
//
// early is ph10's level win_early_ps before ph0's rising edge, and late is
// ph10 still low win_late_ps after it, as two flops on delayed clocks would
// read them. late is decided when ph10 rises or when win_late_ps has passed.
// harm is ph3's level at ph0's rising edge, low at D = T and high at 2T and 3T.

module model_window_sampler (
  input  logic ph0,
  input  logic ph3,
  input  logic ph10,
  output logic early,
  output logic late,
  output logic harm
);

  model_args args ();

  real  win_early_ps;
  real  win_late_ps;
  real  last_ph10_edge = -1.0e30;
  real  ph0_time;
  logic late_open = 1'b0;
  int   samples = 0;
  int   late_event;

  initial begin
    // Bad until the first comparison
    early = 1'b1;
    late  = 1'b1;
    harm  = 1'b0;
    win_early_ps = args.real_arg("win_early_ps");
    win_late_ps  = args.real_arg("win_late_ps");
  end

  always @(ph10)
    if (ph10 === 1'b0 || ph10 === 1'b1)
      last_ph10_edge = $realtime;

  // ph10's level win_early_ps ago, taking at most one edge since then
  always @(posedge ph0) begin
    ph0_time = $realtime;
    if (last_ph10_edge > ph0_time - win_early_ps)
      early = ph10 !== 1'b1;
    else
      early = ph10 === 1'b1;
    harm = ph3 === 1'b1;
    samples++;
    late_open = 1'b1;
    late_event <= #(win_late_ps) samples;
  end

  always @(posedge ph10)
    if (late_open && $realtime <= ph0_time + win_late_ps) begin
      late = 1'b0;
      late_open = 1'b0;
    end

  always @(late_event)
    if (late_event == samples && late_open) begin
      late = ph10 !== 1'b1;
      late_open = 1'b0;
    end

endmodule

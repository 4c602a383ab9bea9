`timescale 1ps/1fs

// Output buffer: the combiner's output, or in fallback the inverted input fb_delay_ps late
//
// The normal or fallback choice follows fb only while both sources are low,
// so a switch never cuts a pulse or adds one.

module model_output_buffer (
  input  logic combined,
  input  logic ref_clk,
  input  logic fb,
  output logic clk_out
);

  model_args args ();

  real  fb_delay_ps;
  logic bypass   = 1'b0;
  logic fallback = 1'b0;

  initial
    fb_delay_ps = args.real_arg("fb_delay_ps");

  always @(ref_clk)
    if (ref_clk === 1'b0 || ref_clk === 1'b1)
      bypass <= #(fb_delay_ps) !ref_clk;

  always @(combined, bypass, fb)
    if (combined === 1'b0 && bypass === 1'b0 && (fb === 1'b0 || fb === 1'b1))
      fallback = fb;

  assign clk_out = fallback ? bypass : combined;

endmodule

`timescale 1ps/1fs

// Hold path: the reference through the hold conditioner, its tap buffer and the dummy mux, edges hold_delay_ps late

module model_hold_path (
  input  logic ref_clk,
  input  logic pdn,
  output logic hold_edge
);

  model_args args ();

  real hold_delay_ps;

  initial begin
    hold_edge = 1'b0;
    hold_delay_ps = args.real_arg("hold_delay_ps");
  end

  // pdn holds the hold conditioner, as it holds the line's
  always @(ref_clk)
    if (pdn === 1'b0 && (ref_clk === 1'b0 || ref_clk === 1'b1))
      hold_edge <= #(hold_delay_ps) ref_clk;

endmodule

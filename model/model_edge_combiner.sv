`timescale 1ps/1fs

// Edge combiner on rising edges: set_delay_ps after set rises the output goes high, a hold edge takes it low

module model_edge_combiner (
  input  logic set,
  input  logic hold_edge,
  output logic out
);

  model_args args ();

  real set_delay_ps;

  initial begin
    out = 1'b0;
    set_delay_ps = args.real_arg("set_delay_ps");
  end

  always @(posedge set)
    out <= #(set_delay_ps) 1'b1;

  always @(posedge hold_edge)
    out = 1'b0;

endmodule

`timescale 1ps/1fs

// Divide-by-4 of the reference, clk_div4 edges div_delay_ps after a reference rising edge

module model_clock_divider (
  input  logic ref_clk,
  output logic clk_div4
);

  model_args args ();

  real  div_delay_ps;
  logic state = 1'b0;
  logic half  = 1'b0;

  initial begin
    clk_div4 = 1'b0;
    div_delay_ps = args.real_arg("div_delay_ps");
  end

  always @(posedge ref_clk) begin
    if (!half) begin
      state = !state;
      clk_div4 <= #(div_delay_ps) state;
    end
    half = !half;
  end

endmodule

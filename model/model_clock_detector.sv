`timescale 1ps/1fs

// Clock-present detector: clk_ok falls clkdet_timeout_ps after the last reference edge and rises at the next

module model_clock_detector (
  input  logic ref_clk,
  output logic clk_ok
);

  model_args args ();

  real  clkdet_timeout_ps;
  logic level = 1'b0;
  int   edges = 0;
  int   timeout_event;

  initial begin
    clk_ok = 1'b0;
    clkdet_timeout_ps = args.real_arg("clkdet_timeout_ps");
  end

  always @(ref_clk)
    if ((ref_clk === 1'b0 || ref_clk === 1'b1) && ref_clk !== level) begin
      level = ref_clk;
      edges++;
      clk_ok = 1'b1;
      timeout_event <= #(clkdet_timeout_ps) edges;
    end

  always @(timeout_event)
    if (timeout_event == edges)
      clk_ok = 1'b0;

endmodule

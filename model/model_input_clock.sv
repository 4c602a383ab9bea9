`timescale 1ps/1fs

// Input clock source whose period can step or drift and which can stop

module model_input_clock (
  input  real  period_ps,
  input  logic running,
  output logic clk
);

  real half_ps;

  // The period is read once a cycle, at the rising edge. A stopped source
  // finishes its cycle and rests low.
  initial begin
    clk = 1'b0;
    forever begin
      if (running !== 1'b1)
        wait (running === 1'b1);
      if (!(period_ps > 0.0))
        $fatal(1, "model: input period %f ps", period_ps);
      half_ps = period_ps / 2.0;
      clk = 1'b1;
      #(half_ps);
      clk = 1'b0;
      #(half_ps);
    end
  end

endmodule

`timescale 1ps/1fs

// Bias start-up: rdy rises t_rdy_ps after the supply comes up or pdn falls

module model_bias_startup (
  input  logic power_on,
  input  logic pdn,
  output logic rdy
);

  model_args args ();

  real  t_rdy_ps;
  logic running = 1'b0;
  int   starts = 0;
  int   rise_event;

  initial begin
    rdy = 1'b0;
    t_rdy_ps = args.real_arg("t_rdy_ps");
  end

  always @(power_on, pdn) begin
    if (power_on === 1'b1 && pdn === 1'b0) begin
      if (!running) begin
        starts++;
        rise_event <= #(t_rdy_ps) starts;
      end
      running = 1'b1;
    end else begin
      starts++;
      running = 1'b0;
      rdy = 1'b0;
    end
  end

  always @(rise_event)
    if (rise_event == starts)
      rdy = 1'b1;

endmodule

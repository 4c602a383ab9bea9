`timescale 1ps/1fs

// Select retimer between the logic's sel and the tap mux
//
// The load request is retimed at each hold edge, and while the retimed
// request is high a hold edge captures all seven sel bits together. The
// captured select reaches the mux at the next start of track, or at once
// while no tap is selected (at power-up), since then no track would start.

module model_select_retimer (
  input  logic [6:0] sel,
  input  logic       sel_load,
  input  logic       hold_edge,
  input  logic       track,
  output logic [6:0] select
);

  logic       load_retimed = 1'b0;
  logic [6:0] captured     = '0;

  initial
    select = '0;

  always @(posedge hold_edge) begin
    if (load_retimed) begin
      captured = sel;
      if (select == '0)
        select = captured;
    end
    load_retimed = sel_load === 1'b1;
  end

  always @(posedge track)
    select = captured;

endmodule

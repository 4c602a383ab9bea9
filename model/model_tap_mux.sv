`timescale 1ps/1fs

// Tap mux: select bit d passes tap ph(8-d)

module model_tap_mux (
  input  logic [10:0] ph,
  input  logic [6:0]  select,
  output logic        set
);

  assign set = |(select & {ph[2], ph[3], ph[4], ph[5], ph[6], ph[7], ph[8]});

endmodule

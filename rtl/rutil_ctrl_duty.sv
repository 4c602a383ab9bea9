`timescale 1ps/1fs

// Duty select and its load request. Every valid DUTY write is followed by one
// load, in which sel moves to the new one-hot code and sel_load then stays
// high for two cycles. sel is held one more cycle before the next change, and
// a write that lands during a load waits for it, so the last code written wins.

module rutil_ctrl_duty (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] code,
  input  logic       written,
  output logic [6:0] sel,
  output logic       sel_load
);

  localparam logic [2:0] IDLE       = 3'd0;
  localparam logic [2:0] SETTLE     = 3'd1;
  localparam logic [2:0] LOAD_FIRST = 3'd2;
  localparam logic [2:0] LOAD_LAST  = 3'd3;
  localparam logic [2:0] GUARD      = 3'd4;

  logic [2:0] step;
  logic [2:0] step_next;
  logic       pending;
  logic       start;

  assign start = (step == IDLE || step == GUARD) && (pending || written);

  always_comb begin
    case (step)
      SETTLE:     step_next = LOAD_FIRST;
      LOAD_FIRST: step_next = LOAD_LAST;
      LOAD_LAST:  step_next = GUARD;
      default:    step_next = start ? SETTLE : IDLE;
    endcase
  end

  // The reset code is loaded once after reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step     <= IDLE;
      pending  <= 1'b1;
      sel      <= '0;
      sel_load <= 1'b0;
    end else begin
      step     <= step_next;
      pending  <= (pending || written) && !start;
      sel_load <= step_next == LOAD_FIRST || step_next == LOAD_LAST;
      if (start)
        sel <= 7'd1 << code;
    end
  end

endmodule

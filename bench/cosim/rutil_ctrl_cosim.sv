`timescale 1ps/1fs

// rutil_ctrl behind one input vector and one output vector for ngspice's d_cosim, because vlnggen reorders
// ports. A d_cosim instance lists each vector from its top bit down:
//   inputs  [19:0] = clk rst_n clk_ok rdy early late harm vlo vhi reg_we reg_addr[1:0] reg_wdata[7:0]
//   outputs [22:0] = reg_rdata[7:0] en preset pdn fb band[1:0] sel[6:0] sel_load locked

module rutil_ctrl_cosim (
  input  logic [19:0] inputs,
  output logic [22:0] outputs
);

  logic       clk;
  logic       rst_n;
  logic       clk_ok;
  logic       rdy;
  logic       early;
  logic       late;
  logic       harm;
  logic       vlo;
  logic       vhi;
  logic       reg_we;
  logic [1:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic       en;
  logic       preset;
  logic       pdn;
  logic       fb;
  logic [1:0] band;
  logic [6:0] sel;
  logic       sel_load;
  logic       locked;

  assign {clk, rst_n, clk_ok, rdy, early, late, harm, vlo, vhi, reg_we, reg_addr, reg_wdata} = inputs;
  assign outputs = {reg_rdata, en, preset, pdn, fb, band, sel, sel_load, locked};

  rutil_ctrl u_ctrl (.*);

endmodule

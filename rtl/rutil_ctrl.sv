`timescale 1ps/1fs

// Rutil control logic, clocked by clk_div4

module rutil_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clk_ok,
  input  logic       rdy,
  input  logic       early,
  input  logic       late,
  input  logic       harm,
  input  logic       vlo,
  input  logic       vhi,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic       preset,
  output logic       pdn,
  output logic       fb,
  output logic [1:0] band,
  output logic [6:0] sel,
  output logic       sel_load,
  output logic       locked
);

  logic       host_rst_n;
  logic       run_rst_n;
  logic       rdy_sync;
  logic       early_sync;
  logic       late_sync;
  logic       harm_sync;
  logic       vlo_sync;
  logic       vhi_sync;
  logic [1:0] mode;
  logic       hold;
  logic [1:0] band_manual;
  logic [2:0] duty_code;
  logic       duty_written;
  logic       restart_req;
  logic       exit_req;
  logic [3:0] state;
  logic       cal_fail;

  // Resets
  rutil_ctrl_sync u_host_reset (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (host_rst_n)
  );

  // A missing clock resets the sequencer and status but not the host fields
  rutil_ctrl_sync u_run_reset (
    .clk   (clk),
    .rst_n (rst_n && clk_ok),
    .d     (1'b1),
    .q     (run_rst_n)
  );

  // Analog flags
  rutil_ctrl_sync #(
    .WIDTH (6)
  ) u_flag_sync (
    .clk   (clk),
    .rst_n (run_rst_n),
    .d     ({rdy, early, late, harm, vlo, vhi}),
    .q     ({rdy_sync, early_sync, late_sync, harm_sync, vlo_sync, vhi_sync})
  );

  rutil_ctrl_regs u_regs (
    .clk          (clk),
    .rst_n        (host_rst_n),
    .status_rst_n (run_rst_n),
    .reg_we       (reg_we),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .state        (state),
    .band         (band),
    .locked       (locked),
    .cal_fail     (cal_fail),
    .fb           (fb),
    .mode         (mode),
    .hold         (hold),
    .band_manual  (band_manual),
    .duty_code    (duty_code),
    .duty_written (duty_written),
    .restart_req  (restart_req),
    .exit_req     (exit_req)
  );

  rutil_ctrl_seq u_seq (
    .clk         (clk),
    .rst_n       (run_rst_n),
    .rdy         (rdy_sync),
    .early       (early_sync),
    .late        (late_sync),
    .harm        (harm_sync),
    .vlo         (vlo_sync),
    .vhi         (vhi_sync),
    .mode        (mode),
    .hold        (hold),
    .band_manual (band_manual),
    .restart_req (restart_req),
    .exit_req    (exit_req),
    .state       (state),
    .band        (band),
    .en          (en),
    .preset      (preset),
    .pdn         (pdn),
    .fb          (fb),
    .locked      (locked),
    .cal_fail    (cal_fail)
  );

  rutil_ctrl_duty u_duty (
    .clk      (clk),
    .rst_n    (host_rst_n),
    .code     (duty_code),
    .written  (duty_written),
    .sel      (sel),
    .sel_load (sel_load)
  );

endmodule

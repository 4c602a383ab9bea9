`timescale 1ps/1fs

// Host registers CTRL, DUTY, BAND and STATUS, and the requests their writes make

module rutil_ctrl_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       status_rst_n,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  // Writes use bits 3:0 only, and the upper bits are ignored
  input  logic [7:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0] reg_rdata,
  input  logic [3:0] state,
  input  logic [1:0] band,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       fb,
  output logic [1:0] mode,
  output logic       hold,
  output logic [1:0] band_manual,
  output logic [2:0] duty_code,
  output logic       duty_written,
  output logic       restart_req,
  output logic       exit_req
);

  localparam logic [1:0] CTRL   = 2'd0;
  localparam logic [1:0] DUTY   = 2'd1;
  localparam logic [1:0] BAND   = 2'd2;
  localparam logic [1:0] STATUS = 2'd3;

  localparam logic [1:0] MODE_AUTO   = 2'd0;
  localparam logic [1:0] MODE_MANUAL = 2'd1;

  localparam logic [2:0] DUTY_RESET   = 3'd3;
  localparam logic [2:0] DUTY_REFUSED = 3'd7;

  logic       ctrl_write;
  logic       duty_write;
  logic       band_write;
  logic       status_write;
  logic [1:0] new_mode;
  logic       new_mode_runs;
  logic       old_mode_runs;
  logic       err;
  logic       write_pending;

  // Write decode
  assign ctrl_write   = reg_we && reg_addr == CTRL;
  assign duty_write   = reg_we && reg_addr == DUTY;
  assign band_write   = reg_we && reg_addr == BAND;
  assign status_write = reg_we && reg_addr == STATUS;

  assign new_mode      = reg_wdata[1:0];
  assign new_mode_runs = new_mode == MODE_AUTO || new_mode == MODE_MANUAL;
  assign old_mode_runs = mode == MODE_AUTO || mode == MODE_MANUAL;

  // Host fields and write requests
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode          <= MODE_AUTO;
      hold          <= 1'b0;
      band_manual   <= 2'd0;
      duty_code     <= DUTY_RESET;
      duty_written  <= 1'b0;
      restart_req   <= 1'b0;
      exit_req      <= 1'b0;
      write_pending <= 1'b0;
    end else begin
      if (ctrl_write) begin
        mode <= new_mode;
        hold <= reg_wdata[2];
      end
      if (band_write)
        band_manual <= reg_wdata[1:0];
      if (duty_write && reg_wdata[2:0] != DUTY_REFUSED)
        duty_code <= reg_wdata[2:0];

      duty_written  <= duty_write && reg_wdata[2:0] != DUTY_REFUSED;
      restart_req   <= (ctrl_write && reg_wdata[3])
                    || (ctrl_write && new_mode_runs && old_mode_runs && new_mode != mode)
                    || (band_write && mode == MODE_MANUAL);
      exit_req      <= ctrl_write && new_mode_runs;
      write_pending <= ctrl_write || (band_write && mode == MODE_MANUAL);
    end
  end

  // err is part of STATUS, so a missing clock clears it with the sequencer
  always_ff @(posedge clk or negedge status_rst_n) begin
    if (!status_rst_n)
      err <= 1'b0;
    else if (duty_write && reg_wdata[2:0] == DUTY_REFUSED)
      err <= 1'b1;
    else if (status_write && reg_wdata[3])
      err <= 1'b0;
  end

  // Read mux. The sequencer acts on a CTRL or BAND write one cycle after it,
  // so for that cycle STATUS hides locked and cal_fail. A host that polls from
  // the first cycle after the write then never stops on the old result.
  always_comb begin
    case (reg_addr)
      CTRL:    reg_rdata = {5'd0, hold, mode};
      DUTY:    reg_rdata = {5'd0, duty_code};
      BAND:    reg_rdata = {2'd0, band_manual, 2'd0, band};
      default: reg_rdata = {state, err, fb, cal_fail && !write_pending, locked && !write_pending};
    endcase
  end

endmodule

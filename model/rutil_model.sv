`timescale 1ps/1fs

// Real-number model of Rutil: the analog blocks as equations around the logic rutil_ctrl
//
// The input source, the line and the loop, the samplers and monitors, the
// divider and detector, the bias start-up and the duty path are each one
// block model, wired as in the analog top, with rutil_ctrl as written in
// rtl/. Benches drive the source (period, stop), the supply, the line's scale
// factor and the register port, and reach the blocks' signals by name.

module rutil_model (
  input  real        period_ps,
  input  logic       clock_running,
  input  logic       power_on,
  input  real        line_scale,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       clk_in,
  output logic       clk_div4,
  output logic       clk_out,
  output logic       locked
);

  logic [10:0] ph;
  real         vctrl;
  logic        up;
  logic        dn;
  logic        rdy;
  logic        clk_ok;
  logic        early;
  logic        late;
  logic        harm;
  logic        vlo;
  logic        vhi;
  logic        en;
  logic        preset;
  logic        pdn;
  logic        fb;
  logic [1:0]  band;
  logic [6:0]  sel;
  logic        sel_load;
  logic        hold_edge;
  logic [6:0]  select;
  logic        set;
  logic        combined;

  // Clocks
  model_input_clock source (
    .period_ps (period_ps),
    .running   (clock_running),
    .clk       (clk_in)
  );

  model_clock_divider divider (
    .ref_clk  (clk_in),
    .clk_div4 (clk_div4)
  );

  model_clock_detector detector (
    .ref_clk (clk_in),
    .clk_ok  (clk_ok)
  );

  model_bias_startup bias (
    .power_on (power_on),
    .pdn      (pdn),
    .rdy      (rdy)
  );

  // Loop
  model_delay_line line (
    .ref_clk (clk_in),
    .vctrl   (vctrl),
    .band    (band),
    .pdn     (pdn),
    .scale   (line_scale),
    .ph      (ph)
  );

  model_pfd_pump pump (
    .ph0      (ph[0]),
    .ph10     (ph[10]),
    .en       (en),
    .preset   (preset),
    .power_on (power_on),
    .up       (up),
    .dn       (dn),
    .vctrl    (vctrl)
  );

  model_window_sampler window (
    .ph0   (ph[0]),
    .ph3   (ph[3]),
    .ph10  (ph[10]),
    .early (early),
    .late  (late),
    .harm  (harm)
  );

  model_vctrl_monitor monitor (
    .vctrl (vctrl),
    .vlo   (vlo),
    .vhi   (vhi)
  );

  // Logic
  rutil_ctrl ctrl (
    .clk       (clk_div4),
    .rst_n     (rst_n),
    .clk_ok    (clk_ok),
    .rdy       (rdy),
    .early     (early),
    .late      (late),
    .harm      (harm),
    .vlo       (vlo),
    .vhi       (vhi),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .en        (en),
    .preset    (preset),
    .pdn       (pdn),
    .fb        (fb),
    .band      (band),
    .sel       (sel),
    .sel_load  (sel_load),
    .locked    (locked)
  );

  // Duty path
  model_hold_path hold (
    .ref_clk   (clk_in),
    .pdn       (pdn),
    .hold_edge (hold_edge)
  );

  model_select_retimer retimer (
    .sel       (sel),
    .sel_load  (sel_load),
    .hold_edge (hold_edge),
    .track     (combined),
    .select    (select)
  );

  model_tap_mux mux (
    .ph     (ph),
    .select (select),
    .set    (set)
  );

  model_edge_combiner combiner (
    .set       (set),
    .hold_edge (hold_edge),
    .out       (combined)
  );

  model_output_buffer outbuf (
    .combined (combined),
    .ref_clk  (clk_in),
    .fb       (fb),
    .clk_out  (clk_out)
  );

endmodule

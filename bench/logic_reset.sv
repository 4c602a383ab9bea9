`timescale 1ps/1fs

// Reset test of rutil_ctrl: no output bit may be x or z after any kind of reset

module logic_reset;

  localparam time PERIOD         = 2500;
  localparam time STOP_TIME      = 20000;
  localparam time DETECT_TIMEOUT = 3000;
  localparam int  RESET_CYCLES   = 6;
  localparam int  SETTLE_CYCLES  = 8;
  localparam int  RUN_CYCLES     = 48;
  localparam int  CHECKS         = 17;
  localparam time TIME_LIMIT     = 5_000_000;

  localparam logic [5:0] FLAGS_LOCKED  = 6'b100000;
  localparam logic [5:0] FLAGS_UNKNOWN = 6'bxxxxxx;

  logic       clk       = 1'b0;
  logic       clk_run   = 1'b0;
  logic       rst_n     = 1'b0;
  logic       clk_ok    = 1'b1;
  logic       reg_we    = 1'b0;
  logic [1:0] reg_addr  = 2'd0;
  logic [7:0] reg_wdata = 8'd0;

  // Flags {rdy, early, late, harm, vlo, vhi}, known from power-up on in
  // instance 0 and unknown in instance 1
  logic [5:0] flags [2] = '{FLAGS_LOCKED, FLAGS_UNKNOWN};

  wire  [7:0] reg_rdata [2];
  wire        en        [2];
  wire        preset    [2];
  wire        pdn       [2];
  wire        fb        [2];
  wire  [1:0] band      [2];
  wire  [6:0] sel       [2];
  wire        sel_load  [2];
  wire        locked    [2];

  int unknowns = 0;
  int checks   = 0;

  for (genvar i = 0; i < 2; i++) begin : g_dut
    rutil_ctrl dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .clk_ok    (clk_ok),
      .rdy       (flags[i][5]),
      .early     (flags[i][4]),
      .late      (flags[i][3]),
      .harm      (flags[i][2]),
      .vlo       (flags[i][1]),
      .vhi       (flags[i][0]),
      .reg_we    (reg_we),
      .reg_addr  (reg_addr),
      .reg_wdata (reg_wdata),
      .reg_rdata (reg_rdata[i]),
      .en        (en[i]),
      .preset    (preset[i]),
      .pdn       (pdn[i]),
      .fb        (fb[i]),
      .band      (band[i]),
      .sel       (sel[i]),
      .sel_load  (sel_load[i]),
      .locked    (locked[i])
    );
  end

  // clk_div4, which always stops low
  always begin
    #(PERIOD / 2);
    if (clk_run || clk)
      clk = !clk;
  end

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "reset test did not finish within %0t", TIME_LIMIT);
  end

  // Unknown bits and their report
  function automatic int count_unknown(input logic [7:0] value, input int width);
    int count;
    count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic record(input string name, input logic [7:0] value, input int width);
    int    count;
    string bits;
    count = count_unknown(value, width);
    if (count > 0) begin
      bits = "";
      for (int i = width - 1; i >= 0; i--)
        bits = {bits, $sformatf("%b", value[i])};
      $display("unknown: %0t %s %0d'b%s", $realtime, name, width, bits);
      unknowns += count;
    end
  endtask

  function automatic string instance_name(input int i);
    return i == 0 ? "known_flags" : "unknown_flags";
  endfunction

  task automatic check_outputs(input int count);
    string name;
    for (int i = 0; i < count; i++) begin
      checks++;
      name = instance_name(i);
      record({name, ".en"}, {7'd0, en[i]}, 1);
      record({name, ".preset"}, {7'd0, preset[i]}, 1);
      record({name, ".pdn"}, {7'd0, pdn[i]}, 1);
      record({name, ".fb"}, {7'd0, fb[i]}, 1);
      record({name, ".band"}, {6'd0, band[i]}, 2);
      record({name, ".sel"}, {1'b0, sel[i]}, 7);
      record({name, ".sel_load"}, {7'd0, sel_load[i]}, 1);
      record({name, ".locked"}, {7'd0, locked[i]}, 1);
    end
    for (int address = 0; address < 4; address++) begin
      reg_addr = 2'(address);
      #1;
      for (int i = 0; i < count; i++)
        record($sformatf("%s.reg_rdata@%0d", instance_name(i), address), reg_rdata[i], 8);
    end
    reg_addr = 2'd0;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Checks while running fall mid-cycle, away from the rising edge
  task automatic check_running(input int count);
    @(negedge clk);
    check_outputs(count);
  endtask

  // An unknown flag stands for a level that the synchroniser resolves to 0
  // or 1, so while one is unknown an output that follows it may read x too.
  // We demand known outputs from both instances at every check made while
  // the logic is held in reset, and otherwise from the unknown-flag instance
  // only SETTLE_CYCLES after its last flag became known. Its rdy resolves
  // first and the lock flags 24 cycles later, so its search also runs on
  // unknown flags and must not keep an x once they resolve. Its flags go
  // unknown again whenever the clock stops.
  task automatic resolve_flags();
    wait_cycles(RESET_CYCLES);
    @(negedge clk) flags[1][5] = 1'b1;
    wait_cycles(24);
    @(negedge clk) flags[1] = FLAGS_LOCKED;
    wait_cycles(SETTLE_CYCLES);
  endtask

  task automatic stop_clock();
    clk_run = 1'b0;
    wait (!clk);
    flags[1] = FLAGS_UNKNOWN;
  endtask

  task automatic start_clock();
    clk_run = 1'b1;
    @(posedge clk) clk_ok = 1'b1;
  endtask

  // Known instance a few cycles after release, then both once resolved
  task automatic check_after_release();
    wait_cycles(RESET_CYCLES);
    check_running(1);
    resolve_flags();
    check_running(2);
  endtask

  initial begin
    $timeformat(-12, 0, "ps", 0);

    if (count_unknown(8'b1x0z_0101, 8) != 2 || count_unknown(8'bxxxx_x101, 3) != 0
        || count_unknown(8'b0000_000z, 1) != 1)
      $fatal(1, "unknown-bit count fails its known answers");

    // Power-up reset with the clock running
    clk_run = 1'b1;
    wait_cycles(RESET_CYCLES);
    check_running(2);
    @(negedge clk) rst_n = 1'b1;
    check_after_release();
    wait_cycles(RUN_CYCLES);

    // Clock stopped for 20 ns, clk_ok low after the detector's time-out
    stop_clock();
    #(DETECT_TIMEOUT) clk_ok = 1'b0;
    #(STOP_TIME - DETECT_TIMEOUT);
    check_outputs(2);
    start_clock();
    check_after_release();
    wait_cycles(RUN_CYCLES);

    // rst_n asserted with the clock stopped, first before clk_ok falls
    stop_clock();
    #(DETECT_TIMEOUT / 3) rst_n = 1'b0;
    #(DETECT_TIMEOUT / 3);
    check_outputs(2);
    #(DETECT_TIMEOUT / 3) clk_ok = 1'b0;
    #(STOP_TIME - DETECT_TIMEOUT);
    check_outputs(2);
    start_clock();
    wait_cycles(RESET_CYCLES);
    @(negedge clk) rst_n = 1'b1;
    check_after_release();

    if (checks != CHECKS)
      $fatal(1, "%0d checks made, %0d expected", checks, CHECKS);

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

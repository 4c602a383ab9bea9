`timescale 1ps/1fs

// Host side of the register port, synchronous to clk_div4
//
// Between accesses the address rests on STATUS, so that a bench can follow
// the sequencer's state on reg_rdata. A write is driven a chosen time after a
// rising edge of clk and taken by the logic at the next one.

module model_host (
  input  logic       clk,
  input  logic [7:0] reg_rdata,
  output logic       reg_we,
  output logic [1:0] reg_addr,
  output logic [7:0] reg_wdata
);

  localparam logic [1:0] STATUS = 2'd3;

  logic busy = 1'b0;

  initial begin
    reg_we    = 1'b0;
    reg_addr  = STATUS;
    reg_wdata = 8'd0;
  end

  task automatic write_at(input logic [1:0] addr, input logic [7:0] data, input real offset_ps);
    busy = 1'b1;
    @(posedge clk);
    #(offset_ps);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(posedge clk);
    #1;
    reg_we   = 1'b0;
    reg_addr = STATUS;
    busy = 1'b0;
  endtask

  task automatic write(input logic [1:0] addr, input logic [7:0] data);
    busy = 1'b1;
    @(negedge clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(posedge clk);
    #1;
    reg_we   = 1'b0;
    reg_addr = STATUS;
    busy = 1'b0;
  endtask

  task automatic read(input logic [1:0] addr, output logic [7:0] data);
    busy = 1'b1;
    reg_addr = addr;
    #1;
    data = reg_rdata;
    reg_addr = STATUS;
    #1;
    busy = 1'b0;
  endtask

endmodule

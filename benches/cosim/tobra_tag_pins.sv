`timescale 1ns/1ps

// Bench master on the macro pins, for the decks that run the mapped sequencer as transistors.

module tobra_tag_pins #(
  parameter logic [15:0] FullRows = 16'hFFFF    // entries that hold a real cell in every bit
) (
  input  wire  [15:0] match,
  input  wire         valid,
  input  wire         ready,

  output logic        clk,
  output logic        rst_n,
  output logic        req,
  output logic        write,
  output logic [3:0]  addr,
  output logic [15:0] data,

  output logic [1:0]  step,
  output logic        done,
  output logic [7:0]  errors
);

  // BENCH CONSTANTS
  // Every output leaves here CosimDelay early, because d_cosim adds its delay
  // parameter to each of them. REQ and WRITE then change RequestDelay after
  // a rising edge, and ADDR and DATA DataDelay after it, at the next rising
  // edge, since the data register is open in the high phase after the edge
  // that takes the request and closes up to 0.8 ns after the falling edge.
  localparam real HalfPeriod   = 1.0;
  localparam real CosimDelay   = 0.25;    // delay=250p on the decks' d_cosim model line
  localparam real RequestDelay = 0.5;
  localparam real DataDelay    = 2.0;

  logic        clock, clock_run;
  logic        req_next, write_next;
  logic [3:0]  addr_next;
  logic [15:0] data_next;
  logic        ready_seen, valid_seen;
  logic [15:0] match_seen;

  assign ready_seen = ready;
  assign valid_seen = valid;
  assign match_seen = match;

  `include "tobra_tag_program.svh"

  // PIN TIMING
  // Nonblocking assignments with an intra-assignment delay act as transport
  // delays.
  initial begin
    req   = 1'b0;
    write = 1'b0;
    addr  = '0;
    data  = '0;
  end

  always @(req_next)   req   <= #(RequestDelay - CosimDelay) req_next;
  always @(write_next) write <= #(RequestDelay - CosimDelay) write_next;
  always @(addr_next)  addr  <= #(DataDelay - CosimDelay) addr_next;
  always @(data_next)  data  <= #(DataDelay - CosimDelay) data_next;

  // CLOCK AND RESET
  // Rising edges of clock fall on odd nanoseconds and reset ends at 4 ns.
  // clk leads clock by CosimDelay, so it reaches SPICE on the edge. Both
  // stop low once clock_run falls, at the end of a full cycle.
  initial begin
    clock     = 1'b0;
    clk       = 1'b0;
    clock_run = 1'b1;
    while (clock_run) begin
      #(HalfPeriod - CosimDelay) clk = 1'b1;
      #(CosimDelay)              clock = 1'b1;
      #(HalfPeriod - CosimDelay) clk = 1'b0;
      #(CosimDelay)              clock = 1'b0;
    end
  end

  initial begin
    rst_n = 1'b0;
    #(4 * HalfPeriod - CosimDelay) rst_n = 1'b1;
  end

endmodule

`timescale 1ns/1ps

// Bench master around the sequencer RTL, for the critical-path decks that run the core alone.

module tobra_tag_rtl (
  input  wire  [15:0] match,
  input  wire         valid,
  input  wire         range_fast,
  input  wire         slow,          // high below 1.0 V supply

  output logic [3:0]  row_low,
  output logic [3:0]  row_high,
  output logic        wl_en,
  output logic [15:0] d,
  output logic        pre_n,
  output logic        we,
  output logic        ast,
  output logic        sl_en_next,
  output logic        strobe_next,
  output logic        rst_n,

  output logic        clk,
  output logic [1:0]  step,
  output logic        done,
  output logic [7:0]  errors
);

  // BENCH CONSTANTS
  // The deck runs the search timing path as transistors of the routed
  // sequencer (the sl_en, strobe and VALID flops, the MATCH latches and
  // their gate), clocked through a clock-tree leaf from clk, with their
  // data inputs from the next states here. Every other output settles a
  // cycle or more before it is used, and leaves after its launch delay
  // from static timing of the routed sequencer at the slow library corner,
  // each output loaded by the core inputs it drives (build/sta/launch.svh).
  // The library has no corner below 1.08 V, so they are scaled by
  // SlowFactor in the low range.
  `include "launch.svh"

  localparam real SlowFactor   = 1.5;
  localparam real HalfPeriod   = 1.0;
  localparam real CosimDelay   = 0.25;    // delay=250p on the decks' d_cosim model line
  localparam real DataDelay    = 2.0;
  localparam real NextState    = 0.5;     // a flop's data input settles well after its hold
  localparam logic [15:0] FullRows = 16'hC003;   // entries 15, 14, 1 and 0

  // SEQUENCER
  logic        clock, clock_run;
  logic        req_next, write_next;
  logic [3:0]  addr_next, addr;
  logic [15:0] data_next, data;
  logic [3:0]  row_low_int, row_high_int;
  logic [15:0] d_int;
  logic        wl_en_int, pre_n_int, we_int, ast_int, ready_int;
  logic        ready_seen, valid_seen;
  logic [15:0] match_seen;

  // MATCH and VALID are read from the transistor path, READY from the RTL.
  assign ready_seen = ready_int;
  assign valid_seen = valid;
  assign match_seen = match;

  tobra_tag_ctrl sequencer (
    .clk        (clock),
    .rst_n      (rst_n),
    .range_fast (range_fast),
    .req        (req_next),
    .write      (write_next),
    .addr       (addr),
    .data       (data),
    .ready      (ready_int),
    .match      (),
    .valid      (),
    .row_low    (row_low_int),
    .row_high   (row_high_int),
    .wl_en      (wl_en_int),
    .d          (d_int),
    .sl_en      (),
    .pre_n      (pre_n_int),
    .we         (we_int),
    .ast        (ast_int),
    .miss       (16'h0000)
  );

  `include "tobra_tag_program.svh"

  // DATA HOLD
  // The data register is open in the high phase after the edge that takes
  // the request, so addr and data change only at the next rising edge.
  initial begin
    addr = '0;
    data = '0;
  end

  always @(addr_next) addr <= #(DataDelay) addr_next;
  always @(data_next) data <= #(DataDelay) data_next;

  // CLOCK TO OUTPUT
  // d_cosim adds its delay parameter to every output, so outputs leave here
  // CosimDelay early and reach the core one launch delay after the edge. An
  // output launched sooner than CosimDelay leaves at once, since Icarus
  // never carries out a negative delay. The step, done and errors probes
  // change on clock and reach SPICE CosimDelay late. Nonblocking assignments
  // with an intra-assignment delay act as transport delays.
  // As d_cosim's source reads, it stops Icarus at each output time and lets
  // it run on only at the next SPICE step, so outputs closer together than a
  // step put Icarus a step further behind at each, and once it lags by more
  // than CosimDelay, d_cosim cuts the step back. Edges 9 ps apart lost pre_n,
  // and on a 50 ps grid VALID went missing from 4 of 22 searches at ss,
  // -40 C, 0.9 V (Icarus raised it, SPICE never saw it). So every output
  // lands on a grid of absolute time as fine as the decks' largest time step
  // (.tran 0.25n), and one step never holds two output times. None of these
  // outputs is on the search timing path.
  localparam real LaunchGrid = 0.25;

  real scale;

  assign scale = slow ? SlowFactor : 1.0;

  function automatic real after_edge(input real launch);
    real now, leave;
    now   = $realtime;
    leave = now + ((scale * launch > CosimDelay) ? scale * launch - CosimDelay : 0.0);
    return LaunchGrid * $ceil(leave / LaunchGrid - 1.0e-6) - now;
  endfunction

  initial begin
    row_low  = '0;
    row_high = '0;
    wl_en    = 1'b0;
    d        = '0;
    pre_n    = 1'b0;
    we       = 1'b0;
    ast      = 1'b0;
    sl_en_next  = 1'b0;
    strobe_next = 1'b0;
  end

  always @(row_low_int)  row_low  <= #(after_edge(LaunchRow)) row_low_int;
  always @(row_high_int) row_high <= #(after_edge(LaunchRow)) row_high_int;
  always @(wl_en_int)    wl_en    <= #(after_edge(LaunchWlEn)) wl_en_int;
  always @(d_int)        d        <= #(after_edge(LaunchData)) d_int;
  always @(pre_n_int)    pre_n    <= #(after_edge(LaunchPreN)) pre_n_int;
  always @(we_int)       we       <= #(after_edge(LaunchWe)) we_int;
  always @(ast_int)      ast      <= #(after_edge(LaunchAst)) ast_int;

  always @(sequencer.sl_en_next)  sl_en_next  <= #(after_edge(NextState)) sequencer.sl_en_next;
  always @(sequencer.strobe_next) strobe_next <= #(after_edge(NextState)) sequencer.strobe_next;

  // CLOCK AND RESET
  // Rising edges of clock fall on odd nanoseconds and reset ends at 4 ns.
  // The clk probe leads clock by CosimDelay, so it reaches SPICE on the edge.
  // Both stop low once clock_run falls, at the end of a full cycle.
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

  // rst_n also resets the transistor flops and latches, which it reaches
  // CosimDelay later than the RTL.
  initial begin
    rst_n = 1'b0;
    #(4 * HalfPeriod) rst_n = 1'b1;
  end

endmodule

// Timed model of the tobra-tag macro: the sequencer RTL, its launch delays and the real-number core.

`timescale 1ns/1ps

module tobra_tag_model #(
  parameter Parameters = "core_parameters.txt",
  parameter bit Critical = 1'b0    // the core of the critical-path netlist
) (
  input  real         vdd,
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        RANGE,
  input  logic        REQ,
  input  logic        WRITE,
  input  logic [3:0]  ADDR,
  input  logic [15:0] DATA,
  output logic        READY,
  output logic [15:0] MATCH,
  output logic        VALID
);

  // LAUNCH DELAYS
  // The sequencer's timing path (sl_en, VALID and the MATCH latches) runs
  // on the block run of its routed cells at the corner, from the parameter
  // file. Every other output settles a cycle or more before it is used and
  // takes its delay from static timing at the slow library corner. The
  // library stops at 1.08 V, so those grow by SlowFactor below 1.0 V, as
  // the search bench assumes.
  `include "launch.svh"

  localparam real SlowFactor = 1.5;

  real scale;

  assign scale = (vdd < 1.0) ? SlowFactor : 1.0;

  // SEQUENCER
  logic [3:0]  row_low_q, row_high_q, row_low, row_high;
  logic [15:0] d_q, d, miss;
  logic        wl_en_q, sl_en_q, pre_n_q, we_q, ast_q, ready_q, valid_q;
  logic        wl_en, sl_en, pre_n, we, ast;
  real         busy_until;
  real         t_clock_sl_en, t_clock_valid, t_clock_gate_open, t_clock_gate_close;
  real         t_gate_match, t_miss_match, t_match_setup;

  tobra_tag_ctrl sequencer (
    .clk        (CLK),
    .rst_n      (RST_N),
    .range_fast (RANGE),
    .req        (REQ),
    .write      (WRITE),
    .addr       (ADDR),
    .data       (DATA),
    .ready      (ready_q),
    .match      (),
    .valid      (valid_q),
    .row_low    (row_low_q),
    .row_high   (row_high_q),
    .wl_en      (wl_en_q),
    .d          (d_q),
    .sl_en      (sl_en_q),
    .pre_n      (pre_n_q),
    .we         (we_q),
    .ast        (ast_q),
    .miss       (miss)
  );

  // Transport delays, so that no pulse is swallowed
  always @(row_low_q)  row_low  <= #(scale * LaunchRow)  row_low_q;
  always @(row_high_q) row_high <= #(scale * LaunchRow)  row_high_q;
  always @(wl_en_q)    wl_en    <= #(scale * LaunchWlEn) wl_en_q;
  always @(d_q)        d        <= #(scale * LaunchData) d_q;
  always @(pre_n_q)    pre_n    <= #(scale * LaunchPreN) pre_n_q;
  always @(we_q)       we       <= #(scale * LaunchWe)   we_q;
  always @(ast_q)      ast      <= #(scale * LaunchAst)  ast_q;
  always @(sl_en_q)    sl_en    <= #(t_clock_sl_en)      sl_en_q;

  // CORE
  tobra_tag_core #(.Parameters(Parameters), .Critical(Critical)) core (
    .vdd                (vdd),
    .range_fast         (RANGE),
    .row_low            (row_low),
    .row_high           (row_high),
    .wl_en              (wl_en),
    .d                  (d),
    .sl_en              (sl_en),
    .pre_n              (pre_n),
    .we                 (we),
    .ast                (ast),
    .miss               (miss),
    .busy_until         (busy_until),
    .t_clock_sl_en      (t_clock_sl_en),
    .t_clock_valid      (t_clock_valid),
    .t_clock_gate_open  (t_clock_gate_open),
    .t_clock_gate_close (t_clock_gate_close),
    .t_gate_match       (t_gate_match),
    .t_miss_match       (t_miss_match),
    .t_match_setup      (t_match_setup)
  );

  // MATCH LATCHES
  // The latches open on the falling clock edge of the strobe cycle and
  // close on the rising edge that ends it, each edge late by its gate delay.
  // A miss that lands while they are open reaches MATCH t_miss_match later,
  // and one that was there before they opened t_gate_match after the gate.
  logic        match_gate;
  logic [15:0] match_late;

  initial begin
    match_gate = 1'b0;
    match_late = '1;
  end

  always @(negedge CLK)
    if (sequencer.strobe === 1'b1) match_gate <= #(t_clock_gate_open) 1'b1;
  always @(posedge CLK)
    match_gate <= #(t_clock_gate_close) 1'b0;

  for (genvar entry = 0; entry < 16; entry++) begin : match_bit
    always @(posedge match_gate)
      if (RST_N === 1'b1) match_late[entry] <= #(t_gate_match) ~miss[entry];
    always @(miss[entry])
      if (match_gate === 1'b1 && RST_N === 1'b1) match_late[entry] <= #(t_miss_match) ~miss[entry];
    always @(negedge RST_N)
      match_late[entry] <= 1'b1;
  end

  // STROBE CHECK
  // A miss edge still on its way through the drivers and matchlines when
  // the closing clock edge comes, or any MISS edge landing within the
  // capture setup of the closing, leaves the vector unknown, which holds
  // until the next strobe. Edges on their way are taken at the clock edge,
  // since the edges that it launches itself (the next precharge) belong to
  // the next operation: at ss_cold, 0.9 V the precharge launched by the
  // closing edge reaches pre_n before the gate has closed, and lands 1.7 ns
  // later (note "Model strobe check at ss_cold, 0.9 V").
  real  last_miss_edge, busy_at_edge;
  logic strobe_late;

  initial begin
    last_miss_edge = -1.0e9;
    busy_at_edge   = 0.0;
    strobe_late    = 1'b0;
  end

  always @(miss) last_miss_edge = $realtime;
  always @(posedge CLK) busy_at_edge = busy_until;

  always @(negedge match_gate)
    strobe_late = ($realtime - t_match_setup < busy_at_edge) || ($realtime - last_miss_edge < t_match_setup);

  // OPERATING RULES
  // Outside 0.9 to 1.32 V, or with RANGE against the supply, every output is
  // unknown, by the core's own rule.
  logic operating;

  assign operating = core.operating;

  // PORTS
  logic        ready_out, valid_out;
  logic [15:0] match_out;

  always @(ready_q) ready_out <= #(scale * LaunchReady) ready_q;
  always @(valid_q) valid_out <= #(t_clock_valid) valid_q;

  assign match_out = strobe_late ? 'x : match_late;

  assign READY = operating ? ready_out : 1'bx;
  assign VALID = operating ? valid_out : 1'bx;
  assign MATCH = operating ? match_out : 'x;

endmodule

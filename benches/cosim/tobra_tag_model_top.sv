`timescale 1ns/1ps

// Search master of the critical-path co-simulation, driving the timed model of the macro in place of the transistors.

module tobra_tag_model_top;

  // BENCH CONSTANTS
  // Every master output reaches SPICE CosimDelay late through d_cosim, and
  // its bridge ramps for 50 ps, so it is at half swing BridgeHalf later.
  // CLK then passes the clock-tree leaf of the transistor deck, whose delay
  // the block run gives, before it reaches the macro.
  localparam real CosimDelay = 0.25;
  localparam real BridgeHalf = 0.025;
  localparam real TimeLimit  = 2000.0;
  localparam logic [15:0] FullRows = 16'hC003;   // entries 15, 14, 1 and 0

  real  vdd, clock_leaf;
  logic range_fast;

  task automatic read_leaf_delay();
    int              file;
    string           line;
    logic [8*24-1:0] name;
    real             value;
    clock_leaf = -1.0;
    file = $fopen("core_parameters.txt", "r");
    if (file == 0) $fatal(1, "tobra_tag_model_top: cannot open core_parameters.txt");
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0) break;
      if (line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f", name, value) == 2 && name == "t_clock_leaf_ns") clock_leaf = value;
    end
    $fclose(file);
    if (clock_leaf < 0) $fatal(1, "tobra_tag_model_top: no clock leaf delay in core_parameters.txt");
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "tobra_tag_model_top: no +vdd");
    range_fast = vdd > 1.0;
    read_leaf_delay();
  end

  // MASTER
  logic [15:0] match;
  logic        valid, ready;
  logic        clk_out, rst_n_out, req_out, write_out, done_out;
  logic [3:0]  addr_out;
  logic [15:0] data_out;
  logic [1:0]  step_out;
  logic [7:0]  errors_out;

  tobra_tag_pins #(.FullRows(FullRows)) master (
    .match  (match),
    .valid  (valid),
    .ready  (ready),
    .clk    (clk_out),
    .rst_n  (rst_n_out),
    .req    (req_out),
    .write  (write_out),
    .addr   (addr_out),
    .data   (data_out),
    .step   (step_out),
    .done   (done_out),
    .errors (errors_out)
  );

  // PINS
  logic        clk, rst_n, req, write;
  logic [3:0]  addr;
  logic [15:0] data;

  initial begin
    clk   = 1'b0;
    rst_n = 1'b0;
    req   = 1'b0;
    write = 1'b0;
    addr  = '0;
    data  = '0;
  end

  always @(clk_out)   clk   <= #(CosimDelay + BridgeHalf + clock_leaf) clk_out;
  always @(rst_n_out) rst_n <= #(CosimDelay + BridgeHalf) rst_n_out;
  always @(req_out)   req   <= #(CosimDelay + BridgeHalf) req_out;
  always @(write_out) write <= #(CosimDelay + BridgeHalf) write_out;
  always @(addr_out)  addr  <= #(CosimDelay + BridgeHalf) addr_out;
  always @(data_out)  data  <= #(CosimDelay + BridgeHalf) data_out;

  // MACRO
  tobra_tag_model #(.Parameters("core_parameters.txt"), .Critical(1'b1)) model (
    .vdd   (vdd),
    .CLK   (clk),
    .RST_N (rst_n),
    .RANGE (range_fast),
    .REQ   (req),
    .WRITE (write),
    .ADDR  (addr),
    .DATA  (data),
    .READY (ready),
    .MATCH (match),
    .VALID (valid)
  );

  // EVENT LOG
  // Times and names as the measurement of the transistor run reads them:
  // VALID and MATCH at the ports, the MATCH latch gate, SL and SLB at the
  // drivers, miss at the sense outputs and the clock at the macro pin.
  int event_file;

  initial begin
    event_file = $fopen("model_events.txt", "w");
    if (event_file == 0) $fatal(1, "tobra_tag_model_top: cannot write model_events.txt");
  end

  function automatic string level(input logic value);
    return (value === 1'b1) ? "1" : (value === 1'b0) ? "0" : (value === 1'bz) ? "z" : "x";
  endfunction

  task automatic log_event(input string name, input logic value);
    $fdisplay(event_file, "%.4f %s %s", $realtime, name, level(value));
  endtask

  always @(valid)            log_event("valid", valid);
  always @(match[15])        log_event("match15", match[15]);
  always @(model.match_gate) log_event("match_gate", model.match_gate);
  always @(clk)              log_event("clk", clk);

  always @(model.core.sl_on or model.core.key) begin
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      log_event($sformatf("sl%0d", bit_index), model.core.sl_on & model.core.key[bit_index]);
      log_event($sformatf("slb%0d", bit_index), model.core.sl_on & ~model.core.key[bit_index]);
    end
  end

  for (genvar entry = 0; entry < 16; entry++) begin : miss_log
    always @(model.core.miss[entry]) log_event($sformatf("miss%0d", entry), model.core.miss[entry]);
  end

  // END
  initial begin
    fork
      begin
        @(posedge done_out);
        #(CosimDelay);
      end
      begin
        #(TimeLimit);
        $fatal(1, "tobra_tag_model_top: the program did not finish in %.0f ns", TimeLimit);
      end
    join_any
    $display("errors = %0d", errors_out);
    $fclose(event_file);
    $finish;
  end

endmodule

`timescale 1ns/1ps

module tobra_tag_cosim (
  input  wire  [15:0] miss,
  input  wire         range_fast,
  input  wire         slow,          // high below 1.0 V supply

  output logic [15:0] wl_in,
  output logic [15:0] s,
  output logic [15:0] sb,
  output logic        pre_n,
  output logic [15:0] d,
  output logic        we,
  output logic        ast,
  output logic [15:0] match,
  output logic        valid,
  output logic        ready,

  output logic        clk,
  output logic [1:0]  step,
  output logic        done,
  output logic [7:0]  errors
);

  // BENCH CONSTANTS
  // Tcq is the CLK to Q cell_rise of sg13g2_dfrbp_1 in
  // sg13g2_stdcell_slow_1p08V_125C.lib at the first table point (18.6 ps
  // clock slew, 1 fF load), 0.2934 ns. The cell_fall there is 0.2699 ns.
  localparam real Tcq        = 0.293;
  localparam real SlowFactor = 1.5;
  localparam real HalfPeriod = 1.0;
  localparam real CosimDelay = 0.25;    // delay=250p on the decks' d_cosim model line
  localparam int  MaxWait    = 16;      // cycles to take a request or see valid
  localparam logic [15:0] Key = 16'h0F0F;

  typedef enum {ProgramNone, ProgramArray, ProgramSearch, ProgramEnergy, ProgramStandby} program_t;

`ifdef PROGRAM_ARRAY
  localparam program_t Program = ProgramArray;
`elsif PROGRAM_SEARCH
  localparam program_t Program = ProgramSearch;
`elsif PROGRAM_ENERGY
  localparam program_t Program = ProgramEnergy;
`elsif PROGRAM_STANDBY
  localparam program_t Program = ProgramStandby;
`else
  localparam program_t Program = ProgramNone;
`endif

  // SEQUENCER
  logic        clock, rst_n;
  logic        req, write;
  logic [3:0]  addr;
  logic [15:0] data;
  logic [15:0] wl_in_int, s_int, sb_int, d_int, match_int;
  logic        pre_n_int, we_int, ast_int, valid_int, ready_int;

  tobra_tag_ctrl sequencer (
    .clk        (clock),
    .rst_n      (rst_n),
    .range_fast (range_fast),
    .req        (req),
    .write      (write),
    .addr       (addr),
    .data       (data),
    .ready      (ready_int),
    .match      (match_int),
    .valid      (valid_int),
    .wl_in      (wl_in_int),
    .s          (s_int),
    .sb         (sb_int),
    .pre_n      (pre_n_int),
    .d          (d_int),
    .we         (we_int),
    .ast        (ast_int),
    .miss       (miss)
  );

  // CLOCK TO OUTPUT
  // d_cosim adds its delay parameter to every output but passes miss on
  // time, so outputs leave here CosimDelay early and reach the core one Tcq
  // after the edge that samples miss. Keep CosimDelay above the largest time
  // step near an edge. Below it d_cosim cuts steps back to outputs it has only
  // just found, and a failed cut step leaves SPICE behind Icarus. The step,
  // done and errors probes change on clock and reach SPICE CosimDelay late.
  // Nonblocking assignments with an intra-assignment delay act as transport
  // delays.
  realtime launch;

  assign launch = (slow ? SlowFactor * Tcq : Tcq) - CosimDelay;

  initial begin
    wl_in = '0;
    s     = '0;
    sb    = '0;
    pre_n = 1'b0;
    d     = '0;
    we    = 1'b0;
    ast   = 1'b0;
    match = '0;
    valid = 1'b0;
    ready = 1'b0;
  end

  always @(wl_in_int) wl_in <= #(launch) wl_in_int;
  always @(s_int)     s     <= #(launch) s_int;
  always @(sb_int)    sb    <= #(launch) sb_int;
  always @(pre_n_int) pre_n <= #(launch) pre_n_int;
  always @(d_int)     d     <= #(launch) d_int;
  always @(we_int)    we    <= #(launch) we_int;
  always @(ast_int)   ast   <= #(launch) ast_int;
  always @(match_int) match <= #(launch) match_int;
  always @(valid_int) valid <= #(launch) valid_int;
  always @(ready_int) ready <= #(launch) ready_int;

  // CLOCK AND RESET
  // Rising edges of clock fall on odd nanoseconds and reset ends at 4 ns.
  // The clk probe leads clock by CosimDelay, so it reaches SPICE on the edge.
  // Both stop low once clock_run falls, at the end of a full cycle.
  logic clock_run;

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
    #(4 * HalfPeriod) rst_n = 1'b1;
  end

  // ARRAY MODEL
  logic [15:0] stored   [16];
  logic [15:0] compared [16];       // bits with a real cell in the netlist

  function automatic logic [15:0] expected_match(logic [15:0] search_key);
    logic [15:0] result;
    for (int e = 0; e < 16; e++)
      result[e] = ((stored[e] ^ search_key) & compared[e]) == '0;
    return result;
  endfunction

  function automatic logic [1:0] search_code(logic [15:0] search_key);
    if (stored[15] == search_key) return 2'd1;
    if ($countones(stored[15] ^ search_key) == 1) return 2'd2;
    return 2'd0;
  endfunction

  // ERROR COUNT
  task automatic add_errors(input int count);
    int total;
    total  = int'(errors) + count;
    errors = (total > 255) ? 8'd255 : 8'(total);
  endtask

  task automatic check_match(input logic [15:0] expected);
    int wrong;
    wrong = 0;
    for (int b = 0; b < 16; b++)
      if ($isunknown(match_int[b]) || match_int[b] !== expected[b]) wrong++;
    add_errors(wrong);
  endtask

  // SCOREBOARD
  // A search waits here from the edge that takes it to its valid, oldest
  // first. The scoreboard moves head with a nonblocking assignment, so the
  // driver sees a finished search one edge after valid, at the end of the
  // cycle after valid.
  localparam int Depth = 4;

  logic [15:0] pending_match [Depth];
  int          pending_cycle [Depth];
  int          head, tail;
  int          cycle;

  initial begin
    head  = 0;
    tail  = 0;
    cycle = 0;
  end

  always @(posedge clock) begin
    cycle <= cycle + 1;
    if (head != tail) begin
      if (valid_int) begin
        check_match(pending_match[head % Depth]);
        head <= head + 1;
      end else if (cycle - pending_cycle[head % Depth] >= MaxWait) begin
        add_errors(1);
        head <= head + 1;
      end
    end
  end

  // OPERATIONS
  // Requests change right after a rising edge with nonblocking assignments,
  // and ready is read before the edge updates it. The next request is raised
  // at the edge that takes the current one, so operations follow back to
  // back. A marked search holds the driver until its window closes, which
  // leaves one cycle with step at zero before the next window.
  task automatic issue(input logic write_op, input int entry,
                       input logic [15:0] word, input logic [1:0] code);
    logic taken;
    int   target;
    req   <= 1'b1;
    write <= write_op;
    addr  <= 4'(entry);
    data  <= word;
    taken = 1'b0;
    for (int n = 0; n < MaxWait && !taken; n++) begin
      @(posedge clock);
      taken = ready_int;
    end
    req <= 1'b0;

    if (!taken) begin
      add_errors(1);
    end else if (write_op) begin
      stored[entry] = word;
    end else begin
      pending_match[tail % Depth] = expected_match(word);
      pending_cycle[tail % Depth] = cycle;
      tail++;
    end

    if (taken && code != 2'd0) begin
      step <= code;
      target = tail;
      for (int n = 0; n < 2 * MaxWait && head != target; n++) @(posedge clock);
      step <= 2'd0;
    end
  endtask

  task automatic write_entry(input int entry, input logic [15:0] word);
    issue(1'b1, entry, word, 2'd0);
  endtask

  task automatic search_as(input logic [15:0] search_key, input logic [1:0] code);
    issue(1'b0, 0, search_key, code);
  endtask

  task automatic drain();
    for (int n = 0; n < 2 * MaxWait && head != tail; n++) @(posedge clock);
  endtask

  // A marked search starts only after every earlier valid, so that the only
  // valid in its window is its own.
  task automatic search(input logic [15:0] search_key);
    logic [1:0] code;
    code = search_code(search_key);
    if (code != 2'd0) drain();
    search_as(search_key, code);
  endtask

  // PROGRAMS
  task automatic write_checkerboard(input logic inverse);
    for (int e = 0; e < 16; e++)
      write_entry(e, (e[0] ^ inverse) ? 16'h5555 : 16'hAAAA);
  endtask

  task automatic run_array();
    write_checkerboard(1'b0);
    search(16'h5555);
    search(16'hAAAA);
    write_checkerboard(1'b1);
    search(16'h5555);
    search(16'hAAAA);
    write_entry(15, Key);
    search(Key);
    for (int k = 0; k < 16; k++) search(Key ^ (16'(1) << k));
    write_entry(0, Key);
    search(Key);
  endtask

  // The measured search follows the second one back to back, so its window
  // opens with the precharge that restores the matchlines of that search.
  task automatic run_energy();
    for (int e = 0; e < 16; e++) write_entry(e, Key ^ (16'(1) << e));
    search_as(Key, 2'd0);
    search_as(Key, 2'd0);
    search_as(Key, 2'd3);
  endtask

  task automatic run_standby();
    write_checkerboard(1'b0);
    search(16'h5555);
    drain();
    clock_run = 1'b0;
    @(negedge clock);
  endtask

  // PROGRAM FLOW
  // In the critical-path netlist entries 2 to 13 hold a real cell in bit 0
  // only, so only that bit of theirs is compared.
  initial begin
    req    = 1'b0;
    write  = 1'b0;
    addr   = '0;
    data   = '0;
    step   = 2'd0;
    done   = 1'b0;
    errors = '0;
    for (int e = 0; e < 16; e++) begin
      stored[e]   = '0;
      compared[e] = (Program == ProgramSearch && e >= 2 && e <= 13) ? 16'h0001 : 16'hFFFF;
    end

    @(posedge rst_n);
    @(posedge clock);

    case (Program)
      ProgramArray, ProgramSearch: run_array();
      ProgramEnergy:               run_energy();
      ProgramStandby:              run_standby();
      default:                     add_errors(255);
    endcase

    drain();
    done = 1'b1;
  end

endmodule

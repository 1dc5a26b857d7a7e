// Search and write sequencer of the tobra-tag CAM core.

module tobra_tag_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        range_fast,    // 1 fast range, 0 low range

  // MACRO INTERFACE
  input  logic        req,
  input  logic        write,
  input  logic [3:0]  addr,          // sampled at the falling edge after the take
  input  logic [15:0] data,          // write word or search key, sampled as addr
  output logic        ready,
  output logic [15:0] match,
  output logic        valid,

  // CORE INTERFACE
  output logic [3:0]  row_low,       // addr[1:0] predecoded, one-hot
  output logic [3:0]  row_high,      // addr[3:2] predecoded, one-hot
  output logic        wl_en,
  output logic [15:0] d,
  output logic        sl_en,
  output logic        pre_n,
  output logic        we,
  output logic        ast,
  input  logic [15:0] miss
);

  // CYCLE COUNTS
  localparam int FastPrecharge = 1;
  localparam int LowPrecharge  = 2;
  localparam int FastEvaluate  = 1;
  localparam int LowEvaluate   = 3;   // shortened from 5, the least low-range strobe slack was 6.8 ns
  localparam int LineCycles    = 2;

  typedef enum logic [2:0] {
    Idle,
    Precharge,
    Gap,
    Evaluate,
    WriteData,
    WriteLine,
    WriteRelease
  } phase_t;

  phase_t      phase, phase_next;
  logic [1:0]  count, count_next;     // cycles left in the phase, minus one
  logic        range_fast_q;
  logic        taken, take_search, take_write, strobe, active;
  logic        wl_en_q, sl_en_q, pre_n_q, we_q, ast_q;
  logic        control_clk, load_clk, match_clk;
  logic [3:0]  address;

  assign taken       = ready & req;
  assign take_search = taken & ~write;
  assign take_write  = taken & write;
  assign strobe      = (phase == Evaluate) && (count == '0);
  assign active      = (phase != Idle) || valid || req;

  // NEXT PHASE
  // A request is only taken while ready is high, which is in Idle and in the
  // last cycle of an operation, so the next operation follows with no gap.
  // The precharge count of a new search uses the pin itself because
  // range_fast_q loads it at that same edge.
  always_comb begin
    phase_next = phase;
    count_next = (count == '0) ? '0 : count - 2'd1;

    case (phase)
      Idle: ;
      Precharge:
        if (count == '0) phase_next = Gap;
      Gap: begin
        phase_next = Evaluate;
        count_next = range_fast_q ? 2'(FastEvaluate - 1) : 2'(LowEvaluate - 1);
      end
      Evaluate:
        if (count == '0) phase_next = Idle;
      WriteData: begin
        phase_next = WriteLine;
        count_next = 2'(LineCycles - 1);
      end
      WriteLine:
        if (count == '0) phase_next = WriteRelease;
      WriteRelease:
        phase_next = Idle;
      default: phase_next = Idle;
    endcase

    if (take_write) begin
      phase_next = WriteData;
      count_next = '0;
    end else if (take_search) begin
      phase_next = Precharge;
      count_next = range_fast ? 2'(FastPrecharge - 1) : 2'(LowPrecharge - 1);
    end
  end

  // SEQUENCE AND CORE CONTROLS
  // These flops hold still between operations, so their clock stops once
  // the macro is idle and valid has fallen. Every core control comes
  // straight from a flop so that the matchlines and wordlines never see a
  // decode glitch.
  tobra_tag_clock_gate control_gate (
    .clk       (clk),
    .enable    (active),
    .gated_clk (control_clk)
  );

  always_ff @(posedge control_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= Idle;
      count        <= '0;
      range_fast_q <= 1'b0;
      ready        <= 1'b1;
      valid        <= 1'b0;
      pre_n_q      <= 1'b0;
      wl_en_q      <= 1'b0;
      we_q         <= 1'b0;
      ast_q        <= 1'b0;
    end else begin
      phase <= phase_next;
      count <= count_next;
      if (taken) range_fast_q <= range_fast;

      ready   <= (phase_next == Idle) || (phase_next == WriteRelease)
                 || (phase_next == Evaluate && count_next == '0);
      valid   <= strobe;
      pre_n_q <= (phase_next == Gap) || (phase_next == Evaluate);
      wl_en_q <= (phase_next == WriteLine);
      we_q    <= (phase_next == WriteData) || (phase_next == WriteLine)
                 || (phase_next == WriteRelease);
      ast_q   <= ~range_fast_q && ((phase_next == WriteLine && count_next == '0)
                                   || phase_next == WriteRelease);
    end
  end

  // The searchlines open the one-cycle evaluate window of the fast range, so
  // their enable flop takes clk ahead of the clock gate, whose delay would
  // come off that window.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sl_en_q <= 1'b0;
    else        sl_en_q <= (phase_next == Evaluate);
  end

  // ENABLE BUFFERS
  // sl_en reaches 32 gates across the south edge and must rise early in a
  // one-cycle evaluate window, so it gets the strongest stage.
  tobra_tag_buffer #(.Drive(8)) sl_en_buffer (.a(sl_en_q), .y(sl_en));
  tobra_tag_buffer #(.Drive(4)) wl_en_buffer (.a(wl_en_q), .y(wl_en));
  tobra_tag_buffer #(.Drive(2)) pre_n_buffer (.a(pre_n_q), .y(pre_n));
  tobra_tag_buffer #(.Drive(2)) we_buffer    (.a(we_q),    .y(we));
  tobra_tag_buffer #(.Drive(2)) ast_buffer   (.a(ast_q),   .y(ast));

  // DATA AND ADDRESS REGISTER
  // Latches open in the high phase after the edge that takes a request, so
  // addr and data must hold until that phase ends. The searchlines of a
  // search taken at the strobe edge may pulse as the key changes under a
  // falling sl_en, which lands in the next precharge.
  tobra_tag_clock_gate load_gate (
    .clk       (clk),
    .enable    (taken),
    .gated_clk (load_clk)
  );

  always_latch begin
    if (load_clk) begin
      address = addr;
      d       = data;
    end
  end

  assign row_low  = 4'(1) << address[1:0];
  assign row_high = 4'(1) << address[3:2];

  // MATCH REGISTER
  // Open in the low phase before the strobe edge, so MATCH follows miss
  // during the last half cycle of evaluation and holds from the strobe on.
  tobra_tag_clock_gate match_gate (
    .clk       (~clk),
    .enable    (strobe),
    .gated_clk (match_clk)
  );

  for (genvar entry = 0; entry < 16; entry++) begin : match_bit
    tobra_tag_reset_latch match_latch (
      .rst_n (rst_n),
      .gate  (match_clk),
      .d     (~miss[entry]),
      .q     (match[entry])
    );
  end

endmodule

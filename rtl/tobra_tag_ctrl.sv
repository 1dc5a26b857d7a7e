// Search and write sequencer of the tobra-tag CAM core.

module tobra_tag_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        range_fast,    // 1 fast range, 0 low range

  // MACRO INTERFACE
  input  logic        req,
  input  logic        write,
  input  logic [3:0]  addr,
  input  logic [15:0] data,          // write data or search key
  output logic        ready,
  output logic [15:0] match,
  output logic        valid,

  // CORE INTERFACE
  output logic [15:0] wl_in,
  output logic [15:0] s,
  output logic [15:0] sb,
  output logic        pre_n,
  output logic [15:0] d,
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
  logic [2:0]  count, count_next;     // cycles left in the phase, minus one
  logic        range_fast_q;
  logic [3:0]  address;
  logic [15:0] key;
  logic        taken, take_search, take_write, strobe;
  logic        key_clk, match_clk;

  assign taken       = ready & req;
  assign take_search = taken & ~write;
  assign take_write  = taken & write;
  assign strobe      = (phase == Evaluate) && (count == '0);

  // NEXT PHASE
  // A request is only taken while ready is high, which is in Idle and in the
  // last cycle of an operation, so the next operation follows with no gap.
  // The precharge count of a new search uses the pin itself because
  // range_fast_q loads it at that same edge.
  always_comb begin
    phase_next = phase;
    count_next = (count == '0) ? '0 : count - 3'd1;

    case (phase)
      Idle: ;
      Precharge:
        if (count == '0) phase_next = Gap;
      Gap: begin
        phase_next = Evaluate;
        count_next = range_fast_q ? 3'(FastEvaluate - 1) : 3'(LowEvaluate - 1);
      end
      Evaluate:
        if (count == '0) phase_next = Idle;
      WriteData: begin
        phase_next = WriteLine;
        count_next = 3'(LineCycles - 1);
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
      count_next = range_fast ? 3'(FastPrecharge - 1) : 3'(LowPrecharge - 1);
    end
  end

  // SEQUENCE AND CORE CONTROLS
  // Every control towards the core comes straight from a flop so that the
  // matchlines and wordlines never see a decode glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= Idle;
      count        <= '0;
      range_fast_q <= 1'b0;
      ready        <= 1'b1;
      valid        <= 1'b0;
      pre_n        <= 1'b0;
      s            <= '0;
      sb           <= '0;
      wl_in        <= '0;
      we           <= 1'b0;
      ast          <= 1'b0;
    end else begin
      phase <= phase_next;
      count <= count_next;
      if (ready) range_fast_q <= range_fast;

      ready <= (phase_next == Idle) || (phase_next == WriteRelease)
               || (phase_next == Evaluate && count_next == '0);
      valid <= strobe;
      pre_n <= (phase_next == Gap) || (phase_next == Evaluate);
      s     <= (phase_next == Evaluate) ? key : '0;
      sb    <= (phase_next == Evaluate) ? ~key : '0;
      wl_in <= (phase_next == WriteLine) ? 16'(1) << address : '0;
      we    <= (phase_next == WriteData) || (phase_next == WriteLine)
               || (phase_next == WriteRelease);
      ast   <= ~range_fast_q && ((phase_next == WriteLine && count_next == '0)
                                 || phase_next == WriteRelease);
    end
  end

  // WRITE ADDRESS AND DATA
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      address <= '0;
      d       <= '0;
    end else if (take_write) begin
      address <= addr;
      d       <= data;
    end
  end

  // KEY REGISTER
  tobra_tag_clock_gate key_gate (
    .clk       (clk),
    .enable    (take_search),
    .gated_clk (key_clk)
  );

  always_ff @(posedge key_clk or negedge rst_n) begin
    if (!rst_n) key <= '0;
    else        key <= data;
  end

  // MATCH REGISTER
  tobra_tag_clock_gate match_gate (
    .clk       (clk),
    .enable    (strobe),
    .gated_clk (match_clk)
  );

  always_ff @(posedge match_clk or negedge rst_n) begin
    if (!rst_n) match <= '0;
    else        match <= ~miss;
  end

endmodule

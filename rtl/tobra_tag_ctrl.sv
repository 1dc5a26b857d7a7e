// Search and write sequencer of the tobra-tag CAM core.

module tobra_tag_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        range_fast,    // 1 fast range, 0 low range

  // MACRO INTERFACE
  input  logic        req,
  input  logic        write,
  input  logic [3:0]  addr,          // held from the take until the next rising edge
  input  logic [15:0] data,          // write word or search key, held as addr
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

  // PHASES
  // Cycles of each phase, fast range and low range:
  //   search  precharge 1 and 2, gap 1 and 1, evaluate 1 and 3
  //   write   data 1, wordline 2, release 1, in both ranges
  // The core controls are the state itself. Besides them a search in
  // precharge sets precharging, the second cycle of a two-cycle stretch
  // (precharge, wordline) and the middle cycle of a three-cycle evaluation
  // set second, and the write release sets releasing. Each next state is a
  // gate or two from the flops, so the sequencer keeps its 2 ns cycle at
  // ss, -40 C, 0.9 V, where kit cells run 1.9 times slower than in the slow
  // library.
  logic        precharging, second, releasing;
  logic        pre_n_q, sl_en_q, wl_en_q, we_q, ast_q, strobe;
  logic        range_fast_q;
  logic        idle, taken, take_search, take_write;
  logic        sl_en_next, strobe_next;    // named for the critical-path bench, which drives its flops from them
  logic        load_gated, load_clk, match_clk;
  logic [3:0]  address;

  assign idle        = ~(precharging | pre_n_q | we_q);
  assign ready       = idle | releasing | strobe;
  assign taken       = ready & req;
  assign take_search = taken & ~write;
  assign take_write  = taken & write;

  // SEQUENCE AND CORE CONTROLS
  // Every core control comes straight from a flop so that the matchlines and
  // wordlines never see a decode glitch. A request is taken while ready is
  // high, in idle, in the release and in the last evaluate cycle, so the
  // next operation follows with no gap. These flops run on clk itself. A
  // clock gate on them stopped them between operations, but its delay left
  // the next edge's enable too late at ss, -40 C, 0.9 V, and a request was
  // lost.
  assign strobe_next = (pre_n_q & ~sl_en & range_fast_q) | (sl_en & second);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      precharging  <= 1'b0;
      second       <= 1'b0;
      releasing    <= 1'b0;
      pre_n_q      <= 1'b0;
      strobe       <= 1'b0;
      valid        <= 1'b0;
      we_q         <= 1'b0;
      wl_en_q      <= 1'b0;
      ast_q        <= 1'b0;
      range_fast_q <= 1'b0;
    end else begin
      if (taken) range_fast_q <= range_fast;

      // search
      precharging <= take_search | (precharging & ~range_fast_q & ~second);
      pre_n_q     <= (precharging & (range_fast_q | second)) | (pre_n_q & ~strobe);
      strobe      <= strobe_next;
      valid       <= strobe;

      // write
      we_q        <= take_write | (we_q & ~releasing);
      wl_en_q     <= (we_q & ~wl_en_q & ~releasing) | (wl_en_q & ~second);
      ast_q       <= wl_en_q & ~range_fast_q;
      releasing   <= wl_en_q & second;

      second      <= ~second & ((precharging & ~range_fast_q)
                                | (sl_en & ~strobe & ~range_fast_q) | wl_en_q);
    end
  end

  // SEARCHLINE LAUNCH
  // sl_en reaches 32 gates across the south edge and must rise early in a
  // one-cycle evaluate window, and it sets the sequencer's setup slack. Its
  // flop therefore drives the buffer alone, and the next-state logic reads
  // the buffered net, which took 0.12 ns off the path at the slow corner.
  assign sl_en_next = (pre_n_q & ~sl_en) | (sl_en & ~strobe);
  tobra_tag_flop   #(.Drive(2)) sl_en_flop   (.clk(clk), .rst_n(rst_n), .d(sl_en_next), .q(sl_en_q));
  tobra_tag_buffer #(.Drive(8)) sl_en_buffer (.a(sl_en_q), .y(sl_en));

  // ENABLE BUFFERS
  tobra_tag_buffer #(.Drive(4)) wl_en_buffer (.a(wl_en_q), .y(wl_en));
  tobra_tag_buffer #(.Drive(2)) pre_n_buffer (.a(pre_n_q), .y(pre_n));
  tobra_tag_buffer #(.Drive(2)) we_buffer    (.a(we_q),    .y(we));
  tobra_tag_buffer #(.Drive(2)) ast_buffer   (.a(ast_q),   .y(ast));

  // DATA AND ADDRESS REGISTER
  // Latches open in the high phase after the edge that takes a request, so
  // addr and data must hold until that phase has ended, through the gate's
  // delay, which reaches 0.8 ns at ss, -40 C, 0.9 V. The searchlines of a
  // search taken at the strobe edge may pulse as the key changes under a
  // falling sl_en, which lands in the next precharge. The gate's own output
  // is weak: on the 20 latch gates it rose to only 0.69 V in the 1 ns high
  // phase at ss, -40 C, 0.9 V and no latch loaded, so a buffer drives them.
  // The register also loads in every cycle of a reset, so that d and the
  // row lines are known once it ends. wl_en falls at once with the reset,
  // and the register opens only in the high phase after the next edge.
  tobra_tag_clock_gate load_gate (
    .clk       (clk),
    .enable    (taken | ~rst_n),
    .gated_clk (load_gated)
  );
  tobra_tag_buffer #(.Drive(4)) load_buffer (.a(load_gated), .y(load_clk));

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
  // strobe comes from a flop and moves only in the high phase, so a plain
  // gate serves. A late strobe shortens the open time but cannot cut a
  // pulse in two, which a clock gate's latch would have done by missing it.
  // The buffer lets the gate open all 16 latches within the half cycle at
  // ss, -40 C, 0.9 V, where a bare gate reached only 0.6 V in it. The
  // latches hold miss and drive MATCH from their inverted outputs, so no
  // inverter toggles on miss in every search, and MATCH reads all ones from
  // reset until the first search.
  tobra_tag_buffer #(.Drive(2)) match_buffer (.a(~clk & strobe), .y(match_clk));

  for (genvar entry = 0; entry < 16; entry++) begin : match_bit
    tobra_tag_reset_latch match_latch (
      .rst_n (rst_n),
      .gate  (match_clk),
      .d     (miss[entry]),
      .q_n   (match[entry])
    );
  end

endmodule

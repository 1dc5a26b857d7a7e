// Timed real-number model of the tobra-tag core, from the sequencer's core pins to the sense outputs.

`timescale 1ns/1ps

module tobra_tag_core #(
  parameter Parameters = "core_parameters.txt",
  parameter bit    Critical   = 1'b0   // the critical-path netlist: entries 15, 14, 1 and 0 whole, bit 0 elsewhere
) (
  input  real         vdd,
  input  logic        range_fast,    // RANGE pin, 1 fast range
  input  logic [3:0]  row_low,
  input  logic [3:0]  row_high,
  input  logic        wl_en,
  input  logic [15:0] d,
  input  logic        sl_en,
  input  logic        pre_n,
  input  logic        we,
  input  logic        ast,
  output logic [15:0] miss,
  output real         busy_until,    // time in ns at which the last edge on its way lands

  // sequencer timing path of the same parameter set, for the macro model
  output real         t_clock_sl_en,
  output real         t_clock_valid,
  output real         t_clock_gate_open,
  output real         t_clock_gate_close,
  output real         t_gate_match,
  output real         t_miss_match,
  output real         t_match_setup
);

  localparam int Entries = 16;
  localparam int Bits    = 16;
  localparam int MaxSets = 8;
  localparam real VddLow     = 0.9;
  localparam real VddHigh    = 1.32;
  localparam real VddBoundary = 1.08;
  localparam real VddTolerance = 1.0e-3;
  localparam logic [15:0] FullRows = 16'hC003;

  // PARAMETER SETS
  // One set for each characterised supply, all of one corner and temperature.
  // Between two sets every figure is interpolated linearly in the supply.
  localparam int Figures = 28;
  localparam int VddV = 0, TWordline = 1, TSearchline = 2, TStackOn = 3, TPrecharge = 4,
                 CHigh = 5, CMid = 6, CTrip = 7,
                 IStackHigh = 8, IStackMid = 9, IStackTrip = 10,
                 IKeeperHigh = 11, IKeeperMid = 12, IKeeperTrip = 13,
                 VTrip = 14, TSense = 15, TWrite = 16, TWriteBoost = 17,
                 TClockSlEn = 18, TClockValid = 19, TClockGateOpen = 20, TClockGateClose = 21,
                 TGateMatch = 22, TMissMatch = 23, TMatchSetup = 24,
                 TKick = 25, QNodesShort = 26, QNodesLong = 27;

  function automatic int figure_index(input logic [8*24-1:0] name);
    case (name)
      "vdd_v":            return VddV;
      "t_wordline_ns":    return TWordline;      // wl_en at the core pin to WL at half swing
      "t_searchline_ns":  return TSearchline;    // sl_en at the core pin to SL or SLB at half swing
      "t_stack_on_ns":    return TStackOn;       // SL from half swing to 90%, where its stack is on
      "t_precharge_ns":   return TPrecharge;     // pre_n falling to miss back at half swing
      "c_matchline_high_ff": return CHigh;       // ML capacitance near VDD
      "c_matchline_mid_ff":  return CMid;        // halfway to the trip
      "c_matchline_trip_ff": return CTrip;       // at the trip
      "i_stack_high_ua":  return IStackHigh;     // one compare stack, ML at VDD
      "i_stack_mid_ua":   return IStackMid;      // ML halfway to the trip
      "i_stack_trip_ua":  return IStackTrip;     // ML at the trip
      "i_keeper_high_ua": return IKeeperHigh;
      "i_keeper_mid_ua":  return IKeeperMid;
      "i_keeper_trip_ua": return IKeeperTrip;
      "v_trip_v":         return VTrip;          // ML at which miss crosses half swing
      "t_sense_ns":       return TSense;         // ML through the trip to miss at half swing, on a one-bit miss
      "t_write_ns":       return TWrite;         // WL at half swing to the cell flipped
      "t_write_boost_ns": return TWriteBoost;    // the same on the boosted bitline
      "t_kick_ns":        return TKick;          // SL at 90% to ML back through VDD, on a one-bit miss
      "q_stack_nodes_10ns_fc":  return QNodesShort;  // charge the 15 matching cells' stack nodes give
      "q_stack_nodes_100ns_fc": return QNodesLong;   // ML above the trip, after 10 and 100 ns of precharge
      // Block run of the routed timing path, never the Liberty
      "t_clock_sl_en_ns":      return TClockSlEn;       // CLK pin to sl_en at the core pin
      "t_clock_valid_ns":      return TClockValid;      // CLK pin to the VALID port
      "t_clock_gate_open_ns":  return TClockGateOpen;   // falling CLK to the MATCH latches open
      "t_clock_gate_close_ns": return TClockGateClose;  // rising CLK to the latches closed
      "t_gate_match_ns":       return TGateMatch;       // latches open to MATCH of a settled miss
      "t_miss_match_ns":       return TMissMatch;       // miss through an open latch to MATCH
      "t_match_setup_ns":      return TMatchSetup;      // latest miss before the closing that is captured
      default:            return -1;             // figures kept in the file for the record
    endcase
  endfunction

  real table_value [MaxSets][Figures];
  real p [Figures];    // the set at the present supply
  int  set_count;

  // A missing figure reads as -1e9. No figure may be negative but the
  // keeper currents, which read a little below zero where the keeper is off,
  // the stack-node charges, which do the same where the nodes give nothing
  // back above the trip, the kick, where ML leaves VDD before its searchline
  // reaches 90%, and the capture setup, which a latch may meet with a miss
  // that comes a little after its gate starts to fall.
  function automatic real least_value(input int figure);
    if (figure == IKeeperHigh || figure == IKeeperMid || figure == IKeeperTrip) return -1.0;
    if (figure == QNodesShort || figure == QNodesLong || figure == TKick) return -1.0;
    if (figure == TMatchSetup) return -2.0;
    return 0.0;
  endfunction

  // Lines that begin with # say where the figures come from.
  task automatic read_parameters();
    int    file, code, index, figure;
    string line;
    logic [8*24-1:0] name;
    real   value;
    file = $fopen(Parameters, "r");
    if (file == 0) $fatal(1, "tobra_tag_core: cannot open %s", Parameters);
    set_count = 0;
    index = -1;
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
      code = $sscanf(line, "%s %f", name, value);
      if (code != 2) $fatal(1, "tobra_tag_core: unreadable line in %s: %s", Parameters, line);
      figure = figure_index(name);
      if (figure == VddV) begin
        index++;
        if (index >= MaxSets) $fatal(1, "tobra_tag_core: more than %0d sets in %s", MaxSets, Parameters);
        for (int f = 0; f < Figures; f++) table_value[index][f] = -1.0e9;
        set_count = index + 1;
      end else if (index < 0) begin
        $fatal(1, "tobra_tag_core: %s comes before the first vdd_v in %s", name, Parameters);
      end
      if (figure >= 0) table_value[index][figure] = value;
    end
    $fclose(file);
    if (set_count == 0) $fatal(1, "tobra_tag_core: no parameter set in %s", Parameters);
    for (int s = 0; s < set_count; s++) begin
      for (int f = 0; f < Figures; f++)
        if (table_value[s][f] < least_value(f))
          $fatal(1, "tobra_tag_core: set %0d of %s has no valid figure %0d", s, Parameters, f);
      if (s > 0 && table_value[s][VddV] <= table_value[s - 1][VddV])
        $fatal(1, "tobra_tag_core: sets of %s are not in rising supply", Parameters);
    end
  endtask

  task automatic set_at(input real supply);
    int  upper;
    real share;
    if (set_count == 1 || supply <= table_value[0][VddV]) begin
      for (int f = 0; f < Figures; f++) p[f] = table_value[0][f];
    end else if (supply >= table_value[set_count - 1][VddV]) begin
      for (int f = 0; f < Figures; f++) p[f] = table_value[set_count - 1][f];
    end else begin
      upper = 1;
      while (table_value[upper][VddV] < supply) upper++;
      share = (supply - table_value[upper - 1][VddV]) / (table_value[upper][VddV] - table_value[upper - 1][VddV]);
      for (int f = 0; f < Figures; f++)
        p[f] = table_value[upper - 1][f] + share * (table_value[upper][f] - table_value[upper - 1][f]);
    end
    t_clock_sl_en      = p[TClockSlEn];
    t_clock_valid      = p[TClockValid];
    t_clock_gate_open  = p[TClockGateOpen];
    t_clock_gate_close = p[TClockGateClose];
    t_gate_match       = p[TGateMatch];
    t_miss_match       = p[TMissMatch];
    t_match_setup      = p[TMatchSetup];
  endtask

  // MATCHLINE DISCHARGE
  // ML falls from VDD to the trip under the current of its mismatched stacks
  // less the keeper's, t = integral of C_ML(V) dV / (n I_stack(V) - I_keeper(V)),
  // by Simpson's rule on the three characterised levels of the line's own
  // capacitance. The discharge starts once the searchline is near VDD and
  // the stack has taken off the charge that the 16 rising searchlines
  // coupled into ML (the kick), and ends in the sense delay. A line whose
  // keeper wins at any level never trips, and returns a negative time.
  function automatic real discharge_ns(input int stacks);
    real swing, net_high, net_mid, net_trip;
    swing    = p[VddV] - p[VTrip];
    net_high = stacks * p[IStackHigh] - p[IKeeperHigh];
    net_mid  = stacks * p[IStackMid]  - p[IKeeperMid];
    net_trip = stacks * p[IStackTrip] - p[IKeeperTrip];
    if (net_high <= 0 || net_mid <= 0 || net_trip <= 0) return -1.0;
    // fF V / uA is ns
    return swing / 6.0 * (p[CHigh] / net_high + 4.0 * p[CMid] / net_mid + p[CTrip] / net_trip);
  endfunction

  // Every matching cell keeps one stack node on ML through its data device.
  // While the line is precharged the node charges on a logarithmic tail,
  // and it gives the charge back once ML is a threshold below VDD, near the
  // trip. The charge is interpolated in the log of the time since the
  // precharge began, held within a decade beyond the block runs' 10 and
  // 100 ns.
  localparam real HoldShort = 10.0;
  localparam real HoldLong  = 100.0;

  function automatic real stack_nodes_ns(input int stacks, input real precharged);
    real held, charge;
    held = precharged;
    if (held < HoldShort / 10.0) held = HoldShort / 10.0;
    if (held > HoldLong * 10.0)  held = HoldLong * 10.0;
    charge = p[QNodesShort] + (p[QNodesLong] - p[QNodesShort]) * $ln(held / HoldShort) / $ln(HoldLong / HoldShort);
    if (charge < 0.0) charge = 0.0;
    return charge * (Bits - stacks) / (Bits - 1) / (stacks * p[IStackTrip] - p[IKeeperTrip]);
  endfunction

  function automatic real evaluate_ns(input int stacks, input real precharged);
    real discharge;
    discharge = discharge_ns(stacks);
    if (discharge < 0) return -1.0;
    return p[TStackOn] + p[TKick] + discharge + stack_nodes_ns(stacks, precharged) + p[TSense];
  endfunction

  // OPERATING RULES
  // Below 0.9 V and above 1.32 V nothing is modelled, and a RANGE that
  // disagrees with the supply either loses the write assist or overstresses
  // the access devices under the boost.
  logic operating;

  always_comb begin
    if (vdd < VddLow - VddTolerance || vdd > VddHigh + VddTolerance)
      operating = 1'b0;
    else if (range_fast === 1'b1)
      operating = vdd >= VddBoundary - VddTolerance;
    else if (range_fast === 1'b0)
      operating = vdd <= VddBoundary + VddTolerance;
    else
      operating = 1'b0;
  end

  always @(vdd) set_at(vdd);

  // CELL CONTENTS
  // Every cell is unknown until written. A lumped cell of the critical-path
  // netlist has no compare stack and never discharges its matchline.
  logic [Bits-1:0] stored [Entries];
  logic [Bits-1:0] compared [Entries];

  initial begin
    read_parameters();
    set_at(vdd);
    for (int e = 0; e < Entries; e++) begin
      stored[e]   = 'x;
      compared[e] = (!Critical || FullRows[e]) ? '1 : 16'h0001;
      // the bit-0 cells of the lumped entries start with Q high and are never written
      if (Critical && !FullRows[e]) stored[e] = 16'h0001;
    end
  end

  // Every edge on its way moves busy_until out to where it lands.
  initial busy_until = 0.0;

  function automatic real hold(input real delay);
    if ($realtime + delay > busy_until) busy_until = $realtime + delay;
    return delay;
  endfunction

  // WORDLINES
  logic [Entries-1:0] wl_target, wl;

  always_comb
    for (int e = 0; e < Entries; e++)
      wl_target[e] = wl_en & row_low[e % 4] & row_high[e / 4];

  initial wl = '0;

  // A write completes t_write after WL rises or the word moves under it. The
  // boosted bitline of the low range writes faster. A wordline that falls
  // before the cell has flipped leaves the bits that were changing unknown.
  int              write_token [Entries];
  logic [Bits-1:0] writing [Entries];
  bit              write_open [Entries];

  for (genvar e = 0; e < Entries; e++) begin : entry
    int write_landed;

    initial begin
      write_token[e] = 0;
      write_open[e]  = 1'b0;
    end

    always @(wl_target[e]) wl[e] <= #(hold(p[TWordline])) wl_target[e];

    always @(write_landed)
      if (write_landed == write_token[e] && write_open[e]) begin
        stored[e]     = writing[e];
        write_open[e] = 1'b0;
      end

    always @(wl[e] or d or we or ast or operating) begin
      write_token[e]++;
      if (write_open[e] && wl[e] !== 1'b1) begin
        stored[e]     = stored[e] ^ ((stored[e] ^ writing[e]) & 'x);
        write_open[e] = 1'b0;
      end
      if (wl[e] === 1'b1 && we === 1'b1 && operating) begin
        writing[e]    = d;
        write_open[e] = 1'b1;
        write_landed <= #(hold((ast === 1'b1 && range_fast === 1'b0) ? p[TWriteBoost] : p[TWrite]))
                        write_token[e];
      end else if (wl[e] !== 1'b0 && we !== 1'b0)
        stored[e] = 'x;
    end
  end

  // SEARCHLINES
  // SL and SLB of a bit rise together with sl_en, one of them by the key bit.
  logic            sl_on;
  logic [Bits-1:0] key;

  initial sl_on = 1'b0;

  always @(sl_en) sl_on <= #(hold(p[TSearchline])) sl_en;
  always @(d)     key   <= #(hold(p[TSearchline])) d;

  // MATCHLINES AND SENSE
  // A matchline discharges once, from the first searchline edge that turns
  // on one of its stacks, until precharge restores it. A searchline that
  // rises while precharge is still on fights it, and the outcome is unknown.
  logic [Entries-1:0] discharged;
  logic               precharging;
  int                 sense_token [Entries];
  real                precharge_began [Entries];   // after the line's last discharge, for its stack nodes

  initial begin
    miss        = '0;
    discharged  = '0;
    precharging = 1'b1;
    for (int e = 0; e < Entries; e++) begin
      sense_token[e]     = 0;
      precharge_began[e] = 0.0;
    end
  end

  always @(pre_n) precharging <= #(hold(p[TPrecharge])) !pre_n;

  always @(negedge pre_n)
    for (int e = 0; e < Entries; e++)
      if (discharged[e]) precharge_began[e] = $realtime;

  always @(precharging) begin
    if (precharging !== 1'b0) begin
      for (int e = 0; e < Entries; e++) begin
        sense_token[e]++;
        discharged[e] = 1'b0;
        miss[e]       = (precharging === 1'b1 && sl_on !== 1'b1 && operating) ? 1'b0 : 1'bx;
      end
    end
  end

  function automatic int mismatches(input int e);
    logic [Bits-1:0] differ;
    int              count;
    differ = (stored[e] ^ key) & compared[e];
    if ($isunknown(differ)) return -1;
    count = 0;
    for (int b = 0; b < Bits; b++) count += differ[b];
    return count;
  endfunction

  // A sense edge lands only if no precharge or unknown came in between.
  int fire_landed [Entries];

  for (genvar e = 0; e < Entries; e++) begin : sense
    always @(fire_landed[e])
      if (fire_landed[e] == sense_token[e]) miss[e] = operating ? 1'b1 : 1'bx;
  end

  task automatic fire(input int e, input real delay);
    sense_token[e]++;
    // A negative delay is a line that the keeper holds, which reads as a match.
    if (delay >= 0) fire_landed[e] <= #(hold(delay)) sense_token[e];
  endtask

  always @(sl_on or key or operating) begin
    for (int e = 0; e < Entries; e++) begin
      if (sl_on === 1'b1 && !discharged[e]) begin
        int stacks;
        stacks = mismatches(e);
        if (!operating || precharging !== 1'b0 || stacks < 0) begin
          sense_token[e]++;
          miss[e] = 1'bx;
        end else if (stacks > 0) begin
          discharged[e] = 1'b1;
          fire(e, evaluate_ns(stacks, $realtime - precharge_began[e]));
        end
      end else if (sl_on !== 1'b1 && sl_on !== 1'b0) begin
        sense_token[e]++;
        miss[e] = 1'bx;
      end
    end
  end

  always @(operating) begin
    for (int e = 0; e < Entries; e++) sense_token[e]++;
    miss = (operating && precharging === 1'b1) ? '0 : 'x;
  end

endmodule

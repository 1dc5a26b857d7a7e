// Test programs of the co-simulation tops, included inside their modules.
//
// The including module declares clock (the nominal clock), ready_seen,
// valid_seen and match_seen (what the macro shows at a rising edge of clock),
// the request registers req_next, write_next, addr_next and data_next, the probes step,
// done and errors, and the integer parameter FullRows, whose set bits mark
// the entries that hold a real cell in every bit.

  localparam int          MaxWait = 16;       // cycles to take a request or see valid
  localparam logic [15:0] Key     = 16'h0F0F;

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

  // ARRAY PARTS
  // The array bench runs the sequence in parts side by side, each image built
  // with ARRAY_PART set. A part replays the writes of the earlier parts on
  // the model alone, checks that it holds the words that its deck starts the
  // cells from (benches/array_part*.inc), and leaves the later operations out.
`ifdef ARRAY_PART
  `include "array_parts.svh"
  localparam int FirstOperation = part_first(`ARRAY_PART);
  localparam int EndOperation   = part_first(`ARRAY_PART + 1);
`else
  localparam int FirstOperation = 0;
  localparam int EndOperation   = 1 << 30;
`endif

  int operation;   // index in the whole sequence

  // ARRAY MODEL
  logic [15:0] stored [16];

  // The energy and standby decks start the array from stored words by .ic
  // (benches/cells_*.inc, typed out by tools/make_netlists.py), and the model
  // starts from the same words.
  function automatic logic [15:0] start_word(int entry);
    case (Program)
      ProgramEnergy:  return Key ^ (16'(1) << entry);
      ProgramStandby: return entry[0] ? 16'h5555 : 16'hAAAA;
      default:        return 16'h0000;
    endcase
  endfunction

  function automatic logic [15:0] expected_match(logic [15:0] search_key);
    logic [15:0] result;
    for (int e = 0; e < 16; e++)
      result[e] = stored[e] == search_key;
    return result;
  endfunction

  // Icarus miscounted $countones here once the real-number core was
  // compiled beside it (2 for 0x0001), so the bits are counted by hand.
  function automatic int ones(logic [15:0] word);
    int count;
    count = 0;
    for (int b = 0; b < 16; b++) count += word[b];
    return count;
  endfunction

  // Searches that the search bench measures: 1 a full match of entry 15, 2 a
  // one-bit miss of it, 0 any other.
  function automatic int search_code(logic [15:0] search_key);
    if (stored[15] == search_key) return 1;
    if (ones(stored[15] ^ search_key) == 1) return 2;
    return 0;
  endfunction

  function automatic int missed_bit(logic [15:0] search_key);
    for (int b = 0; b < 16; b++)
      if (stored[15][b] !== search_key[b]) return b;
    return -1;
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
    for (int e = 0; e < 16; e++)
      if (FullRows[e] && ($isunknown(match_seen[e]) || match_seen[e] !== expected[e])) wrong++;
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

  // Every vector that the scoreboard reads also goes to match_vectors.txt,
  // and every search taken to search_log.txt (its edge in ns, code and
  // missed bit), flushed at once, since ngspice may end the run before
  // Icarus closes them.
  int vector_file, search_file;

  initial begin
    head  = 0;
    tail  = 0;
    cycle = 0;
    vector_file = $fopen("match_vectors.txt", "w");
    search_file = $fopen("search_log.txt", "w");
  end

  always @(posedge clock) begin
    cycle <= cycle + 1;
    if (head != tail) begin
      if (valid_seen === 1'b1) begin
        $fdisplay(vector_file, "%b", match_seen);
        $fflush(vector_file);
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
  // back. The including module delays the requests to the pins and holds
  // addr and data until the data register has closed. A marked search (the
  // energy bench's) holds the driver until its window closes, which leaves
  // one cycle with step at zero before the next window.
  task automatic issue(input logic write_op, input int entry,
                       input logic [15:0] word, input logic [1:0] code);
    logic taken;
    int   target;
    req_next   <= 1'b1;
    write_next <= write_op;
    addr_next  <= 4'(entry);
    data_next  <= word;
    taken = 1'b0;
    for (int n = 0; n < MaxWait && !taken; n++) begin
      @(posedge clock);
      taken = (ready_seen === 1'b1);
    end
    req_next <= 1'b0;

    if (!taken) begin
      add_errors(1);
    end else if (write_op) begin
      stored[entry] = word;
    end else begin
      pending_match[tail % Depth] = expected_match(word);
      pending_cycle[tail % Depth] = cycle;
      tail++;
      $fdisplay(search_file, "%.4f %0d %0d", $realtime, search_code(word),
                search_code(word) == 2 ? missed_bit(word) : -1);
      $fflush(search_file);
    end

    if (taken && code != 2'd0) begin
      step <= code;
      target = tail;
      for (int n = 0; n < 2 * MaxWait && head != target; n++) @(posedge clock);
      step <= 2'd0;
    end
  endtask

  // The words that the model holds where the part starts must be those of
  // its deck's .ic states, else every search of the part is void.
  task automatic check_start();
`ifdef ARRAY_PART
    for (int e = 0; e < 16; e++)
      if (stored[e] !== part_start_word(`ARRAY_PART, e)) add_errors(255);
`endif
  endtask

  // The program stops the clock once nothing waits for valid, which would cut
  // a write taken last before its wordline. A part that ends on a write waits
  // for ready, which comes back in the write's release cycle.
  task automatic finish_write();
    int n;
    n = 0;
    do begin
      @(posedge clock);
      n++;
    end while (ready_seen !== 1'b1 && n < MaxWait);
    if (ready_seen !== 1'b1) add_errors(1);
  endtask

  task automatic write_entry(input int entry, input logic [15:0] word);
    if (operation == FirstOperation) check_start();
    if (operation < FirstOperation) begin
      stored[entry] = word;
    end else if (operation < EndOperation) begin
      issue(1'b1, entry, word, 2'd0);
      if (operation == EndOperation - 1) finish_write();
    end
    operation++;
  endtask

  task automatic search_as(input logic [15:0] search_key, input logic [1:0] code);
    issue(1'b0, 0, search_key, code);
  endtask

  task automatic drain();
    for (int n = 0; n < 2 * MaxWait && head != tail; n++) @(posedge clock);
  endtask

  task automatic search(input logic [15:0] search_key);
    if (operation == FirstOperation) check_start();
    if (operation >= FirstOperation && operation < EndOperation) search_as(search_key, 2'd0);
    operation++;
  endtask

  // PROGRAMS
  // Only entries with a real cell in every bit are written and compared. The
  // others hold lumped loads but for bit 0, whose state would not tell a
  // wrong match from a right one.
  task automatic write_checkerboard(input logic inverse);
    for (int e = 0; e < 16; e++)
      if (FullRows[e]) write_entry(e, (e[0] ^ inverse) ? 16'h5555 : 16'hAAAA);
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

    // SLOWEST ONE-BIT MISS
    // Entry 15 holds 0x0001 and is searched for 0x0000 straight after a full
    // match, so ML15 has stayed high since the last miss of bit 15. The miss
    // is on SLB0, which in the critical-path netlist also fires the bit-0
    // cells of the lumped entries and entries 14 and 0. Every other bit
    // stores 0, so SLB rises there and couples most into ML, and the heavier
    // middle node of the QB stack hangs on ML. The sense switches only once
    // ML is down to about 0.2 VDD, so it waits for the charge that those
    // middle nodes gather while ML stays high (note "Slowest one-bit miss").
    write_entry(15, 16'h0001);
    search(16'h0001);
    search(16'h0000);
  endtask

  // Every entry holds a one-bit miss of the key from the start. The measured
  // search follows the second one back to back, so its window opens with the
  // precharge that restores the matchlines of that search.
  task automatic run_energy();
    search_as(Key, 2'd0);
    search_as(Key, 2'd0);
    search_as(Key, 2'd3);
  endtask

  // The array holds the checkerboard from the start.
  task automatic run_standby();
    search(16'h5555);
  endtask

  // PROGRAM FLOW
  initial begin
    req_next   = 1'b0;
    write_next = 1'b0;
    addr_next  = '0;
    data_next  = '0;
    step       = 2'd0;
    done       = 1'b0;
    errors     = '0;
    operation  = 0;
    for (int e = 0; e < 16; e++) stored[e] = start_word(e);

    @(posedge rst_n);
    @(posedge clock);

    case (Program)
      ProgramArray, ProgramSearch: run_array();
      ProgramEnergy:               run_energy();
      ProgramStandby:              run_standby();
      default:                     add_errors(255);
    endcase
`ifdef ARRAY_PART
    if (operation != part_first(ArrayParts + 1)) add_errors(255);
`endif

    // Every program ends with the clock stopped low, so that a deck can
    // take the macro's idle current once done has risen.
    drain();
    clock_run = 1'b0;
    @(negedge clock);
    done = 1'b1;
  end

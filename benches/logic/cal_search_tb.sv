// ----------------------------------------------------------------------------
// cal_search_tb.sv      Self-checking bench of the search (Verilator)
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_search_tb;

  localparam real        PERIOD       = 20.0;
  localparam real        SETTLE_TAU   = 20.0;
  localparam real        FIRST_OFFSET = -33.25;
  localparam real        OFFSET_STEP  = 0.5;
  localparam int         CASES        = 134;
  localparam int         RESET_CYCLES = 12;
  localparam int         DONE_EDGE    = 45;
  localparam int         LAST_EDGE    = DONE_EDGE + 5;
  localparam int         RECAL_LIMIT  = 52;
  localparam int         IDLE_EDGES   = 60;
  localparam logic [5:0] MID_CODE     = 6'b100000;

  // failed checks, one bit each
  localparam int RESET_STATE = 0;
  localparam int AZ          = 1;
  localparam int STROBE      = 2;
  localparam int CODE_STEP   = 3;
  localparam int DONE        = 4;
  localparam int SENSE       = 5;
  localparam int PREAMP      = 6;
  localparam int FINAL_CODE  = 7;
  localparam int IDLE        = 8;
  localparam int WAKE        = 9;
  localparam int LIMIT       = 10;

  logic       clk     = 1'b0;
  logic       rst_n   = 1'b1;
  logic       cmp     = 1'b0;
  logic       recal   = 1'b0;
  logic       load    = 1'b0;
  logic [5:0] code_in = '0;
  logic [5:0] d;
  logic       sense_en;
  logic       az;
  logic       strobe;
  logic       done;

  cal_search search (
    .clk      (clk),
    .rst_n    (rst_n),
    .cmp      (cmp),
    .recal    (recal),
    .load     (load),
    .code_in  (code_in),
    .d        (d),
    .sense_en (sense_en),
    .az       (az),
    .strobe   (strobe),
    .done     (done)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // The wake is taken from the search itself, so the schedule follows a
  // change of it and the recalibration limit still judges the total.
  int wake_cycles;
  initial wake_cycles = search.WAKE_CYCLES;

  // ==========================================================================
  // Sense chain model
  // ==========================================================================

  // The sensed level moves toward the residual of the present code with one
  // clock of time constant. It is within 0.11 LSB of a 16 LSB step after the
  // five settling cycles of a slot but 0.29 LSB off after four, more than the
  // quarter LSB by which every offset misses a decision level.
  real         offset       = 0.0;
  real         level_start  = 0.0;
  real         level_target = 0.0;
  real         target_time  = 0.0;
  real         az_fall_time = 0.0;
  logic [15:0] noise        = 16'hace1;
  int          early_strobes;

  function automatic real sensed_level();
    return level_target
         + (level_start - level_target) * $exp((target_time - $realtime) / SETTLE_TAU);
  endfunction

  // positive when the offset lies above the level of the code
  function automatic real residual(logic [5:0] code);
    return offset - (real'(code) - 32.0);
  endfunction

  task automatic retarget();
    level_start  = sensed_level();
    target_time  = $realtime;
    level_target = sense_en ? residual(d) : 0.0;
  endtask

  always @(d or sense_en) retarget();

  always @(negedge az) az_fall_time = $realtime;

  // The preamplifier needs a full cycle out of auto-zero. A strobe taken
  // sooner reads it near its trip point, so the decision is drawn from a
  // fixed-seed LFSR instead of the residual.
  always @(posedge strobe) begin
    if (!az && $realtime - az_fall_time > PERIOD - 0.001)
      cmp <= sensed_level() > 0.0;
    else begin
      noise = {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
      cmp <= noise[0];
      early_strobes++;
    end
  end

  // ==========================================================================
  // Expected code
  // ==========================================================================

  // An ideal six-bit search ends on the number of decision levels, at -31
  // to +31 LSB, that lie below the offset.
  function automatic int ideal_code(real value);
    int count = 0;
    for (int level = -31; level <= 31; level++)
      if (real'(level) < value) count++;
    return count;
  endfunction

  // ==========================================================================
  // Monitor
  // ==========================================================================

  // Edges are counted from the release of rst_n for a power-up search or a
  // restore, and from the rise of recal for a recalibration. The request
  // takes two edges through its synchroniser, so a recalibration drops done
  // and raises sense_en at edge 3, wakes for wake_cycles and starts its
  // first slot after that. A power-up search starts its first slot at
  // edge 2, when the reset synchroniser lets go, and a restore raises done
  // at edge 3. Slot s, cycle c is the interval after edge first_slot + 7s + c.
  typedef enum int {POWER_UP, RESTORE, RECAL} schedule_t;

  schedule_t  schedule;
  int         first_slot;
  logic [5:0] held_code;
  int         edges;
  bit         checking;
  logic [5:0] last_code;
  bit [10:0]  failed;
  string      reasons;

  task automatic fail(int check, string text);
    if (!failed[check]) reasons = (failed == '0) ? text : {reasons, "; ", text};
    failed[check] = 1'b1;
  endtask

  function automatic int done_edge();
    return first_slot + 43;
  endfunction

  function automatic bit code_may_change(int edge_count);
    int from_first = edge_count - first_slot;
    if (schedule != POWER_UP && edge_count == 3) return 1'b1;
    return schedule != RESTORE && from_first >= 7 && from_first <= 42 && from_first % 7 == 0;
  endfunction

  // mid-code, sense path on and auto-zeroing, no strobe, not done
  function automatic bit at_search_start();
    return d === MID_CODE && sense_en === 1'b1 && az === 1'b1 && strobe === 1'b0 && done === 1'b0;
  endfunction

  task automatic check_reset_state(string when);
    if (!at_search_start())
      fail(RESET_STATE, $sformatf("%s d=%b sense_en=%b az=%b strobe=%b done=%b",
                                  when, d, sense_en, az, strobe, done));
  endtask

  task automatic check_idle(int edge_count, logic [5:0] code);
    if (d !== code || sense_en !== 1'b0 || az !== 1'b0 || strobe !== 1'b0 || done !== 1'b1)
      fail(IDLE, $sformatf("at edge %0d d=%b (expected %b) sense_en=%b az=%b strobe=%b done=%b",
                           edge_count, d, code, sense_en, az, strobe, done));
  endtask

  task automatic check_wake(int edge_count);
    if (!at_search_start())
      fail(WAKE, $sformatf("at edge %0d d=%b sense_en=%b az=%b strobe=%b done=%b",
                           edge_count, d, sense_en, az, strobe, done));
  endtask

  task automatic check_interval(int edge_count);
    int slot;
    int cycle;

    if (edge_count > 0 && d !== last_code && !code_may_change(edge_count))
      fail(CODE_STEP, $sformatf("d changed at edge %0d", edge_count));
    last_code = d;

    case (schedule)
      POWER_UP:
        if (edge_count < 2) begin
          check_reset_state($sformatf("at edge %0d", edge_count));
          return;
        end
      RESTORE: begin
        if (edge_count < 3) check_reset_state($sformatf("at edge %0d", edge_count));
        else                check_idle(edge_count, held_code);
        return;
      end
      RECAL: begin
        if (edge_count < 3) begin
          check_idle(edge_count, held_code);
          return;
        end
        if (edge_count >= RECAL_LIMIT && done !== 1'b1)
          fail(LIMIT, $sformatf("done low at edge %0d of a recalibration", edge_count));
        if (edge_count < first_slot) begin
          check_wake(edge_count);
          return;
        end
      end
    endcase

    if (edge_count < done_edge()) begin
      if (done !== 1'b0)
        fail(DONE, $sformatf("done rose at edge %0d", edge_count));
      if (sense_en !== 1'b1)
        fail(SENSE, $sformatf("sense_en fell at edge %0d", edge_count));
    end else begin
      if (done !== 1'b1)
        fail(DONE, $sformatf("done low at edge %0d", edge_count));
      if (sense_en !== 1'b0)
        fail(SENSE, $sformatf("sense_en high at edge %0d", edge_count));
    end

    if (edge_count >= done_edge() - 1) begin
      if (strobe !== 1'b0)
        fail(STROBE, $sformatf("strobe high at edge %0d", edge_count));
      if (az !== 1'b0)
        fail(AZ, $sformatf("az high at edge %0d", edge_count));
      return;
    end

    slot  = (edge_count - first_slot) / 7;
    cycle = (edge_count - first_slot) % 7;
    if (az !== (cycle <= 4))
      fail(AZ, $sformatf("az=%b in cycle %0d of slot %0d", az, cycle, slot));
    if (strobe !== (cycle == 6))
      fail(STROBE, $sformatf("strobe=%b in cycle %0d of slot %0d", strobe, cycle, slot));
  endtask

  always @(posedge clk) edges = rst_n ? edges + 1 : 0;

  always @(negedge clk) if (checking) check_interval(edges);

  // ==========================================================================
  // Steps
  // ==========================================================================

  int failures = 0;
  int cases    = 0;

  // Phases are waited out in fixed 0.1 ns steps, because Verilator treats a
  // delay held in a variable as one that can be #0.
  task automatic wait_tenths(int tenths);
    repeat (tenths) #0.1;
  endtask

  // a phase off both clock edges that moves with the index
  function automatic int phase_tenths(int index, int step);
    return 3 + 5 * ((index * step) % 39);
  endfunction

  task automatic begin_case();
    failed        = '0;
    reasons       = "";
    early_strobes = 0;
  endtask

  task automatic end_case(string name, int expected);
    if (early_strobes > 0)
      fail(PREAMP, $sformatf("%0d strobes before the preamp had amplified a full cycle",
                             early_strobes));
    if (expected >= 0 && d !== 6'(expected))
      fail(FINAL_CODE, $sformatf("final code %0d, expected %0d", d, expected));

    cases++;
    if (failed != '0) begin
      failures++;
      $display("FAIL %s: %s", name, reasons);
    end
  endtask

  // Reset is asserted and released off the clock edges, at a phase that
  // moves from case to case, and never on a falling edge either.
  task automatic enter_reset(int index);
    checking = 1'b0;
    @(posedge clk);
    wait_tenths(7 + 5 * ((index * 23) % 37));
    rst_n = 1'b0;
    retarget();
    repeat (RESET_CYCLES) @(posedge clk);
    #(PERIOD / 4.0);
    check_reset_state("in reset");
  endtask

  task automatic release_reset(int index, bit restore, logic [5:0] code);
    load       = restore;
    code_in    = code;
    schedule   = restore ? RESTORE : POWER_UP;
    first_slot = 2;
    held_code  = code;
    last_code  = d;
    @(posedge clk);
    wait_tenths(phase_tenths(index, 37));
    rst_n    = 1'b1;
    checking = 1'b1;
  endtask

  // recal rises at a phase within the cycle after the next rising edge
  task automatic raise_recal(int index);
    @(posedge clk);
    wait_tenths(phase_tenths(index, 17));
    schedule   = RECAL;
    first_slot = 3 + wake_cycles;
    held_code  = d;
    edges      = 0;
    recal      = 1'b1;
  endtask

  task automatic power_up(int index, bit restore, logic [5:0] code);
    enter_reset(index);
    release_reset(index, restore, code);
    repeat (restore ? 8 : LAST_EDGE) @(posedge clk);
  endtask

  task automatic recalibrate(int index);
    raise_recal(index);
    repeat (first_slot + 43 + 5) @(posedge clk);
    recal = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  task automatic offset_case(int index);
    begin_case();
    offset = FIRST_OFFSET + OFFSET_STEP * index;
    power_up(index, 1'b0, 6'd0);
    end_case($sformatf("offset case %0d, offset %0.2f LSB", index, offset),
             ideal_code(offset));
  endtask

  // A search, then a recalibration after the offset has moved.
  task automatic recal_done_case(int index, real first_offset, real second_offset);
    begin_case();
    offset = first_offset;
    power_up(index, 1'b0, 6'd0);
    offset = second_offset;
    recalibrate(index);
    end_case($sformatf("recal when done, offset %0.2f then %0.2f LSB", first_offset, second_offset),
             ideal_code(second_offset));
  endtask

  // A request whose synchronised edge arrives while the search runs is
  // dropped, and a level still high at done starts nothing.
  task automatic recal_searching_case(int index, int request_edge, bit hold);
    begin_case();
    offset = 7.25 - index;
    enter_reset(index);
    release_reset(index, 1'b0, 6'd0);
    repeat (request_edge - 1) @(posedge clk);
    wait_tenths(phase_tenths(index, 11));
    recal = 1'b1;
    if (!hold) begin
      @(posedge clk);
      wait_tenths(50);
      recal = 1'b0;
    end
    repeat (DONE_EDGE + IDLE_EDGES - edges) @(posedge clk);
    recal = 1'b0;
    end_case($sformatf("recal before edge %0d while searching, %s", request_edge,
                       hold ? string'("held") : string'("pulsed")), ideal_code(offset));
  endtask

  // Requests in reset or in the release synchroniser are dropped.
  task automatic recal_reset_case(int index, int kind);
    string how;

    begin_case();
    offset = -11.75 + 3 * index;
    enter_reset(index);
    recal = 1'b1;
    if (kind == 0) begin
      @(posedge clk);
      wait_tenths(50);
      recal = 1'b0;
    end
    release_reset(index, kind == 3, 6'd45);
    if (kind == 2) begin
      recal = 1'b0;
      @(posedge clk);
      wait_tenths(50);
      recal = 1'b1;
    end
    repeat (DONE_EDGE + IDLE_EDGES - edges) @(posedge clk);
    recal = 1'b0;
    case (kind)
      0:       how = "pulsed";
      1:       how = "held past release";
      2:       how = "rising in the synchroniser";
      default: how = "held past a restore";
    endcase
    end_case({"recal in reset, ", how}, kind == 3 ? 45 : ideal_code(offset));
  endtask

  // A restore, load and code_in moved afterwards without effect, then a
  // recalibration from the restored code with load still high.
  task automatic restore_case(int index, logic [5:0] code, real recal_offset);
    begin_case();
    offset = recal_offset;
    power_up(index, 1'b1, code);
    load    = 1'b0;
    code_in = ~code;
    repeat (4) @(posedge clk);
    load    = 1'b1;
    repeat (IDLE_EDGES) @(posedge clk);
    if (failed == '0 && d !== code)
      fail(FINAL_CODE, $sformatf("restored code %0d, expected %0d", d, code));
    recalibrate(index);
    end_case($sformatf("restore of code %0d, recal at %0.2f LSB", code, recal_offset),
             ideal_code(recal_offset));
  endtask

  // Reset asserted at an edge of a recalibration, then a power-up search
  // or a restore.
  task automatic recal_reset_restart_case(int index, int reset_edge, bit restore,
                                          logic [5:0] code);
    begin_case();
    offset = 4.75 + 2 * index;
    power_up(index, 1'b0, 6'd0);
    offset = -offset;
    raise_recal(index);
    repeat (reset_edge - 1) @(posedge clk);
    recal = 1'b0;
    enter_reset(index);
    release_reset(index, restore, code);
    repeat (restore ? IDLE_EDGES : LAST_EDGE) @(posedge clk);
    end_case($sformatf("reset at edge %0d of a recal, then %s", reset_edge,
                       restore ? string'("a restore") : string'("a search")),
             restore ? int'(code) : ideal_code(offset));
  endtask

  initial begin
    #(10000000.0);
    $fatal(1, "logic bench timed out");
  end

  initial begin
    int index;

    $display("logic: offsets %0.2f to %0.2f LSB in %0.2f LSB steps, wake %0d cycles",
             FIRST_OFFSET, FIRST_OFFSET + OFFSET_STEP * (CASES - 1), OFFSET_STEP, wake_cycles);
    for (index = 0; index < CASES; index++) offset_case(index);

    index = 0;
    recal_done_case(index++, 12.25, 10.75);
    recal_done_case(index++, 10.75, 12.25);
    recal_done_case(index++, 0.25, -0.25);
    recal_done_case(index++, -17.75, 31.5);
    recal_done_case(index++, 31.5, -33.0);
    recal_done_case(index++, -5.25, -5.25);
    recal_done_case(index++, 18.25, 17.25);
    recal_done_case(index++, 2.75, 24.75);

    recal_searching_case(0, 2, 1'b0);
    recal_searching_case(1, 9, 1'b0);
    recal_searching_case(2, 25, 1'b0);
    recal_searching_case(3, 43, 1'b0);
    recal_searching_case(4, 3, 1'b1);
    recal_searching_case(5, 30, 1'b1);

    recal_reset_case(0, 0);
    recal_reset_case(1, 1);
    recal_reset_case(2, 2);
    recal_reset_case(3, 3);

    restore_case(0, 6'd32, 12.25);
    restore_case(1, 6'd0,  -3.75);
    restore_case(2, 6'd63,  0.25);
    restore_case(3, 6'd1,  28.75);
    restore_case(4, 6'd50, 17.25);
    restore_case(5, 6'd31, -31.5);

    recal_reset_restart_case(0, 2,  1'b0, 6'd0);
    recal_reset_restart_case(1, 5,  1'b0, 6'd0);
    recal_reset_restart_case(2, 20, 1'b1, 6'd49);
    recal_reset_restart_case(3, 49, 1'b0, 6'd0);
    recal_reset_restart_case(4, 30, 1'b1, 6'd17);

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule

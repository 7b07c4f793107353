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

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b1;
  logic       cmp    = 1'b0;
  logic [5:0] d;
  logic       sense_en;
  logic       az;
  logic       strobe;
  logic       done;

  cal_search search (
    .clk      (clk),
    .rst_n    (rst_n),
    .cmp      (cmp),
    .d        (d),
    .sense_en (sense_en),
    .az       (az),
    .strobe   (strobe),
    .done     (done)
  );

  always #(PERIOD / 2.0) clk = ~clk;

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

  int         edges;
  bit         checking;
  logic [5:0] last_code;
  bit [7:0]   failed;
  string      reasons;

  task automatic fail(int check, string text);
    if (!failed[check]) reasons = (failed == '0) ? text : {reasons, "; ", text};
    failed[check] = 1'b1;
  endtask

  function automatic bit at_slot_boundary(int edge_count);
    return edge_count >= 9 && edge_count <= 44 && (edge_count - 2) % 7 == 0;
  endfunction

  task automatic check_reset_state(string when);
    if (d !== MID_CODE || sense_en !== 1'b1 || az !== 1'b1 || strobe !== 1'b0 || done !== 1'b0)
      fail(RESET_STATE, $sformatf("%s d=%b sense_en=%b az=%b strobe=%b done=%b",
                                  when, d, sense_en, az, strobe, done));
  endtask

  // Edges are counted from the release of rst_n. The first slot starts at
  // edge 2, when the synchroniser lets go, and slot s, cycle c is the
  // interval after edge 2 + 7s + c.
  task automatic check_interval(int edge_count);
    int slot;
    int cycle;

    if (edge_count > 0 && d !== last_code && !at_slot_boundary(edge_count))
      fail(CODE_STEP, $sformatf("d changed at edge %0d", edge_count));
    last_code = d;

    if (edge_count < 2) begin
      check_reset_state($sformatf("at edge %0d", edge_count));
      return;
    end

    if (edge_count < DONE_EDGE) begin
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

    if (edge_count >= 44) begin
      if (strobe !== 1'b0)
        fail(STROBE, $sformatf("strobe high at edge %0d", edge_count));
      return;
    end

    slot  = (edge_count - 2) / 7;
    cycle = (edge_count - 2) % 7;
    if (az !== (cycle <= 4))
      fail(AZ, $sformatf("az=%b in cycle %0d of slot %0d", az, cycle, slot));
    if (strobe !== (cycle == 6))
      fail(STROBE, $sformatf("strobe=%b in cycle %0d of slot %0d", strobe, cycle, slot));
  endtask

  always @(posedge clk) edges = rst_n ? edges + 1 : 0;

  always @(negedge clk) if (checking) check_interval(edges);

  // ==========================================================================
  // Cases
  // ==========================================================================

  int failures = 0;
  int cases    = 0;

  // Phases are waited out in fixed 0.1 ns steps, because Verilator treats a
  // delay held in a variable as one that can be #0.
  task automatic wait_tenths(int tenths);
    repeat (tenths) #0.1;
  endtask

  // Reset is asserted and released off the clock edges, at a phase that
  // moves from case to case, and never on a falling edge either.
  task automatic run_case(int index);
    int assert_tenths;
    int release_tenths;
    int expected;

    assert_tenths  = 7 + 5 * ((index * 23) % 37);
    release_tenths = 3 + 5 * ((index * 37) % 39);
    offset        = FIRST_OFFSET + OFFSET_STEP * index;
    expected      = ideal_code(offset);
    failed        = '0;
    reasons       = "";
    early_strobes = 0;

    @(posedge clk);
    wait_tenths(assert_tenths);
    rst_n = 1'b0;
    retarget();
    repeat (RESET_CYCLES) @(posedge clk);
    #(PERIOD / 4.0);
    check_reset_state("in reset");

    last_code = d;
    @(posedge clk);
    wait_tenths(release_tenths);
    rst_n    = 1'b1;
    checking = 1'b1;
    repeat (LAST_EDGE) @(posedge clk);
    #(PERIOD * 0.75);
    checking = 1'b0;

    if (early_strobes > 0)
      fail(PREAMP, $sformatf("%0d strobes before the preamp had amplified a full cycle",
                             early_strobes));
    if (d !== 6'(expected))
      fail(FINAL_CODE, $sformatf("final code %0d, expected %0d", d, expected));

    cases++;
    if (failed != '0) begin
      failures++;
      $display("FAIL case %0d offset %0.2f LSB release phase %0.1f ns: %s",
               index, offset, 0.1 * release_tenths, reasons);
    end
  endtask

  initial begin
    #(1000000.0);
    $fatal(1, "logic bench timed out");
  end

  initial begin
    $display("logic: offsets %0.2f to %0.2f LSB in %0.2f LSB steps",
             FIRST_OFFSET, FIRST_OFFSET + OFFSET_STEP * (CASES - 1), OFFSET_STEP);
    for (int index = 0; index < CASES; index++) run_case(index);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule

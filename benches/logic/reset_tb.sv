// ----------------------------------------------------------------------------
// reset_tb.sv      Reset test of the search (Icarus)
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  localparam real        PERIOD      = 20.0;
  localparam logic [9:0] RESET_STATE = {6'b100000, 1'b1, 1'b1, 1'b0, 1'b0};
  localparam logic [2:0] LEVELS      = 3'bx10;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic       recal;
  logic       load;
  logic [5:0] code_in;
  logic [5:0] d;
  logic       sense_en;
  logic       az;
  logic       strobe;
  logic       done;
  logic [9:0] outputs;
  int         unknowns = 0;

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

  assign outputs = {d, sense_en, az, strobe, done};

  always #(PERIOD / 2.0) clk = ~clk;

  // ==========================================================================
  // Checks
  // ==========================================================================

  function automatic string output_name(int index);
    case (index)
      3:       return "sense_en";
      2:       return "az";
      1:       return "strobe";
      0:       return "done";
      default: return $sformatf("d[%0d]", index - 4);
    endcase
  endfunction

  // A known bit that is off its reset value is counted with the unknown
  // ones, so reset_unknowns covers both.
  task automatic check(string when);
    for (int index = 9; index >= 0; index--)
      if (outputs[index] !== RESET_STATE[index]) begin
        unknowns++;
        $display("reset: %s, %s is %b, reset value %b",
                 when, output_name(index), outputs[index], RESET_STATE[index]);
      end
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    #(100000.0);
    $fatal(1, "reset test timed out");
  end

  // The inputs other than the clock are left unknown in both resets to
  // show they do not reach the outputs.
  initial begin
    $display("reset: outputs at power-up %b", outputs);
    cmp     = 1'bx;
    recal   = 1'bx;
    load    = 1'bx;
    code_in = 'x;
    rst_n   = 1'b0;
    repeat (3) @(posedge clk);
    #(PERIOD / 4.0);
    check("power-up reset");

    // release and keep every trial bit, so d leaves mid-code
    cmp     = 1'b1;
    recal   = 1'b0;
    load    = 1'b0;
    code_in = 6'd0;
    #(PERIOD * 0.4);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #(PERIOD * 0.35);
    $display("reset: outputs in the third slot %b", outputs);

    // asserted between clock edges
    rst_n   = 1'b0;
    cmp     = 1'bx;
    recal   = 1'bx;
    load    = 1'bx;
    code_in = 'x;
    #(1.0);
    check("asynchronous assertion");
    repeat (3) @(posedge clk);
    #(PERIOD / 4.0);
    check("reset in mid-search");

    // every level of the new inputs while held in reset
    for (int recal_level = 0; recal_level < 3; recal_level++)
      for (int load_level = 0; load_level < 3; load_level++)
        for (int code_level = 0; code_level < 3; code_level++) begin
          recal   = LEVELS[recal_level];
          load    = LEVELS[load_level];
          code_in = {6{LEVELS[code_level]}};
          @(posedge clk);
          #(PERIOD / 4.0);
          check($sformatf("reset with recal=%b load=%b code_in=%b", recal, load, code_in));
        end

    // released into a restore, then reset again
    load    = 1'b1;
    code_in = 6'd45;
    rst_n   = 1'b1;
    repeat (6) @(posedge clk);
    $display("reset: outputs after a restore %b", outputs);
    rst_n   = 1'b0;
    load    = 1'bx;
    code_in = 'x;
    #(1.0);
    check("reset after a restore");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

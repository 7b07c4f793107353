// ----------------------------------------------------------------------------
// cal_search.sv      Offset-trim successive-approximation search
// ----------------------------------------------------------------------------

module cal_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       recal,
  input  logic       load,
  input  logic [5:0] code_in,
  output logic [5:0] d,
  output logic       sense_en,
  output logic       az,
  output logic       strobe,
  output logic       done
);

  localparam logic [5:0] MID_CODE    = 6'b100000;
  localparam logic [2:0] LAST_ZERO   = 3'd4;
  localparam logic [2:0] AMPLIFY     = 3'd5;
  localparam logic [2:0] DECIDE      = 3'd6;

  // Cycles between sense_en rising and the first slot of a recalibration.
  // The sense path wakes from off within 91 ns at the slow corners, so 5.
  // At most 6, or the recalibration takes longer than 52 cycles.
  localparam int         WAKE_CYCLES = 5;
  localparam int         WAKE_BITS   = $clog2(WAKE_CYCLES + 1);

  // ==========================================================================
  // Reset synchroniser
  // ==========================================================================

  // Assertion is asynchronous, release takes two rising edges.
  logic [1:0] sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign run_n = sync[1];

  // ==========================================================================
  // Recalibration request
  // ==========================================================================

  // Two synchronising flops and one for the edge. They reset high, so a
  // request held high through reset is not taken as a rising edge.
  logic [2:0] request_sync;
  logic       request;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) request_sync <= 3'b111;
    else        request_sync <= {request_sync[1:0], recal};

  assign request = request_sync[1] && !request_sync[2];

  // ==========================================================================
  // Search
  // ==========================================================================

  // The reset state is cycle 0 of the first slot, so the MSB trial starts
  // as soon as the synchroniser releases. trial is one-hot on the bit under
  // test and shifts out to zero after the sixth decision. load is sampled
  // on the first edge after release only.
  logic [2:0]           cycle;
  logic [5:0]           trial;
  logic [5:0]           next_code;
  logic [WAKE_BITS-1:0] wake;
  logic                 first;

  // keep or clear, then set the next bit
  always_comb
    next_code = (cmp ? d : d & ~trial) | (trial >> 1);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      cycle    <= '0;
      trial    <= MID_CODE;
      d        <= MID_CODE;
      wake     <= '0;
      first    <= 1'b1;
      sense_en <= 1'b1;
      az       <= 1'b1;
      strobe   <= 1'b0;
      done     <= 1'b0;
    end else begin
      first <= 1'b0;

      // restore
      if (first && load) begin
        trial    <= '0;
        d        <= code_in;
        sense_en <= 1'b0;
        az       <= 1'b0;
        done     <= 1'b1;

      // idle, or a new search from mid-code after the wake
      end else if (done) begin
        if (request) begin
          cycle    <= '0;
          trial    <= MID_CODE;
          d        <= MID_CODE;
          wake     <= WAKE_BITS'(WAKE_CYCLES);
          sense_en <= 1'b1;
          az       <= 1'b1;
          done     <= 1'b0;
        end

      end else if (wake != '0) begin
        wake <= wake - 1'b1;

      end else if (trial == '0) begin
        done     <= 1'b1;
        sense_en <= 1'b0;

      end else if (cycle == DECIDE) begin
        cycle    <= '0;
        trial    <= trial >> 1;
        d        <= next_code;
        az       <= !trial[0];
        strobe   <= 1'b0;

      end else begin
        cycle    <= cycle + 3'd1;
        az       <= cycle < LAST_ZERO;
        strobe   <= cycle == AMPLIFY;
      end
    end
  end

endmodule

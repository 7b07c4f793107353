// ----------------------------------------------------------------------------
// cal_search_cosim.sv      Vector wrapper of cal_search for d_cosim
// ----------------------------------------------------------------------------

// vlnggen reorders the ports of its top module, so the search is seen by
// d_cosim through one input and one output vector. d_cosim maps the first
// node of each bracket list to the MSB of the vector.
//
//   bit   pins_in    pins_out
//   9                d[5]
//   8                d[4]
//   7                d[3]
//   6                d[2]
//   5                d[1]
//   4                d[0]
//   3                sense_en
//   2     clk        az
//   1     rst_n      strobe
//   0     cmp        done

module cal_search_cosim (
  input  logic [2:0] pins_in,
  output logic [9:0] pins_out
);

  cal_search search (
    .clk      (pins_in[2]),
    .rst_n    (pins_in[1]),
    .cmp      (pins_in[0]),
    .d        (pins_out[9:4]),
    .sense_en (pins_out[3]),
    .az       (pins_out[2]),
    .strobe   (pins_out[1]),
    .done     (pins_out[0])
  );

endmodule

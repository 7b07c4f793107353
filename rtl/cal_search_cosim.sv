// ----------------------------------------------------------------------------
// cal_search_cosim.sv      Vector wrapper of cal_search for d_cosim
// ----------------------------------------------------------------------------

// vlnggen reorders the ports of its top module, so the search is seen by
// d_cosim through one input and one output vector. d_cosim maps the first
// node of each bracket list to the MSB of the vector.
//
//   bit   pins_in      pins_out
//   10    clk
//   9     rst_n        d[5]
//   8     cmp          d[4]
//   7     recal        d[3]
//   6     load         d[2]
//   5     code_in[5]   d[1]
//   4     code_in[4]   d[0]
//   3     code_in[3]   sense_en
//   2     code_in[2]   az
//   1     code_in[1]   strobe
//   0     code_in[0]   done

module cal_search_cosim (
  input  logic [10:0] pins_in,
  output logic [9:0]  pins_out
);

  cal_search search (
    .clk      (pins_in[10]),
    .rst_n    (pins_in[9]),
    .cmp      (pins_in[8]),
    .recal    (pins_in[7]),
    .load     (pins_in[6]),
    .code_in  (pins_in[5:0]),
    .d        (pins_out[9:4]),
    .sense_en (pins_out[3]),
    .az       (pins_out[2]),
    .strobe   (pins_out[1]),
    .done     (pins_out[0])
  );

endmodule

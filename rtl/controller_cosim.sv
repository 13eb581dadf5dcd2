// ============================================================================
// controller_cosim.sv    single-vector wrapper of controller for d_cosim
// ============================================================================

// The vlnggen build orders ports its own way, so the wrapper carries one
// input vector and one output vector. d_cosim lists a vector MSB first, so
// the instance's pin lists read top bit first.
//
//   in[2]       dec            out[25]     cal_done
//   in[1]       rst_n          out[24]     valid
//   in[0]       clk            out[23:16]  data[7:0]
//                              out[15]     trim_search
//                              out[14:10]  trim[4:0]
//                              out[9:2]    d[7:0]
//                              out[1]      track
//                              out[0]      sample

module controller_cosim (
    input  logic [2:0]  in,
    output logic [25:0] out
);

  controller core (
      .clk        (in[0]),
      .rst_n      (in[1]),
      .dec        (in[2]),
      .sample     (out[0]),
      .track      (out[1]),
      .d          (out[9:2]),
      .trim       (out[14:10]),
      .trim_search(out[15]),
      .data       (out[23:16]),
      .valid      (out[24]),
      .cal_done   (out[25])
  );

endmodule

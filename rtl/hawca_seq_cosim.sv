// ---------------------------------------------------------------------------
// hawca_seq_cosim.sv : sequencer with one input and one output vector
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module hawca_seq_cosim (
  input  logic [4:0]  in,
  output logic [13:0] out
);

  // d_cosim with Icarus connects vector bits from the most significant down,
  // so the order here is the order of the nodes in the SPICE instance.
  hawca_seq sequencer (
    .clk       (in[4]),
    .rst_n     (in[3]),
    .fast      (in[2]),
    .ch        (in[1]),
    .cl        (in[0]),
    .amp_a     (out[13]),
    .track     (out[12]),
    .unity     (out[11]),
    .zthr      (out[10]),
    .fast_bias (out[9]),
    .dout      (out[8:1]),
    .eoc       (out[0])
  );

endmodule

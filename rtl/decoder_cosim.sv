// ----------------------------------------------------------------------------
// decoder_cosim.sv  decoder with one input and one output vector
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

// ngspice's d_cosim reorders named ports, so the decoder is wrapped with one
// vector each way: in = {clk_dig, rst_n, code[5:0]}. Its .model card must set
// delay (default 1 ns, which holds every output back by that much).
module decoder_cosim (
  input  logic [7:0]  in,
  output logic [19:0] out
);

  decoder dut (
    .clk_dig (in[7]),
    .rst_n   (in[6]),
    .code    (in[5:0]),
    .sign_i  (out[19]),
    .sign_q  (out[18]),
    .cells_i (out[17:9]),
    .cells_q (out[8:0])
  );

endmodule

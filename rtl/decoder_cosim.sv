// ----------------------------------------------------------------------------
// decoder_cosim.sv  decoder with one input and one output vector
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

// ngspice's d_cosim reorders named ports, so the decoder is wrapped with one
// vector each way: in = {clk_dig, rst_n, code[5:0]},
// out = {true word, complement word}, each {sign_i, sign_q, cells_i, cells_q}. Its .model card must set
// delay (default 1 ns, which holds every output back by that much).
module decoder_cosim (
  input  logic [7:0]  in,
  output logic [39:0] out
);

  decoder dut (
    .clk_dig (in[7]),
    .rst_n   (in[6]),
    .code    (in[5:0]),
    .sign_i    (out[39]),
    .sign_q    (out[38]),
    .cells_i   (out[37:29]),
    .cells_q   (out[28:20]),
    .sign_i_b  (out[19]),
    .sign_q_b  (out[18]),
    .cells_i_b (out[17:9]),
    .cells_q_b (out[8:0])
  );

endmodule

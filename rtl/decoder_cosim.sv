// ----------------------------------------------------------------------------
// decoder_cosim.sv  decoder with vector ports for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

// ngspice's d_cosim maps vector ports onto the instance's nodes in declared
// order, MSB first: in = {clk_dig, rst_n, code[5:0]}, then word and word_b,
// each {sign_i, sign_q, cells_i, cells_q}. The two words are separate ports
// because an output port wider than 32 bits hangs the Icarus shim in
// ngspice 45 at the first time step. The .model card must set delay (default
// 1 ns, which holds every output back by that much).
module decoder_cosim (
  input  logic [7:0]  in,
  output logic [19:0] word,
  output logic [19:0] word_b
);

  decoder dut (
    .clk_dig   (in[7]),
    .rst_n     (in[6]),
    .code      (in[5:0]),
    .sign_i    (word[19]),
    .sign_q    (word[18]),
    .cells_i   (word[17:9]),
    .cells_q   (word[8:0]),
    .sign_i_b  (word_b[19]),
    .sign_q_b  (word_b[18]),
    .cells_i_b (word_b[17:9]),
    .cells_q_b (word_b[8:0])
  );

endmodule

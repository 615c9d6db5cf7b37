// ----------------------------------------------------------------------------
// decoder.sv  phase code to quadrant signs and path weights
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module decoder (
  input  logic       clk_dig,
  input  logic       rst_n,
  input  logic [5:0] code,
  output logic       sign_i,
  output logic       sign_q,
  output logic [8:0] cells_i,
  output logic [8:0] cells_q,
  output logic       sign_i_b,
  output logic       sign_q_b,
  output logic [8:0] cells_i_b,
  output logic [8:0] cells_q_b
);

`include "decoder_table.svh"

  logic [19:0] word;

  // reset to code 0
  always_ff @(posedge clk_dig or negedge rst_n) begin
    if (!rst_n) word <= code_to_word(6'd0);
    else        word <= code_to_word(code);
  end

  assign {sign_i, sign_q, cells_i, cells_q} = word;

  // complements for the steering pairs, as from each flop's inverted output
  assign {sign_i_b, sign_q_b, cells_i_b, cells_q_b} = ~{sign_i, sign_q, cells_i, cells_q};

endmodule

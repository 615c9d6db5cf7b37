// ----------------------------------------------------------------------------
// reset_tb.sv  decoder outputs known under reset, with no clock edge
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_tb;

  logic       clk_dig = 0;
  logic       rst_n   = 1;
  logic [5:0] code    = 'x;
  logic       sign_i, sign_q;
  logic [8:0] cells_i, cells_q;
  logic       sign_i_b, sign_q_b;
  logic [8:0] cells_i_b, cells_q_b;
  int         unknown = 0;

  decoder dut (.*);

  task automatic count(input string when);
    logic [39:0] word = {sign_i, sign_q, cells_i, cells_q, sign_i_b, sign_q_b, cells_i_b, cells_q_b};
    foreach (word[n])
      if ($isunknown(word[n])) unknown++;
    $display("%s: %010h", when, word);
  endtask

  // Reset is asserted with the clock idle and the code unknown, so only the
  // asynchronous reset can make the outputs known.
  initial begin
    #100 rst_n = 0;
    #100 count("reset, no clock");
    code = 6'd21;
    #300 clk_dig = 1;
    #100 count("reset, clock edge");
    #400 rst_n = 1;
    #100 count("released");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

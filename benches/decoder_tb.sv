// ----------------------------------------------------------------------------
// decoder_tb.sv  self-checking decoder testbench against the model's table
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module decoder_tb;

  localparam int CODES = 64;

  logic       clk_dig = 0;
  logic       rst_n   = 0;
  logic [5:0] code    = 0;
  logic       sign_i, sign_q;
  logic [8:0] cells_i, cells_q;
  logic       sign_i_b, sign_q_b;
  logic [8:0] cells_i_b, cells_q_b;

  logic [19:0] expected [CODES];
  int          failures = 0;
  int          checks   = 0;
  string       table_file;

  decoder dut (.*);

  always #500 clk_dig = ~clk_dig;

  task automatic check(input logic [5:0] applied);
    @(posedge clk_dig);
    #100;
    checks++;
    if ({sign_i, sign_q, cells_i, cells_q} !== expected[applied]) begin
      failures++;
      $display("mismatch: code %0d gave %05h, expected %05h", applied, {sign_i, sign_q, cells_i, cells_q}, expected[applied]);
    end
    else if ({sign_i_b, sign_q_b, cells_i_b, cells_q_b} !== ~expected[applied]) begin
      failures++;
      $display("mismatch: code %0d gave complement %05h, expected %05h", applied,
               {sign_i_b, sign_q_b, cells_i_b, cells_q_b}, ~expected[applied]);
    end
  endtask

  initial begin
    if (!$value$plusargs("table=%s", table_file)) begin
      $display("error: no +table=FILE given");
      $finish;
    end
    $readmemh(table_file, expected);
    foreach (expected[n])
      if ($isunknown(expected[n])) begin
        $display("error: the table has no word for code %0d", n);
        $finish;
      end

    // every code in order, then a walk that flips many bits at once
    #1200 rst_n = 1;
    for (int n = 0; n < CODES; n++) begin
      code = n;
      check(code);
    end
    for (int n = 0; n < CODES; n++) begin
      code = (n * 37 + 11) % CODES;
      check(code);
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule

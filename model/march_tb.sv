`timescale 1ns/1ps

module march_tb;
  localparam real PERIOD_NS = 20.0;

  logic CLK = 0, CS = 0, WE = 0, SLEEP = 0, ISO = 1, RET = 0;
  logic [3:0] A = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;

  sram16x16_model dut (.*);

  always #(PERIOD_NS / 2) CLK = ~CLK;

  integer reads, failures;
  string background;

  function automatic logic [15:0] pattern(input int word, input logic inverse);
    logic [15:0] value;
    value = (background == "checkerboard") ? ((word % 2) ? 16'haaaa : 16'h5555) : 16'h0000;
    return inverse ? ~value : value;
  endfunction

  // inputs move on the falling edge, a read is checked just before the next rising edge
  task automatic write_word(input int word, input logic inverse);
    @(negedge CLK);
    CS = 1;
    WE = 1;
    A = word;
    D = pattern(word, inverse);
  endtask

  task automatic read_word(input int word, input logic inverse);
    logic [15:0] expected;
    expected = pattern(word, inverse);
    @(negedge CLK);
    CS = 1;
    WE = 0;
    A = word;
    @(posedge CLK);
    #(PERIOD_NS - 0.1);
    reads++;
    if (Q !== expected) begin
      failures++;
      $display("%s: word %0d read %h, expected %h at %0t", background, word, Q, expected, $time);
    end
  endtask

  // March C-: up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0
  task automatic march(input string name);
    background = name;
    for (int word = 0; word < 16; word++) write_word(word, 0);
    for (int word = 0; word < 16; word++) begin read_word(word, 0); write_word(word, 1); end
    for (int word = 0; word < 16; word++) begin read_word(word, 1); write_word(word, 0); end
    for (int word = 15; word >= 0; word--) begin read_word(word, 0); write_word(word, 1); end
    for (int word = 15; word >= 0; word--) begin read_word(word, 1); write_word(word, 0); end
    for (int word = 0; word < 16; word++) read_word(word, 0);
  endtask

  initial begin
    reads = 0;
    failures = 0;
    #(3 * PERIOD_NS) ISO = 0;
    march("solid");
    march("checkerboard");
    @(negedge CLK) CS = 0;
    $display("march C- on the model: %0d reads, solid and checkerboard backgrounds", reads);
    $display("%0d passed, %0d failed", reads - failures, failures);
    $finish;
  end
endmodule

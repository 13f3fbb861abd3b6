`timescale 1ns/1ps

module model_power_down;
  logic CLK = 0, CS = 0, WE = 0, SLEEP = 0, ISO = 1, RET = 0;
  logic [3:0] A = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;
  integer passed = 0, failed = 0;

  logic [15:0] q_shallow;

  sram16x16_model dut (.*);

  // a flip level below the boosted bitline, so no write takes
  sram16x16_model #(.V_FLIP_V(-0.5)) shallow (
    .CLK(CLK), .CS(CS), .WE(WE), .A(A), .D(D), .Q(q_shallow), .SLEEP(SLEEP), .ISO(ISO), .RET(RET)
  );

  task automatic check(input string name, input logic ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("failed: %s (Q %h at %0t)", name, Q, $time);
    end
  endtask

  // one cycle: inputs set, a clock edge 5 ns later, 15 ns for the cycle
  task automatic cycle(input logic write, input logic [3:0] address, input logic [15:0] data);
    CS = 1;
    WE = write;
    A = address;
    D = data;
    #5 CLK = 1;
    #10 CLK = 0;
    CS = 0;
    #5;
  endtask

  initial begin
    #40 ISO = 0;
    cycle(1, 2, 16'h1234);
    cycle(1, 5, 16'hbeef);
    cycle(0, 2, 'x);
    check("read after write", Q === 16'h1234);
    check("write short of the flip level is lost", $isunknown(q_shallow));

    // an unknown CS may or may not have read
    cycle(0, 2, 'x);
    CS = 'x;
    #5 CLK = 1;
    #10 CLK = 0;
    CS = 0;
    #5 check("unknown CS leaves Q unknown", $isunknown(Q));
    cycle(0, 2, 'x);

    // an edge while ISO is high starts nothing
    ISO = 1;
    cycle(0, 5, 'x);
    check("no read while isolated", Q === 16'h1234);
    cycle(1, 5, 16'h0000);
    ISO = 0;
    cycle(0, 5, 'x);
    check("no write while isolated", Q === 16'hbeef);

    // power-down in order keeps the array and Q
    ISO = 1;
    #20 SLEEP = 1;
    #3000;
    check("Q held in sleep", Q === 16'hbeef);
    SLEEP = 0;
    #1 ISO = 0;
    cycle(0, 2, 'x);
    check("read before VDDP is up is unknown", $isunknown(Q));
    #40 cycle(0, 2, 'x);
    check("array kept through sleep", Q === 16'h1234);

    // ISO rising inside a read or a write spoils that cycle
    CS = 1;
    WE = 0;
    A = 5;
    #5 CLK = 1;
    #0.5 ISO = 1;
    #10 CLK = 0;
    check("read cut by ISO is unknown", $isunknown(Q));
    #10 ISO = 0;
    CS = 1;
    WE = 1;
    A = 5;
    D = 16'h5555;
    #5 CLK = 1;
    #1 ISO = 1;
    #10 CLK = 0;
    #10 ISO = 0;
    cycle(0, 5, 'x);
    check("write cut by ISO leaves the word unknown", $isunknown(Q));
    cycle(0, 2, 'x);
    check("other words untouched", Q === 16'h1234);

    // SLEEP with ISO low loses the array and Q
    #20 SLEEP = 1;
    #1 check("Q unknown after SLEEP without ISO", $isunknown(Q));
    SLEEP = 0;
    #100 cycle(0, 2, 'x);
    check("array unknown after SLEEP without ISO", $isunknown(Q));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule

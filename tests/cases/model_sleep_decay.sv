`timescale 1ns/1ps

module model_sleep_decay;
  logic CLK = 0, CS = 0, WE = 0, SLEEP = 0, ISO = 1, RET = 0;
  logic [3:0] A = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;
  integer passed = 0, failed = 0;
  real vddp_asleep;

  sram16x16_model dut (.*);

  task automatic check(input string name, input logic ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("failed: %s (Q %h at %0t)", name, Q, $time);
    end
  endtask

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

  // power-down in order for the given time, then a read 5 ns after SLEEP falls, against the protocol
  task automatic early_read(input real asleep_ns);
    ISO = 1;
    #20 SLEEP = 1;
    #(asleep_ns);
    vddp_asleep = dut.vddp_at($realtime);
    SLEEP = 0;
    ISO = 0;
    cycle(0, 4, 'x);
  endtask

  initial begin
    #40 ISO = 0;
    cycle(1, 4, 16'h0ff0);

    // a sleep of a hundredth of the decay leaves VDDP up, ten times the decay lets it settle
    early_read(0.01 * dut.TAU_SLEEP_NS);
    check("early read after a short sleep", Q === 16'h0ff0);
    check("VDDP near VDD after a short sleep", vddp_asleep > 0.9 * dut.VDD_V);
    early_read(10 * dut.TAU_SLEEP_NS);
    check("VDDP at its settled level after a long sleep", vddp_asleep < dut.VDDP_SLEEP_V + 1e-3 * dut.VDD_V);
    check("early read after a long sleep is unknown", $isunknown(Q));
    #40 cycle(0, 4, 'x);
    check("array kept through the long sleep", Q === 16'h0ff0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule

`timescale 1ns/1ps

module model_retention;
  logic CLK = 0, CS = 0, WE = 0, SLEEP = 0, ISO = 1, RET = 0;
  logic [3:0] A = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;
  integer passed = 0, failed = 0;

  // currents apart by factors of two, so a swapped mode shows
  sram16x16_model #(
    .VSSA_RET_V(0.25), .I_ACTIVE_IDLE_UA(8.0), .I_STANDBY_UA(4.0), .I_LIGHT_SLEEP_UA(2.0), .I_RETENTION_UA(1.0)
  ) dut (.*);

  task automatic check(input string name, input logic ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("failed: %s (Q %h, VSSA %f V, %f uA at %0t)", name, Q, dut.vssa, dut.i_vdd_ua, $time);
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

  // power-down and wake in the sequencer's order, RET an edge after SLEEP and falling with it
  task automatic sleep_and_wake(input logic retain, input real asleep_ns);
    #20 ISO = 1;
    #20 SLEEP = 1;
    #1 check("light sleep on entry", dut.i_vdd_ua == 2.0 && dut.vssa == 0.0);
    #19 RET = retain;
    #1 if (retain)
      check("retention with SLEEP and RET", dut.i_vdd_ua == 1.0 && dut.vssa == 0.25 && dut.retention === 1'b1);
    else
      check("light sleep without RET", dut.i_vdd_ua == 2.0 && dut.vssa == 0.0 && dut.retention === 1'b0);
    #(asleep_ns);
    SLEEP = 0;
    RET = 0;
    #1 check("standby after wake", dut.i_vdd_ua == 4.0 && dut.vssa == 0.0);
    #19 ISO = 0;
    #20;
  endtask

  initial begin
    #1 check("standby at time 0", dut.i_vdd_ua == 4.0 && dut.vssa == 0.0);
    #39 ISO = 0;
    #1 check("active idle", dut.i_vdd_ua == 8.0);

    // RET alone leaves the footers on
    RET = 1;
    #1 check("RET without SLEEP keeps VSSA at VSS", dut.vssa == 0.0 && dut.retention === 1'b0 && dut.i_vdd_ua == 8.0);
    RET = 0;

    cycle(1, 1, 16'h1234);
    cycle(1, 14, 16'hedcb);
    sleep_and_wake(0, 1000);
    cycle(0, 1, 'x);
    check("data kept through light sleep", Q === 16'h1234);
    sleep_and_wake(1, 1000);
    cycle(0, 14, 'x);
    check("data kept through retention", Q === 16'hedcb);
    cycle(0, 1, 'x);
    check("second word kept through retention", Q === 16'h1234);

    // an unknown RET in sleep leaves the rail and the current undefined, but not the data
    #20 ISO = 1;
    #20 SLEEP = 1;
    RET = 'x;
    #1 check("unknown RET in sleep", dut.vssa != dut.vssa && dut.i_vdd_ua != dut.i_vdd_ua);
    SLEEP = 0;
    RET = 0;
    #20 ISO = 0;
    #20 cycle(0, 14, 'x);
    check("data kept with RET unknown", Q === 16'hedcb);

    // retention with the clamps off loses the array like light sleep does
    SLEEP = 1;
    RET = 1;
    #1 check("no mode current with the clamps off", dut.i_vdd_ua != dut.i_vdd_ua);
    SLEEP = 0;
    RET = 0;
    #20 cycle(0, 1, 'x);
    check("array lost with SLEEP and RET high and ISO low", $isunknown(Q));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule

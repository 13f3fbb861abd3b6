`timescale 1ns/1ps

module model_write_pulse;
  logic CLK = 0, CS = 0, WE = 0, SLEEP = 0, ISO = 1, RET = 0;
  logic [3:0] A = '0;
  logic [15:0] D = '0;
  logic [15:0] q_typical, q_deep, q_shallow, q_late, q_cut_early, q_cut_late;
  integer passed = 0, failed = 0;

  sram16x16_model typical (
    .CLK(CLK), .CS(CS), .WE(WE), .A(A), .D(D), .Q(q_typical), .SLEEP(SLEEP), .ISO(ISO), .RET(RET)
  );

  // A flip level below 0 V, which no corner has, makes the cell wait for the boost. These two take
  // the boost 10 mV past the flip level and 10 mV short of it.
  sram16x16_model #(.V_BOOST_V(-0.15), .V_FLIP_V(-0.14)) deep (
    .CLK(CLK), .CS(CS), .WE(WE), .A(A), .D(D), .Q(q_deep), .SLEEP(SLEEP), .ISO(ISO), .RET(RET)
  );
  sram16x16_model #(.V_BOOST_V(-0.15), .V_FLIP_V(-0.16)) shallow (
    .CLK(CLK), .CS(CS), .WE(WE), .A(A), .D(D), .Q(q_shallow), .SLEEP(SLEEP), .ISO(ISO), .RET(RET)
  );

  // the wordline falls before the boost, with a flip level below 0 V so that the boost is needed
  sram16x16_model #(.V_FLIP_V(-0.1), .T_CLK_BOOST_NS(1.7), .T_WRITE_WL_OFF_NS(1.6)) late (
    .CLK(CLK), .CS(CS), .WE(WE), .A(A), .D(D), .Q(q_late), .SLEEP(SLEEP), .ISO(ISO), .RET(RET)
  );

  // wordline cut at the tt flip level, 100 ps before the cell flips and 200 ps after it, both
  // before the boost
  sram16x16_model #(.T_WRITE_WL_OFF_NS(`SRAM16X16_T_CLK_FLIP_NS - 0.1)) cut_early (
    .CLK(CLK), .CS(CS), .WE(WE), .A(A), .D(D), .Q(q_cut_early), .SLEEP(SLEEP), .ISO(ISO), .RET(RET)
  );
  sram16x16_model #(.T_WRITE_WL_OFF_NS(`SRAM16X16_T_CLK_FLIP_NS + 0.2)) cut_late (
    .CLK(CLK), .CS(CS), .WE(WE), .A(A), .D(D), .Q(q_cut_late), .SLEEP(SLEEP), .ISO(ISO), .RET(RET)
  );

  task automatic check(input string name, input logic ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("failed: %s (at %0t)", name, $time);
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

  initial begin
    #40 ISO = 0;
    cycle(1, 7, 16'h3c5a);
    cycle(0, 7, 'x);
    check("write at the tt defaults", q_typical === 16'h3c5a);
    check("boost past the flip level writes", q_deep === 16'h3c5a);
    check("boost short of the flip level is lost", $isunknown(q_shallow));
    check("boost after the wordline is lost", $isunknown(q_late));
    check("wordline cut before the flip is lost", $isunknown(q_cut_early));
    check("wordline cut after the flip writes", q_cut_late === 16'h3c5a);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
